<!-- Generated: build/report/report.md of `.ci/run` in a clean clone at commit 929f42f, its figures copied to doc/ci_figures/, with the transient and core-seconds table and the sign-off verdict that .ci/run printed in the same run. -->

# anvil-spread report, profile ci

Made by `anvil-spread report --profile ci` at commit 929f42f on 2026-12-20 12:27 UTC, from the decks of `anvil-spread characterise` cached in build/cache.

## What this run covers

| Part | Status |
|---|---|
| cells dfrtp_1, dlxtn_1, dlclkp_4 | characterised at tt |
| methods kit_mc, gauss_vt, corr_gauss | 200 samples |
| device study of nfet_01v8, pfet_01v8_hvt, special_nfet_01v8 | 200 kit samples, model playback of gauss_vt, corr_gauss |
| gauss_vt, corr_gauss on dfrtp_1:Q:CLK:rising_edge | 100 samples at grid points (1, 1), (3, 5), (5, 3), (5, 5), (0, 0), (0, 6), (6, 0), (6, 6), paired with kit_mc, no library |
| LVF sigma on dfrtp_1:Q:CLK:rising_edge | fit at grid indices 0, 2, 4, 6 in both axes, with the midpoints of slew indices 2-4 and 4-6 |
| held-out points (1, 1), (3, 5), (5, 3), (5, 5) | checked |
| constraint LVF sigma on dfrtp_1:D:CLK:setup_rising/rise_constraint | fit at grid indices 0, 2 in both axes |
| constraint held-out points (1, 1) | checked |
| cells sdfxtp_2, edfxtp_1, sdlclkp_2 | not characterised yet |
| methods gld and sensitivity | not built yet |
| libraries of gauss_vt and corr_gauss, and the methods on every delay arc and point | full study only |
| device study at 1,000 samples | full study only |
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
| model_playback | tt | pass | gauss_vt, corr_gauss on 9 cell geometries, 200 samples each: 189 of 189 statistics within bounds; worst corr_gauss/pfet_01v8_hvt/0.42x0.15/delvto-mulu0/spearman error -0.1358 against bound 0.2 |
| pending_gates | tt | pass | no accuracy gate stands on signoff/pending (25 rows read) |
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

## Device study

Each device type is simulated alone at every geometry the cells use and at the Stolk sweep, in 200 kit Monte Carlo samples at tt (1.8 V, 25 C), one deck a sample holding every geometry. VT_lin and VT_sat are the gate voltages at which the drain current reaches 1e-07 A times W/L at VDS 0.05 V and 1.8 V. Ion is taken at VGS = VDS = 1.8 V, Ioff at VGS = 0, and DIBL is (VT_lin - VT_sat) / 1.75 V. PMOS voltages are mirrored and magnitudes reported. The figures of every sample are in build/devices/tt/fom.csv.

| Device | W x L (um) | VT_lin (V) | sigma VT_lin (mV) | sigma VT_sat (mV) | Ion (uA) | sigma Ion (%) | log10 Ioff | sigma log10 Ioff | DIBL (mV/V) | sigma DIBL (mV/V) |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42x0.15 | 0.7012 | 59.00 | 58.80 | 185.4 | 7.95 | -11.735 | 0.040 | 53.5 | 0.12 |
| nfet_01v8 | 0.64x0.15 | 0.6941 | 33.03 | 32.97 | 290.8 | 4.30 | -11.717 | 0.036 | 54.7 | 0.03 |
| nfet_01v8 | 0.65x0.15 | 0.6938 | 32.62 | 32.56 | 296.2 | 4.23 | -11.716 | 0.030 | 54.7 | 0.03 |
| pfet_01v8_hvt | 0.42x0.15 | 0.8697 | 20.08 | 20.32 | 55.4 | 3.72 | -11.391 | 0.000 | 49.8 | 0.14 |
| pfet_01v8_hvt | 0.64x0.15 | 0.8680 | 16.48 | 16.58 | 85.2 | 2.95 | -11.489 | 0.001 | 62.4 | 0.06 |
| pfet_01v8_hvt | 0.75x0.15 | 0.8777 | 14.43 | 14.46 | 100.5 | 2.58 | -11.486 | 0.000 | 66.9 | 0.02 |
| pfet_01v8_hvt | 0.84x0.15 | 0.8853 | 13.81 | 13.82 | 112.7 | 2.47 | -11.484 | 0.000 | 69.6 | 0.01 |
| pfet_01v8_hvt | 1x0.15 | 0.8970 | 12.32 | 12.30 | 133.7 | 2.21 | -11.480 | 0.000 | 72.9 | 0.01 |
| special_nfet_01v8 | 0.36x0.15 | 0.6672 | 27.43 | 32.19 | 184.0 | 3.41 | -11.733 | 0.021 | 52.2 | 4.77 |

