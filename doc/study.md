# Study results

The full study is run in parts, split by cell, and each part's results are given here with the commands that made them. The full study of all six cells and every method has not been run yet, so `study:full_run` stays in `signoff/pending`. Run `make study` first on a fresh machine: it builds the environment and the extractions every part reads, and the statistical path below takes dfrtp_1 from the CI profile's samples. In the commands, `anvil-spread` stands for `build/venv/bin/anvil-spread`, the editable install that `make setup` makes, so that the working tree's sources run. The sections below were run when the Makefile still called `PYTHONPATH=$PWD build/venv/bin/python -m anvil_spread.cli`, which runs the same sources. They were also run before the constraint and pulse-width tables gained the slews of `constraint_slews_1` and `constraint_slews_2`, so their nominal constraint tables hold the kit's three slews on each axis and were checked at their centres only. At later commits those nominal decks run again, and so do the constraint sample decks, whose searches start from the nominal values. The LVF sections were also run before commit a584127, which searches the setup and hold of dlxtn_1, dlclkp_4 and sdlclkp_2 and RESET_B recovery and removal from several histories (see the user guide, "Histories"), so their nominal tables and constraint sigma of those arcs hold one history each and have not been repeated since.

## Constraint tables between their grid points, every cell

This run reads the nominal constraint and pulse-width tables of the CI library between their grid points with the full profile's pattern, the centre of every grid cell, where CI reads only the cells on both diagonals. It ran on 2026-12-21 from the working tree of commit 18577fb, whose code and grids it used, with `constraint_between = "cells"` set in the CI profile for this run only, on the library that `anvil-spread study --profile ci` had written:

```
anvil-spread check --profile ci --only constraint_between --jobs 7
```

Each 2-D table has 56 cells (8 intervals of the related pin's slew by 7 of the constrained pin's), and a pulse-width table is read at the midpoint of each of its 8 intervals. Of the 2,432 values, 2,424 lie within 5% or 2 ps of the direct search. The 8 misses are in four tables, all near zero, where the 2 ps floor is the bound:

| Table | Point (ns) | Table reads | Direct search | Error |
|---|---|---|---|---|
| dfrtp_1 RESET_B recovery_rising rise_constraint | (0.19, 0.875) | -32.5 ps | -35.5 ps | +2.98 ps, 1.49 times |
| dfrtp_1 RESET_B recovery_rising rise_constraint | (0.625, 1.25) | -41.8 ps | -44.7 ps | +2.96 ps, 1.32 times |
| dfrtp_1 D setup_rising fall_constraint | (0.375, 0.04) | 41.7 ps | 39.0 ps | +2.79 ps, 1.39 times |
| dfrtp_1 D hold_rising fall_constraint | (0.375, 0.04) | 44.1 ps | 46.9 ps | -2.82 ps, 1.20 times |
| dfrtp_1 D hold_rising fall_constraint | (0.375, 0.1) | 17.0 ps | 19.4 ps | -2.34 ps, 1.17 times |
| dfrtp_1 D hold_rising fall_constraint | (1.125, 0.375) | -28.8 ps | -30.9 ps | +2.09 ps, 1.04 times |
| dfrtp_1 RESET_B recovery_rising rise_constraint | (0.375, 1.25) | 18.2 ps | 16.0 ps | +2.17 ps, 1.09 times |
| sdfxtp_2 D hold_rising fall_constraint | (0.375, 0.04) | -34.1 ps | -31.9 ps | -2.21 ps, 1.10 times |

The four tables stand in `signoff/pending` under `study:miss:constraint_grid:every_cell`. They stay in the written library, because their arcs are among those signoff's arcs check judges, and leaving them out has not been tried.

At commit a584127 the constraint tables of dlxtn_1, dlclkp_4 and sdlclkp_2 and dfrtp_1 RESET_B recovery and removal became the largest value over several histories (see the user guide, "Histories"), and the 18 tables of these nine arcs were read again the same way on 2026-12-22, on the library that `anvil-spread study --profile ci` wrote at a584127. This reading used the check's own decks with the pattern "cells" for these arcs alone, from a scratch script, not the `anvil-spread check` command. Of their 1,008 values, 1,005 lie within 5% or 2 ps. The three misses are in recovery, at the points where it missed before, and the table reads above the direct search at each, so it errs on the safe side for recovery:

