<!-- Generated: build/report/report.md of `.ci/run` in a clean clone at commit aa402a3, with the transient and core-seconds table and the sign-off verdict that .ci/run printed in the same run. -->

# anvil-spread report, profile ci

Made by `anvil-spread report --profile ci` at commit aa402a3 on 2026-12-20 09:55 UTC, from the decks of `anvil-spread characterise` cached in build/cache.

## What this run covers

| Part | Status |
|---|---|
| cells dfrtp_1, dlxtn_1, dlclkp_4 | characterised at tt |
| methods kit_mc | 200 samples |
| LVF sigma on dfrtp_1:Q:CLK:rising_edge | fit at grid indices 0, 2, 4, 6 in both axes, with the midpoints of slew indices 2-4 and 4-6 |
| held-out points (1, 1), (3, 5), (5, 3), (5, 5) | checked |
| constraint LVF sigma on dfrtp_1:D:CLK:setup_rising/rise_constraint | fit at grid indices 0, 2 in both axes |
| constraint held-out points (1, 1) | checked |
| cells sdfxtp_2, edfxtp_1, sdlclkp_2 | not characterised yet |
| methods gauss_vt, corr_gauss, gld, sensitivity and their libraries | not built yet |
| device study, Stolk's constant, model playback | not built yet |
| LVF sigma on RESET_B to Q | not built yet |
| LVF sigma on dlxtn_1 GATE_N to Q and D to Q, dlclkp_4 CLK to GCLK | full study only |
| statistical path A (OpenSTA POCV against a Monte Carlo of the chain) | full study only |
| LVF sigma on dfrtp_1 D setup fall_constraint and D hold, dlxtn_1 D and dlclkp_4 GATE setup and hold | full study only |
| held-out points (1, 5), (3, 3), (5, 1), (1, 3), (3, 1) | full study only |
| ss and ff corners | next release |

## Checks

| Check | Corner | Status | Result |
|---|---|---|---|
| constraint_values | tt | pass | 19 of 19 centre values within 5% or 2 ps of a direct search on the pasted extraction, each by its own criterion |
| held_out_sigma | tt | pass | 34 of 34 entries within 1 ps; worst dfrtp_1:D:CLK:setup_rising/ocv_sigma_rise_constraint/late/g1_1 at +0.696 ps |
| mapping | tt | pass | 4 of 4 sky130_fd_sc_hd__dfrtp_1, 4 of 4 sky130_fd_sc_hd__dlxtn_1, 1 of 1 sky130_fd_sc_hd__dlclkp_4 |
| pending_gates | tt | pass | no accuracy gate stands on signoff/pending (30 rows read) |
| timed_path | tt | pass | dfrtp_1 CLK to Q, dlxtn_1 D to Q with GATE_N low, into dfrtp_1 D; dlclkp_4 CLK to GCLK with GATE high, into dfrtp_1 CLK to Q; 12 fF of wire on every net, clock slew 0.08 ns: latch worst arrival_rise +0.19%, clock_gate worst arrival_rise -0.80% against 10% |

## Nominal tables

- dfrtp_1:Q:CLK:rising_edge cell_rise: 13 by 13 points, 300.2 to 1825.7 ps
- dfrtp_1:Q:CLK:rising_edge rise_transition: 13 by 13 points, 32.5 to 1858.3 ps
- dfrtp_1:Q:CLK:rising_edge cell_fall: 13 by 13 points, 346.9 to 1166.1 ps
- dfrtp_1:Q:CLK:rising_edge fall_transition: 13 by 13 points, 29.9 to 750.4 ps
- dfrtp_1:Q:RESET_B:clear cell_fall: 13 by 13 points, 160.5 to 1350.1 ps
- dfrtp_1:Q:RESET_B:clear fall_transition: 13 by 13 points, 31.9 to 750.3 ps
- dfrtp_1:D:CLK:setup_rising rise_constraint: 3 by 3 points, -3.6 to 267.7 ps
- dfrtp_1:D:CLK:setup_rising fall_constraint: 3 by 3 points, -57.1 to 667.6 ps
- dfrtp_1:D:CLK:hold_rising rise_constraint: 3 by 3 points, -187.7 to 24.6 ps
- dfrtp_1:D:CLK:hold_rising fall_constraint: 3 by 3 points, -463.5 to 138.3 ps
- dfrtp_1:RESET_B:CLK:recovery_rising rise_constraint: 3 by 3 points, -445.3 to 264.0 ps
- dfrtp_1:RESET_B:CLK:removal_rising rise_constraint: 3 by 3 points, 276.8 to 899.1 ps
- dfrtp_1:CLK:CLK:min_pulse_width rise_constraint: 3 by 1 points, 159.1 to 437.2 ps
- dfrtp_1:CLK:CLK:min_pulse_width fall_constraint: 3 by 1 points, 196.8 to 900.3 ps
- dfrtp_1:RESET_B:RESET_B:min_pulse_width fall_constraint: 3 by 1 points, 300.9 to 1100.6 ps