### Pairing normals

Each device's standard normal is its printed threshold draw (delvto, or vth0 on special_nfet_01v8) less the nominal, over the kit's own sigma for that geometry, which ngspice evaluates from the kit's mismatch expression. The table gives them over every sample and geometry of each type.

| Device | Parameter | Geometries | Normals | Mean | Standard deviation |
|---|---|---|---|---|---|
| nfet_01v8 | delvto | 18 | 3600 | +0.007 | 1.004 |
| pfet_01v8_hvt | delvto | 19 | 3800 | +0.005 | 0.995 |
| special_nfet_01v8 | vth0 | 1 | 200 | -0.095 | 1.059 |

## Stolk's constant

sigma(VT_lin) = c2 / (sqrt(2) sqrt(W L)) is fitted for each device type by weighted least squares through the origin, each geometry weighted by the inverse variance of its sigma, with a 95% bootstrap interval over the samples (2000 resamples, fixed seed).

| Device | Geometries | c2 (mV um) | 95% interval | Largest departure (um) | sigma (mV) | fitted (mV) | ratio |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 18 | 6.95 | 6.68 to 7.11 | 0.42 x 0.15 | 59.00 | 19.59 | 3.01 |
| pfet_01v8_hvt | 19 | 7.40 | 7.18 to 7.50 | 5 x 0.3 | 4.75 | 4.27 | 1.11 |
| special_nfet_01v8 | 1 | 9.01 | 8.22 to 9.82 | 0.36 x 0.15 | 27.43 | 27.43 | 1.00 |

![Stolk plot](ci_figures/stolk.tt.png)