| Table | Point (ns) | Table reads | Direct search | Error |
|---|---|---|---|---|
| dfrtp_1 RESET_B recovery_rising rise_constraint | (0.19, 0.875) | -30.8 ps | -34.4 ps | +3.57 ps, 1.78 times |
| dfrtp_1 RESET_B recovery_rising rise_constraint | (0.625, 1.25) | -40.8 ps | -44.5 ps | +3.70 ps, 1.67 times |
| dfrtp_1 RESET_B recovery_rising rise_constraint | (0.375, 1.25) | 18.9 ps | 16.7 ps | +2.17 ps, 1.09 times |

The recovery rows of the table above belong to the earlier library. Every other table kept its values, so the count over the whole library stays 2,424 of 2,432.

## Latch and clock gate LVF

This part writes `kit_mc` LVF sigma on the delay arcs of dlxtn_1 and dlclkp_4 with the fit and held-out points of the full profile and 200 samples. It was run at commit 02df5bd on 2026-12-20 with these commands (the sample decks ran from a working tree just before that commit whose decks have the same text, so at 02df5bd every deck comes from the cache). The full profile now runs the generated methods too, so `--methods kit_mc` keeps this part to the kit's samples. The sample decks print more since (each transistor's threshold draw), so at later commits they run again, about 3,800 core-seconds, and the results below have not been repeated with them:

```
A="--profile full --cells dlxtn_1,dlclkp_4 --methods kit_mc \
   --sigma-arcs dlxtn_1:Q:GATE_N:falling_edge,dlxtn_1:Q:D:combinational,dlclkp_4:GCLK:CLK:combinational"
anvil-spread characterise $A --jobs 5
anvil-spread liberty $A
anvil-spread check $A --only held_out_sigma,constraint_values --jobs 8
anvil-spread check $A --only statistical_path --jobs 8
anvil-spread report $A
```

The library is written to `build/lib/full/tt/` and is not committed. The 402 sample decks (201 a cell, sample 0 the nominal) ran 19,899 transients in 3,757 core-seconds.

### Held-out sigma

Every sigma table is fitted at slew and load indices 0, 2, 4 and 6 with the two off-grid slews, and checked at the nine held-out points (1, 1), (3, 5), (5, 3), (5, 5), (1, 5), (3, 3), (5, 1), (1, 3) and (3, 1), early and late. All 216 entries lie within 1 ps of the early and late sigma taken straight from the same 200 samples, so no arc is left out.

| Arc | Table | Direct sigma at the held-out points (ps) | Worst error (ps) |
|---|---|---|---|
| dlxtn_1 GATE_N to Q | ocv_sigma_cell_rise | 10.34 to 20.41 | +0.391 (late, (5, 5)) |
| dlxtn_1 GATE_N to Q | ocv_sigma_rise_transition | 0.46 to 15.42 | +0.135 (early, (5, 5)) |
| dlxtn_1 GATE_N to Q | ocv_sigma_cell_fall | 5.39 to 16.47 | +0.333 (late, (5, 3)) |
| dlxtn_1 GATE_N to Q | ocv_sigma_fall_transition | 0.37 to 11.96 | -0.131 (early, (1, 5)) |
| dlxtn_1 D to Q | ocv_sigma_cell_rise | 7.04 to 33.98 | -0.439 (late, (5, 5)) |
| dlxtn_1 D to Q | ocv_sigma_rise_transition | 0.45 to 15.38 | -0.215 (late, (5, 5)) |
| dlxtn_1 D to Q | ocv_sigma_cell_fall | 5.73 to 17.62 | +0.397 (early, (5, 5)) |
| dlxtn_1 D to Q | ocv_sigma_fall_transition | 0.35 to 11.99 | -0.180 (late, (3, 5)) |
| dlclkp_4 CLK to GCLK | ocv_sigma_cell_rise | 3.23 to 21.87 | -0.300 (early, (5, 3)) |
| dlclkp_4 CLK to GCLK | ocv_sigma_rise_transition | 0.16 to 5.39 | -0.061 (early, (3, 3)) |
| dlclkp_4 CLK to GCLK | ocv_sigma_cell_fall | 2.81 to 10.79 | +0.304 (late, (5, 5)) |
| dlclkp_4 CLK to GCLK | ocv_sigma_fall_transition | 0.28 to 4.05 | +0.147 (early, (5, 3)) |

