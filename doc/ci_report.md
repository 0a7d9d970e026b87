<!-- Generated: build/report/report.md of `.ci/run` in a clean clone at commit 0e117d1, its figures copied to doc/ci_figures/; its own table of transients and core-seconds is replaced by the one that .ci/run printed in the same run, which adds the timed commands, and the sign-off verdict of that run follows. -->

# anvil-spread report, profile ci

Made by `anvil-spread report --profile ci` at commit 0e117d1 on 2026-12-21 00:03 UTC, from the decks of `anvil-spread characterise` cached in build/cache.

## What this run covers

| Part | Status |
|---|---|
| cells dfrtp_1, dlxtn_1, dlclkp_4 | characterised at tt |
| methods kit_mc, gauss_vt, corr_gauss, gld, sensitivity | 200 samples |
| device study of nfet_01v8, pfet_01v8_hvt, special_nfet_01v8 | 200 kit samples, model playback of gauss_vt, corr_gauss, gld, sensitivity |
| gauss_vt, corr_gauss, gld, sensitivity on dfrtp_1:Q:CLK:rising_edge | 100 samples at grid points (1, 1), (3, 5), (5, 3), (5, 5), (0, 0), (0, 6), (6, 0), (6, 6), paired with kit_mc, no library |
| LVF sigma on dfrtp_1:Q:CLK:rising_edge | fit at grid indices 0, 2, 4, 6 in both axes, with the midpoints of slew indices 2-4 and 4-6 |
| held-out points (1, 1), (3, 5), (5, 3), (5, 5) | checked |
| constraint LVF sigma on dfrtp_1:D:CLK:setup_rising/rise_constraint | fit at the edge points (0, 0), (1, 0), (2, 0), (2, 1), (2, 2), (1, 2), (0, 2), (0, 1) by the eight-term quadratic surface in linear slews, searched in that order |
| constraint held-out points (1, 1) | checked |
| cells sdfxtp_2, edfxtp_1, sdlclkp_2 | not characterised yet |
| libraries of gauss_vt, corr_gauss, gld and sensitivity, and the methods on every delay arc and point | full study only |
| device study at 1,000 samples | full study only |
| LVF sigma on dfrtp_1 RESET_B to Q, dlxtn_1 GATE_N to Q and D to Q, dlclkp_4 CLK to GCLK | full study only |
| statistical path A (OpenSTA POCV against a Monte Carlo of the chain) | full study only |
| LVF sigma on dfrtp_1 D setup fall_constraint and D hold, dlxtn_1 D and dlclkp_4 GATE setup and hold | full study only |
| held-out points (1, 5), (3, 3), (5, 1), (1, 3), (3, 1) | full study only |
| ss and ff corners | next release |

## Checks

| Check | Corner | Status | Result |
|---|---|---|---|
| constraint_values | tt | pass | 19 of 19 centre values within 5% or 2 ps of a direct search on the pasted extraction, each by its own criterion |
| held_out_sigma | tt | pass | 34 of 34 entries within 1 ps; worst dfrtp_1:Q:CLK:rising_edge/ocv_sigma_cell_rise/early/g5_5 at -0.386 ps |
| mapping | tt | pass | 4 of 4 sky130_fd_sc_hd__dfrtp_1, 4 of 4 sky130_fd_sc_hd__dlxtn_1, 1 of 1 sky130_fd_sc_hd__dlclkp_4 |
| method_accuracy | tt | reported | reported, not gated: each method's early, late and plain sigma against kit_mc at its points, paired sample by sample, 95% simultaneous bootstrap band a method and arc, bound 10% of the kit's sigma or 1 ps: gauss_vt 84 met, 0 missed, 12 undecided; corr_gauss 68 met, 0 missed, 28 undecided; gld 58 met, 0 missed, 38 undecided; sensitivity 59 met, 0 missed, 37 undecided |
| model_playback | tt | pass | gauss_vt, corr_gauss, gld on 9 cell geometries, 200 samples each: 269 of 269 statistics within bounds; worst corr_gauss/special_nfet_01v8/0.36x0.15/mulu0/mean error -0.2033 against bound 0.3 |
| pending_gates | tt | pass | no accuracy gate stands on signoff/pending (16 rows read) |
| timed_path | tt | pass | dfrtp_1 CLK to Q, dlxtn_1 D to Q with GATE_N low, into dfrtp_1 D; dlclkp_4 CLK to GCLK with GATE high, into dfrtp_1 CLK to Q; 12 fF of wire on every net, clock slew 0.08 ns: latch worst arrival_rise +0.19%, clock_gate worst arrival_rise -0.80% against 10% |

## Nominal tables

- dfrtp_1:Q:CLK:rising_edge cell_rise: 13 by 13 points, 300.2 to 1825.7 ps
- dfrtp_1:Q:CLK:rising_edge rise_transition: 13 by 13 points, 32.5 to 1858.3 ps
- dfrtp_1:Q:CLK:rising_edge cell_fall: 13 by 13 points, 346.9 to 1166.1 ps
- dfrtp_1:Q:CLK:rising_edge fall_transition: 13 by 13 points, 29.9 to 750.4 ps
- dfrtp_1:Q:RESET_B:clear cell_fall: 13 by 13 points, 160.5 to 1350.1 ps
- dfrtp_1:Q:RESET_B:clear fall_transition: 13 by 13 points, 31.9 to 750.3 ps
- dfrtp_1:D:CLK:setup_rising rise_constraint: 3 by 3 points, -3.8 to 267.4 ps
- dfrtp_1:D:CLK:setup_rising fall_constraint: 3 by 3 points, -57.1 to 667.6 ps
- dfrtp_1:D:CLK:hold_rising rise_constraint: 3 by 3 points, -187.9 to 24.8 ps
- dfrtp_1:D:CLK:hold_rising fall_constraint: 3 by 3 points, -463.4 to 138.2 ps
- dfrtp_1:RESET_B:CLK:recovery_rising rise_constraint: 3 by 3 points, -445.3 to 254.2 ps
- dfrtp_1:RESET_B:CLK:removal_rising rise_constraint: 3 by 3 points, 276.8 to 898.9 ps
- dfrtp_1:CLK:CLK:min_pulse_width rise_constraint: 3 by 1 points, 159.1 to 437.5 ps
- dfrtp_1:CLK:CLK:min_pulse_width fall_constraint: 3 by 1 points, 196.8 to 900.3 ps
- dfrtp_1:RESET_B:RESET_B:min_pulse_width fall_constraint: 3 by 1 points, 300.9 to 1100.8 ps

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
- dlxtn_1:D:GATE_N:setup_rising rise_constraint: 3 by 3 points, 15.4 to 270.3 ps
- dlxtn_1:D:GATE_N:setup_rising fall_constraint: 3 by 3 points, 97.5 to 497.3 ps
- dlxtn_1:D:GATE_N:hold_rising rise_constraint: 3 by 3 points, -259.5 to -4.6 ps
- dlxtn_1:D:GATE_N:hold_rising fall_constraint: 3 by 3 points, -492.3 to -75.4 ps
- dlxtn_1:GATE_N:GATE_N:min_pulse_width fall_constraint: 3 by 1 points, 254.2 to 810.2 ps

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
- dlclkp_4:GATE:CLK:setup_rising rise_constraint: 3 by 3 points, 80.7 to 327.9 ps
- dlclkp_4:GATE:CLK:setup_rising fall_constraint: 3 by 3 points, -22.7 to 535.6 ps
- dlclkp_4:GATE:CLK:hold_rising rise_constraint: 3 by 3 points, -211.6 to -13.8 ps
- dlclkp_4:GATE:CLK:hold_rising fall_constraint: 3 by 3 points, -498.1 to 35.4 ps
- dlclkp_4:CLK:CLK:min_pulse_width fall_constraint: 3 by 1 points, 239.6 to 856.3 ps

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
| dfrtp_1:D:CLK:setup_rising | rise_constraint | g1_1 | 0.5 | 0.5 | 41.78 | 33.46 | 38.71 | +0.56 | -8.32 | -19.99 to +2.05 (holds zero) |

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
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | 100 | 3.63 | 84 | 0 | 12 | none |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | 100 | 3.55 | 68 | 0 | 28 | none |
| gld | dfrtp_1:Q:CLK:rising_edge | 100 | 4.02 | 58 | 0 | 38 | none |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | 100 | 3.63 | 59 | 0 | 37 | none |