| Device | W x L (um) | sigma VT_lin (mV) | c2 x (mV) | Residual (mV) | Ratio |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42 x 0.15 | 59.00 | 19.59 | +39.42 | 3.01 |
| nfet_01v8 | 0.64 x 0.15 | 33.03 | 15.87 | +17.16 | 2.08 |
| nfet_01v8 | 0.65 x 0.15 | 32.62 | 15.74 | +16.87 | 2.07 |
| nfet_01v8 | 0.42 x 0.3 | 27.08 | 13.85 | +13.23 | 1.96 |
| nfet_01v8 | 0.42 x 0.5 | 16.09 | 10.73 | +5.36 | 1.50 |
| nfet_01v8 | 0.42 x 1 | 10.15 | 7.59 | +2.56 | 1.34 |
| nfet_01v8 | 1 x 0.15 | 20.47 | 12.69 | +7.77 | 1.61 |
| nfet_01v8 | 1 x 0.3 | 10.52 | 8.98 | +1.55 | 1.17 |
| nfet_01v8 | 1 x 0.5 | 6.74 | 6.95 | -0.21 | 0.97 |
| nfet_01v8 | 1 x 1 | 4.26 | 4.92 | -0.66 | 0.87 |
| nfet_01v8 | 2 x 0.15 | 11.36 | 8.98 | +2.38 | 1.27 |
| nfet_01v8 | 2 x 0.3 | 6.35 | 6.35 | +0.00 | 1.00 |
| nfet_01v8 | 2 x 0.5 | 4.16 | 4.92 | -0.76 | 0.85 |
| nfet_01v8 | 2 x 1 | 2.66 | 3.48 | -0.82 | 0.76 |
| nfet_01v8 | 5 x 0.15 | 6.08 | 5.68 | +0.41 | 1.07 |
| nfet_01v8 | 5 x 0.3 | 3.47 | 4.01 | -0.54 | 0.87 |
| nfet_01v8 | 5 x 0.5 | 2.26 | 3.11 | -0.85 | 0.73 |
| nfet_01v8 | 5 x 1 | 1.65 | 2.20 | -0.55 | 0.75 |
| pfet_01v8_hvt | 0.42 x 0.15 | 20.08 | 20.85 | -0.77 | 0.96 |
| pfet_01v8_hvt | 0.64 x 0.15 | 16.48 | 16.89 | -0.42 | 0.98 |
| pfet_01v8_hvt | 0.75 x 0.15 | 14.43 | 15.61 | -1.18 | 0.92 |
| pfet_01v8_hvt | 0.84 x 0.15 | 13.81 | 14.75 | -0.93 | 0.94 |
| pfet_01v8_hvt | 1 x 0.15 | 12.32 | 13.52 | -1.20 | 0.91 |
| pfet_01v8_hvt | 0.42 x 0.3 | 15.07 | 14.75 | +0.33 | 1.02 |
| pfet_01v8_hvt | 0.42 x 0.5 | 12.16 | 11.42 | +0.74 | 1.06 |
| pfet_01v8_hvt | 0.42 x 1 | 7.78 | 8.08 | -0.30 | 0.96 |
| pfet_01v8_hvt | 1 x 0.3 | 10.14 | 9.56 | +0.59 | 1.06 |
| pfet_01v8_hvt | 1 x 0.5 | 7.45 | 7.40 | +0.05 | 1.01 |
| pfet_01v8_hvt | 1 x 1 | 5.65 | 5.23 | +0.41 | 1.08 |
| pfet_01v8_hvt | 2 x 0.15 | 9.13 | 9.56 | -0.43 | 0.96 |
| pfet_01v8_hvt | 2 x 0.3 | 7.47 | 6.76 | +0.71 | 1.11 |
| pfet_01v8_hvt | 2 x 0.5 | 5.18 | 5.23 | -0.05 | 0.99 |
| pfet_01v8_hvt | 2 x 1 | 3.67 | 3.70 | -0.03 | 0.99 |
| pfet_01v8_hvt | 5 x 0.15 | 5.75 | 6.04 | -0.29 | 0.95 |
| pfet_01v8_hvt | 5 x 0.3 | 4.75 | 4.27 | +0.47 | 1.11 |
| pfet_01v8_hvt | 5 x 0.5 | 3.64 | 3.31 | +0.33 | 1.10 |
| pfet_01v8_hvt | 5 x 1 | 2.41 | 2.34 | +0.07 | 1.03 |
| special_nfet_01v8 | 0.36 x 0.15 | 27.43 | 27.43 | +0.00 | 1.00 |

- nfet_01v8: 11 of 18 geometries lie above the line. The largest departure is W 0.42 by L 0.15 um at 3.01 times the fitted sigma (59.0 mV against 19.6 mV).
- pfet_01v8_hvt: 9 of 19 geometries lie above the line. The largest departure is W 5 by L 0.3 um at 1.11 times the fitted sigma (4.7 mV against 4.3 mV).
- special_nfet_01v8: one geometry only, so c2 is that geometry's sigma over its x and the relation is not tested.

## Figure-of-merit correlations