The constraint value check of the same run passed on all 10 constraint and pulse tables of the two cells, as it does in CI.

### Statistical path A

Path A runs from dfrtp_1 CLK through Q and dlxtn_1 D to Q (GATE_N low) into a second dfrtp_1 D, with a clock slew of 0.08 ns and 12 fF on every net. OpenSTA 3.1.0 timed it with `sta_pocv_mode normal` on one library that holds dfrtp_1 with the CI profile's CLK to Q sigma and dlxtn_1 with this run's sigma. A single file is used because OpenSTA takes a cell's tables from the last library read that holds it. The chain was then simulated 200 times with the kit's mismatch on (seeds 1 to 200), every extraction pasted verbatim.

| Edge at capture/D | STA mean (ns) | STA sigma (ps) | Monte Carlo mean (ns) | Monte Carlo std (ps) | Early (ps) | Late (ps) | STA against late |
|---|---|---|---|---|---|---|---|
| rise | 0.8966 | 18.50 | 0.8955 | 18.31 | 17.77 | 19.24 | -3.9% |
| fall | 0.7503 | 14.48 | 0.7531 | 13.27 | 14.06 | 13.23 | +9.5% |

OpenSTA reports only the late sigma at capture/D, adds the stage sigmas as independent, and does not use the transition sigma tables. Timed by the same script on the CI library alone, whose dlxtn_1 carries no sigma, the rise sigma was 14.79 ps, so the latch stage adds about 11.1 ps in quadrature. This figure is reported and is not a gate.

## Constraint sigma of dfrtp_1, dlxtn_1 and dlclkp_4, and dfrtp_1 RESET_B to Q

This part writes `kit_mc` sigma on the data-pin constraint tables of the three cells that the CI profile does not carry (dfrtp_1 D setup fall_constraint and D hold, dlxtn_1 D setup and hold against GATE_N, dlclkp_4 GATE setup and hold against CLK, rise and fall) and on dfrtp_1 RESET_B to Q (cell_fall and fall_transition), with 200 samples. Each constraint table is fitted at its eight edge points by the quadratic surface and checked at the centre. RESET_B to Q takes the fit and held-out points of the full profile's delay arcs. The sample decks ran from a working tree just before commit 3327fad whose decks have the same text, in two processes split by cell (`--cells dfrtp_1` and `--cells dlxtn_1,dlclkp_4` with the arcs of each cell), on 2026-12-20. The library, the checks and the report were then made at the commit that adds this section, from the cache, with these commands:

```
U="--profile full --cells dfrtp_1,dlxtn_1,dlclkp_4 --methods kit_mc --sigma-arcs \
dfrtp_1:D:CLK:setup_rising/fall_constraint,dfrtp_1:D:CLK:hold_rising,dfrtp_1:Q:RESET_B:clear,\
dlxtn_1:D:GATE_N:setup_rising,dlxtn_1:D:GATE_N:hold_rising,dlclkp_4:GATE:CLK:setup_rising,dlclkp_4:GATE:CLK:hold_rising"
anvil-spread characterise $U --jobs 8
anvil-spread liberty $U
anvil-spread check $U --only held_out_sigma,constraint_values --jobs 8
anvil-spread report $U
```

A sample deck carries every sigma arc of its cell, so the union of the arcs gives the same decks as the runs split by cell. The library is written to `build/lib/full/tt/` and is not committed. It replaces the libraries of the earlier parts, because each part writes the same file.

| Cell | Sample decks | Transients | Core-seconds |
|---|---|---|---|
| dfrtp_1 | 201 | 48,819 (26,532 of them RESET_B to Q, 33 points in four side states) | 13,811 |
| dlxtn_1 | 201 | 36,927 | 6,295 |
| dlclkp_4 | 201 | 39,418 | 14,567 |