### Missed points

No point is missed.

### Undecided points

| Method | Arc | Table/point | Kind | Kit (ps) | Method (ps) | Error (ps) | 95% band (ps) | Bound (ps) | Kit samples to decide |
|---|---|---|---|---|---|---|---|---|---|
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_3 | early | 36.16 | 34.79 | -1.36 | -3.72 to +0.99 | 3.62 | 110 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_rise/g3_5 | early | 17.38 | 16.73 | -0.64 | -1.99 to +0.70 | 1.74 | 152 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | early | 8.29 | 8.12 | -0.17 | -2.64 to +2.30 | 1.00 | 883 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | early | 8.66 | 8.48 | -0.18 | -2.71 to +2.34 | 1.00 | 958 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | early | 17.54 | 16.78 | -0.76 | -2.98 to +1.46 | 1.75 | 499 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | early | 42.53 | 44.73 | +2.20 | -0.27 to +4.67 | 4.25 | 145 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | rise_transition/f5_3 | late | 49.52 | 46.63 | -2.89 | -5.23 to -0.54 | 4.95 | 130 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | late | 11.77 | 12.40 | +0.63 | -2.10 to +3.35 | 1.18 | 2,450 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | late | 12.09 | 12.77 | +0.67 | -2.09 to +3.44 | 1.21 | 2,669 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | late | 20.62 | 21.73 | +1.11 | -1.34 to +3.55 | 2.06 | 655 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | late | 32.14 | 32.28 | +0.14 | -3.10 to +3.38 | 3.21 | 111 |
| gauss_vt | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | late | 35.79 | 36.42 | +0.63 | -2.50 to +3.76 | 3.58 | 113 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_0 | early | 78.54 | 83.91 | +5.37 | +2.72 to +8.03 | 7.85 | 115 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | early | 80.39 | 84.78 | +4.39 | -0.85 to +9.64 | 8.04 | 208 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/g3_5 | early | 17.38 | 16.78 | -0.60 | -2.20 to +1.01 | 1.74 | 198 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_3 | early | 37.48 | 40.22 | +2.75 | +1.30 to +4.20 | 3.75 | 211 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | early | 34.15 | 36.38 | +2.23 | +0.06 to +4.41 | 3.41 | 340 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | early | 8.29 | 9.06 | +0.77 | -2.10 to +3.64 | 1.00 | 15,801 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_3 | early | 33.07 | 32.34 | -0.72 | -4.27 to +2.83 | 3.31 | 190 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | early | 82.94 | 89.57 | +6.63 | +2.80 to +10.45 | 8.29 | 527 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_3 | early | 99.09 | 105.67 | +6.58 | +2.66 to +10.49 | 9.91 | 139 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | early | 8.66 | 9.52 | +0.86 | -2.07 to +3.79 | 1.00 | 45,022 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | early | 17.54 | 18.05 | +0.51 | -2.30 to +3.31 | 1.75 | 507 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | early | 42.53 | 46.78 | +4.25 | +1.04 to +7.45 | 4.25 | 17,696,697 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | early | 45.85 | 49.66 | +3.81 | +0.51 to +7.11 | 4.59 | 1,795 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_0 | late | 15.44 | 16.50 | +1.06 | +0.44 to +1.67 | 1.54 | 161 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_0 | late | 82.35 | 88.24 | +5.89 | +3.07 to +8.70 | 8.24 | 144 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | late | 86.34 | 91.46 | +5.12 | -0.72 to +10.96 | 8.63 | 276 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/g1_1 | late | 15.81 | 16.89 | +1.08 | +0.46 to +1.70 | 1.58 | 152 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/g3_5 | late | 22.87 | 23.54 | +0.67 | -0.99 to +2.33 | 2.29 | 105 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | late | 45.05 | 47.50 | +2.45 | -0.05 to +4.96 | 4.50 | 150 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | late | 11.77 | 11.83 | +0.06 | -3.46 to +3.58 | 1.18 | 998 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_3 | late | 36.64 | 39.18 | +2.55 | -0.66 to +5.75 | 3.66 | 825 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | late | 73.25 | 77.24 | +3.99 | -0.57 to +8.56 | 7.32 | 189 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | late | 12.09 | 12.13 | +0.03 | -3.49 to +3.55 | 1.21 | 892 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | late | 20.62 | 21.79 | +1.17 | -1.69 to +4.03 | 2.06 | 1,022 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | late | 32.14 | 33.29 | +1.15 | -2.41 to +4.71 | 3.21 | 298 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | late | 35.79 | 36.61 | +0.82 | -2.80 to +4.44 | 3.58 | 173 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | plain | 9.27 | 9.57 | +0.30 | -0.41 to +1.01 | 1.00 | 104 |
| corr_gauss | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | plain | 9.59 | 9.90 | +0.31 | -0.40 to +1.02 | 1.00 | 107 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_3 | early | 36.16 | 34.69 | -1.46 | -5.28 to +2.35 | 3.62 | 315 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g3_5 | early | 17.38 | 16.71 | -0.67 | -3.35 to +2.01 | 1.74 | 628 |
| gld | dfrtp_1:Q:CLK:rising_edge | rise_transition/f0_3 | early | 41.39 | 38.33 | -3.06 | -6.07 to -0.06 | 4.14 | 779 |
| gld | dfrtp_1:Q:CLK:rising_edge | rise_transition/f5_3 | early | 41.38 | 38.23 | -3.15 | -6.00 to -0.30 | 4.14 | 828 |
| gld | dfrtp_1:Q:CLK:rising_edge | rise_transition/g3_5 | early | 15.81 | 14.73 | -1.08 | -2.17 to +0.00 | 1.58 | 471 |
| gld | dfrtp_1:Q:CLK:rising_edge | rise_transition/g5_5 | early | 15.87 | 14.78 | -1.10 | -2.25 to +0.06 | 1.59 | 548 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | early | 8.29 | 9.65 | +1.36 | -1.72 to +4.44 | 1.00 | 7,344 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_3 | early | 33.07 | 33.21 | +0.14 | -3.71 to +4.00 | 3.31 | 149 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | early | 8.66 | 10.04 | +1.38 | -1.77 to +4.53 | 1.00 | 6,892 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | early | 17.54 | 17.49 | -0.05 | -2.77 to +2.67 | 1.75 | 256 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | early | 45.85 | 46.91 | +1.05 | -3.53 to +5.64 | 4.59 | 169 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_0 | late | 15.44 | 16.80 | +1.36 | -0.49 to +3.22 | 1.54 | 10,443 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_0 | late | 82.35 | 85.88 | +3.53 | -2.28 to +9.34 | 8.24 | 153 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | late | 86.34 | 89.16 | +2.82 | -5.14 to +10.77 | 8.63 | 187 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g1_1 | late | 15.81 | 17.22 | +1.41 | -0.47 to +3.30 | 1.58 | 12,758 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g3_5 | late | 22.87 | 24.12 | +1.25 | -1.58 to +4.08 | 2.29 | 743 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | late | 45.05 | 45.99 | +0.95 | -3.27 to +5.17 | 4.50 | 141 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | late | 11.77 | 10.85 | -0.92 | -4.79 to +2.94 | 1.18 | 23,413 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_3 | late | 36.64 | 36.49 | -0.15 | -4.94 to +4.65 | 3.66 | 186 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | late | 73.25 | 76.63 | +3.38 | -4.96 to +11.72 | 7.32 | 448 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_3 | late | 79.95 | 84.18 | +4.23 | -2.87 to +11.33 | 8.00 | 356 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | late | 12.09 | 11.13 | -0.97 | -4.99 to +3.05 | 1.21 | 27,957 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | late | 20.62 | 21.97 | +1.35 | -3.18 to +5.88 | 2.06 | 4,039 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | late | 32.14 | 33.60 | +1.46 | -4.07 to +6.99 | 3.21 | 997 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | late | 35.79 | 37.75 | +1.96 | -3.29 to +7.20 | 3.58 | 1,044 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_0 | plain | 11.66 | 12.38 | +0.72 | +0.19 to +1.25 | 1.17 | 141 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_0 | plain | 79.16 | 85.10 | +5.94 | -1.11 to +12.99 | 7.92 | 1,271 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | plain | 84.19 | 89.24 | +5.05 | -1.47 to +11.57 | 8.42 | 375 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g1_1 | plain | 11.93 | 12.67 | +0.74 | +0.20 to +1.27 | 1.19 | 139 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_3 | plain | 37.68 | 40.39 | +2.71 | -0.22 to +5.65 | 3.77 | 771 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | plain | 39.27 | 41.71 | +2.44 | -0.25 to +5.13 | 3.93 | 327 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | plain | 9.27 | 9.63 | +0.36 | -0.63 to +1.35 | 1.00 | 240 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | plain | 78.46 | 84.27 | +5.81 | -1.42 to +13.03 | 7.85 | 1,257 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_3 | plain | 86.51 | 92.24 | +5.73 | -0.84 to +12.31 | 8.65 | 508 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | plain | 9.59 | 9.97 | +0.38 | -0.63 to +1.38 | 1.00 | 260 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | plain | 18.38 | 19.11 | +0.74 | -0.53 to +2.00 | 1.84 | 132 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | plain | 37.39 | 39.96 | +2.57 | -0.65 to +5.79 | 3.74 | 756 |
| gld | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | plain | 40.30 | 42.83 | +2.53 | -0.49 to +5.56 | 4.03 | 410 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_0 | early | 10.68 | 11.81 | +1.13 | -0.13 to +2.39 | 1.07 | 43,409 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_3 | early | 36.16 | 36.53 | +0.37 | -4.60 to +5.35 | 3.62 | 236 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_0 | early | 78.54 | 85.65 | +7.11 | +4.10 to +10.11 | 7.85 | 1,624 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | early | 80.39 | 84.73 | +4.34 | -1.70 to +10.39 | 8.04 | 268 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g1_1 | early | 10.76 | 11.97 | +1.20 | -0.05 to +2.46 | 1.08 | 9,744 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g3_5 | early | 17.38 | 17.40 | +0.02 | -2.50 to +2.54 | 1.74 | 216 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_3 | early | 37.48 | 40.08 | +2.61 | +0.48 to +4.73 | 3.75 | 347 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | early | 34.15 | 36.38 | +2.23 | -0.75 to +5.21 | 3.41 | 632 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | early | 8.29 | 9.12 | +0.83 | -2.00 to +3.66 | 1.00 | 28,969 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_3 | early | 33.07 | 34.83 | +1.76 | -1.88 to +5.41 | 3.31 | 559 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | early | 82.94 | 89.79 | +6.85 | +2.78 to +10.93 | 8.29 | 799 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_3 | early | 99.09 | 105.49 | +6.40 | +1.52 to +11.28 | 9.91 | 194 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | early | 8.66 | 9.51 | +0.85 | -2.01 to +3.71 | 1.00 | 36,137 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | early | 17.54 | 18.62 | +1.08 | -2.14 to +4.31 | 1.75 | 2,314 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | early | 42.53 | 46.16 | +3.63 | +0.40 to +6.86 | 4.25 | 2,694 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | early | 45.85 | 49.50 | +3.65 | +0.07 to +7.22 | 4.59 | 1,445 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/f0_3 | early | 37.99 | 40.39 | +2.40 | -0.20 to +5.00 | 3.80 | 346 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/f5_3 | early | 37.82 | 40.38 | +2.56 | +0.61 to +4.51 | 3.78 | 254 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/g3_5 | early | 13.99 | 15.03 | +1.03 | -0.13 to +2.20 | 1.40 | 1,018 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/g5_5 | early | 13.99 | 14.98 | +0.99 | +0.14 to +1.85 | 1.40 | 441 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f0_3 | late | 40.89 | 40.56 | -0.33 | -6.44 to +5.79 | 4.09 | 265 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/f5_3 | late | 86.34 | 91.72 | +5.38 | -0.31 to +11.07 | 8.63 | 306 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_3 | late | 41.04 | 43.71 | +2.67 | +0.73 to +4.60 | 4.10 | 182 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_rise/g5_5 | late | 45.05 | 47.64 | +2.59 | -0.34 to +5.52 | 4.50 | 235 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | rise_transition/f5_3 | late | 49.52 | 46.42 | -3.10 | -6.59 to +0.40 | 4.95 | 356 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | rise_transition/g3_5 | late | 18.84 | 17.44 | -1.40 | -2.28 to -0.52 | 1.88 | 327 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | rise_transition/g5_5 | late | 18.84 | 17.65 | -1.20 | -2.05 to -0.34 | 1.88 | 155 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | late | 11.77 | 11.57 | -0.20 | -3.81 to +3.42 | 1.18 | 1,363 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_0 | late | 73.25 | 77.29 | +4.04 | -0.42 to +8.50 | 7.32 | 184 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f5_3 | late | 79.95 | 84.54 | +4.58 | +0.36 to +8.81 | 8.00 | 154 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | late | 12.09 | 11.86 | -0.23 | -3.91 to +3.44 | 1.21 | 1,421 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g3_5 | late | 20.62 | 21.47 | +0.85 | -2.68 to +4.38 | 2.06 | 850 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_3 | late | 32.14 | 34.57 | +2.43 | -0.91 to +5.77 | 3.21 | 1,808 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g5_5 | late | 35.79 | 38.03 | +2.24 | -1.16 to +5.64 | 3.58 | 647 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/f0_0 | plain | 9.27 | 9.68 | +0.41 | -0.40 to +1.22 | 1.00 | 188 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | cell_fall/g1_1 | plain | 9.59 | 10.00 | +0.41 | -0.40 to +1.22 | 1.00 | 191 |
| sensitivity | dfrtp_1:Q:CLK:rising_edge | fall_transition/g5_5 | plain | 13.91 | 14.56 | +0.65 | -0.11 to +1.41 | 1.39 | 105 |