The kit's device samples and each generated method's played-back devices (simulated in ngspice with the method's drawn delvto and mulu0, sample k paired with kit sample k) at the smallest geometry of each device type in the cells. rho_s is Spearman's rank correlation.

![nfet_01v8 0.42x0.15](ci_figures/scatter.nfet_01v8.tt.png)

![pfet_01v8_hvt 0.42x0.15](ci_figures/scatter.pfet_01v8_hvt.tt.png)

![special_nfet_01v8 0.36x0.15](ci_figures/scatter.special_nfet_01v8.tt.png)

| Device | W x L (um) | Pair | kit_mc | gauss_vt | corr_gauss |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.42x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.42x0.15 | vt_lin-dibl | +1.000 | +1.000 | +0.979 |
| nfet_01v8 | 0.64x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.64x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-dibl | +1.000 | +1.000 | +0.978 |
| nfet_01v8 | 0.65x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.65x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-dibl | +1.000 | +1.000 | +0.982 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-dibl | -1.000 | -1.000 | -0.998 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-dibl | -1.000 | -1.000 | -0.992 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-ion | -1.000 | -1.000 | -0.999 |
| pfet_01v8_hvt | 0.75x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-dibl | -0.999 | -1.000 | -0.952 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-ion | -1.000 | -1.000 | -0.999 |
| pfet_01v8_hvt | 0.84x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-dibl | -0.764 | -0.765 | -0.599 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-ion | -1.000 | -1.000 | -0.999 |
| pfet_01v8_hvt | 1x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-dibl | +0.991 | +0.994 | +0.772 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-ion | -0.817 | -1.000 | -0.582 |
| special_nfet_01v8 | 0.36x0.15 | vt_sat-log_ioff | -0.987 | -1.000 | -1.000 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-dibl | -0.449 | +1.000 | -0.519 |

## Where Gaussian VT loses correlation

The change is the method's Spearman correlation less the kit's, on paired samples, with its 95% bootstrap interval (2000 resamples of the sample rows, fixed seed). A change whose interval excludes zero and whose size is at least 0.05 is called a loss.

Gaussian VT loses correlation on 2 device and pair entries:
- special_nfet_01v8 0.36x0.15, vt_lin-dibl: +1.449 (+1.328 to +1.561)
- special_nfet_01v8 0.36x0.15, vt_lin-ion: -0.183 (-0.247 to -0.139)

| Device | W x L (um) | Pair | Method | kit_mc rho_s | Change | 95% interval |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.001 |
| nfet_01v8 | 0.42x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_lin-dibl | gauss_vt | +1.000 | +0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_lin-dibl | corr_gauss | +1.000 | -0.021 | -0.031 to -0.016 |
| nfet_01v8 | 0.64x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.001 |
| nfet_01v8 | 0.64x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-dibl | gauss_vt | +1.000 | -0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-dibl | corr_gauss | +1.000 | -0.022 | -0.032 to -0.016 |
| nfet_01v8 | 0.65x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.001 |
| nfet_01v8 | 0.65x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-dibl | gauss_vt | +1.000 | +0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-dibl | corr_gauss | +1.000 | -0.018 | -0.026 to -0.013 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.001 |
| pfet_01v8_hvt | 0.42x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-dibl | gauss_vt | -1.000 | -0.000 | -0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-dibl | corr_gauss | -1.000 | +0.002 | +0.002 to +0.004 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.001 |
| pfet_01v8_hvt | 0.64x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-dibl | gauss_vt | -1.000 | +0.000 | -0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-dibl | corr_gauss | -1.000 | +0.008 | +0.006 to +0.012 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.001 | +0.000 to +0.002 |
| pfet_01v8_hvt | 0.75x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-dibl | gauss_vt | -0.999 | -0.000 | -0.001 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-dibl | corr_gauss | -0.999 | +0.048 | +0.036 to +0.067 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.001 | +0.001 to +0.002 |
| pfet_01v8_hvt | 0.84x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-dibl | gauss_vt | -0.764 | -0.000 | -0.011 to +0.011 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-dibl | corr_gauss | -0.764 | +0.165 | +0.076 to +0.264 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.001 | +0.001 to +0.002 |
| pfet_01v8_hvt | 1x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 1x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-dibl | gauss_vt | +0.991 | +0.004 | +0.000 to +0.009 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-dibl | corr_gauss | +0.991 | -0.219 | -0.299 to -0.155 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-ion | gauss_vt | -0.817 | -0.183 | -0.247 to -0.139 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-ion | corr_gauss | -0.817 | +0.235 | +0.132 to +0.344 |
| special_nfet_01v8 | 0.36x0.15 | vt_sat-log_ioff | gauss_vt | -0.987 | -0.013 | -0.021 to -0.010 |
| special_nfet_01v8 | 0.36x0.15 | vt_sat-log_ioff | corr_gauss | -0.987 | -0.013 | -0.021 to -0.010 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-dibl | gauss_vt | -0.449 | +1.449 | +1.328 to +1.561 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-dibl | corr_gauss | -0.449 | -0.070 | -0.238 to +0.102 |

## Re-extraction round trip

Each method's played-back devices are re-extracted through the same Jacobian as the kit's samples. A method that draws no mulu0 (Gaussian VT) shows the spread the linear re-extraction gives a parameter that was never varied. Standard deviations, delvto in mV and mulu0 in percent.

| Method | Device | W x L (um) | kit delvto | applied delvto | re-extracted delvto | kit mulu0 | applied mulu0 | re-extracted mulu0 |
|---|---|---|---|---|---|---|---|---|
| gauss_vt | nfet_01v8 | 0.42x0.15 | 60.46 | 60.07 | 63.25 | 0.538 | 0.000 | 0.596 |
| gauss_vt | nfet_01v8 | 0.64x0.15 | 34.50 | 32.54 | 34.35 | 0.185 | 0.000 | 0.182 |
| gauss_vt | nfet_01v8 | 0.65x0.15 | 33.43 | 32.32 | 33.50 | 0.174 | 0.000 | 0.175 |
| gauss_vt | pfet_01v8_hvt | 0.42x0.15 | 23.22 | 22.64 | 23.62 | 0.094 | 0.000 | 0.096 |
| gauss_vt | pfet_01v8_hvt | 0.64x0.15 | 18.74 | 18.79 | 19.32 | 0.105 | 0.000 | 0.111 |
| gauss_vt | pfet_01v8_hvt | 0.75x0.15 | 16.22 | 15.46 | 15.73 | 0.111 | 0.000 | 0.103 |
| gauss_vt | pfet_01v8_hvt | 0.84x0.15 | 15.46 | 14.90 | 15.15 | 0.145 | 0.000 | 0.140 |
| gauss_vt | pfet_01v8_hvt | 1x0.15 | 13.68 | 12.81 | 12.97 | 0.143 | 0.000 | 0.126 |
| gauss_vt | special_nfet_01v8 | 0.36x0.15 | 34.09 | 28.34 | 30.00 | 9.519 | 0.000 | 1.143 |
| corr_gauss | nfet_01v8 | 0.42x0.15 | 60.46 | 62.93 | 67.64 | 0.538 | 0.547 | 0.952 |
| corr_gauss | nfet_01v8 | 0.64x0.15 | 34.50 | 34.38 | 36.53 | 0.185 | 0.182 | 0.303 |
| corr_gauss | nfet_01v8 | 0.65x0.15 | 33.43 | 33.49 | 35.01 | 0.174 | 0.162 | 0.262 |
| corr_gauss | pfet_01v8_hvt | 0.42x0.15 | 23.22 | 23.61 | 25.14 | 0.094 | 0.100 | 0.151 |
| corr_gauss | pfet_01v8_hvt | 0.64x0.15 | 18.74 | 19.29 | 19.81 | 0.105 | 0.098 | 0.145 |
| corr_gauss | pfet_01v8_hvt | 0.75x0.15 | 16.22 | 15.75 | 16.08 | 0.111 | 0.117 | 0.163 |
| corr_gauss | pfet_01v8_hvt | 0.84x0.15 | 15.46 | 15.16 | 15.62 | 0.145 | 0.150 | 0.220 |
| corr_gauss | pfet_01v8_hvt | 1x0.15 | 13.68 | 12.99 | 13.24 | 0.143 | 0.150 | 0.211 |
| corr_gauss | special_nfet_01v8 | 0.36x0.15 | 34.09 | 36.11 | 39.32 | 9.519 | 9.798 | 11.276 |

## Generated methods

Each generated method runs 100 samples at the points below, sample k paired with kit sample k through each transistor's threshold normal, and is set against the same 100 kit samples. CI writes no library from them.

### gauss_vt, dfrtp_1:Q:CLK:rising_edge

| Table | Point | index_1 | index_2 | kit early (ps) | early (ps) | kit late (ps) | late (ps) | kit plain (ps) | plain (ps) |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise | f0_0 | 0.01 | 0.0005 | 10.68 | 11.06 | 15.44 | 16.08 | 11.66 | 12.11 |
| cell_rise | f0_3 | 0.01 | 0.1749 | 36.16 | 34.79 | 40.89 | 39.37 | 34.80 | 33.70 |
| cell_rise | f5_0 | 1.5 | 0.0005 | 78.54 | 81.71 | 82.35 | 85.87 | 79.16 | 82.40 |
| cell_rise | f5_3 | 1.5 | 0.1749 | 80.39 | 83.17 | 86.34 | 89.09 | 84.19 | 86.69 |
| cell_rise | g1_1 | 0.02305 | 0.001327 | 10.76 | 11.16 | 15.81 | 16.45 | 11.93 | 12.39 |
| cell_rise | g3_5 | 0.1225 | 0.06588 | 17.38 | 16.73 | 22.87 | 23.06 | 18.96 | 19.01 |
| cell_rise | g5_3 | 0.6507 | 0.009351 | 37.48 | 39.05 | 41.04 | 42.56 | 37.68 | 39.20 |
| cell_rise | g5_5 | 0.6507 | 0.06588 | 34.15 | 35.26 | 45.05 | 46.62 | 39.27 | 40.55 |
| rise_transition | f0_0 | 0.01 | 0.0005 | 0.93 | 0.93 | 0.80 | 0.81 | 0.84 | 0.86 |
| rise_transition | f0_3 | 0.01 | 0.1749 | 41.39 | 39.20 | 49.32 | 46.66 | 42.50 | 40.41 |
| rise_transition | f5_0 | 1.5 | 0.0005 | 0.92 | 0.92 | 0.79 | 0.80 | 0.83 | 0.85 |
| rise_transition | f5_3 | 1.5 | 0.1749 | 41.38 | 39.51 | 49.52 | 46.63 | 42.59 | 40.37 |
| rise_transition | g1_1 | 0.02305 | 0.001327 | 1.01 | 1.03 | 0.96 | 0.94 | 0.95 | 0.96 |
| rise_transition | g3_5 | 0.1225 | 0.06588 | 15.81 | 15.07 | 18.84 | 17.82 | 16.23 | 15.42 |
| rise_transition | g5_3 | 0.6507 | 0.009351 | 2.57 | 2.49 | 2.87 | 2.72 | 2.51 | 2.40 |
| rise_transition | g5_5 | 0.6507 | 0.06588 | 15.87 | 15.15 | 18.84 | 17.77 | 16.24 | 15.43 |
| cell_fall | f0_0 | 0.01 | 0.0005 | 8.29 | 8.12 | 11.77 | 12.40 | 9.27 | 9.36 |
| cell_fall | f0_3 | 0.01 | 0.1749 | 33.07 | 32.31 | 36.64 | 37.16 | 33.20 | 33.20 |
| cell_fall | f5_0 | 1.5 | 0.0005 | 82.94 | 86.55 | 73.25 | 75.06 | 78.46 | 81.38 |
| cell_fall | f5_3 | 1.5 | 0.1749 | 99.09 | 102.02 | 79.95 | 81.71 | 86.51 | 89.23 |
| cell_fall | g1_1 | 0.02305 | 0.001327 | 8.66 | 8.48 | 12.09 | 12.77 | 9.59 | 9.68 |
| cell_fall | g3_5 | 0.1225 | 0.06588 | 17.54 | 16.78 | 20.62 | 21.73 | 18.38 | 18.48 |
| cell_fall | g5_3 | 0.6507 | 0.009351 | 42.53 | 44.73 | 32.14 | 32.28 | 37.39 | 38.61 |
| cell_fall | g5_5 | 0.6507 | 0.06588 | 45.85 | 47.53 | 35.79 | 36.42 | 40.30 | 41.45 |
| fall_transition | f0_0 | 0.01 | 0.0005 | 0.69 | 0.69 | 0.83 | 0.84 | 0.79 | 0.80 |
| fall_transition | f0_3 | 0.01 | 0.1749 | 37.99 | 38.09 | 37.53 | 37.60 | 37.67 | 37.75 |
| fall_transition | f5_0 | 1.5 | 0.0005 | 0.70 | 0.69 | 0.84 | 0.85 | 0.79 | 0.80 |
| fall_transition | f5_3 | 1.5 | 0.1749 | 37.82 | 37.98 | 37.55 | 37.59 | 37.60 | 37.67 |
| fall_transition | g1_1 | 0.02305 | 0.001327 | 0.78 | 0.78 | 0.86 | 0.87 | 0.86 | 0.87 |
| fall_transition | g3_5 | 0.1225 | 0.06588 | 13.99 | 14.04 | 14.10 | 14.10 | 13.91 | 13.93 |
| fall_transition | g5_3 | 0.6507 | 0.009351 | 1.86 | 1.88 | 2.42 | 2.42 | 2.00 | 2.01 |
| fall_transition | g5_5 | 0.6507 | 0.06588 | 13.99 | 14.02 | 14.08 | 14.12 | 13.91 | 13.93 |

### corr_gauss, dfrtp_1:Q:CLK:rising_edge

| Table | Point | index_1 | index_2 | kit early (ps) | early (ps) | kit late (ps) | late (ps) | kit plain (ps) | plain (ps) |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise | f0_0 | 0.01 | 0.0005 | 10.68 | 11.37 | 15.44 | 16.53 | 11.66 | 12.41 |
| cell_rise | f0_3 | 0.01 | 0.1749 | 36.16 | 34.76 | 40.89 | 39.64 | 34.80 | 33.71 |
| cell_rise | f5_0 | 1.5 | 0.0005 | 78.54 | 85.06 | 82.35 | 89.17 | 79.16 | 85.76 |
| cell_rise | f5_3 | 1.5 | 0.1749 | 80.39 | 85.73 | 86.34 | 92.01 | 84.19 | 89.66 |
| cell_rise | g1_1 | 0.02305 | 0.001327 | 10.76 | 11.43 | 15.81 | 16.92 | 11.93 | 12.70 |
| cell_rise | g3_5 | 0.1225 | 0.06588 | 17.38 | 16.59 | 22.87 | 23.29 | 18.96 | 19.27 |
| cell_rise | g5_3 | 0.6507 | 0.009351 | 37.48 | 40.82 | 41.04 | 43.92 | 37.68 | 40.75 |
| cell_rise | g5_5 | 0.6507 | 0.06588 | 34.15 | 36.90 | 45.05 | 47.58 | 39.27 | 42.01 |
| rise_transition | f0_0 | 0.01 | 0.0005 | 0.93 | 0.95 | 0.80 | 0.81 | 0.84 | 0.87 |
| rise_transition | f0_3 | 0.01 | 0.1749 | 41.39 | 39.18 | 49.32 | 47.50 | 42.50 | 40.58 |
| rise_transition | f5_0 | 1.5 | 0.0005 | 0.92 | 0.93 | 0.79 | 0.80 | 0.83 | 0.86 |
| rise_transition | f5_3 | 1.5 | 0.1749 | 41.38 | 39.35 | 49.52 | 47.69 | 42.59 | 40.54 |
| rise_transition | g1_1 | 0.02305 | 0.001327 | 1.01 | 1.04 | 0.96 | 0.95 | 0.95 | 0.97 |
| rise_transition | g3_5 | 0.1225 | 0.06588 | 15.81 | 14.97 | 18.84 | 18.20 | 16.23 | 15.49 |
| rise_transition | g5_3 | 0.6507 | 0.009351 | 2.57 | 2.45 | 2.87 | 2.81 | 2.51 | 2.41 |
| rise_transition | g5_5 | 0.6507 | 0.06588 | 15.87 | 15.03 | 18.84 | 18.10 | 16.24 | 15.48 |
| cell_fall | f0_0 | 0.01 | 0.0005 | 8.29 | 9.11 | 11.77 | 11.85 | 9.27 | 9.56 |
| cell_fall | f0_3 | 0.01 | 0.1749 | 33.07 | 32.36 | 36.64 | 39.12 | 33.20 | 34.14 |
| cell_fall | f5_0 | 1.5 | 0.0005 | 82.94 | 90.54 | 73.25 | 78.28 | 78.46 | 84.61 |
| cell_fall | f5_3 | 1.5 | 0.1749 | 99.09 | 106.12 | 79.95 | 84.64 | 86.51 | 92.68 |
| cell_fall | g1_1 | 0.02305 | 0.001327 | 8.66 | 9.57 | 12.09 | 12.13 | 9.59 | 9.90 |
| cell_fall | g3_5 | 0.1225 | 0.06588 | 17.54 | 18.11 | 20.62 | 21.77 | 18.38 | 18.96 |
| cell_fall | g5_3 | 0.6507 | 0.009351 | 42.53 | 47.16 | 32.14 | 33.68 | 37.39 | 40.09 |
| cell_fall | g5_5 | 0.6507 | 0.06588 | 45.85 | 49.99 | 35.79 | 36.88 | 40.30 | 42.98 |
| fall_transition | f0_0 | 0.01 | 0.0005 | 0.69 | 0.70 | 0.83 | 0.87 | 0.79 | 0.82 |
| fall_transition | f0_3 | 0.01 | 0.1749 | 37.99 | 39.04 | 37.53 | 39.02 | 37.67 | 38.92 |
| fall_transition | f5_0 | 1.5 | 0.0005 | 0.70 | 0.71 | 0.84 | 0.87 | 0.79 | 0.82 |
| fall_transition | f5_3 | 1.5 | 0.1749 | 37.82 | 38.93 | 37.55 | 39.08 | 37.60 | 38.83 |
| fall_transition | g1_1 | 0.02305 | 0.001327 | 0.78 | 0.80 | 0.86 | 0.89 | 0.86 | 0.89 |
| fall_transition | g3_5 | 0.1225 | 0.06588 | 13.99 | 14.33 | 14.10 | 14.68 | 13.91 | 14.36 |
| fall_transition | g5_3 | 0.6507 | 0.009351 | 1.86 | 1.92 | 2.42 | 2.51 | 2.00 | 2.07 |
| fall_transition | g5_5 | 0.6507 | 0.06588 | 13.99 | 14.34 | 14.08 | 14.65 | 13.91 | 14.37 |

## Constraint searches

Each sample's constraint search starts at the nominal value and steps on the nominal slope of its merit. A point costs its reference run and its trials.

| Cell | Method | Searches | Transients a point | Most |
|---|---|---|---|---|
| dfrtp_1 | kit_mc | 1005 | 6.12 | 14 |

## Transients and core-seconds

| Part | Transients | Core-s |
|---|---|---|
| characterise | not counted | 10 |
| check | not counted | 26 |
| constraint checks | 269 | 71 |
| corr_gauss playback | 0 | 164 |
| corr_gauss samples | 800 | 492 |
| device study | 0 | 337 |
| devices | not counted | 6 |
| gauss_vt playback | 0 | 178 |
| gauss_vt samples | 800 | 477 |
| kit_mc samples | 11,782 | 4653 |
| liberty | not counted | 10 |
| models | not counted | 2 |
| nominal tables | 3,173 | 745 |
| timed path | 2 | not recorded |

## CI run

The figures above come from one run of `.ci/run` in a clean clone at commit 929f42f, beside the shared lock folder, with an empty HOME, on this machine (8 cores, `--jobs 8`). It took 27.6 minutes from clone to verdict. `signoff run signoff/anvil_spread.toml` ended with `SIGNOFF OPEN anvil_spread (not signed off): 6 passed; open: liberty; not applicable: spec, goals`: logic passed on all three cells, 73 of 73 arcs items passed, the reference median was within its bound, the committed Liberty sample equalled the built one, the lock passed, and all three faults were caught. Only the ss and ff corners stand open. The budget script printed the table below and `16,826 transients within the budget of 24,000`. The device study and the playback run DC sweeps and operating points only, so they count no transients. The latch-length fault rebuilds the nominal decks of dlclkp_4 in signoff's copy of the project, which this count does not include.

| Part | Transients | Core-s |
|---|---|---|
| characterise | not counted | 10 |
| check | not counted | 26 |
| constraint checks | 269 | 71 |
| corr_gauss playback | 0 | 164 |
| corr_gauss samples | 800 | 492 |
| device study | 0 | 337 |
| devices | not counted | 6 |
| gauss_vt playback | 0 | 178 |
| gauss_vt samples | 800 | 477 |
| kit_mc samples | 11,782 | 4653 |
| liberty | not counted | 10 |
| models | not counted | 2 |
| nominal tables | 3,173 | 745 |
| report | not counted | 183 |
| timed path | 2 | not recorded |
| signoff extract | not counted | 5 |
| pytest | not counted | 114 |
| signoff run | not counted | 376 |
| total | 16,826 | 7848 |