A CI run and the other cell's process shared the 8 cores for most of the run, so the core-seconds are high.

### Held-out sigma

All 58 entries lie within 1 ps of the early and late sigma taken straight from the same 200 samples, so every table is written and none is left out. The constraint entries are the centres:

| Arc | Table | Early: table, direct, error (ps) | Late: table, direct, error (ps) |
|---|---|---|---|
| dfrtp_1 D setup_rising | fall_constraint | 30.43, 30.61, -0.18 | 31.16, 31.33, -0.16 |
| dfrtp_1 D hold_rising | rise_constraint | 32.74, 32.78, -0.04 | 40.84, 40.78, +0.05 |
| dfrtp_1 D hold_rising | fall_constraint | 27.29, 27.01, +0.28 | 27.44, 26.61, +0.83 |
| dlxtn_1 D setup_rising | rise_constraint | 38.01, 37.94, +0.07 | 33.84, 33.86, -0.03 |
| dlxtn_1 D setup_rising | fall_constraint | 26.96, 26.82, +0.13 | 25.10, 25.11, -0.01 |
| dlxtn_1 D hold_rising | rise_constraint | 33.85, 33.69, +0.16 | 38.90, 38.78, +0.11 |
| dlxtn_1 D hold_rising | fall_constraint | 25.40, 25.43, -0.04 | 27.17, 27.21, -0.04 |
| dlclkp_4 GATE setup_rising | rise_constraint | 43.08, 43.24, -0.16 | 32.49, 32.84, -0.35 |
| dlclkp_4 GATE setup_rising | fall_constraint | 17.82, 17.64, +0.18 | 20.23, 20.02, +0.21 |
| dlclkp_4 GATE hold_rising | rise_constraint | 38.43, 38.38, +0.04 | 36.47, 36.44, +0.03 |
| dlclkp_4 GATE hold_rising | fall_constraint | 20.12, 20.34, -0.22 | 21.44, 22.39, -0.95 |

The same samples fitted through the four corners alone, in the run at 3c7c2ef, missed 10 of the 16 latch and clock gate entries by 1 to 3 ps (dlclkp_4 GATE hold fall_constraint early by +3.09 ps). dlclkp_4 GATE hold (fall_constraint) late stays close to the bound at -0.95 ps, as the trial of the plan found (-0.98 ps).

dfrtp_1 RESET_B to Q is fitted and checked like the other delay arcs, and each sample takes the slowest of its four side states. Its 36 entries lie within 1 ps:

| Table | Direct sigma at the held-out points (ps) | Worst error (ps) |
|---|---|---|
| ocv_sigma_cell_fall | 6.33 to 18.38 | -0.79 (late, (1, 5)) |
| ocv_sigma_fall_transition | 0.64 to 13.19 | -0.82 (early, (1, 5)) |

The constraint value check of the same run passed on all 19 constraint and pulse tables of the three cells.

### Searches

Each sample point's transients include its share of the reference runs, one a slew of the timing edge. The searches of the 200 samples (sample 0 left out) took:

| Arc | rise_constraint | fall_constraint |
|---|---|---|
| dfrtp_1 D setup_rising | (CI profile: 4.03) | 4.03 |
| dfrtp_1 D hold_rising | 4.39 | 3.93 |
| dlxtn_1 D setup_rising | 4.34 | 4.16 |
| dlxtn_1 D hold_rising | 5.94 | 6.01 |
| dlclkp_4 GATE setup_rising | 4.02 | 5.94 |
| dlclkp_4 GATE hold_rising | 6.47 | 5.40 |

That is 98,333 transients over 19,800 sample searches, 4.97 a point, against 8.5 in the four-corner run. Tables whose merit moves smoothly (a pushout delay) take 3.9 to 4.4. The still criterion and the clock gate's pulse that is cut short move in a step, so their searches halve a bracket instead. The costly points are the second and fourth of each table, where the prediction is only the first point's deviation or a line along the clock slew: there the step-like tables take 7 to 9.5 trials a point, against 3 to 5 from the fifth point on, where the plane applies. The nominal searches took 9.83 transients a point (1,474 over 150 searches), because the nominal values of neighbouring points differ by 50 to 300 ps and the first search of each table starts cold.

