<!-- Generated: build/report/report.md of `.ci/run` in a clean clone at commit 0e681d2, its figures copied to doc/ci_figures/; its own table of transients and core-seconds is replaced by the two tables that .ci/run printed in the same run, which add the timed commands and the wall time of each phase, and the sign-off verdict of that run follows. -->

# anvil-spread report, profile ci

Made by `anvil-spread report --profile ci` at commit 0e681d2 on 2026-12-22 05:46 UTC, from the decks of `anvil-spread characterise` cached in build/cache.

## What this run covers

| Part | Status |
|---|---|
| cells dfrtp_1, sdfxtp_2, edfxtp_1, dlxtn_1, dlclkp_4, sdlclkp_2 | characterised at tt |
| methods kit_mc, gauss_vt, corr_gauss, gld, sensitivity | 200 samples |
| device study of nfet_01v8, pfet_01v8_hvt, special_nfet_01v8 | 200 kit samples, model playback of gauss_vt, corr_gauss, gld, sensitivity |
| gauss_vt, corr_gauss, gld, sensitivity on dfrtp_1:Q:CLK:rising_edge | 100 samples at grid points (1, 1), (3, 5), (5, 3), (5, 5), (0, 0), (0, 6), (6, 0), (6, 6), paired with kit_mc, no library |
| LVF sigma on dfrtp_1:Q:CLK:rising_edge | fit at grid indices 0, 2, 4, 6 in both axes, with the midpoints of slew indices 2-4 and 4-6 |
| held-out points (1, 1), (3, 5), (5, 3), (5, 5) | checked |
| constraint LVF sigma on dfrtp_1:D:CLK:setup_rising/rise_constraint | fit at the edge points (0, 0), (1, 0), (2, 0), (2, 1), (2, 2), (1, 2), (0, 2), (0, 1) by the eight-term quadratic surface in linear slews, searched in that order |
| constraint held-out points (1, 1) | checked |
| libraries of gauss_vt, corr_gauss, gld and sensitivity, and the methods on every delay arc and point | full study only |
| device study at 1,000 samples | full study only |
| LVF sigma on dfrtp_1 RESET_B to Q, dlxtn_1 GATE_N to Q and D to Q, dlclkp_4 CLK to GCLK, sdfxtp_2 and edfxtp_1 CLK to Q, sdlclkp_2 CLK to GCLK | full study only |
| statistical path A (OpenSTA POCV against a Monte Carlo of the chain) | full study only |
| LVF sigma on dfrtp_1 D setup fall_constraint and D hold, dlxtn_1 D and dlclkp_4 GATE setup and hold | full study only |
| LVF sigma on sdfxtp_2 D, SCD and SCE, edfxtp_1 D and DE, sdlclkp_2 GATE and SCE setup and hold | not run yet |
| held-out points (1, 5), (3, 3), (5, 1), (1, 3), (3, 1) | full study only |
| ss and ff corners | next release |

## Checks

| Check | Corner | Status | Result |
|---|---|---|---|
| constraint_between | tt | pass | 668 of 668 values between the grid points (diagonals) within 5% or 2 ps of a direct search on the pasted extraction, each by its own criterion; worst dlxtn_1:D:GATE_N:setup_rising/fall_constraint/b7_0 at 0.95 times its bound |
| constraint_history | tt | pass | 6 of 6 values of 2 tables within 5% or 2 ps of a direct search on the pasted extraction after a set-up pulse that stored the level other than the output's starting level; worst dlxtn_1:D:GATE_N:hold_rising/rise_constraint/stored_1/h2 at (0.375, 0.04) ns, 0.60 times its bound |
| constraint_values | tt | pass | 52 of 52 centre values within 5% or 2 ps of a direct search on the pasted extraction, each by its own criterion |
| held_out_sigma | tt | pass | 34 of 34 entries within 1 ps; worst dfrtp_1:Q:CLK:rising_edge/ocv_sigma_cell_fall/late/g3_5 at +0.396 ps |
| mapping | tt | pass | 4 of 4 sky130_fd_sc_hd__dfrtp_1 mapped, 4 of 4 sky130_fd_sc_hd__dlxtn_1 mapped, 4 of 4 sky130_fd_sc_hd__edfxtp_1 mapped, 1 of 1 sky130_fd_sc_hd__dlclkp_4 instantiated, 1 of 1 sky130_fd_sc_hd__sdfxtp_2 instantiated, 1 of 1 sky130_fd_sc_hd__sdlclkp_2 instantiated |
| method_accuracy | tt | reported | reported, not gated: each method's early, late and plain sigma against kit_mc at its points, paired sample by sample, 95% simultaneous bootstrap band a method and arc (2000 resamples), bound 10% of the kit's sigma or 1 ps: gauss_vt 86 met, 0 missed, 10 undecided; corr_gauss 68 met, 0 missed, 28 undecided; gld 56 met, 0 missed, 40 undecided; sensitivity 55 met, 0 missed, 41 undecided |
| model_playback | tt | pass | gauss_vt, corr_gauss, gld on 9 cell geometries, 200 samples each: 269 of 269 statistics within bounds; worst corr_gauss/special_nfet_01v8/0.36x0.15/mulu0/mean error -0.2033 against bound 0.3 |
| pending_gates | tt | pass | no accuracy gate stands on signoff/pending (17 rows read) |
| timed_path | tt | pass | dfrtp_1 CLK to Q, dlxtn_1 D to Q with GATE_N low, into dfrtp_1 D; dlclkp_4 CLK to GCLK with GATE high, into dfrtp_1 CLK to Q; sdlclkp_2 CLK to GCLK with GATE high and SCE low, into sdfxtp_2 CLK to Q with SCE low, into edfxtp_1 D with DE high; 12 fF of wire on every net, clock slew 0.08 ns: latch worst arrival_rise +0.19%, clock_gate worst arrival_rise -0.80%, scan worst arrival_rise -1.13% against 10% |

## Nominal tables

- dfrtp_1:Q:CLK:rising_edge cell_rise: 13 by 13 points, 300.2 to 1826.5 ps
- dfrtp_1:Q:CLK:rising_edge rise_transition: 13 by 13 points, 32.5 to 1858.1 ps
- dfrtp_1:Q:CLK:rising_edge cell_fall: 13 by 13 points, 346.9 to 1166.1 ps
- dfrtp_1:Q:CLK:rising_edge fall_transition: 13 by 13 points, 29.9 to 750.5 ps
- dfrtp_1:Q:RESET_B:clear cell_fall: 13 by 13 points, 160.5 to 1350.1 ps
- dfrtp_1:Q:RESET_B:clear fall_transition: 13 by 13 points, 31.9 to 750.3 ps
- dfrtp_1:D:CLK:setup_rising rise_constraint: 9 by 8 points, -7.4 to 267.4 ps
- dfrtp_1:D:CLK:setup_rising fall_constraint: 9 by 8 points, -56.5 to 668.3 ps
- dfrtp_1:D:CLK:hold_rising rise_constraint: 9 by 8 points, -187.8 to 29.2 ps
- dfrtp_1:D:CLK:hold_rising fall_constraint: 9 by 8 points, -463.1 to 138.2 ps
- dfrtp_1:RESET_B:CLK:recovery_rising rise_constraint: 9 by 8 points, -416.2 to 255.0 ps
- dfrtp_1:RESET_B:CLK:removal_rising rise_constraint: 9 by 8 points, 287.8 to 916.2 ps
- dfrtp_1:CLK:CLK:min_pulse_width rise_constraint: 9 by 1 points, 159.1 to 437.4 ps
- dfrtp_1:CLK:CLK:min_pulse_width fall_constraint: 9 by 1 points, 237.8 to 928.2 ps
- dfrtp_1:RESET_B:RESET_B:min_pulse_width fall_constraint: 9 by 1 points, 301.1 to 1101.3 ps

| Pin | rise_capacitance (fF) | fall_capacitance (fF) |
|---|---|---|
| CLK | 2.070 | 2.069 |
| D | 2.150 | 2.150 |
| RESET_B | 3.787 | 3.742 |

Leakage is the power of every source at the end of a 20 us hold, with gmin at 1e-15 S.

| when | leakage_power (pW) |
|---|---|
| !RESET_B&!CLK&!D&!Q | 17.95 |
| !RESET_B&!CLK&D&!Q | 19.56 |
| !RESET_B&CLK&!D&!Q | 16.22 |
| !RESET_B&CLK&D&!Q | 24.36 |
| RESET_B&!CLK&!D&!Q | 16.76 |
| RESET_B&!CLK&D&!Q | 20.00 |
| RESET_B&CLK&!D&!Q | 14.04 |
| RESET_B&CLK&D&!Q | 22.16 |
| RESET_B&!CLK&!D&Q | 19.73 |
| RESET_B&!CLK&D&Q | 19.34 |
| RESET_B&CLK&!D&Q | 17.04 |
| RESET_B&CLK&D&Q | 25.04 |

- sdfxtp_2:Q:CLK:rising_edge cell_rise: 13 by 13 points, 279.2 to 1646.1 ps
- sdfxtp_2:Q:CLK:rising_edge rise_transition: 13 by 13 points, 21.5 to 1636.0 ps
- sdfxtp_2:Q:CLK:rising_edge cell_fall: 13 by 13 points, 298.8 to 1033.2 ps
- sdfxtp_2:Q:CLK:rising_edge fall_transition: 13 by 13 points, 18.7 to 660.7 ps
- sdfxtp_2:D:CLK:setup_rising rise_constraint: 9 by 8 points, 47.8 to 387.3 ps
- sdfxtp_2:D:CLK:setup_rising fall_constraint: 9 by 8 points, 32.0 to 732.4 ps
- sdfxtp_2:D:CLK:hold_rising rise_constraint: 9 by 8 points, -286.3 to -22.2 ps
- sdfxtp_2:D:CLK:hold_rising fall_constraint: 9 by 8 points, -511.9 to 50.3 ps
- sdfxtp_2:SCD:CLK:setup_rising rise_constraint: 9 by 8 points, 74.9 to 416.4 ps
- sdfxtp_2:SCD:CLK:setup_rising fall_constraint: 9 by 8 points, 102.7 to 750.7 ps
- sdfxtp_2:SCD:CLK:hold_rising rise_constraint: 9 by 8 points, -331.2 to -48.8 ps
- sdfxtp_2:SCD:CLK:hold_rising fall_constraint: 9 by 8 points, -533.9 to -11.8 ps
- sdfxtp_2:SCE:CLK:setup_rising rise_constraint: 9 by 8 points, 105.0 to 427.5 ps
- sdfxtp_2:SCE:CLK:setup_rising fall_constraint: 9 by 8 points, 122.5 to 678.6 ps
- sdfxtp_2:SCE:CLK:hold_rising rise_constraint: 9 by 8 points, -261.5 to -19.7 ps
- sdfxtp_2:SCE:CLK:hold_rising fall_constraint: 9 by 8 points, -488.1 to 44.1 ps
- sdfxtp_2:CLK:CLK:min_pulse_width rise_constraint: 9 by 1 points, 165.6 to 447.2 ps
- sdfxtp_2:CLK:CLK:min_pulse_width fall_constraint: 9 by 1 points, 261.8 to 920.3 ps