| Pin | rise_capacitance (fF) | fall_capacitance (fF) |
|---|---|---|
| CLK | 2.070 | 2.069 |
| D | 2.150 | 2.150 |
| RESET_B | 3.787 | 3.742 |

Leakage is the power of every source at the end of a 20 us hold, with gmin at 1e-15 S.

| when | leakage_power (pW) |
|---|---|
| !RESET_B&!CLK&!D&!Q | 17.96 |
| !RESET_B&!CLK&D&!Q | 19.56 |
| !RESET_B&CLK&!D&!Q | 15.43 |
| !RESET_B&CLK&D&!Q | 23.58 |
| RESET_B&!CLK&!D&!Q | 16.75 |
| RESET_B&!CLK&D&!Q | 20.00 |
| RESET_B&CLK&!D&!Q | 13.24 |
| RESET_B&CLK&D&!Q | 21.36 |
| RESET_B&!CLK&!D&Q | 19.73 |
| RESET_B&!CLK&D&Q | 19.34 |
| RESET_B&CLK&!D&Q | 17.06 |
| RESET_B&CLK&D&Q | 25.03 |

- dlxtn_1:Q:GATE_N:falling_edge cell_rise: 13 by 13 points, 384.5 to 2020.8 ps
- dlxtn_1:Q:GATE_N:falling_edge rise_transition: 13 by 13 points, 25.7 to 1722.3 ps
- dlxtn_1:Q:GATE_N:falling_edge cell_fall: 13 by 13 points, 249.1 to 1252.5 ps
- dlxtn_1:Q:GATE_N:falling_edge fall_transition: 13 by 13 points, 18.2 to 693.9 ps
- dlxtn_1:Q:D:combinational cell_rise: 13 by 13 points, 311.8 to 1599.5 ps
- dlxtn_1:Q:D:combinational rise_transition: 13 by 13 points, 25.7 to 1721.4 ps
- dlxtn_1:Q:D:combinational cell_fall: 13 by 13 points, 211.6 to 1127.8 ps
- dlxtn_1:Q:D:combinational fall_transition: 13 by 13 points, 17.6 to 693.8 ps
- dlxtn_1:D:GATE_N:setup_rising rise_constraint: 3 by 3 points, 15.2 to 270.3 ps
- dlxtn_1:D:GATE_N:setup_rising fall_constraint: 3 by 3 points, 97.4 to 497.3 ps
- dlxtn_1:D:GATE_N:hold_rising rise_constraint: 3 by 3 points, -259.5 to -4.8 ps
- dlxtn_1:D:GATE_N:hold_rising fall_constraint: 3 by 3 points, -492.3 to -75.3 ps
- dlxtn_1:GATE_N:GATE_N:min_pulse_width fall_constraint: 3 by 1 points, 254.2 to 810.0 ps

| Pin | rise_capacitance (fF) | fall_capacitance (fF) |
|---|---|---|
| D | 2.023 | 2.020 |
| GATE_N | 1.983 | 1.981 |

Leakage is the power of every source at the end of a 20 us hold, with gmin at 1e-15 S.

