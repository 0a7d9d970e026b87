# Study results

The full study is run in parts, split by cell, and each part's results are given here with the commands that made them. The full study of all six cells and every method has not been run yet, so `study:full_run` stays in `signoff/pending`.

## Latch and clock gate LVF

This part writes `kit_mc` LVF sigma on the delay arcs of dlxtn_1 and dlclkp_4 with the fit and held-out points of the full profile and 200 samples. It was run at commit 02df5bd on 2026-12-20 with these commands (the sample decks ran from a working tree just before that commit whose decks have the same text, so at 02df5bd every deck comes from the cache):

```
A="--profile full --cells dlxtn_1,dlclkp_4 \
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

## Latch and clock gate constraint sigma

This part writes `kit_mc` sigma on the data-pin constraint tables of the same two cells (dlxtn_1 D setup and hold against GATE_N, dlclkp_4 GATE setup and hold against CLK, rise and fall), fitted at the four corners of each 3 by 3 table and checked at the centre. It was run at commit 3c7c2ef on 2026-12-20 with these commands:

```
B="--profile full --cells dlxtn_1,dlclkp_4 --sigma-arcs dlxtn_1:D:GATE_N:setup_rising,dlxtn_1:D:GATE_N:hold_rising,\
dlclkp_4:GATE:CLK:setup_rising,dlclkp_4:GATE:CLK:hold_rising"
anvil-spread characterise $B --jobs 6
anvil-spread liberty $B
anvil-spread check $B --only held_out_sigma,constraint_values --jobs 8
anvil-spread report $B
```

The 402 sample decks ran 68,346 transients in 18,632 core-seconds, 3.4 times the delay arcs of the same cells. Every one of the 8,040 sample searches found its value, at 8.46 transients a point for dlxtn_1 (19 at most) and 8.55 for dlclkp_4 (21 at most), the reference included.

Ten of the 16 held-out entries miss the 1 ps bound. Sigma at the centre bends away from the bilinear surface through the four corners by 1 to 3 ps, about 10% of its value, so these tables stand in `signoff/pending` as misses with their errors. The library of the delay run was written again afterwards, so the library kept in `build/lib/full/` carries none of these tables.

| Arc | Table | Early: table, direct, error (ps) | Late: table, direct, error (ps) |
|---|---|---|---|
| dlxtn_1 D setup_rising | rise_constraint | 37.15, 37.94, -0.79 | 33.33, 33.86, -0.53 |
| dlxtn_1 D setup_rising | fall_constraint | 26.73, 26.85, -0.12 | 22.69, 25.11, **-2.41** |
| dlxtn_1 D hold_rising | rise_constraint | 32.87, 33.67, -0.80 | 38.13, 38.82, -0.69 |
| dlxtn_1 D hold_rising | fall_constraint | 23.05, 25.47, **-2.42** | 27.43, 27.17, +0.26 |
| dlclkp_4 GATE setup_rising | rise_constraint | 41.27, 43.22, **-1.95** | 31.07, 32.84, **-1.76** |
| dlclkp_4 GATE setup_rising | fall_constraint | 19.44, 17.53, **+1.91** | 17.84, 20.02, **-2.18** |
| dlclkp_4 GATE hold_rising | rise_constraint | 36.87, 38.39, **-1.52** | 35.29, 36.36, **-1.07** |
| dlclkp_4 GATE hold_rising | fall_constraint | 23.39, 20.30, **+3.09** | 25.42, 22.38, **+3.04** |

A fit that also holds the linear midpoints of both slew axes (nine fit points around the held-out centre) would follow the bend, at about twice the searches a table. It changes the plan and is not built.


## dfrtp_1 CLK to Q by the four generated methods, and the device study at 1,000 samples

This part runs the device study with 1,000 kit samples, fits `gauss_vt`, `corr_gauss`, `gld` and `sensitivity` from it, plays the three drawing methods back, and writes the library of each method and of `kit_mc` for dfrtp_1 CLK to Q with the fit and held-out points of the full profile, 200 samples each (the 113 decks of `sensitivity`), paired with `kit_mc` sample by sample. It was run at commit cfb1250 on 2026-12-20 with these commands. The later commits change no deck text, so at HEAD every deck comes from the cache.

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

Add `--methods gld,sensitivity` to every command to run some of the methods alone, with `kit_mc`. The libraries are written to `build/lib/full/tt/` and are not committed. OpenSTA 3.1.0 and Yosys read the `gld` and `sensitivity` libraries without a warning. The sample decks ran 6,633 transients for `kit_mc`, 6,600 for each drawing method and 3,729 for `sensitivity`, in 3,231, 3,311, 3,541, 3,257 and 1,868 core-seconds. The 800 device decks not already cached took 1,686 core-seconds and the 3,000 playback decks 2,391, with no transient. A CI run shared the 8 cores for most of this run, so the core-seconds are high.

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