| Pin | rise_capacitance (fF) | fall_capacitance (fF) |
|---|---|---|
| CLK | 2.036 | 2.034 |
| D | 1.795 | 1.794 |
| SCD | 1.681 | 1.661 |
| SCE | 3.732 | 3.769 |

Leakage is the power of every source at the end of a 20 us hold, with gmin at 1e-15 S.

| when | leakage_power (pW) |
|---|---|
| !CLK&!D&!SCD&!SCE&!Q | 19.78 |
| !CLK&!D&!SCD&!SCE&Q | 14.75 |
| !CLK&!D&!SCD&SCE&!Q | 24.07 |
| !CLK&!D&!SCD&SCE&Q | 19.03 |
| !CLK&!D&SCD&!SCE&!Q | 19.82 |
| !CLK&!D&SCD&!SCE&Q | 14.80 |
| !CLK&!D&SCD&SCE&!Q | 22.28 |
| !CLK&!D&SCD&SCE&Q | 14.91 |
| !CLK&D&!SCD&!SCE&!Q | 23.37 |
| !CLK&D&!SCD&!SCE&Q | 15.99 |
| !CLK&D&!SCD&SCE&!Q | 23.58 |
| !CLK&D&!SCD&SCE&Q | 18.49 |
| !CLK&D&SCD&!SCE&!Q | 24.42 |
| !CLK&D&SCD&!SCE&Q | 17.16 |
| !CLK&D&SCD&SCE&!Q | 25.21 |
| !CLK&D&SCD&SCE&Q | 17.82 |
| CLK&!D&!SCD&!SCE&!Q | 16.79 |
| CLK&!D&!SCD&!SCE&Q | 10.85 |
| CLK&!D&!SCD&SCE&!Q | 21.04 |
| CLK&!D&!SCD&SCE&Q | 15.10 |
| CLK&!D&SCD&!SCE&!Q | 16.82 |
| CLK&!D&SCD&!SCE&Q | 10.88 |
| CLK&!D&SCD&SCE&!Q | 24.90 |
| CLK&!D&SCD&SCE&Q | 18.81 |
| CLK&D&!SCD&!SCE&!Q | 26.00 |
| CLK&D&!SCD&!SCE&Q | 19.89 |
| CLK&D&!SCD&SCE&!Q | 20.58 |
| CLK&D&!SCD&SCE&Q | 14.54 |
| CLK&D&SCD&!SCE&!Q | 27.14 |
| CLK&D&SCD&!SCE&Q | 21.00 |
| CLK&D&SCD&SCE&!Q | 27.81 |
| CLK&D&SCD&SCE&Q | 21.68 |

- edfxtp_1:Q:CLK:rising_edge cell_rise: 13 by 13 points, 303.7 to 1811.4 ps
- edfxtp_1:Q:CLK:rising_edge rise_transition: 13 by 13 points, 32.5 to 1820.9 ps
- edfxtp_1:Q:CLK:rising_edge cell_fall: 13 by 13 points, 324.9 to 1242.9 ps
- edfxtp_1:Q:CLK:rising_edge fall_transition: 13 by 13 points, 54.0 to 748.6 ps
- edfxtp_1:D:CLK:setup_rising rise_constraint: 9 by 8 points, 54.9 to 393.4 ps
- edfxtp_1:D:CLK:setup_rising fall_constraint: 9 by 8 points, 123.0 to 862.2 ps
- edfxtp_1:D:CLK:hold_rising rise_constraint: 9 by 8 points, -347.6 to -41.0 ps
- edfxtp_1:D:CLK:hold_rising fall_constraint: 9 by 8 points, -732.6 to -38.5 ps
- edfxtp_1:DE:CLK:setup_rising rise_constraint: 9 by 8 points, 158.6 to 448.1 ps
- edfxtp_1:DE:CLK:setup_rising fall_constraint: 9 by 8 points, 115.6 to 714.4 ps
- edfxtp_1:DE:CLK:hold_rising rise_constraint: 9 by 8 points, -353.3 to -56.2 ps
- edfxtp_1:DE:CLK:hold_rising fall_constraint: 9 by 8 points, -563.8 to -43.1 ps
- edfxtp_1:CLK:CLK:min_pulse_width rise_constraint: 9 by 1 points, 301.1 to 522.3 ps
- edfxtp_1:CLK:CLK:min_pulse_width fall_constraint: 9 by 1 points, 332.5 to 967.1 ps

| Pin | rise_capacitance (fF) | fall_capacitance (fF) |
|---|---|---|
| CLK | 2.036 | 2.032 |
| D | 1.426 | 1.460 |
| DE | 3.597 | 3.570 |

Leakage is the power of every source at the end of a 20 us hold, with gmin at 1e-15 S.

| when | leakage_power (pW) |
|---|---|
| !CLK&!D&!DE&!Q | 12.50 |
| !CLK&!D&!DE&Q | 14.73 |
| !CLK&!D&DE&!Q | 13.95 |
| !CLK&!D&DE&Q | 14.59 |
| !CLK&D&!DE&!Q | 12.07 |
| !CLK&D&!DE&Q | 17.67 |
| !CLK&D&DE&!Q | 19.88 |
| !CLK&D&DE&Q | 19.13 |
| CLK&!D&!DE&!Q | 13.25 |
| CLK&!D&!DE&Q | 19.79 |
| CLK&!D&DE&!Q | 14.74 |
| CLK&!D&DE&Q | 15.87 |
| CLK&D&!DE&!Q | 12.86 |
| CLK&D&!DE&Q | 22.71 |
| CLK&D&DE&!Q | 22.24 |
| CLK&D&DE&Q | 24.17 |

- dlxtn_1:Q:GATE_N:falling_edge cell_rise: 13 by 13 points, 384.5 to 2020.8 ps
- dlxtn_1:Q:GATE_N:falling_edge rise_transition: 13 by 13 points, 25.7 to 1722.3 ps
- dlxtn_1:Q:GATE_N:falling_edge cell_fall: 13 by 13 points, 249.1 to 1252.5 ps
- dlxtn_1:Q:GATE_N:falling_edge fall_transition: 13 by 13 points, 18.2 to 693.9 ps
- dlxtn_1:Q:D:combinational cell_rise: 13 by 13 points, 311.8 to 1599.5 ps
- dlxtn_1:Q:D:combinational rise_transition: 13 by 13 points, 25.7 to 1721.4 ps
- dlxtn_1:Q:D:combinational cell_fall: 13 by 13 points, 211.6 to 1127.8 ps
- dlxtn_1:Q:D:combinational fall_transition: 13 by 13 points, 17.6 to 693.8 ps
- dlxtn_1:D:GATE_N:setup_rising rise_constraint: 9 by 8 points, 15.5 to 270.7 ps
- dlxtn_1:D:GATE_N:setup_rising fall_constraint: 9 by 8 points, 94.3 to 497.3 ps
- dlxtn_1:D:GATE_N:hold_rising rise_constraint: 9 by 8 points, -247.1 to 6.6 ps
- dlxtn_1:D:GATE_N:hold_rising fall_constraint: 9 by 8 points, -489.1 to -73.0 ps
- dlxtn_1:GATE_N:GATE_N:min_pulse_width fall_constraint: 9 by 1 points, 254.2 to 902.9 ps

| Pin | rise_capacitance (fF) | fall_capacitance (fF) |
|---|---|---|
| D | 2.023 | 2.020 |
| GATE_N | 1.983 | 1.981 |

Leakage is the power of every source at the end of a 20 us hold, with gmin at 1e-15 S.

| when | leakage_power (pW) |
|---|---|
| !D&!GATE_N&!Q | 9.79 |
| D&!GATE_N&Q | 8.20 |
| !D&GATE_N&!Q | 10.26 |
| !D&GATE_N&Q | 6.42 |
| D&GATE_N&!Q | 12.78 |
| D&GATE_N&Q | 8.88 |

- dlclkp_4:GCLK:CLK:combinational cell_rise: 13 by 13 points, 117.6 to 1295.4 ps
- dlclkp_4:GCLK:CLK:combinational rise_transition: 13 by 13 points, 27.3 to 1352.8 ps
- dlclkp_4:GCLK:CLK:combinational cell_fall: 13 by 13 points, 130.6 to 1127.6 ps
- dlclkp_4:GCLK:CLK:combinational fall_transition: 13 by 13 points, 25.6 to 553.3 ps
- dlclkp_4:GATE:CLK:setup_rising rise_constraint: 9 by 8 points, 80.8 to 327.9 ps
- dlclkp_4:GATE:CLK:setup_rising fall_constraint: 9 by 8 points, -15.5 to 547.6 ps
- dlclkp_4:GATE:CLK:hold_rising rise_constraint: 9 by 8 points, -207.3 to -11.4 ps
- dlclkp_4:GATE:CLK:hold_rising fall_constraint: 9 by 8 points, -497.9 to 35.3 ps
- dlclkp_4:CLK:CLK:min_pulse_width fall_constraint: 9 by 1 points, 239.6 to 856.2 ps

| Pin | rise_capacitance (fF) | fall_capacitance (fF) |
|---|---|---|
| CLK | 5.087 | 5.049 |
| GATE | 1.713 | 1.700 |

Leakage is the power of every source at the end of a 20 us hold, with gmin at 1e-15 S.

| when | leakage_power (pW) |
|---|---|
| !CLK&!GATE&!GCLK | 18.12 |
| !CLK&GATE&!GCLK | 20.32 |
| CLK&!GATE&!GCLK | 17.14 |
| CLK&GATE&!GCLK | 17.20 |
| CLK&!GATE&GCLK | 13.64 |
| CLK&GATE&GCLK | 13.65 |

- sdlclkp_2:GCLK:CLK:combinational cell_rise: 13 by 13 points, 109.8 to 1439.9 ps
- sdlclkp_2:GCLK:CLK:combinational rise_transition: 13 by 13 points, 26.9 to 1600.4 ps
- sdlclkp_2:GCLK:CLK:combinational cell_fall: 13 by 13 points, 118.0 to 1148.1 ps
- sdlclkp_2:GCLK:CLK:combinational fall_transition: 13 by 13 points, 23.2 to 651.2 ps
- sdlclkp_2:GATE:CLK:setup_rising rise_constraint: 9 by 8 points, 95.5 to 367.8 ps
- sdlclkp_2:GATE:CLK:setup_rising fall_constraint: 9 by 8 points, 110.4 to 724.5 ps
- sdlclkp_2:GATE:CLK:hold_rising rise_constraint: 9 by 8 points, -238.6 to -18.3 ps
- sdlclkp_2:GATE:CLK:hold_rising fall_constraint: 9 by 8 points, -646.9 to -81.9 ps
- sdlclkp_2:SCE:CLK:setup_rising rise_constraint: 9 by 8 points, 101.2 to 390.5 ps
- sdlclkp_2:SCE:CLK:setup_rising fall_constraint: 9 by 8 points, 119.1 to 679.9 ps
- sdlclkp_2:SCE:CLK:hold_rising rise_constraint: 9 by 8 points, -262.0 to -27.8 ps
- sdlclkp_2:SCE:CLK:hold_rising fall_constraint: 9 by 8 points, -611.9 to -86.3 ps
- sdlclkp_2:CLK:CLK:min_pulse_width fall_constraint: 9 by 1 points, 234.0 to 850.8 ps