| when | leakage_power (pW) |
|---|---|
| !D&!GATE_N&!Q | 9.79 |
| D&!GATE_N&Q | 8.20 |
| !D&GATE_N&!Q | 10.25 |
| !D&GATE_N&Q | 6.40 |
| D&GATE_N&!Q | 12.78 |
| D&GATE_N&Q | 8.87 |

- dlclkp_4:GCLK:CLK:combinational cell_rise: 13 by 13 points, 117.6 to 1295.4 ps
- dlclkp_4:GCLK:CLK:combinational rise_transition: 13 by 13 points, 27.3 to 1352.8 ps
- dlclkp_4:GCLK:CLK:combinational cell_fall: 13 by 13 points, 130.6 to 1127.6 ps
- dlclkp_4:GCLK:CLK:combinational fall_transition: 13 by 13 points, 25.6 to 553.3 ps
- dlclkp_4:GATE:CLK:setup_rising rise_constraint: 3 by 3 points, 81.2 to 327.8 ps
- dlclkp_4:GATE:CLK:setup_rising fall_constraint: 3 by 3 points, -22.8 to 535.4 ps
- dlclkp_4:GATE:CLK:hold_rising rise_constraint: 3 by 3 points, -211.6 to -13.6 ps
- dlclkp_4:GATE:CLK:hold_rising fall_constraint: 3 by 3 points, -498.1 to 35.5 ps
- dlclkp_4:CLK:CLK:min_pulse_width fall_constraint: 3 by 1 points, 239.6 to 856.2 ps

| Pin | rise_capacitance (fF) | fall_capacitance (fF) |
|---|---|---|
| CLK | 5.087 | 5.049 |
| GATE | 1.713 | 1.700 |

Leakage is the power of every source at the end of a 20 us hold, with gmin at 1e-15 S.

| when | leakage_power (pW) |
|---|---|
| !CLK&!GATE&!GCLK | 18.12 |
| !CLK&GATE&!GCLK | 20.28 |
| CLK&!GATE&!GCLK | 17.13 |
| CLK&GATE&!GCLK | 17.20 |
| CLK&!GATE&GCLK | 13.64 |
| CLK&GATE&GCLK | 13.64 |

## Sigma at the held-out points

Early and late sigma come straight from the samples at each held-out point. The interval is the 95% bootstrap interval of late minus early (2000 resamples, fixed seed). index_1 and index_2 are the table's own: input slew (ns) and load (pF) of a delay, related and constrained pin slew (ns) of a constraint.