## Scan flop, enable flop and scan clock gate LVF

This part writes `kit_mc` LVF sigma on sdfxtp_2 CLK to Q, edfxtp_1 CLK to Q and sdlclkp_2 CLK to GCLK with the fit and held-out points of the full profile and 200 samples. The sample decks ran from a working tree just before commit cadcd3b whose decks have the same text, on 2026-12-21, and the library and the checks were made at cadcd3b, with these commands:

```
N="--profile full --cells sdfxtp_2,edfxtp_1,sdlclkp_2 --methods kit_mc \
   --sigma-arcs sdfxtp_2:Q:CLK:rising_edge,edfxtp_1:Q:CLK:rising_edge,sdlclkp_2:GCLK:CLK:combinational"
anvil-spread characterise $N --jobs 4
anvil-spread liberty $N
anvil-spread check $N --only held_out_sigma,constraint_values --jobs 4
anvil-spread report $N
```

The library is written to `build/lib/full/tt/` and is not committed. OpenSTA 3.1.0 and Yosys read it without a warning. From commit cadcd3b on, the full profile fits the load axis at the linear midpoints of indices 2 to 4 and 4 to 6 as well as at indices 0, 2, 4 and 6, so a sample deck holds 36 fit points and 9 held-out points. The same commit lengthens the set-up pulse of every deck to 0.8 ns. The decks of the earlier parts of this page therefore run again at later commits, and their results were not repeated.

| Cell | Sample decks | Transients | Core-seconds |
|---|---|---|---|
| sdfxtp_2 | 201 | 9,045 | 5,291 |
| edfxtp_1 | 201 | 9,045 | 5,599 |
| sdlclkp_2 | 201 | 9,045 | 1,159 |

A CI run shared the 8 cores for most of the run, so the core-seconds are high.

### Held-out sigma

All 216 entries lie within 1 ps of the early and late sigma taken straight from the same 200 samples, so every table is written and none is left out:

| Arc | Table | Direct sigma at the held-out points (ps) | Worst error (ps) |
|---|---|---|---|
| sdfxtp_2 CLK to Q | ocv_sigma_cell_rise | 8.83 to 39.27 | +0.408 (late, (3, 5)) |
| sdfxtp_2 CLK to Q | ocv_sigma_rise_transition | 0.38 to 9.01 | +0.119 (early, (1, 5)) |
| sdfxtp_2 CLK to Q | ocv_sigma_cell_fall | 6.52 to 37.33 | +0.478 (late, (3, 5)) |
| sdfxtp_2 CLK to Q | ocv_sigma_fall_transition | 0.36 to 8.22 | -0.048 (early, (1, 5)) |
| edfxtp_1 CLK to Q | ocv_sigma_cell_rise | 7.92 to 39.97 | -0.457 (early, (5, 5)) |
| edfxtp_1 CLK to Q | ocv_sigma_rise_transition | 0.76 to 16.19 | +0.193 (early, (5, 5)) |
| edfxtp_1 CLK to Q | ocv_sigma_cell_fall | 11.38 to 43.83 | +0.620 (early, (3, 5)) |
| edfxtp_1 CLK to Q | ocv_sigma_fall_transition | 1.88 to 12.17 | +0.700 (late, (5, 5)) |
| sdlclkp_2 CLK to GCLK | ocv_sigma_cell_rise | 5.77 to 36.97 | -0.459 (late, (5, 3)) |
| sdlclkp_2 CLK to GCLK | ocv_sigma_rise_transition | 0.37 to 11.22 | -0.122 (late, (3, 1)) |
| sdlclkp_2 CLK to GCLK | ocv_sigma_cell_fall | 2.97 to 12.20 | +0.269 (early, (5, 5)) |
| sdlclkp_2 CLK to GCLK | ocv_sigma_fall_transition | 0.29 to 7.89 | +0.148 (early, (5, 3)) |