### Sigma error

![sigma error histograms](ci_figures/errors.tt.png)

### Q-Q plots, dfrtp_1:Q:CLK:rising_edge

Each method's delay samples against the kit's at the fastest and slowest point it shares with the kit (by nominal delay), both with the same 100 paired samples.

![Q-Q plots of dfrtp_1:Q:CLK:rising_edge](ci_figures/qq.dfrtp_1_Q_CLK_rising_edge.tt.png)

### Sigma with bootstrap intervals, dfrtp_1:Q:CLK:rising_edge

Every sigma at the points the methods share with the kit, in ps, with its 95% percentile bootstrap interval (2000 resamples, fixed seed).

| Table/point | Kind | kit_mc | gauss_vt | corr_gauss | gld | sensitivity |
|---|---|---|---|---|---|---|
| cell_rise/f0_0 | early | 10.68 (7.32 to 14.31) | 11.06 (7.59 to 14.76) | 11.21 (7.76 to 14.99) | 10.57 (7.29 to 14.34) | 11.81 (8.18 to 15.85) |
| cell_rise/f0_3 | early | 36.16 (27.00 to 44.50) | 34.79 (25.88 to 43.05) | 35.37 (26.56 to 43.65) | 34.69 (26.18 to 42.63) | 36.53 (26.58 to 45.46) |
| cell_rise/f5_0 | early | 78.54 (59.24 to 98.14) | 81.71 (61.57 to 102.09) | 83.91 (63.16 to 104.90) | 78.76 (59.49 to 98.54) | 85.65 (64.75 to 106.42) |
| cell_rise/f5_3 | early | 80.39 (57.46 to 100.32) | 83.17 (59.90 to 102.00) | 84.78 (61.59 to 104.85) | 79.62 (57.27 to 99.52) | 84.73 (61.49 to 105.42) |
| cell_rise/g1_1 | early | 10.76 (7.45 to 14.39) | 11.16 (7.69 to 14.90) | 11.29 (7.85 to 15.14) | 10.66 (7.32 to 14.47) | 11.97 (8.30 to 16.05) |
| cell_rise/g3_5 | early | 17.38 (12.58 to 22.14) | 16.73 (12.17 to 22.08) | 16.78 (12.18 to 22.30) | 16.71 (12.39 to 22.07) | 17.40 (12.88 to 22.89) |
| cell_rise/g5_3 | early | 37.48 (27.59 to 46.49) | 39.05 (28.63 to 48.48) | 40.22 (29.50 to 49.87) | 37.90 (27.99 to 47.44) | 40.08 (29.27 to 50.07) |
| cell_rise/g5_5 | early | 34.15 (24.46 to 44.85) | 35.26 (25.88 to 46.48) | 36.38 (26.86 to 47.86) | 34.28 (24.67 to 45.70) | 36.38 (26.96 to 48.08) |
| rise_transition/f0_0 | early | 0.93 (0.68 to 1.14) | 0.93 (0.67 to 1.15) | 0.95 (0.68 to 1.18) | 0.92 (0.67 to 1.14) | 1.01 (0.73 to 1.26) |
| rise_transition/f0_3 | early | 41.39 (31.35 to 55.23) | 39.20 (29.66 to 52.55) | 39.66 (29.97 to 52.94) | 38.33 (29.16 to 50.59) | 41.32 (31.29 to 55.47) |
| rise_transition/f5_0 | early | 0.92 (0.67 to 1.12) | 0.92 (0.67 to 1.14) | 0.94 (0.69 to 1.16) | 0.91 (0.66 to 1.13) | 0.98 (0.70 to 1.23) |
| rise_transition/f5_3 | early | 41.38 (31.36 to 55.33) | 39.51 (29.88 to 52.86) | 39.45 (29.96 to 53.03) | 38.23 (29.02 to 50.70) | 41.22 (31.20 to 55.14) |
| rise_transition/g1_1 | early | 1.01 (0.79 to 1.26) | 1.03 (0.80 to 1.28) | 1.05 (0.81 to 1.29) | 1.01 (0.78 to 1.25) | 1.07 (0.85 to 1.37) |
| rise_transition/g3_5 | early | 15.81 (11.96 to 21.15) | 15.07 (11.45 to 20.15) | 15.22 (11.43 to 20.30) | 14.73 (11.23 to 19.43) | 15.59 (11.87 to 20.83) |
| rise_transition/g5_3 | early | 2.57 (1.86 to 3.23) | 2.49 (1.79 to 3.10) | 2.50 (1.80 to 3.11) | 2.43 (1.76 to 3.00) | 2.59 (1.85 to 3.22) |
| rise_transition/g5_5 | early | 15.87 (11.95 to 21.18) | 15.15 (11.48 to 20.24) | 15.26 (11.53 to 20.32) | 14.78 (11.25 to 19.48) | 15.69 (11.78 to 21.06) |
| cell_fall/f0_0 | early | 8.29 (5.87 to 11.28) | 8.12 (5.67 to 10.81) | 9.06 (6.74 to 11.70) | 9.65 (7.07 to 12.10) | 9.12 (7.29 to 11.96) |
| cell_fall/f0_3 | early | 33.07 (26.44 to 40.46) | 32.31 (25.06 to 40.14) | 32.34 (24.66 to 41.08) | 33.21 (25.56 to 41.45) | 34.83 (27.07 to 43.02) |
| cell_fall/f5_0 | early | 82.94 (62.94 to 102.40) | 86.55 (65.38 to 105.69) | 89.57 (68.04 to 109.31) | 82.66 (62.91 to 101.98) | 89.79 (68.45 to 110.33) |
| cell_fall/f5_3 | early | 99.09 (74.28 to 118.99) | 102.02 (76.57 to 122.19) | 105.67 (79.27 to 125.96) | 99.46 (75.31 to 120.43) | 105.49 (79.63 to 126.75) |
| cell_fall/g1_1 | early | 8.66 (6.13 to 11.79) | 8.48 (5.93 to 11.26) | 9.52 (7.08 to 12.17) | 10.04 (7.32 to 12.62) | 9.51 (7.58 to 12.54) |
| cell_fall/g3_5 | early | 17.54 (13.36 to 22.79) | 16.78 (12.85 to 22.01) | 18.05 (13.93 to 22.78) | 17.49 (13.48 to 22.91) | 18.62 (14.43 to 23.96) |
| cell_fall/g5_3 | early | 42.53 (31.60 to 51.73) | 44.73 (33.12 to 53.36) | 46.78 (35.07 to 56.23) | 43.31 (32.75 to 52.18) | 46.16 (34.66 to 55.38) |
| cell_fall/g5_5 | early | 45.85 (34.10 to 56.20) | 47.53 (35.72 to 58.15) | 49.66 (36.83 to 60.35) | 46.91 (35.49 to 56.94) | 49.50 (37.25 to 60.04) |
| fall_transition/f0_0 | early | 0.69 (0.49 to 0.89) | 0.69 (0.49 to 0.90) | 0.71 (0.51 to 0.93) | 0.75 (0.54 to 0.98) | 0.75 (0.57 to 0.95) |
| fall_transition/f0_3 | early | 37.99 (28.83 to 49.80) | 38.09 (28.96 to 49.97) | 39.28 (29.82 to 51.48) | 38.79 (29.39 to 51.30) | 40.39 (30.61 to 53.41) |
| fall_transition/f5_0 | early | 0.70 (0.50 to 0.89) | 0.69 (0.49 to 0.90) | 0.71 (0.51 to 0.93) | 0.76 (0.54 to 0.98) | 0.74 (0.56 to 0.94) |
| fall_transition/f5_3 | early | 37.82 (28.65 to 49.63) | 37.98 (28.74 to 49.88) | 39.13 (29.67 to 51.39) | 38.67 (29.24 to 51.29) | 40.38 (30.77 to 53.01) |
| fall_transition/g1_1 | early | 0.78 (0.55 to 0.98) | 0.78 (0.54 to 0.99) | 0.80 (0.56 to 1.02) | 0.83 (0.59 to 1.06) | 0.86 (0.65 to 1.08) |
| fall_transition/g3_5 | early | 13.99 (10.58 to 18.33) | 14.04 (10.60 to 18.40) | 14.45 (10.88 to 18.93) | 14.21 (10.67 to 18.85) | 15.03 (11.29 to 19.83) |
| fall_transition/g5_3 | early | 1.86 (1.42 to 2.39) | 1.88 (1.42 to 2.42) | 1.95 (1.47 to 2.49) | 1.93 (1.44 to 2.50) | 2.08 (1.53 to 2.66) |
| fall_transition/g5_5 | early | 13.99 (10.56 to 18.33) | 14.02 (10.58 to 18.33) | 14.42 (10.87 to 18.91) | 14.28 (10.71 to 18.88) | 14.98 (11.32 to 19.74) |
| cell_rise/f0_0 | late | 15.44 (12.09 to 18.07) | 16.08 (12.53 to 18.78) | 16.50 (12.82 to 19.26) | 16.80 (12.92 to 19.68) | 15.45 (12.27 to 18.23) |
| cell_rise/f0_3 | late | 40.89 (30.36 to 49.81) | 39.37 (28.89 to 48.66) | 39.68 (29.28 to 48.78) | 40.30 (29.65 to 49.78) | 40.56 (30.50 to 49.64) |
| cell_rise/f5_0 | late | 82.35 (61.73 to 106.28) | 85.87 (64.27 to 110.68) | 88.24 (66.04 to 113.78) | 85.88 (64.06 to 111.66) | 86.51 (64.93 to 111.73) |
| cell_rise/f5_3 | late | 86.34 (62.91 to 123.81) | 89.09 (65.80 to 126.77) | 91.46 (67.12 to 129.91) | 89.16 (64.37 to 130.56) | 91.72 (67.57 to 129.13) |
| cell_rise/g1_1 | late | 15.81 (12.43 to 18.50) | 16.45 (12.86 to 19.23) | 16.89 (13.16 to 19.66) | 17.22 (13.29 to 20.13) | 15.73 (12.49 to 18.66) |
| cell_rise/g3_5 | late | 22.87 (17.29 to 28.20) | 23.06 (17.50 to 28.17) | 23.54 (17.81 to 28.60) | 24.12 (18.24 to 28.65) | 22.82 (17.07 to 27.74) |
| cell_rise/g5_3 | late | 41.04 (29.14 to 53.68) | 42.56 (30.34 to 55.63) | 43.59 (31.18 to 57.06) | 42.16 (30.11 to 56.25) | 43.71 (31.06 to 57.09) |
| cell_rise/g5_5 | late | 45.05 (31.28 to 60.48) | 46.62 (32.26 to 62.46) | 47.50 (33.06 to 63.87) | 45.99 (31.75 to 63.59) | 47.64 (32.75 to 63.21) |
| rise_transition/f0_0 | late | 0.80 (0.61 to 1.04) | 0.81 (0.62 to 1.06) | 0.83 (0.63 to 1.08) | 0.82 (0.62 to 1.10) | 0.77 (0.58 to 1.02) |
| rise_transition/f0_3 | late | 49.32 (36.08 to 59.17) | 46.66 (34.02 to 56.26) | 47.20 (34.48 to 56.58) | 48.66 (35.20 to 58.53) | 46.53 (34.24 to 55.78) |
| rise_transition/f5_0 | late | 0.79 (0.61 to 1.03) | 0.80 (0.61 to 1.05) | 0.81 (0.62 to 1.07) | 0.80 (0.61 to 1.09) | 0.75 (0.56 to 1.00) |
| rise_transition/f5_3 | late | 49.52 (35.77 to 59.50) | 46.63 (34.39 to 56.26) | 47.10 (34.42 to 56.80) | 49.40 (35.62 to 59.19) | 46.42 (33.89 to 55.45) |
| rise_transition/g1_1 | late | 0.96 (0.70 to 1.21) | 0.94 (0.69 to 1.21) | 0.95 (0.70 to 1.22) | 0.96 (0.72 to 1.27) | 0.96 (0.68 to 1.19) |
| rise_transition/g3_5 | late | 18.84 (13.72 to 22.64) | 17.82 (13.02 to 21.42) | 18.00 (13.18 to 21.63) | 18.57 (13.47 to 22.35) | 17.44 (12.85 to 21.02) |
| rise_transition/g5_3 | late | 2.87 (2.22 to 3.38) | 2.72 (2.12 to 3.21) | 2.75 (2.15 to 3.23) | 2.86 (2.20 to 3.35) | 2.63 (2.07 to 3.13) |
| rise_transition/g5_5 | late | 18.84 (13.72 to 22.66) | 17.77 (12.95 to 21.41) | 18.00 (13.12 to 21.66) | 18.56 (13.41 to 22.35) | 17.65 (12.99 to 21.17) |
| cell_fall/f0_0 | late | 11.77 (8.18 to 14.38) | 12.40 (9.24 to 14.83) | 11.83 (9.00 to 13.83) | 10.85 (8.48 to 13.54) | 11.57 (9.10 to 13.45) |
| cell_fall/f0_3 | late | 36.64 (28.01 to 43.57) | 37.16 (28.40 to 44.46) | 39.18 (30.07 to 46.51) | 36.49 (28.01 to 44.58) | 36.80 (28.21 to 44.50) |
| cell_fall/f5_0 | late | 73.25 (55.58 to 97.61) | 75.06 (56.96 to 100.94) | 77.24 (58.20 to 103.19) | 76.63 (57.63 to 103.75) | 77.29 (58.40 to 103.48) |
| cell_fall/f5_3 | late | 79.95 (60.12 to 106.39) | 81.71 (62.05 to 109.08) | 83.44 (63.59 to 112.27) | 84.18 (63.86 to 111.39) | 84.54 (63.74 to 112.41) |
| cell_fall/g1_1 | late | 12.09 (8.37 to 14.81) | 12.77 (9.55 to 15.31) | 12.13 (9.28 to 14.28) | 11.13 (8.70 to 13.91) | 11.86 (9.37 to 13.86) |
| cell_fall/g3_5 | late | 20.62 (16.16 to 25.72) | 21.73 (17.32 to 26.26) | 21.79 (17.52 to 26.57) | 21.97 (17.44 to 26.38) | 21.47 (16.86 to 25.93) |
| cell_fall/g5_3 | late | 32.14 (24.89 to 44.12) | 32.28 (24.54 to 45.05) | 33.29 (24.97 to 46.23) | 33.60 (25.69 to 46.04) | 34.57 (26.93 to 47.11) |
| cell_fall/g5_5 | late | 35.79 (26.62 to 48.97) | 36.42 (27.00 to 50.09) | 36.61 (26.91 to 51.36) | 37.75 (27.90 to 51.10) | 38.03 (28.57 to 51.97) |
| fall_transition/f0_0 | late | 0.83 (0.58 to 1.12) | 0.84 (0.58 to 1.13) | 0.86 (0.59 to 1.17) | 0.81 (0.58 to 1.10) | 0.80 (0.58 to 1.07) |
| fall_transition/f0_3 | late | 37.53 (27.55 to 47.57) | 37.60 (27.53 to 47.58) | 38.86 (28.50 to 49.23) | 37.63 (27.58 to 47.72) | 36.61 (26.80 to 46.58) |
| fall_transition/f5_0 | late | 0.84 (0.58 to 1.13) | 0.85 (0.58 to 1.14) | 0.87 (0.60 to 1.18) | 0.82 (0.58 to 1.10) | 0.80 (0.58 to 1.07) |
| fall_transition/f5_3 | late | 37.55 (27.51 to 47.54) | 37.59 (27.50 to 47.65) | 38.92 (28.51 to 49.18) | 37.66 (27.58 to 47.63) | 36.47 (26.66 to 46.63) |
| fall_transition/g1_1 | late | 0.86 (0.61 to 1.20) | 0.87 (0.60 to 1.22) | 0.88 (0.62 to 1.26) | 0.83 (0.60 to 1.18) | 0.85 (0.60 to 1.16) |
| fall_transition/g3_5 | late | 14.10 (10.43 to 17.74) | 14.10 (10.43 to 17.79) | 14.57 (10.74 to 18.38) | 14.16 (10.43 to 17.84) | 13.69 (10.04 to 17.33) |
| fall_transition/g5_3 | late | 2.42 (1.72 to 2.90) | 2.42 (1.71 to 2.90) | 2.50 (1.78 to 3.00) | 2.44 (1.74 to 2.93) | 2.37 (1.68 to 2.86) |
| fall_transition/g5_5 | late | 14.08 (10.39 to 17.77) | 14.12 (10.45 to 17.80) | 14.57 (10.74 to 18.39) | 14.16 (10.39 to 17.88) | 13.69 (9.97 to 17.48) |
| cell_rise/f0_0 | plain | 11.66 (10.22 to 12.85) | 12.11 (10.61 to 13.33) | 12.36 (10.84 to 13.61) | 12.38 (10.85 to 13.68) | 12.35 (10.84 to 13.63) |
| cell_rise/f0_3 | plain | 34.80 (30.69 to 38.61) | 33.70 (29.73 to 37.45) | 34.00 (30.02 to 37.72) | 33.94 (29.99 to 37.73) | 35.00 (30.87 to 38.86) |
| cell_rise/f5_0 | plain | 79.16 (68.89 to 89.10) | 82.40 (71.73 to 92.74) | 84.70 (73.72 to 95.33) | 85.10 (72.11 to 98.33) | 84.49 (73.66 to 94.87) |
| cell_rise/f5_3 | plain | 84.19 (72.42 to 95.27) | 86.69 (74.59 to 98.14) | 88.77 (76.26 to 100.49) | 89.24 (75.66 to 101.89) | 88.71 (76.36 to 100.31) |
| cell_rise/g1_1 | plain | 11.93 (10.46 to 13.14) | 12.39 (10.86 to 13.65) | 12.65 (11.08 to 13.93) | 12.67 (11.10 to 13.97) | 12.63 (11.07 to 13.92) |
| cell_rise/g3_5 | plain | 18.96 (16.51 to 21.27) | 19.01 (16.51 to 21.35) | 19.29 (16.76 to 21.67) | 19.25 (16.71 to 21.62) | 19.24 (16.76 to 21.61) |
| cell_rise/g5_3 | plain | 37.68 (32.80 to 42.30) | 39.20 (34.13 to 43.97) | 40.31 (35.11 to 45.21) | 40.39 (34.47 to 46.09) | 40.22 (35.06 to 45.06) |
| cell_rise/g5_5 | plain | 39.27 (33.81 to 44.37) | 40.55 (34.91 to 45.80) | 41.64 (35.83 to 47.07) | 41.71 (35.42 to 47.55) | 41.50 (35.79 to 46.94) |
| rise_transition/f0_0 | plain | 0.84 (0.72 to 0.95) | 0.86 (0.73 to 0.97) | 0.87 (0.75 to 0.99) | 0.88 (0.74 to 1.00) | 0.86 (0.75 to 0.97) |
| rise_transition/f0_3 | plain | 42.50 (37.07 to 47.54) | 40.41 (35.23 to 45.22) | 40.73 (35.55 to 45.58) | 40.68 (35.46 to 45.52) | 41.43 (36.10 to 46.39) |
| rise_transition/f5_0 | plain | 0.83 (0.71 to 0.94) | 0.85 (0.73 to 0.96) | 0.87 (0.74 to 0.98) | 0.87 (0.73 to 0.99) | 0.84 (0.73 to 0.95) |
| rise_transition/f5_3 | plain | 42.59 (37.17 to 47.57) | 40.37 (35.26 to 45.15) | 40.74 (35.55 to 45.59) | 40.75 (35.57 to 45.49) | 40.98 (35.71 to 45.81) |
| rise_transition/g1_1 | plain | 0.95 (0.81 to 1.07) | 0.96 (0.82 to 1.09) | 0.97 (0.83 to 1.10) | 0.98 (0.83 to 1.11) | 0.97 (0.84 to 1.09) |
| rise_transition/g3_5 | plain | 16.23 (14.18 to 18.15) | 15.42 (13.46 to 17.25) | 15.53 (13.55 to 17.38) | 15.54 (13.56 to 17.39) | 15.53 (13.53 to 17.38) |
| rise_transition/g5_3 | plain | 2.51 (2.18 to 2.81) | 2.40 (2.09 to 2.69) | 2.42 (2.10 to 2.71) | 2.42 (2.11 to 2.72) | 2.42 (2.09 to 2.71) |
| rise_transition/g5_5 | plain | 16.24 (14.17 to 18.18) | 15.43 (13.46 to 17.26) | 15.54 (13.57 to 17.38) | 15.54 (13.55 to 17.38) | 15.65 (13.63 to 17.51) |
| cell_fall/f0_0 | plain | 9.27 (8.05 to 10.39) | 9.36 (8.21 to 10.44) | 9.57 (8.40 to 10.69) | 9.63 (8.37 to 10.86) | 9.68 (8.48 to 10.83) |
| cell_fall/f0_3 | plain | 33.20 (28.75 to 37.65) | 33.20 (28.66 to 37.66) | 34.14 (29.52 to 38.75) | 34.51 (29.36 to 39.48) | 34.77 (29.74 to 39.69) |
| cell_fall/f5_0 | plain | 78.46 (68.02 to 88.51) | 81.38 (70.44 to 91.78) | 83.54 (72.47 to 94.10) | 84.27 (71.03 to 97.66) | 83.85 (72.89 to 94.24) |
| cell_fall/f5_3 | plain | 86.51 (75.76 to 96.04) | 89.23 (78.08 to 99.07) | 91.64 (80.19 to 101.78) | 92.24 (79.02 to 104.37) | 92.11 (80.68 to 102.25) |
| cell_fall/g1_1 | plain | 9.59 (8.33 to 10.74) | 9.68 (8.48 to 10.78) | 9.90 (8.70 to 11.07) | 9.97 (8.66 to 11.24) | 10.00 (8.77 to 11.19) |
| cell_fall/g3_5 | plain | 18.38 (15.95 to 20.65) | 18.48 (16.06 to 20.74) | 18.94 (16.44 to 21.25) | 19.11 (16.46 to 21.65) | 19.23 (16.58 to 21.63) |
| cell_fall/g5_3 | plain | 37.39 (32.51 to 41.87) | 38.61 (33.47 to 43.32) | 39.63 (34.45 to 44.47) | 39.96 (33.87 to 45.85) | 40.00 (34.76 to 44.85) |
| cell_fall/g5_5 | plain | 40.30 (35.34 to 44.65) | 41.45 (36.20 to 46.04) | 42.53 (37.23 to 47.21) | 42.83 (36.67 to 48.50) | 42.96 (37.65 to 47.71) |
| fall_transition/f0_0 | plain | 0.79 (0.67 to 0.90) | 0.80 (0.67 to 0.91) | 0.82 (0.69 to 0.94) | 0.80 (0.68 to 0.89) | 0.81 (0.68 to 0.92) |
| fall_transition/f0_3 | plain | 37.67 (32.69 to 42.33) | 37.75 (32.77 to 42.40) | 38.93 (33.79 to 43.74) | 39.24 (33.61 to 44.64) | 39.24 (33.52 to 44.65) |
| fall_transition/f5_0 | plain | 0.79 (0.67 to 0.90) | 0.80 (0.68 to 0.91) | 0.82 (0.70 to 0.94) | 0.80 (0.69 to 0.90) | 0.81 (0.68 to 0.92) |
| fall_transition/f5_3 | plain | 37.60 (32.62 to 42.28) | 37.67 (32.70 to 42.33) | 38.83 (33.73 to 43.61) | 39.18 (33.54 to 44.61) | 39.21 (33.50 to 44.59) |
| fall_transition/g1_1 | plain | 0.86 (0.73 to 0.98) | 0.87 (0.74 to 0.99) | 0.90 (0.76 to 1.02) | 0.87 (0.75 to 0.98) | 0.89 (0.76 to 1.00) |
| fall_transition/g3_5 | plain | 13.91 (12.07 to 15.65) | 13.93 (12.09 to 15.67) | 14.36 (12.48 to 16.15) | 14.47 (12.40 to 16.42) | 14.50 (12.39 to 16.50) |
| fall_transition/g5_3 | plain | 2.00 (1.75 to 2.25) | 2.01 (1.75 to 2.26) | 2.07 (1.80 to 2.33) | 2.06 (1.78 to 2.32) | 2.12 (1.83 to 2.39) |
| fall_transition/g5_5 | plain | 13.91 (12.07 to 15.65) | 13.93 (12.09 to 15.67) | 14.36 (12.47 to 16.14) | 14.49 (12.42 to 16.43) | 14.56 (12.45 to 16.57) |