| Arc | Table | Point | index_1 | index_2 | Early (ps) | Late (ps) | Plain (ps) | Mean shift (ps) | Late - early (ps) | 95% interval (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| dfrtp_1:Q:CLK:rising_edge | cell_rise | g1_1 | 0.02305 | 0.001327 | 11.02 | 13.10 | 11.12 | +0.61 | +2.09 | -1.58 to +6.18 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_rise | g3_5 | 0.1225 | 0.06588 | 17.77 | 19.27 | 17.70 | +0.71 | +1.49 | -4.18 to +6.45 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_rise | g5_3 | 0.6507 | 0.009351 | 36.16 | 40.14 | 37.77 | -1.19 | +3.97 | -9.55 to +15.23 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_rise | g5_5 | 0.6507 | 0.06588 | 37.39 | 38.93 | 39.08 | -0.97 | +1.54 | -9.62 to +13.15 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | rise_transition | g1_1 | 0.02305 | 0.001327 | 0.87 | 0.84 | 0.87 | +0.07 | -0.03 | -0.30 to +0.20 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | rise_transition | g3_5 | 0.1225 | 0.06588 | 16.03 | 16.56 | 15.60 | +0.86 | +0.54 | -4.05 to +4.68 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | rise_transition | g5_3 | 0.6507 | 0.009351 | 2.49 | 2.40 | 2.39 | +0.20 | -0.09 | -0.82 to +0.56 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | rise_transition | g5_5 | 0.6507 | 0.06588 | 16.03 | 16.53 | 15.61 | +0.77 | +0.50 | -4.13 to +4.67 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_fall | g1_1 | 0.02305 | 0.001327 | 9.66 | 10.25 | 9.54 | +1.42 | +0.58 | -2.23 to +3.69 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_fall | g3_5 | 0.1225 | 0.06588 | 18.40 | 18.33 | 18.01 | +2.86 | -0.07 | -5.25 to +4.80 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_fall | g5_3 | 0.6507 | 0.009351 | 39.24 | 35.24 | 37.66 | -0.08 | -4.00 | -17.45 to +8.68 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_fall | g5_5 | 0.6507 | 0.06588 | 42.01 | 38.78 | 40.51 | +1.46 | -3.23 | -18.35 to +11.35 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | fall_transition | g1_1 | 0.02305 | 0.001327 | 0.88 | 0.94 | 0.93 | +0.03 | +0.06 | -0.19 to +0.34 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | fall_transition | g3_5 | 0.1225 | 0.06588 | 13.07 | 12.59 | 13.22 | +2.37 | -0.47 | -3.86 to +2.97 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | fall_transition | g5_3 | 0.6507 | 0.009351 | 1.90 | 2.25 | 1.96 | +0.45 | +0.35 | -0.26 to +0.87 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | fall_transition | g5_5 | 0.6507 | 0.06588 | 13.08 | 12.55 | 13.21 | +2.27 | -0.53 | -3.92 to +2.93 (holds zero) |
| dfrtp_1:D:CLK:setup_rising | rise_constraint | g1_1 | 0.5 | 0.5 | 41.72 | 33.46 | 38.70 | +0.71 | -8.26 | -20.01 to +2.16 (holds zero) |

| Arc | Table | Point | index_1 | index_2 | Early (ps) | Late (ps) | Plain (ps) | Mean shift (ps) | Late - early (ps) | 95% interval (ps) |
|---|---|---|---|---|---|---|---|---|---|---|

| Arc | Table | Point | index_1 | index_2 | Early (ps) | Late (ps) | Plain (ps) | Mean shift (ps) | Late - early (ps) | 95% interval (ps) |
|---|---|---|---|---|---|---|---|---|---|---|

## Constraint searches

Each sample's constraint search starts at the nominal value and steps on the nominal slope of its merit. A point costs its reference run and its trials.

| Cell | Method | Searches | Transients a point | Most |
|---|---|---|---|---|
| dfrtp_1 | kit_mc | 1005 | 6.12 | 14 |

## Transients and core-seconds

| Part | Transients | Core-s |
|---|---|---|
| characterise | not counted | 8 |
| check | not counted | 11 |
| constraint checks | 269 | 63 |
| kit_mc samples | 11,782 | 5187 |
| liberty | not counted | 6 |
| nominal tables | 3,173 | 977 |
| timed path | 2 | not recorded |

## CI run

The figures above come from one run of `.ci/run` in a clean clone at commit aa402a3, beside the shared lock folder, with an empty HOME, on this machine (8 cores, `--jobs 8`). It took 21.4 minutes from clone to verdict. `signoff run signoff/anvil_spread.toml` ended with `SIGNOFF OPEN anvil_spread (not signed off): 6 passed; open: liberty; not applicable: spec, goals`: logic passed on all three cells, 73 of 73 arcs items passed (setup, hold and pulse width of dlxtn_1 and dlclkp_4 among them), the reference median was within its bound, the committed Liberty sample equalled the built one, the lock passed, and all three faults were caught, the latch-length fault on dlclkp_4 GATE setup_rising rise_constraint at the centre. Only the ss and ff corners stand open. The budget script printed the table below and `15,226 transients within the budget of 24,000`. The latch-length fault rebuilds the 36 nominal decks of dlclkp_4 (641 transients) in signoff's copy of the project, which this count does not include.

| Part | Transients | Core-s |
|---|---|---|
| characterise | not counted | 8 |
| check | not counted | 11 |
| constraint checks | 269 | 63 |
| kit_mc samples | 11,782 | 5187 |
| liberty | not counted | 6 |
| nominal tables | 3,173 | 977 |
| report | not counted | 13 |
| timed path | 2 | not recorded |
| signoff extract | not counted | 6 |
| pytest | not counted | 95 |
| signoff run | not counted | 368 |
| total | 15,226 | 6734 |