A first run of the same samples with the load axis fitted at the grid indices alone put 214 of the 216 entries within 1 ps. It missed edfxtp_1 cell_fall early at (3, 5) by +1.15 ps and fall_transition late at (5, 5) by +1.04 ps, and its fall_transition errors lay between +0.63 and +1.04 ps at every held-out point of load index 5 and between -0.70 and -0.72 ps (early) at index 3, because the sigma of edfxtp_1's falling output bends along the load axis. The off-grid fit loads brought the worst edfxtp_1 entry to +0.70 ps. Before that first run, the set-up pulse was 0.3 ns, and 40 of the first 130 kit samples of edfxtp_1 kept the 1 of the operating point at the lightest load, so their decks failed with no rising edge measured. Those decks ran again with the 0.8 ns pulse, and every one of the 603 decks above measured every point.

The constraint value check of the same run passed on all 33 constraint and pulse tables of the three cells. Their data-pin constraint sigma (D, SCD and SCE of sdfxtp_2, D and DE of edfxtp_1, GATE and SCE of sdlclkp_2) has not been run, and it stands in `signoff/pending` as `study:lvf:constraint_sigma`.

## dfrtp_1 CLK to Q by the four generated methods, and the device study at 1,000 samples

This part runs the device study with 1,000 kit samples, fits `gauss_vt`, `corr_gauss`, `gld` and `sensitivity` from it, plays the three drawing methods back, and writes the library of each method and of `kit_mc` for dfrtp_1 CLK to Q with the fit and held-out points of the full profile, 200 samples each (the 113 decks of `sensitivity`), paired with `kit_mc` sample by sample. It was run at commit cfb1250 on 2026-12-20 with these commands. At commit 3327fad (the constraint run above) every sample deck of this part still had the same text, and only the nominal constraint decks ran again. From commit cadcd3b on, the 0.8 ns set-up pulse and the off-grid fit loads change every sample deck of this part, so at later commits its decks run again, and the results below have not been repeated with them.

```
C="--profile full --cells dfrtp_1 --sigma-arcs dfrtp_1:Q:CLK:rising_edge"
anvil-spread devices $C --jobs 8
anvil-spread models $C
anvil-spread characterise $C --jobs 8
anvil-spread liberty $C
anvil-spread check $C --jobs 8 --only held_out_sigma,held_out_sigma_gauss_vt,held_out_sigma_corr_gauss,\
held_out_sigma_gld,held_out_sigma_sensitivity,model_playback,method_accuracy
anvil-spread report $C
```

To run some of the methods alone with `kit_mc`, add `--methods gld,sensitivity` (for example) to every command and leave the `held_out_sigma_METHOD` names of the other methods out of `--only`, because a check that the run does not have is refused. The libraries are written to `build/lib/full/tt/` and are not committed. OpenSTA 3.1.0 and Yosys read the `gld` and `sensitivity` libraries without a warning. The sample decks ran 6,633 transients for `kit_mc`, 6,600 for each drawing method and 3,729 for `sensitivity`, in 3,231, 3,311, 3,541, 3,257 and 1,868 core-seconds. The 800 device decks not already cached took 1,686 core-seconds and the 3,000 playback decks 2,391, with no transient. A CI run shared the 8 cores for most of this run, so the core-seconds are high.

Each device type is re-extracted in the parameters its kit mismatch moves: delvto alone on nfet_01v8 and pfet_01v8_hvt, delvto and mulu0 on special_nfet_01v8. The `corr_gauss` results of the earlier run at ad23d6f, whose re-extraction also solved mulu0 on nfet_01v8 and pfet_01v8_hvt, are replaced by this run's.

### Checks

| Check | Result |
|---|---|
| held_out_sigma (`kit_mc`) | 72 of 72 entries within 1 ps, worst -0.386 ps (cell_rise early at (5, 5)) |
| held_out_sigma_gauss_vt | 72 of 72 entries within 1 ps, worst +0.425 ps (cell_fall late at (3, 5)) |
| held_out_sigma_corr_gauss | 72 of 72 entries within 1 ps, worst -0.434 ps (cell_rise early at (5, 5)) |
| held_out_sigma_gld | 72 of 72 entries within 1 ps, worst +0.422 ps (cell_rise early at (3, 1)) |
| held_out_sigma_sensitivity | 72 of 72 entries within 1 ps, worst -0.422 ps (cell_rise early at (5, 5)), the interpolated table against the sum of the half differences measured at each held-out point |
| model_playback | 269 of 269 statistics within their bounds over 1,000 samples a method, worst at 0.46 of its bound (`gld`, nfet_01v8 0.42x0.15, VT_lin at 97.5%) |

