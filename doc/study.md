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

The constraint value check of the same run passed on all 10 constraint and pulse tables of the two cells, as it does in CI. The data-pin constraint sigma of these cells was not run, because it would cost about five times the delay arcs, and it stays under `study:lvf:constraint_sigma`.

### Statistical path A

Path A runs from dfrtp_1 CLK through Q and dlxtn_1 D to Q (GATE_N low) into a second dfrtp_1 D, with a clock slew of 0.08 ns and 12 fF on every net. OpenSTA 3.1.0 timed it with `sta_pocv_mode normal` on one library that holds dfrtp_1 with the CI profile's CLK to Q sigma and dlxtn_1 with this run's sigma. A single file is used because OpenSTA takes a cell's tables from the last library read that holds it. The chain was then simulated 200 times with the kit's mismatch on (seeds 1 to 200), every extraction pasted verbatim.

| Edge at capture/D | STA mean (ns) | STA sigma (ps) | Monte Carlo mean (ns) | Monte Carlo std (ps) | Early (ps) | Late (ps) | STA against late |
|---|---|---|---|---|---|---|---|
| rise | 0.8966 | 18.50 | 0.8955 | 18.31 | 17.77 | 19.24 | -3.9% |
| fall | 0.7503 | 14.48 | 0.7531 | 13.27 | 14.06 | 13.23 | +9.5% |

OpenSTA reports only the late sigma at capture/D, adds the stage sigmas as independent, and does not use the transition sigma tables. Timed by the same script on the CI library alone, whose dlxtn_1 carries no sigma, the rise sigma was 14.79 ps, so the latch stage adds about 11.1 ps in quadrature. This figure is reported and is not a gate.