Median error over the points, in percent of the kit's sigma, with its 95% bootstrap interval:

| Method | early | late | plain |
|---|---|---|---|
| gauss_vt | +0.2% (-0.4 to +1.7) | +1.0% (-0.0 to +2.3) | +1.0% (+0.5 to +1.7) |
| corr_gauss | +3.3% (+2.5 to +4.6) | +3.5% (+2.4 to +5.0) | +3.4% (+3.2 to +4.4) |
| gld | +0.3% (-0.8 to +1.7) | +0.5% (-0.0 to +2.9) | +4.0% (+2.4 to +5.6) |
| sensitivity | +6.9% (+4.9 to +8.5) | -1.2% (-3.5 to +2.3) | +4.3% (+2.4 to +5.8) |

![median error of dfrtp_1:Q:CLK:rising_edge](ci_figures/median_error.dfrtp_1_Q_CLK_rising_edge.tt.png)

## Constraint searches

The searches of a table run once around its edge and then at the centre, each point a grid neighbour of the one before. A sample search starts from the deviation that its own points searched before predict, a nominal search from the value found at the point before. One reference run serves the points at the same slew of the timing edge, and a point's transients include its share of them. Sample counts leave out sample 0, which runs without mismatch.

| Arc | Table | Run | Searches | Transients a point | Most trials |
|---|---|---|---|---|---|
| dfrtp_1:CLK:CLK:min_pulse_width | fall_constraint | nominal | 3 | 14.67 | 16 |
| dfrtp_1:CLK:CLK:min_pulse_width | rise_constraint | nominal | 3 | 12.67 | 17 |
| dfrtp_1:D:CLK:hold_rising | fall_constraint | nominal | 9 | 8.78 | 13 |
| dfrtp_1:D:CLK:hold_rising | rise_constraint | nominal | 9 | 7.67 | 13 |
| dfrtp_1:D:CLK:setup_rising | fall_constraint | nominal | 9 | 8.44 | 14 |
| dfrtp_1:D:CLK:setup_rising | rise_constraint | kit_mc | 1800 | 4.03 | 11 |
| dfrtp_1:D:CLK:setup_rising | rise_constraint | nominal | 9 | 7.11 | 10 |
| dfrtp_1:RESET_B:CLK:recovery_rising | rise_constraint | nominal | 9 | 6.67 | 10 |
| dfrtp_1:RESET_B:CLK:removal_rising | rise_constraint | nominal | 9 | 12.00 | 13 |
| dfrtp_1:RESET_B:RESET_B:min_pulse_width | fall_constraint | nominal | 12 | 14.00 | 14 |
| dlxtn_1:D:GATE_N:hold_rising | fall_constraint | nominal | 9 | 11.44 | 14 |
| dlxtn_1:D:GATE_N:hold_rising | rise_constraint | nominal | 9 | 11.11 | 13 |
| dlxtn_1:D:GATE_N:setup_rising | fall_constraint | nominal | 9 | 10.11 | 15 |
| dlxtn_1:D:GATE_N:setup_rising | rise_constraint | nominal | 9 | 8.11 | 12 |
| dlxtn_1:GATE_N:GATE_N:min_pulse_width | fall_constraint | nominal | 3 | 11.00 | 13 |
| dlclkp_4:CLK:CLK:min_pulse_width | fall_constraint | nominal | 3 | 11.67 | 13 |
| dlclkp_4:GATE:CLK:hold_rising | fall_constraint | nominal | 9 | 8.00 | 10 |
| dlclkp_4:GATE:CLK:hold_rising | rise_constraint | nominal | 9 | 10.67 | 13 |
| dlclkp_4:GATE:CLK:setup_rising | fall_constraint | nominal | 9 | 11.22 | 14 |
| dlclkp_4:GATE:CLK:setup_rising | rise_constraint | nominal | 9 | 7.11 | 9 |
- kit_mc: 7,256 transients over 1,800 searches, 4.03 a point
- nominal: 1,474 transients over 150 searches, 9.83 a point