### The methods against the kit

At each of the 33 sample points (24 fit, 9 held out) and in each of the four tables, the early, late and plain sigma of each method were set against those of the same 200 kit samples, in one simultaneous 95% bootstrap band a method (396 statistics, 2000 paired resamples). The bound is 10% of the kit's sigma or 1 ps.

| Method | Band multiplier | Met | Missed | Undecided | Median error: early, late, plain (95% interval) |
|---|---|---|---|---|---|
| gauss_vt | 3.84 | 354 | 0 | 42 | +1.0% (-0.1 to +2.2), +1.8% (+0.7 to +2.6), +1.7% (+1.0 to +2.3) |
| corr_gauss | 3.90 | 330 | 0 | 66 | +3.6% (+2.6 to +5.1), +4.7% (+3.2 to +5.4), +3.8% (+3.3 to +4.8) |
| gld | 4.16 | 286 | 0 | 110 | +0.8% (-0.3 to +2.4), +2.1% (+1.3 to +2.8), +4.0% (+2.6 to +5.1) |
| sensitivity | 4.03 | 257 | 0 | 139 | +6.9% (+4.9 to +8.2), +0.8% (-1.5 to +2.1), +4.6% (+3.3 to +5.4) |

No method misses a point, and every method has undecided points, so each stands in `signoff/pending` as `study:undecided:METHOD`. Gaussian VT lies closest to the kit, because the two differ only through special_nfet_01v8, where the kit also varies toxe and voff. The correlated Gaussian lies 4 to 5% high, the mobility spread it draws on special_nfet_01v8 added to the threshold spread. The generalized lambda method follows the kit's early and late sigma about as closely as Gaussian VT, but its plain sigma is 4% high. The sensitivity method is symmetric by construction, so it matches the kit's late sigma and overstates its early sigma by about 7%, where the kit's delay distribution is skewed to the late side. Its largest error, +4.09 ps (+11.6%) on fall_transition early at fit point f5_3, is undecided (band +2.15 to +6.03 ps against 3.51 ps).

### Device study

This run repeated the device study of the run at ad23d6f deck for deck, and gave the same Stolk constants, pairing normals and losses of correlation.

| Device | c2 (mV um) | 95% interval | Largest departure from the line |
|---|---|---|---|
| nfet_01v8 | 7.06 | 6.95 to 7.14 | W 0.42 by L 0.15 um, 2.93 times (58.3 mV against 19.9 mV) |
| pfet_01v8_hvt | 7.46 | 7.37 to 7.53 | W 1 by L 0.15 um, 0.92 times (12.5 mV against 13.6 mV) |
| special_nfet_01v8 | 8.83 | 8.42 to 9.23 | one geometry only, so the relation is not tested |

pfet_01v8_hvt follows Stolk's relation at all 19 geometries, their sigma between 0.92 and 1.07 times the line. nfet_01v8 departs at short and narrow devices, up to 2.9 times at the cells' 0.42 by 0.15 um, because the kit scales its draw by extra 1/L, 1/W and 1/(WL) factors. The pairing normals over the 1,000 samples had means of +0.003, -0.006 and -0.037 and standard deviations of 1.005, 1.001 and 0.981 for nfet_01v8, pfet_01v8_hvt and special_nfet_01v8.

Gaussian VT loses correlation on special_nfet_01v8 alone. There the Spearman correlation of VT_lin and DIBL goes from -0.53 in the kit to +1.00 (a change of +1.53, interval +1.48 to +1.57), and that of VT_lin and Ion changes by -0.24 (-0.27 to -0.21). On nfet_01v8 and pfet_01v8_hvt the kit varies delvto alone, and Gaussian VT keeps every rank correlation.