| Pin | rise_capacitance (fF) | fall_capacitance (fF) |
|---|---|---|
| CLK | 3.723 | 3.702 |
| GATE | 2.135 | 2.133 |
| SCE | 1.936 | 1.933 |

Leakage is the power of every source at the end of a 20 us hold, with gmin at 1e-15 S.

| when | leakage_power (pW) |
|---|---|
| !CLK&!GATE&!SCE&!GCLK | 11.97 |
| !CLK&!GATE&SCE&!GCLK | 14.58 |
| !CLK&GATE&!SCE&!GCLK | 16.52 |
| !CLK&GATE&SCE&!GCLK | 17.47 |
| CLK&!GATE&!SCE&!GCLK | 11.79 |
| CLK&!GATE&!SCE&GCLK | 13.34 |
| CLK&!GATE&SCE&!GCLK | 16.48 |
| CLK&!GATE&SCE&GCLK | 17.84 |
| CLK&GATE&!SCE&!GCLK | 18.37 |
| CLK&GATE&!SCE&GCLK | 19.78 |
| CLK&GATE&SCE&!GCLK | 19.31 |
| CLK&GATE&SCE&GCLK | 20.75 |

## Sigma at the held-out points

Early and late sigma come straight from the samples at each held-out point. The interval is the 95% bootstrap interval of late minus early (2000 resamples, fixed seed). index_1 and index_2 are the table's own: input slew (ns) and load (pF) of a delay, related and constrained pin slew (ns) of a constraint.