## CI run

The figures above come from one run of `.ci/run` in a clean clone at commit 0e117d1, beside the shared lock folder, with an empty HOME, on this machine (8 cores, `--jobs 8`) with nothing else running. It took 31.9 minutes from clone to verdict. `signoff run signoff/anvil_spread.toml` ended with `SIGNOFF OPEN anvil_spread (not signed off): 6 passed; open: liberty; not applicable: spec, goals`: logic passed on all three cells, 73 of 73 arcs items passed, the reference median was within its bound, the committed Liberty sample equalled the built one, the lock passed, and all four faults were caught. Only the ss and ff corners stand open. The tests ran 1,220 passed and 1 strict expected failure. The budget script printed the table below and `19,343 transients within the budget of 24,000`. The device study and the playback run DC sweeps and operating points only, so they count no transients. The latch-length fault rebuilds the nominal decks of dlclkp_4 and the lambda3 fault plays back 200 gld device decks in signoff's copy of the project, which this count does not include. The 4,657 transients left under the budget are meant for the nominal tables of sdfxtp_2, edfxtp_1 and sdlclkp_2 (about 3,900).

| Part | Transients | Core-s |
|---|---|---|
| characterise | not counted | 16 |
| check | not counted | 34 |
| constraint checks | 275 | 74 |
| corr_gauss playback | 0 | 174 |
| corr_gauss samples | 800 | 452 |
| device study | 0 | 431 |
| devices | not counted | 4 |
| gauss_vt playback | 0 | 170 |
| gauss_vt samples | 800 | 457 |
| gld playback | 0 | 174 |
| gld samples | 800 | 454 |
| kit_mc samples | 12,905 | 4834 |
| liberty | not counted | 9 |
| models | not counted | 4 |
| nominal tables | 2,857 | 733 |
| report | not counted | 281 |
| sensitivity samples | 904 | 472 |
| timed path | 2 | not recorded |
| signoff extract | not counted | 5 |
| pytest | not counted | 151 |
| signoff run | not counted | 655 |
| total | 19,343 | 9586 |