| Arc | Table | Point | index_1 | index_2 | Early (ps) | Late (ps) | Plain (ps) | Mean shift (ps) | Late - early (ps) | 95% interval (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| dfrtp_1:Q:CLK:rising_edge | cell_rise | g1_1 | 0.02305 | 0.001327 | 11.02 | 13.10 | 11.12 | +0.61 | +2.09 | -1.58 to +6.19 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_rise | g3_5 | 0.1225 | 0.06588 | 17.77 | 19.39 | 17.75 | +0.72 | +1.62 | -4.20 to +6.64 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_rise | g5_3 | 0.6507 | 0.009351 | 36.16 | 40.14 | 37.77 | -1.20 | +3.98 | -9.56 to +15.24 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_rise | g5_5 | 0.6507 | 0.06588 | 37.34 | 38.93 | 39.10 | -0.96 | +1.59 | -9.61 to +13.27 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | rise_transition | g1_1 | 0.02305 | 0.001327 | 0.88 | 0.84 | 0.87 | +0.07 | -0.04 | -0.30 to +0.19 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | rise_transition | g3_5 | 0.1225 | 0.06588 | 16.01 | 16.56 | 15.59 | +0.86 | +0.55 | -4.06 to +4.66 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | rise_transition | g5_3 | 0.6507 | 0.009351 | 2.51 | 2.39 | 2.39 | +0.20 | -0.12 | -0.83 to +0.54 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | rise_transition | g5_5 | 0.6507 | 0.06588 | 16.05 | 16.50 | 15.60 | +0.79 | +0.45 | -4.10 to +4.67 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_fall | g1_1 | 0.02305 | 0.001327 | 9.66 | 10.25 | 9.54 | +1.42 | +0.59 | -2.23 to +3.70 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_fall | g3_5 | 0.1225 | 0.06588 | 18.40 | 18.34 | 18.02 | +2.85 | -0.06 | -5.23 to +4.81 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_fall | g5_3 | 0.6507 | 0.009351 | 39.24 | 35.24 | 37.66 | -0.05 | -4.00 | -17.47 to +8.67 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | cell_fall | g5_5 | 0.6507 | 0.06588 | 42.01 | 38.78 | 40.50 | +1.43 | -3.23 | -18.36 to +11.34 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | fall_transition | g1_1 | 0.02305 | 0.001327 | 0.89 | 0.94 | 0.93 | +0.03 | +0.06 | -0.19 to +0.34 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | fall_transition | g3_5 | 0.1225 | 0.06588 | 13.07 | 12.58 | 13.20 | +2.38 | -0.49 | -3.92 to +3.01 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | fall_transition | g5_3 | 0.6507 | 0.009351 | 1.90 | 2.25 | 1.96 | +0.45 | +0.36 | -0.25 to +0.87 (holds zero) |
| dfrtp_1:Q:CLK:rising_edge | fall_transition | g5_5 | 0.6507 | 0.06588 | 13.12 | 12.53 | 13.20 | +2.51 | -0.58 | -3.94 to +2.96 (holds zero) |
| dfrtp_1:D:CLK:setup_rising | rise_constraint | g1_1 | 0.5 | 0.5 | 41.70 | 33.36 | 38.69 | +0.50 | -8.34 | -20.00 to +2.01 (holds zero) |

| Arc | Table | Point | index_1 | index_2 | Early (ps) | Late (ps) | Plain (ps) | Mean shift (ps) | Late - early (ps) | 95% interval (ps) |
|---|---|---|---|---|---|---|---|---|---|---|

| Arc | Table | Point | index_1 | index_2 | Early (ps) | Late (ps) | Plain (ps) | Mean shift (ps) | Late - early (ps) | 95% interval (ps) |
|---|---|---|---|---|---|---|---|---|---|---|

| Arc | Table | Point | index_1 | index_2 | Early (ps) | Late (ps) | Plain (ps) | Mean shift (ps) | Late - early (ps) | 95% interval (ps) |
|---|---|---|---|---|---|---|---|---|---|---|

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

| Device | W x L (um) | Pair | kit_mc | gauss_vt | corr_gauss | gld |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.42x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.42x0.15 | vt_lin-dibl | +1.000 | +1.000 | +1.000 | +1.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.64x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-dibl | +1.000 | +1.000 | +1.000 | +1.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.65x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 | -1.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-dibl | +1.000 | +1.000 | +1.000 | +1.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-dibl | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-dibl | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-dibl | -0.999 | -1.000 | -1.000 | -0.999 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-dibl | -0.764 | -0.765 | -0.844 | -0.879 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-ion | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 1x0.15 | vt_sat-log_ioff | -1.000 | -1.000 | -1.000 | -1.000 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-dibl | +0.991 | +0.994 | +0.994 | +0.994 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-ion | -0.817 | -1.000 | -0.582 | -0.603 |
| special_nfet_01v8 | 0.36x0.15 | vt_sat-log_ioff | -0.987 | -1.000 | -1.000 | -1.000 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-dibl | -0.449 | +1.000 | -0.519 | -0.444 |

## Where Gaussian VT loses correlation

The change is the method's Spearman correlation less the kit's, on paired samples, with its 95% bootstrap interval (2000 resamples of the sample rows, fixed seed). A change whose interval excludes zero and whose size is at least 0.05 is called a loss.

Gaussian VT loses correlation on 2 device and pair entries:
- special_nfet_01v8 0.36x0.15, vt_lin-dibl: +1.449 (+1.328 to +1.561)
- special_nfet_01v8 0.36x0.15, vt_lin-ion: -0.183 (-0.247 to -0.139)

| Device | W x L (um) | Pair | Method | kit_mc rho_s | Change | 95% interval |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_lin-ion | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_sat-log_ioff | gld | -1.000 | -0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_lin-dibl | gauss_vt | +1.000 | +0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_lin-dibl | corr_gauss | +1.000 | -0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.42x0.15 | vt_lin-dibl | gld | +1.000 | -0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-ion | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_sat-log_ioff | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-dibl | gauss_vt | +1.000 | -0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-dibl | corr_gauss | +1.000 | +0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.64x0.15 | vt_lin-dibl | gld | +1.000 | +0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-ion | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_sat-log_ioff | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-dibl | gauss_vt | +1.000 | +0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-dibl | corr_gauss | +1.000 | +0.000 | -0.000 to +0.000 |
| nfet_01v8 | 0.65x0.15 | vt_lin-dibl | gld | +1.000 | +0.000 | -0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-ion | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_sat-log_ioff | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-dibl | gauss_vt | -1.000 | -0.000 | -0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-dibl | corr_gauss | -1.000 | -0.000 | -0.000 to +0.000 |
| pfet_01v8_hvt | 0.42x0.15 | vt_lin-dibl | gld | -1.000 | +0.000 | -0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-ion | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_sat-log_ioff | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-dibl | gauss_vt | -1.000 | +0.000 | -0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-dibl | corr_gauss | -1.000 | -0.000 | -0.000 to +0.000 |
| pfet_01v8_hvt | 0.64x0.15 | vt_lin-dibl | gld | -1.000 | -0.000 | -0.000 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-ion | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_sat-log_ioff | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-dibl | gauss_vt | -0.999 | -0.000 | -0.001 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-dibl | corr_gauss | -0.999 | -0.000 | -0.001 to +0.000 |
| pfet_01v8_hvt | 0.75x0.15 | vt_lin-dibl | gld | -0.999 | +0.000 | -0.000 to +0.001 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-ion | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_sat-log_ioff | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-dibl | gauss_vt | -0.764 | -0.000 | -0.011 to +0.011 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-dibl | corr_gauss | -0.764 | -0.080 | -0.113 to -0.053 |
| pfet_01v8_hvt | 0.84x0.15 | vt_lin-dibl | gld | -0.764 | -0.114 | -0.164 to -0.070 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-ion | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-ion | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-ion | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 1x0.15 | vt_sat-log_ioff | gauss_vt | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 1x0.15 | vt_sat-log_ioff | corr_gauss | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 1x0.15 | vt_sat-log_ioff | gld | -1.000 | +0.000 | +0.000 to +0.000 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-dibl | gauss_vt | +0.991 | +0.004 | +0.000 to +0.009 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-dibl | corr_gauss | +0.991 | +0.003 | -0.000 to +0.009 |
| pfet_01v8_hvt | 1x0.15 | vt_lin-dibl | gld | +0.991 | +0.003 | -0.000 to +0.010 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-ion | gauss_vt | -0.817 | -0.183 | -0.247 to -0.139 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-ion | corr_gauss | -0.817 | +0.235 | +0.132 to +0.344 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-ion | gld | -0.817 | +0.214 | +0.096 to +0.336 |
| special_nfet_01v8 | 0.36x0.15 | vt_sat-log_ioff | gauss_vt | -0.987 | -0.013 | -0.021 to -0.010 |
| special_nfet_01v8 | 0.36x0.15 | vt_sat-log_ioff | corr_gauss | -0.987 | -0.013 | -0.021 to -0.010 |
| special_nfet_01v8 | 0.36x0.15 | vt_sat-log_ioff | gld | -0.987 | -0.013 | -0.020 to -0.010 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-dibl | gauss_vt | -0.449 | +1.449 | +1.328 to +1.561 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-dibl | corr_gauss | -0.449 | -0.070 | -0.238 to +0.102 |
| special_nfet_01v8 | 0.36x0.15 | vt_lin-dibl | gld | -0.449 | +0.005 | -0.162 to +0.179 |

## Re-extraction round trip

Each method's played-back devices are re-extracted through the same Jacobian as the kit's samples, in the parameters the kit varies on each device type (delvto alone on nfet_01v8 and pfet_01v8_hvt, both on special_nfet_01v8). Standard deviations, delvto in mV and mulu0 in percent.

| Method | Device | W x L (um) | kit delvto | applied delvto | re-extracted delvto | kit mulu0 | applied mulu0 | re-extracted mulu0 |
|---|---|---|---|---|---|---|---|---|
| gauss_vt | nfet_01v8 | 0.42x0.15 | 59.46 | 60.07 | 62.08 | 0.000 | 0.000 | 0.000 |
| gauss_vt | nfet_01v8 | 0.64x0.15 | 33.68 | 32.54 | 33.55 | 0.000 | 0.000 | 0.000 |
| gauss_vt | nfet_01v8 | 0.65x0.15 | 33.28 | 32.32 | 33.35 | 0.000 | 0.000 | 0.000 |
| gauss_vt | pfet_01v8_hvt | 0.42x0.15 | 23.24 | 22.64 | 23.64 | 0.000 | 0.000 | 0.000 |
| gauss_vt | pfet_01v8_hvt | 0.64x0.15 | 18.75 | 18.79 | 19.32 | 0.000 | 0.000 | 0.000 |
| gauss_vt | pfet_01v8_hvt | 0.75x0.15 | 16.25 | 15.46 | 15.76 | 0.000 | 0.000 | 0.000 |
| gauss_vt | pfet_01v8_hvt | 0.84x0.15 | 15.62 | 14.90 | 15.29 | 0.000 | 0.000 | 0.000 |
| gauss_vt | pfet_01v8_hvt | 1x0.15 | 13.60 | 12.81 | 12.92 | 0.000 | 0.000 | 0.000 |
| gauss_vt | special_nfet_01v8 | 0.36x0.15 | 34.09 | 28.34 | 30.00 | 9.519 | 0.000 | 1.143 |
| corr_gauss | nfet_01v8 | 0.42x0.15 | 59.46 | 61.89 | 64.35 | 0.000 | 0.000 | 0.000 |
| corr_gauss | nfet_01v8 | 0.64x0.15 | 33.68 | 33.57 | 34.63 | 0.000 | 0.000 | 0.000 |
| corr_gauss | nfet_01v8 | 0.65x0.15 | 33.28 | 33.34 | 34.48 | 0.000 | 0.000 | 0.000 |
| corr_gauss | pfet_01v8_hvt | 0.42x0.15 | 23.24 | 23.63 | 25.23 | 0.000 | 0.000 | 0.000 |
| corr_gauss | pfet_01v8_hvt | 0.64x0.15 | 18.75 | 19.29 | 19.85 | 0.000 | 0.000 | 0.000 |
| corr_gauss | pfet_01v8_hvt | 0.75x0.15 | 16.25 | 15.78 | 16.26 | 0.000 | 0.000 | 0.000 |
| corr_gauss | pfet_01v8_hvt | 0.84x0.15 | 15.62 | 15.32 | 16.38 | 0.000 | 0.000 | 0.000 |
| corr_gauss | pfet_01v8_hvt | 1x0.15 | 13.60 | 12.91 | 13.03 | 0.000 | 0.000 | 0.000 |
| corr_gauss | special_nfet_01v8 | 0.36x0.15 | 34.09 | 36.11 | 39.32 | 9.519 | 9.798 | 11.276 |
| gld | nfet_01v8 | 0.42x0.15 | 59.46 | 63.10 | 65.78 | 0.000 | 0.000 | 0.000 |
| gld | nfet_01v8 | 0.64x0.15 | 33.68 | 34.49 | 36.67 | 0.000 | 0.000 | 0.000 |
| gld | nfet_01v8 | 0.65x0.15 | 33.28 | 33.23 | 34.60 | 0.000 | 0.000 | 0.000 |
| gld | pfet_01v8_hvt | 0.42x0.15 | 23.24 | 24.22 | 27.97 | 0.000 | 0.000 | 0.000 |
| gld | pfet_01v8_hvt | 0.64x0.15 | 18.75 | 19.43 | 21.30 | 0.000 | 0.000 | 0.000 |
| gld | pfet_01v8_hvt | 0.75x0.15 | 16.25 | 15.75 | 16.93 | 0.000 | 0.000 | 0.000 |
| gld | pfet_01v8_hvt | 0.84x0.15 | 15.62 | 15.18 | 17.42 | 0.000 | 0.000 | 0.000 |
| gld | pfet_01v8_hvt | 1x0.15 | 13.60 | 12.95 | 13.10 | 0.000 | 0.000 | 0.000 |
| gld | special_nfet_01v8 | 0.36x0.15 | 34.09 | 37.94 | 49.47 | 9.519 | 10.073 | 13.678 |

## Method accuracy

Each generated method's early, late and plain sigma is set against kit_mc at every point both have. Sample k of a method is paired with kit sample k through each transistor's threshold normal, and the sensitivity method's sample k is its linear model applied to the same normals. The bound is 10% of the kit's sigma or 1 ps, whichever is larger. The intervals form a simultaneous 95% bootstrap band over every point, table and kind of one method and arc (2000 paired resamples, fixed seed), whose multiplier is the 95% quantile of the largest standardised deviation in each resample. A point is met when its interval lies wholly inside the bound, missed when wholly outside, and undecided otherwise. Method accuracy gates nothing, and no method is required to win.

| Method | Arc | Samples | Band multiplier | Met | Missed | Undecided | Worst missed error |
|---|---|---|---|---|---|---|---|
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | 100 | 3.60 | 86 | 0 | 10 | none |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | 100 | 3.59 | 68 | 0 | 28 | none |
| gld | dfrtp_1:Q:CLK:rising_edge | 100 | 4.18 | 56 | 0 | 40 | none |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | 100 | 3.61 | 55 | 0 | 41 | none |

### Missed points

No point is missed.

### Undecided points

| Method | Arc | Table/point | Kind | Kit (ps) | Method (ps) | Error (ps) | 95% band (ps) | Bound (ps) | Kit samples to decide |
|---|---|---|---|---|---|---|---|---|---|
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_rise/g3_5 | early | 17.36 | 16.75 | -0.62 | -1.88 to +0.65 | 1.74 | 128 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | early | 8.29 | 8.12 | -0.16 | -2.62 to +2.29 | 1.00 | 863 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | early | 8.66 | 8.48 | -0.18 | -2.68 to +2.32 | 1.00 | 931 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | early | 17.55 | 16.78 | -0.77 | -2.97 to +1.42 | 1.75 | 499 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | early | 42.55 | 44.73 | +2.19 | -0.26 to +4.64 | 4.25 | 141 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | late | 11.77 | 12.40 | +0.63 | -2.07 to +3.32 | 1.18 | 2,401 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | late | 12.10 | 12.77 | +0.67 | -2.06 to +3.41 | 1.21 | 2,586 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | late | 20.63 | 21.72 | +1.10 | -1.32 to +3.52 | 2.06 | 630 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | late | 32.13 | 32.28 | +0.15 | -3.06 to +3.36 | 3.21 | 111 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | late | 35.78 | 36.43 | +0.65 | -2.44 to +3.75 | 3.58 | 113 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_3 | early | 35.76 | 34.60 | -1.16 | -3.71 to +1.39 | 3.58 | 112 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_0 | early | 78.54 | 83.92 | +5.38 | +2.70 to +8.06 | 7.85 | 118 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | early | 80.23 | 85.23 | +5.00 | -0.75 to +10.76 | 8.02 | 363 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/g3_5 | early | 17.36 | 16.81 | -0.55 | -2.08 to +0.98 | 1.74 | 167 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_3 | early | 37.48 | 40.22 | +2.74 | +1.28 to +4.20 | 3.75 | 210 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | early | 34.16 | 36.42 | +2.26 | +0.09 to +4.44 | 3.42 | 358 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | early | 8.29 | 9.06 | +0.77 | -2.13 to +3.67 | 1.00 | 16,294 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_3 | early | 33.11 | 32.50 | -0.61 | -4.12 to +2.90 | 3.31 | 169 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | early | 82.94 | 89.56 | +6.62 | +2.76 to +10.49 | 8.29 | 537 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_3 | early | 99.07 | 105.78 | +6.70 | +2.73 to +10.68 | 9.91 | 154 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | early | 8.66 | 9.52 | +0.87 | -2.10 to +3.83 | 1.00 | 48,335 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | early | 17.55 | 18.05 | +0.50 | -2.33 to +3.33 | 1.75 | 510 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | early | 42.55 | 46.76 | +4.22 | +0.98 to +7.46 | 4.25 | 737,542 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | early | 45.85 | 49.65 | +3.80 | +0.47 to +7.14 | 4.59 | 1,810 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_0 | late | 15.44 | 16.50 | +1.05 | +0.43 to +1.67 | 1.54 | 161 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_0 | late | 82.34 | 88.23 | +5.89 | +3.04 to +8.74 | 8.23 | 148 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | late | 86.53 | 90.99 | +4.46 | -1.77 to +10.68 | 8.65 | 220 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/g1_1 | late | 15.81 | 16.89 | +1.08 | +0.46 to +1.70 | 1.58 | 155 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | late | 45.17 | 47.55 | +2.38 | -0.08 to +4.83 | 4.52 | 132 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | late | 11.77 | 11.84 | +0.07 | -3.49 to +3.62 | 1.18 | 1,027 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_3 | late | 36.61 | 39.05 | +2.44 | -0.82 to +5.70 | 3.66 | 718 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | late | 73.25 | 77.24 | +3.99 | -0.61 to +8.60 | 7.32 | 192 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | late | 12.10 | 12.13 | +0.03 | -3.52 to +3.58 | 1.21 | 912 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | late | 20.63 | 21.77 | +1.15 | -1.74 to +4.04 | 2.06 | 999 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | late | 32.13 | 33.29 | +1.16 | -2.43 to +4.75 | 3.21 | 306 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | late | 35.78 | 36.61 | +0.83 | -2.83 to +4.49 | 3.58 | 178 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | plain | 9.27 | 9.57 | +0.30 | -0.42 to +1.02 | 1.00 | 106 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | plain | 9.60 | 9.91 | +0.31 | -0.41 to +1.03 | 1.00 | 109 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_3 | early | 35.76 | 34.51 | -1.25 | -5.31 to +2.81 | 3.58 | 305 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g3_5 | early | 17.36 | 16.83 | -0.53 | -3.18 to +2.12 | 1.74 | 484 |
| gld | dfrtp_1:Q:CLK:rising_edge | rise_transition/f0_3 | early | 41.41 | 38.56 | -2.85 | -6.06 to +0.35 | 4.14 | 622 |
| gld | dfrtp_1:Q:CLK:rising_edge | rise_transition/f5_3 | early | 41.43 | 38.41 | -3.02 | -6.47 to +0.44 | 4.14 | 943 |
| gld | dfrtp_1:Q:CLK:rising_edge | rise_transition/g3_5 | early | 15.82 | 14.73 | -1.09 | -2.23 to +0.05 | 1.58 | 533 |
| gld | dfrtp_1:Q:CLK:rising_edge | rise_transition/g5_5 | early | 15.86 | 14.73 | -1.13 | -2.29 to +0.02 | 1.59 | 651 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | early | 8.29 | 9.64 | +1.35 | -1.85 to +4.55 | 1.00 | 8,228 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_3 | early | 33.11 | 33.16 | +0.05 | -3.98 to +4.09 | 3.31 | 154 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | early | 8.66 | 10.04 | +1.38 | -1.89 to +4.65 | 1.00 | 7,418 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | early | 17.55 | 17.49 | -0.06 | -2.88 to +2.76 | 1.75 | 277 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | early | 42.55 | 43.32 | +0.77 | -2.80 to +4.34 | 4.25 | 105 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | early | 45.85 | 46.91 | +1.05 | -3.72 to +5.83 | 4.59 | 183 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_0 | late | 15.44 | 16.80 | +1.36 | -0.57 to +3.29 | 1.54 | 10,999 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_0 | late | 82.34 | 85.88 | +3.54 | -2.50 to +9.58 | 8.23 | 166 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | late | 86.53 | 89.39 | +2.85 | -5.95 to +11.66 | 8.65 | 231 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g1_1 | late | 15.81 | 17.22 | +1.41 | -0.54 to +3.37 | 1.58 | 13,930 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g3_5 | late | 22.98 | 24.02 | +1.04 | -1.78 to +3.86 | 2.30 | 504 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_3 | late | 41.04 | 42.16 | +1.11 | -1.90 to +4.13 | 4.10 | 102 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | late | 45.17 | 45.86 | +0.69 | -3.70 to +5.08 | 4.52 | 132 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | late | 11.77 | 10.85 | -0.92 | -4.93 to +3.09 | 1.18 | 24,820 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_3 | late | 36.61 | 36.49 | -0.12 | -5.15 to +4.92 | 3.66 | 202 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | late | 73.25 | 76.64 | +3.39 | -5.27 to +12.05 | 7.32 | 485 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_3 | late | 79.94 | 84.22 | +4.27 | -3.10 to +11.65 | 7.99 | 394 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | late | 12.10 | 11.13 | -0.97 | -5.14 to +3.20 | 1.21 | 29,581 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | late | 20.63 | 21.97 | +1.35 | -3.36 to +6.05 | 2.06 | 4,304 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | late | 32.13 | 33.61 | +1.48 | -4.27 to +7.24 | 3.21 | 1,105 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | late | 35.78 | 37.75 | +1.97 | -3.48 to +7.42 | 3.58 | 1,149 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_0 | plain | 11.66 | 12.38 | +0.72 | +0.17 to +1.27 | 1.17 | 151 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_0 | plain | 79.16 | 85.10 | +5.94 | -1.38 to +13.27 | 7.92 | 1,378 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | plain | 84.09 | 89.25 | +5.16 | -1.44 to +11.75 | 8.41 | 412 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g1_1 | plain | 11.93 | 12.67 | +0.74 | +0.18 to +1.29 | 1.19 | 149 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_3 | plain | 37.68 | 40.39 | +2.71 | -0.34 to +5.76 | 3.77 | 830 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | plain | 39.30 | 41.71 | +2.41 | -0.40 to +5.21 | 3.93 | 339 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | plain | 9.27 | 9.63 | +0.36 | -0.67 to +1.39 | 1.00 | 258 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | plain | 78.46 | 84.27 | +5.81 | -1.70 to +13.32 | 7.85 | 1,360 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_3 | plain | 86.51 | 92.24 | +5.73 | -1.11 to +12.56 | 8.65 | 547 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | plain | 9.60 | 9.97 | +0.37 | -0.67 to +1.42 | 1.00 | 279 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | plain | 18.38 | 19.11 | +0.73 | -0.58 to +2.04 | 1.84 | 141 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | plain | 37.39 | 39.97 | +2.57 | -0.77 to +5.92 | 3.74 | 824 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | plain | 40.30 | 42.83 | +2.54 | -0.62 to +5.69 | 4.03 | 447 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_0 | early | 10.68 | 11.80 | +1.12 | -0.13 to +2.37 | 1.07 | 69,584 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_3 | early | 35.76 | 35.81 | +0.05 | -5.51 to +5.61 | 3.58 | 249 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_0 | early | 78.54 | 85.65 | +7.11 | +4.13 to +10.10 | 7.85 | 1,626 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | early | 80.23 | 86.24 | +6.02 | -1.01 to +13.04 | 8.02 | 1,226 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g1_1 | early | 10.76 | 11.97 | +1.21 | -0.04 to +2.46 | 1.08 | 9,148 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g3_5 | early | 17.36 | 17.57 | +0.21 | -2.28 to +2.70 | 1.74 | 265 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_3 | early | 37.48 | 40.09 | +2.60 | +0.49 to +4.72 | 3.75 | 342 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | early | 34.16 | 36.02 | +1.87 | -1.15 to +4.89 | 3.42 | 382 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | early | 8.29 | 9.12 | +0.83 | -1.98 to +3.65 | 1.00 | 28,759 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_3 | early | 33.11 | 34.16 | +1.06 | -2.63 to +4.74 | 3.31 | 267 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | early | 82.94 | 89.78 | +6.84 | +2.79 to +10.90 | 8.29 | 785 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_3 | early | 99.07 | 105.22 | +6.15 | +1.20 to +11.09 | 9.91 | 173 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | early | 8.66 | 9.51 | +0.85 | -2.00 to +3.70 | 1.00 | 36,082 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | early | 17.55 | 18.68 | +1.13 | -2.03 to +4.30 | 1.75 | 2,598 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | early | 42.55 | 46.18 | +3.63 | +0.42 to +6.84 | 4.25 | 2,665 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | early | 45.85 | 49.50 | +3.65 | +0.07 to +7.23 | 4.59 | 1,469 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/f0_3 | early | 38.09 | 40.21 | +2.12 | -0.63 to +4.87 | 3.81 | 266 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/f5_3 | early | 37.84 | 40.64 | +2.81 | +0.25 to +5.36 | 3.78 | 683 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/g3_5 | early | 14.01 | 15.07 | +1.06 | +0.05 to +2.07 | 1.40 | 867 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/g5_5 | early | 13.99 | 15.07 | +1.08 | +0.12 to +2.04 | 1.40 | 905 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_3 | late | 41.05 | 40.14 | -0.91 | -7.34 to +5.53 | 4.10 | 405 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | late | 86.53 | 90.43 | +3.89 | -3.18 to +10.97 | 8.65 | 221 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_3 | late | 41.04 | 43.69 | +2.65 | +0.72 to +4.57 | 4.10 | 175 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | late | 45.17 | 48.18 | +3.01 | +0.04 to +5.98 | 4.52 | 390 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | rise_transition/f0_3 | late | 49.46 | 46.33 | -3.13 | -6.71 to +0.45 | 4.95 | 390 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | rise_transition/f5_3 | late | 49.04 | 46.22 | -2.82 | -5.20 to -0.45 | 4.90 | 131 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | rise_transition/g3_5 | late | 18.81 | 17.55 | -1.26 | -2.06 to -0.46 | 1.88 | 168 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | rise_transition/g5_5 | late | 18.78 | 17.43 | -1.35 | -2.15 to -0.55 | 1.88 | 233 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | late | 11.77 | 11.58 | -0.19 | -3.78 to +3.41 | 1.18 | 1,313 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_3 | late | 36.61 | 36.73 | +0.13 | -4.35 to +4.60 | 3.66 | 161 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | late | 73.25 | 77.31 | +4.06 | -0.36 to +8.48 | 7.32 | 184 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_3 | late | 79.94 | 84.14 | +4.20 | -0.22 to +8.62 | 7.99 | 136 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | late | 12.10 | 11.85 | -0.25 | -3.91 to +3.42 | 1.21 | 1,447 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | late | 20.63 | 21.46 | +0.84 | -2.64 to +4.31 | 2.06 | 806 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | late | 32.13 | 34.55 | +2.43 | -0.90 to +5.76 | 3.21 | 1,800 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | late | 35.78 | 38.05 | +2.27 | -1.12 to +5.65 | 3.58 | 665 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | plain | 9.27 | 9.68 | +0.41 | -0.39 to +1.21 | 1.00 | 185 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | plain | 9.60 | 10.00 | +0.40 | -0.40 to +1.21 | 1.00 | 183 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/f5_3 | plain | 37.59 | 39.68 | +2.09 | -0.02 to +4.19 | 3.76 | 158 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/g3_5 | plain | 13.90 | 14.55 | +0.65 | -0.12 to +1.41 | 1.39 | 105 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/g5_5 | plain | 13.90 | 14.58 | +0.67 | -0.08 to +1.42 | 1.39 | 110 |

### Sigma error

![sigma error histograms](ci_figures/errors.tt.png)

### Q-Q plots, dfrtp_1:Q:CLK:rising_edge

Each method's delay samples against the kit's at the fastest and slowest point it shares with the kit (by nominal delay), both with the same 100 paired samples.

![Q-Q plots of dfrtp_1:Q:CLK:rising_edge](ci_figures/qq.dfrtp_1_Q_CLK_rising_edge.tt.png)

### Sigma with bootstrap intervals, dfrtp_1:Q:CLK:rising_edge

Every sigma at the points the methods share with the kit, in ps, with its 95% percentile bootstrap interval (2000 resamples, fixed seed).

| Table/point | Kind | kit_mc | gauss_vt | corr_gauss | gld | sensitivity |
|---|---|---|---|---|---|---|
| cell_rise/f0_0 | early | 10.68 (7.32 to 14.31) | 11.06 (7.59 to 14.76) | 11.21 (7.76 to 14.99) | 10.57 (7.29 to 14.34) | 11.80 (8.17 to 15.83) |
| cell_rise/f0_3 | early | 35.76 (26.70 to 44.40) | 35.22 (26.33 to 42.99) | 34.60 (25.95 to 43.41) | 34.51 (26.10 to 42.59) | 35.81 (26.77 to 45.12) |
| cell_rise/f5_0 | early | 78.54 (59.23 to 98.13) | 81.71 (61.56 to 102.09) | 83.92 (63.16 to 104.90) | 78.75 (59.49 to 98.53) | 85.65 (64.75 to 106.42) |
| cell_rise/f5_3 | early | 80.23 (57.13 to 100.00) | 83.17 (60.27 to 102.13) | 85.23 (62.28 to 104.99) | 80.53 (57.57 to 100.01) | 86.24 (63.51 to 107.18) |
| cell_rise/g1_1 | early | 10.76 (7.45 to 14.39) | 11.16 (7.69 to 14.90) | 11.29 (7.85 to 15.14) | 10.66 (7.32 to 14.48) | 11.97 (8.30 to 16.06) |
| cell_rise/g3_5 | early | 17.36 (12.59 to 22.22) | 16.75 (12.22 to 22.09) | 16.81 (12.32 to 22.24) | 16.83 (12.51 to 22.09) | 17.57 (13.02 to 22.91) |
| cell_rise/g5_3 | early | 37.48 (27.59 to 46.49) | 39.04 (28.60 to 48.46) | 40.22 (29.50 to 49.87) | 37.90 (27.98 to 47.42) | 40.09 (29.25 to 50.02) |
| cell_rise/g5_5 | early | 34.16 (24.38 to 44.84) | 35.28 (25.91 to 46.44) | 36.42 (26.77 to 47.86) | 34.42 (24.75 to 45.77) | 36.02 (26.51 to 47.68) |
| rise_transition/f0_0 | early | 0.92 (0.68 to 1.14) | 0.94 (0.68 to 1.16) | 0.95 (0.69 to 1.18) | 0.92 (0.67 to 1.14) | 1.05 (0.75 to 1.30) |
| rise_transition/f0_3 | early | 41.41 (31.44 to 55.25) | 39.32 (29.58 to 52.71) | 39.98 (30.00 to 53.22) | 38.56 (29.33 to 50.70) | 41.60 (31.71 to 55.69) |
| rise_transition/f5_0 | early | 0.91 (0.67 to 1.12) | 0.93 (0.68 to 1.14) | 0.94 (0.69 to 1.16) | 0.91 (0.66 to 1.13) | 0.98 (0.71 to 1.23) |
| rise_transition/f5_3 | early | 41.43 (31.18 to 55.30) | 39.48 (29.87 to 52.48) | 39.52 (30.09 to 52.63) | 38.41 (29.13 to 50.77) | 40.55 (30.79 to 54.51) |
| rise_transition/g1_1 | early | 1.01 (0.79 to 1.26) | 1.03 (0.80 to 1.27) | 1.04 (0.81 to 1.29) | 1.01 (0.78 to 1.25) | 1.08 (0.84 to 1.34) |
| rise_transition/g3_5 | early | 15.82 (11.97 to 21.12) | 15.13 (11.46 to 20.20) | 15.29 (11.51 to 20.37) | 14.73 (11.23 to 19.37) | 15.71 (11.95 to 20.98) |
| rise_transition/g5_3 | early | 2.59 (1.87 to 3.24) | 2.48 (1.78 to 3.08) | 2.51 (1.80 to 3.11) | 2.44 (1.78 to 3.01) | 2.61 (1.87 to 3.22) |
| rise_transition/g5_5 | early | 15.86 (11.93 to 21.17) | 15.14 (11.40 to 20.24) | 15.23 (11.50 to 20.30) | 14.73 (11.19 to 19.43) | 15.53 (11.62 to 20.80) |
| cell_fall/f0_0 | early | 8.29 (5.88 to 11.28) | 8.12 (5.67 to 10.81) | 9.06 (6.74 to 11.70) | 9.64 (7.05 to 12.10) | 9.12 (7.29 to 11.97) |
| cell_fall/f0_3 | early | 33.11 (26.49 to 40.51) | 32.32 (25.07 to 40.20) | 32.50 (24.69 to 41.17) | 33.16 (25.56 to 41.44) | 34.16 (26.62 to 42.75) |
| cell_fall/f5_0 | early | 82.94 (62.94 to 102.39) | 86.55 (65.38 to 105.69) | 89.56 (68.05 to 109.31) | 82.65 (62.91 to 101.97) | 89.78 (68.46 to 110.35) |
| cell_fall/f5_3 | early | 99.07 (74.33 to 118.92) | 102.16 (76.62 to 122.17) | 105.78 (79.39 to 125.95) | 99.43 (75.29 to 120.40) | 105.22 (79.45 to 126.18) |
| cell_fall/g1_1 | early | 8.66 (6.12 to 11.79) | 8.48 (5.93 to 11.26) | 9.52 (7.07 to 12.17) | 10.04 (7.32 to 12.62) | 9.51 (7.57 to 12.52) |
| cell_fall/g3_5 | early | 17.55 (13.36 to 22.79) | 16.78 (12.85 to 22.00) | 18.05 (13.94 to 22.77) | 17.49 (13.49 to 22.91) | 18.68 (14.44 to 24.00) |
| cell_fall/g5_3 | early | 42.55 (31.60 to 51.75) | 44.73 (33.12 to 53.36) | 46.76 (35.07 to 56.22) | 43.32 (32.75 to 52.18) | 46.18 (34.64 to 55.39) |
| cell_fall/g5_5 | early | 45.85 (34.09 to 56.20) | 47.52 (35.71 to 58.13) | 49.65 (36.84 to 60.33) | 46.91 (35.48 to 56.94) | 49.50 (37.27 to 60.06) |
| fall_transition/f0_0 | early | 0.69 (0.49 to 0.89) | 0.69 (0.49 to 0.89) | 0.71 (0.51 to 0.93) | 0.75 (0.54 to 0.98) | 0.75 (0.57 to 0.95) |
| fall_transition/f0_3 | early | 38.09 (28.80 to 50.00) | 38.15 (28.98 to 49.97) | 39.24 (29.76 to 51.45) | 38.81 (29.43 to 51.41) | 40.21 (30.55 to 53.32) |
| fall_transition/f5_0 | early | 0.70 (0.50 to 0.89) | 0.69 (0.49 to 0.90) | 0.71 (0.51 to 0.93) | 0.76 (0.54 to 0.99) | 0.74 (0.56 to 0.94) |
| fall_transition/f5_3 | early | 37.84 (28.77 to 49.70) | 37.94 (28.72 to 49.78) | 39.08 (29.65 to 51.23) | 38.69 (29.21 to 51.26) | 40.64 (31.00 to 53.83) |
| fall_transition/g1_1 | early | 0.79 (0.56 to 0.99) | 0.78 (0.54 to 0.99) | 0.80 (0.55 to 1.02) | 0.83 (0.59 to 1.06) | 0.86 (0.66 to 1.08) |
| fall_transition/g3_5 | early | 14.01 (10.55 to 18.32) | 14.05 (10.58 to 18.39) | 14.47 (10.89 to 18.93) | 14.23 (10.68 to 18.84) | 15.07 (11.29 to 19.80) |
| fall_transition/g5_3 | early | 1.86 (1.42 to 2.40) | 1.88 (1.43 to 2.41) | 1.95 (1.47 to 2.49) | 1.93 (1.45 to 2.50) | 2.03 (1.51 to 2.65) |
| fall_transition/g5_5 | early | 13.99 (10.55 to 18.29) | 13.98 (10.55 to 18.26) | 14.44 (10.91 to 18.88) | 14.27 (10.71 to 18.86) | 15.07 (11.40 to 19.77) |
| cell_rise/f0_0 | late | 15.44 (12.09 to 18.08) | 16.08 (12.53 to 18.78) | 16.50 (12.82 to 19.26) | 16.80 (12.92 to 19.68) | 15.44 (12.26 to 18.22) |
| cell_rise/f0_3 | late | 41.05 (30.75 to 50.37) | 39.13 (28.98 to 48.31) | 40.06 (29.55 to 49.36) | 40.31 (29.83 to 49.62) | 40.14 (30.09 to 48.59) |
| cell_rise/f5_0 | late | 82.34 (61.71 to 106.26) | 85.87 (64.27 to 110.68) | 88.23 (66.04 to 113.77) | 85.88 (64.05 to 111.66) | 86.52 (64.94 to 111.76) |
| cell_rise/f5_3 | late | 86.53 (62.88 to 123.35) | 88.87 (65.44 to 126.50) | 90.99 (66.69 to 129.66) | 89.39 (64.05 to 130.62) | 90.43 (65.98 to 128.88) |
| cell_rise/g1_1 | late | 15.81 (12.43 to 18.51) | 16.45 (12.85 to 19.22) | 16.89 (13.16 to 19.66) | 17.22 (13.29 to 20.13) | 15.73 (12.50 to 18.65) |
| cell_rise/g3_5 | late | 22.98 (17.27 to 28.26) | 22.91 (17.31 to 27.97) | 23.52 (17.84 to 28.48) | 24.02 (18.26 to 28.58) | 22.91 (17.16 to 27.92) |
| cell_rise/g5_3 | late | 41.04 (29.13 to 53.68) | 42.57 (30.34 to 55.64) | 43.59 (31.17 to 57.07) | 42.16 (30.10 to 56.26) | 43.69 (31.04 to 57.05) |
| cell_rise/g5_5 | late | 45.17 (31.39 to 60.59) | 46.60 (32.21 to 62.42) | 47.55 (32.96 to 64.05) | 45.86 (31.75 to 63.56) | 48.18 (33.45 to 64.26) |
| rise_transition/f0_0 | late | 0.80 (0.61 to 1.04) | 0.81 (0.62 to 1.06) | 0.82 (0.63 to 1.08) | 0.82 (0.62 to 1.10) | 0.79 (0.61 to 1.02) |
| rise_transition/f0_3 | late | 49.46 (36.09 to 59.50) | 46.69 (33.84 to 56.18) | 46.99 (34.14 to 56.59) | 48.56 (35.15 to 58.64) | 46.33 (34.18 to 54.90) |
| rise_transition/f5_0 | late | 0.79 (0.61 to 1.03) | 0.79 (0.61 to 1.05) | 0.81 (0.62 to 1.07) | 0.81 (0.61 to 1.10) | 0.77 (0.57 to 1.00) |
| rise_transition/f5_3 | late | 49.04 (35.96 to 59.19) | 46.57 (34.00 to 56.04) | 47.54 (34.38 to 56.89) | 49.06 (35.55 to 59.07) | 46.22 (34.07 to 55.93) |
| rise_transition/g1_1 | late | 0.96 (0.69 to 1.21) | 0.94 (0.70 to 1.20) | 0.95 (0.70 to 1.22) | 0.95 (0.71 to 1.26) | 0.96 (0.68 to 1.18) |
| rise_transition/g3_5 | late | 18.81 (13.71 to 22.64) | 17.79 (12.97 to 21.45) | 18.03 (13.17 to 21.63) | 18.57 (13.52 to 22.34) | 17.55 (12.96 to 21.15) |
| rise_transition/g5_3 | late | 2.87 (2.23 to 3.38) | 2.73 (2.13 to 3.22) | 2.75 (2.14 to 3.24) | 2.87 (2.21 to 3.36) | 2.61 (2.06 to 3.12) |
| rise_transition/g5_5 | late | 18.78 (13.67 to 22.60) | 17.84 (12.92 to 21.43) | 17.98 (13.11 to 21.66) | 18.55 (13.47 to 22.32) | 17.43 (12.79 to 20.96) |
| cell_fall/f0_0 | late | 11.77 (8.17 to 14.38) | 12.40 (9.23 to 14.83) | 11.84 (9.01 to 13.83) | 10.85 (8.48 to 13.54) | 11.58 (9.11 to 13.46) |
| cell_fall/f0_3 | late | 36.61 (28.02 to 43.60) | 37.14 (28.33 to 44.32) | 39.05 (30.03 to 46.49) | 36.49 (28.02 to 44.57) | 36.73 (28.20 to 44.25) |
| cell_fall/f5_0 | late | 73.25 (55.58 to 97.61) | 75.06 (56.95 to 100.93) | 77.24 (58.20 to 103.19) | 76.64 (57.64 to 103.75) | 77.31 (58.41 to 103.49) |
| cell_fall/f5_3 | late | 79.94 (60.11 to 106.35) | 81.65 (62.04 to 109.07) | 83.41 (63.56 to 112.24) | 84.22 (63.93 to 111.48) | 84.14 (63.52 to 111.82) |
| cell_fall/g1_1 | late | 12.10 (8.37 to 14.81) | 12.77 (9.55 to 15.32) | 12.13 (9.28 to 14.28) | 11.13 (8.70 to 13.91) | 11.85 (9.37 to 13.88) |
| cell_fall/g3_5 | late | 20.63 (16.17 to 25.72) | 21.72 (17.31 to 26.26) | 21.77 (17.50 to 26.55) | 21.97 (17.45 to 26.38) | 21.46 (16.88 to 25.92) |
| cell_fall/g5_3 | late | 32.13 (24.88 to 44.12) | 32.28 (24.55 to 45.05) | 33.29 (24.96 to 46.22) | 33.61 (25.70 to 46.04) | 34.55 (26.93 to 47.12) |
| cell_fall/g5_5 | late | 35.78 (26.60 to 48.95) | 36.43 (27.01 to 50.10) | 36.61 (26.91 to 51.34) | 37.75 (27.90 to 51.10) | 38.05 (28.60 to 51.96) |
| fall_transition/f0_0 | late | 0.83 (0.58 to 1.12) | 0.84 (0.58 to 1.14) | 0.86 (0.59 to 1.17) | 0.81 (0.58 to 1.10) | 0.80 (0.58 to 1.07) |
| fall_transition/f0_3 | late | 37.50 (27.43 to 47.56) | 37.55 (27.53 to 47.58) | 38.86 (28.47 to 49.20) | 37.65 (27.57 to 47.70) | 36.72 (26.98 to 46.66) |
| fall_transition/f5_0 | late | 0.84 (0.58 to 1.13) | 0.85 (0.59 to 1.15) | 0.87 (0.60 to 1.17) | 0.81 (0.58 to 1.10) | 0.80 (0.58 to 1.07) |
| fall_transition/f5_3 | late | 37.60 (27.54 to 47.48) | 37.63 (27.45 to 47.68) | 38.91 (28.52 to 49.23) | 37.66 (27.58 to 47.67) | 36.96 (27.12 to 46.88) |
| fall_transition/g1_1 | late | 0.85 (0.61 to 1.21) | 0.87 (0.60 to 1.22) | 0.89 (0.62 to 1.25) | 0.84 (0.60 to 1.18) | 0.85 (0.59 to 1.15) |
| fall_transition/g3_5 | late | 14.11 (10.41 to 17.80) | 14.11 (10.44 to 17.80) | 14.59 (10.76 to 18.36) | 14.13 (10.38 to 17.80) | 13.68 (10.00 to 17.42) |
| fall_transition/g5_3 | late | 2.42 (1.71 to 2.89) | 2.42 (1.71 to 2.90) | 2.50 (1.78 to 3.00) | 2.43 (1.74 to 2.92) | 2.38 (1.69 to 2.91) |
| fall_transition/g5_5 | late | 14.08 (10.41 to 17.76) | 14.15 (10.49 to 17.81) | 14.57 (10.74 to 18.38) | 14.12 (10.39 to 17.81) | 13.73 (10.02 to 17.38) |
| cell_rise/f0_0 | plain | 11.66 (10.23 to 12.85) | 12.11 (10.61 to 13.33) | 12.36 (10.84 to 13.61) | 12.38 (10.85 to 13.68) | 12.34 (10.84 to 13.62) |
| cell_rise/f0_3 | plain | 34.93 (30.79 to 38.70) | 33.69 (29.67 to 37.52) | 34.00 (30.04 to 37.73) | 33.94 (29.99 to 37.71) | 35.29 (30.95 to 39.41) |
| cell_rise/f5_0 | plain | 79.16 (68.89 to 89.10) | 82.40 (71.73 to 92.73) | 84.69 (73.72 to 95.33) | 85.10 (72.11 to 98.33) | 84.49 (73.66 to 94.88) |
| cell_rise/f5_3 | plain | 84.09 (72.29 to 95.19) | 86.62 (74.57 to 98.02) | 88.85 (76.34 to 100.54) | 89.25 (75.92 to 101.83) | 89.64 (77.04 to 101.70) |
| cell_rise/g1_1 | plain | 11.93 (10.46 to 13.14) | 12.39 (10.86 to 13.65) | 12.65 (11.08 to 13.93) | 12.67 (11.10 to 13.97) | 12.63 (11.07 to 13.92) |
| cell_rise/g3_5 | plain | 19.01 (16.57 to 21.33) | 18.99 (16.47 to 21.34) | 19.28 (16.72 to 21.68) | 19.29 (16.73 to 21.68) | 19.30 (16.81 to 21.66) |
| cell_rise/g5_3 | plain | 37.68 (32.80 to 42.30) | 39.20 (34.13 to 43.97) | 40.31 (35.11 to 45.21) | 40.39 (34.47 to 46.09) | 40.22 (35.07 to 45.05) |
| cell_rise/g5_5 | plain | 39.30 (33.83 to 44.41) | 40.54 (34.89 to 45.80) | 41.65 (35.86 to 47.06) | 41.71 (35.41 to 47.53) | 41.69 (35.94 to 47.06) |
| rise_transition/f0_0 | plain | 0.84 (0.72 to 0.95) | 0.86 (0.73 to 0.97) | 0.88 (0.75 to 0.99) | 0.88 (0.74 to 1.00) | 0.89 (0.77 to 1.00) |
| rise_transition/f0_3 | plain | 42.55 (37.10 to 47.61) | 40.38 (35.25 to 45.19) | 40.75 (35.48 to 45.62) | 40.72 (35.46 to 45.56) | 41.31 (36.03 to 46.28) |
| rise_transition/f5_0 | plain | 0.83 (0.71 to 0.94) | 0.85 (0.73 to 0.96) | 0.87 (0.74 to 0.98) | 0.88 (0.73 to 0.99) | 0.84 (0.73 to 0.95) |
| rise_transition/f5_3 | plain | 42.53 (37.09 to 47.55) | 40.33 (35.26 to 45.10) | 40.73 (35.57 to 45.54) | 40.78 (35.64 to 45.55) | 40.78 (35.59 to 45.58) |
| rise_transition/g1_1 | plain | 0.95 (0.81 to 1.07) | 0.96 (0.82 to 1.08) | 0.97 (0.83 to 1.10) | 0.98 (0.83 to 1.12) | 0.97 (0.83 to 1.09) |
| rise_transition/g3_5 | plain | 16.22 (14.16 to 18.15) | 15.44 (13.48 to 17.28) | 15.55 (13.58 to 17.38) | 15.53 (13.52 to 17.36) | 15.61 (13.61 to 17.46) |
| rise_transition/g5_3 | plain | 2.51 (2.18 to 2.82) | 2.40 (2.08 to 2.69) | 2.42 (2.10 to 2.72) | 2.43 (2.11 to 2.72) | 2.43 (2.10 to 2.72) |
| rise_transition/g5_5 | plain | 16.23 (14.15 to 18.16) | 15.43 (13.45 to 17.26) | 15.52 (13.55 to 17.36) | 15.53 (13.53 to 17.38) | 15.49 (13.50 to 17.35) |
| cell_fall/f0_0 | plain | 9.27 (8.05 to 10.39) | 9.36 (8.21 to 10.44) | 9.57 (8.40 to 10.69) | 9.63 (8.37 to 10.86) | 9.68 (8.48 to 10.83) |
| cell_fall/f0_3 | plain | 33.20 (28.75 to 37.67) | 33.19 (28.66 to 37.64) | 34.14 (29.50 to 38.76) | 34.48 (29.34 to 39.47) | 34.63 (29.57 to 39.54) |
| cell_fall/f5_0 | plain | 78.46 (68.02 to 88.51) | 81.38 (70.44 to 91.78) | 83.53 (72.46 to 94.10) | 84.27 (71.03 to 97.66) | 83.85 (72.89 to 94.24) |
| cell_fall/f5_3 | plain | 86.51 (75.76 to 96.05) | 89.24 (78.09 to 99.07) | 91.65 (80.20 to 101.79) | 92.24 (79.03 to 104.38) | 91.95 (80.54 to 102.07) |
| cell_fall/g1_1 | plain | 9.60 (8.34 to 10.74) | 9.69 (8.48 to 10.78) | 9.91 (8.70 to 11.07) | 9.97 (8.66 to 11.24) | 10.00 (8.77 to 11.18) |
| cell_fall/g3_5 | plain | 18.38 (15.95 to 20.65) | 18.48 (16.07 to 20.74) | 18.93 (16.43 to 21.25) | 19.11 (16.46 to 21.65) | 19.23 (16.57 to 21.63) |
| cell_fall/g5_3 | plain | 37.39 (32.51 to 41.87) | 38.61 (33.47 to 43.31) | 39.62 (34.45 to 44.47) | 39.97 (33.87 to 45.85) | 40.00 (34.76 to 44.86) |
| cell_fall/g5_5 | plain | 40.30 (35.34 to 44.65) | 41.45 (36.21 to 46.04) | 42.53 (37.23 to 47.21) | 42.83 (36.67 to 48.50) | 42.95 (37.64 to 47.69) |
| fall_transition/f0_0 | plain | 0.79 (0.67 to 0.90) | 0.80 (0.67 to 0.91) | 0.82 (0.69 to 0.94) | 0.80 (0.69 to 0.89) | 0.81 (0.68 to 0.92) |
| fall_transition/f0_3 | plain | 37.68 (32.71 to 42.33) | 37.75 (32.78 to 42.41) | 38.93 (33.79 to 43.72) | 39.26 (33.60 to 44.68) | 39.34 (33.58 to 44.79) |
| fall_transition/f5_0 | plain | 0.79 (0.67 to 0.90) | 0.80 (0.68 to 0.91) | 0.82 (0.70 to 0.94) | 0.80 (0.69 to 0.90) | 0.81 (0.68 to 0.92) |
| fall_transition/f5_3 | plain | 37.59 (32.63 to 42.27) | 37.66 (32.69 to 42.33) | 38.83 (33.72 to 43.61) | 39.19 (33.55 to 44.62) | 39.68 (33.91 to 45.16) |
| fall_transition/g1_1 | plain | 0.86 (0.73 to 0.98) | 0.87 (0.74 to 0.99) | 0.90 (0.76 to 1.02) | 0.87 (0.75 to 0.98) | 0.88 (0.75 to 1.00) |
| fall_transition/g3_5 | plain | 13.90 (12.06 to 15.64) | 13.93 (12.10 to 15.67) | 14.37 (12.48 to 16.15) | 14.46 (12.39 to 16.41) | 14.55 (12.44 to 16.55) |
| fall_transition/g5_3 | plain | 2.00 (1.75 to 2.25) | 2.01 (1.75 to 2.26) | 2.07 (1.81 to 2.33) | 2.06 (1.78 to 2.32) | 2.12 (1.83 to 2.39) |
| fall_transition/g5_5 | plain | 13.90 (12.06 to 15.64) | 13.93 (12.09 to 15.68) | 14.36 (12.47 to 16.14) | 14.47 (12.40 to 16.42) | 14.58 (12.45 to 16.58) |

Median error over the points, in percent of the kit's sigma, with its 95% bootstrap interval:

| Method | early | late | plain |
|---|---|---|---|
| gauss_vt | +0.2% (-0.1 to +2.0) | +1.0% (-0.0 to +2.2) | +1.0% (+0.4 to +1.6) |
| corr_gauss | +3.3% (+2.6 to +4.8) | +3.5% (+2.3 to +4.8) | +3.4% (+3.3 to +4.5) |
| gld | +0.3% (-0.7 to +1.9) | +0.4% (-0.1 to +2.7) | +4.0% (+2.4 to +5.6) |
| sensitivity | +7.5% (+5.0 to +8.8) | -1.3% (-3.3 to +2.2) | +4.5% (+2.6 to +6.2) |

![median error of dfrtp_1:Q:CLK:rising_edge](ci_figures/median_error.dfrtp_1_Q_CLK_rising_edge.tt.png)

## Constraint searches

The searches of a table run once around its edge and then at the centre, each point a grid neighbour of the one before. A sample search starts from the deviation that its own points searched before predict, a nominal search from the value found at the point before. One reference run serves the points at the same slew of the timing edge, and a point's transients include its share of them. Sample counts leave out sample 0, which runs without mismatch.

| Arc | Table | Run | Searches | Transients a point | Most trials |
|---|---|---|---|---|---|
| dfrtp_1:CLK:CLK:min_pulse_width | fall_constraint | nominal | 18 | 11.22 | 13 |
| dfrtp_1:CLK:CLK:min_pulse_width | rise_constraint | nominal | 18 | 8.11 | 12 |
| dfrtp_1:D:CLK:hold_rising | fall_constraint | nominal | 72 | 5.69 | 10 |
| dfrtp_1:D:CLK:hold_rising | rise_constraint | nominal | 72 | 6.04 | 13 |
| dfrtp_1:D:CLK:setup_rising | fall_constraint | nominal | 72 | 6.53 | 12 |
| dfrtp_1:D:CLK:setup_rising | rise_constraint | kit_mc | 1800 | 4.08 | 11 |
| dfrtp_1:D:CLK:setup_rising | rise_constraint | nominal | 72 | 5.33 | 10 |
| dfrtp_1:RESET_B:CLK:recovery_rising | rise_constraint | nominal | 216 | 2.76 | 10 |
| dfrtp_1:RESET_B:CLK:removal_rising | rise_constraint | nominal | 216 | 4.21 | 13 |
| dfrtp_1:RESET_B:RESET_B:min_pulse_width | fall_constraint | nominal | 36 | 11.78 | 14 |
| sdfxtp_2:CLK:CLK:min_pulse_width | fall_constraint | nominal | 18 | 11.17 | 13 |
| sdfxtp_2:CLK:CLK:min_pulse_width | rise_constraint | nominal | 18 | 8.11 | 13 |
| sdfxtp_2:D:CLK:hold_rising | fall_constraint | nominal | 72 | 5.78 | 9 |
| sdfxtp_2:D:CLK:hold_rising | rise_constraint | nominal | 72 | 5.72 | 12 |
| sdfxtp_2:D:CLK:setup_rising | fall_constraint | nominal | 72 | 6.04 | 10 |
| sdfxtp_2:D:CLK:setup_rising | rise_constraint | nominal | 72 | 5.38 | 9 |
| sdfxtp_2:SCD:CLK:hold_rising | fall_constraint | nominal | 72 | 5.76 | 9 |
| sdfxtp_2:SCD:CLK:hold_rising | rise_constraint | nominal | 72 | 6.25 | 11 |
| sdfxtp_2:SCD:CLK:setup_rising | fall_constraint | nominal | 72 | 5.97 | 10 |
| sdfxtp_2:SCD:CLK:setup_rising | rise_constraint | nominal | 72 | 5.10 | 9 |
| sdfxtp_2:SCE:CLK:hold_rising | fall_constraint | nominal | 144 | 6.51 | 13 |
| sdfxtp_2:SCE:CLK:hold_rising | rise_constraint | nominal | 144 | 5.44 | 12 |
| sdfxtp_2:SCE:CLK:setup_rising | fall_constraint | nominal | 144 | 5.97 | 9 |
| sdfxtp_2:SCE:CLK:setup_rising | rise_constraint | nominal | 144 | 5.19 | 11 |
| edfxtp_1:CLK:CLK:min_pulse_width | fall_constraint | nominal | 18 | 11.33 | 14 |
| edfxtp_1:CLK:CLK:min_pulse_width | rise_constraint | nominal | 18 | 10.17 | 13 |
| edfxtp_1:D:CLK:hold_rising | fall_constraint | nominal | 72 | 7.61 | 14 |
| edfxtp_1:D:CLK:hold_rising | rise_constraint | nominal | 72 | 5.67 | 11 |
| edfxtp_1:D:CLK:setup_rising | fall_constraint | nominal | 72 | 6.03 | 9 |
| edfxtp_1:D:CLK:setup_rising | rise_constraint | nominal | 72 | 6.74 | 15 |
| edfxtp_1:DE:CLK:hold_rising | fall_constraint | nominal | 144 | 6.68 | 12 |
| edfxtp_1:DE:CLK:hold_rising | rise_constraint | nominal | 144 | 9.53 | 13 |
| edfxtp_1:DE:CLK:setup_rising | fall_constraint | nominal | 144 | 10.59 | 14 |
| edfxtp_1:DE:CLK:setup_rising | rise_constraint | nominal | 144 | 5.94 | 12 |
| dlxtn_1:D:GATE_N:hold_rising | fall_constraint | nominal | 144 | 5.74 | 13 |
| dlxtn_1:D:GATE_N:hold_rising | rise_constraint | nominal | 144 | 4.88 | 13 |
| dlxtn_1:D:GATE_N:setup_rising | fall_constraint | nominal | 144 | 3.91 | 11 |
| dlxtn_1:D:GATE_N:setup_rising | rise_constraint | nominal | 144 | 3.20 | 13 |
| dlxtn_1:GATE_N:GATE_N:min_pulse_width | fall_constraint | nominal | 18 | 10.39 | 22 |
| dlclkp_4:CLK:CLK:min_pulse_width | fall_constraint | nominal | 9 | 8.44 | 11 |
| dlclkp_4:GATE:CLK:hold_rising | fall_constraint | nominal | 144 | 3.91 | 10 |
| dlclkp_4:GATE:CLK:hold_rising | rise_constraint | nominal | 144 | 5.49 | 13 |
| dlclkp_4:GATE:CLK:setup_rising | fall_constraint | nominal | 144 | 5.62 | 13 |
| dlclkp_4:GATE:CLK:setup_rising | rise_constraint | nominal | 144 | 3.56 | 9 |
| sdlclkp_2:CLK:CLK:min_pulse_width | fall_constraint | nominal | 9 | 8.22 | 11 |
| sdlclkp_2:GATE:CLK:hold_rising | fall_constraint | nominal | 144 | 4.70 | 13 |
| sdlclkp_2:GATE:CLK:hold_rising | rise_constraint | nominal | 144 | 5.43 | 13 |
| sdlclkp_2:GATE:CLK:setup_rising | fall_constraint | nominal | 144 | 5.60 | 13 |
| sdlclkp_2:GATE:CLK:setup_rising | rise_constraint | nominal | 144 | 3.77 | 10 |
| sdlclkp_2:SCE:CLK:hold_rising | fall_constraint | nominal | 144 | 4.69 | 12 |
| sdlclkp_2:SCE:CLK:hold_rising | rise_constraint | nominal | 144 | 5.43 | 13 |
| sdlclkp_2:SCE:CLK:setup_rising | fall_constraint | nominal | 144 | 5.56 | 13 |
| sdlclkp_2:SCE:CLK:setup_rising | rise_constraint | nominal | 144 | 3.78 | 10 |
- kit_mc: 7,342 transients over 1,800 searches, 4.08 a point
- nominal: 29,118 transients over 5,220 searches, 5.58 a point

## CI run

The figures above come from one run of `.ci/run` in a clean clone at commit 0e681d2, beside the shared lock folder, with an empty HOME, on this machine (8 cores, `--jobs 8`) with nothing else running. It took 38 minutes from clone to verdict (`make check` 2,304 s). `signoff run signoff/anvil_spread.toml` ended with `SIGNOFF OPEN anvil_spread (not signed off): 6 passed; open: liberty; not applicable: spec, goals`. Logic passed on all six cells, 151 of 151 arcs items passed, the reference median was within its bound, the committed Liberty sample equalled the built one, the lock passed, and all four faults were caught (582 s, most of it the latch-length fault rebuilding the nominal tables of dlclkp_4 on one job). Only the ss and ff corners stand open. The tests ran on 8 workers, 1,972 passed and 2 strict expected failures (the lambda3 case of the generalized lambda tests and OpenSTA's unbound setup sigma, both in `signoff/pending`). The budget script printed the two tables below and `56,276 transients within the budget of 56,500`. The device study and the playback run DC sweeps and operating points only, so they count no transients. The latch-length fault rebuilds the nominal decks of dlclkp_4 and the lambda3 fault plays back 200 gld device decks in signoff's copy of the project, which this count does not include. The core-seconds of this run are 12,786 against 15,490 for the same kind of run at 593a03f with fewer transients, so they say little about the cost of the change.

| Part | Transients | Core-s |
|---|---|---|
| characterise | not counted | 9 |
| check | not counted | 22 |
| constraint between checks | 7,926 | 1580 |
| constraint checks | 900 | 151 |
| constraint history checks | 74 | 15 |
| corr_gauss playback | 0 | 114 |
| corr_gauss samples | 800 | 276 |
| device study | 0 | 250 |
| devices | not counted | 2 |
| gauss_vt playback | 0 | 115 |
| gauss_vt samples | 800 | 260 |
| gld playback | 0 | 102 |
| gld samples | 800 | 252 |
| kit_mc samples | 12,991 | 2737 |
| liberty | not counted | 7 |
| models | not counted | 2 |
| nominal tables | 31,078 | 5398 |
| report | not counted | 26 |
| sensitivity samples | 904 | 259 |
| timed path | 3 | not recorded |
| signoff extract | not counted | 5 |
| pytest | not counted | 360 |
| signoff run | not counted | 844 |
| total | 56,276 | 12786 |

The wall time of each phase, with the core-seconds it spent and the cores it kept busy on average (set-up is the virtual environment, the study steps are those of `anvil-spread study`, tests are `pytest -n 8` and signoff is `signoff run`):

| Phase | Wall-s | Core-s | Cores busy |
|---|---|---|---|
| set-up | 36 | 35 | 1.0 |
| extract | 2 | 5 | 3.4 |
| devices | 34 | 253 | 7.4 |
| models | 2 | 2 | 1.0 |
| characterise | 1215 | 9190 | 7.6 |
| liberty | 7 | 7 | 1.0 |
| check | 322 | 2098 | 6.5 |
| report | 26 | 26 | 1.0 |
| tests | 60 | 360 | 6.0 |
| signoff | 598 | 844 | 1.4 |
| total | 2301 | 12821 | 5.6 |
