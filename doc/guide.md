# anvil-spread user guide

anvil-spread turns the kit's layout of a sequential cell into a Liberty file whose LVF sigma tables come from the kit's own mismatch Monte Carlo. You run it with `make study` and judge it with `make check`. This guide describes how the study is built, so that you can read its decks, rerun one step, or add a cell.

## Flow

Each step reads files under `build/` and writes its own, so you can rerun any step alone.

| Step | Command | Reads | Writes |
|---|---|---|---|
| Extract | `signoff extract signoff/anvil_spread.toml` | kit layout | `build/extracted/CELL.spice` |
| Characterise | `anvil-spread characterise` | extraction, corner record, shipped header and grids | `build/cache/` |
| Liberty | `anvil-spread liberty` | cache, shipped header | `build/lib/tt/anvil_spread_kit_mc__tt_025C_1v80.lib` |
| Check | `anvil-spread check` | library, cache, extraction | `build/checks/*.json` |
| Report | `anvil-spread report` | all of the above | `build/report/report.md` |

`anvil-spread study --profile ci` runs the last four steps in order. The profiles in `study.toml` name the cells, methods, sample count, fit points and held-out points.

## Corner record

A corner is one record in `study.toml`. The tt record names the model section `tt_mm` of `libs.tech/combined/sky130.lib.spice`, 1.8 V, 25 C and the shipped `tt_025C_1v80` Liberty, whose header and index grids the study reads. Every deck carries the section's `.param` and `.include` lines, `.temp`, the supplies and a comment with the SHA-256 of every model file the section includes, so a change to any of them gives every deck a new cache key. Before any deck is written, the shipped header's nominal voltage and temperature are compared with the record.

## Netlists

The cells are characterised on the Magic extraction with C-only parasitics that `signoff extract` writes, because that is the netlist signoff simulates. The netlist step parses it into a cell object that keeps every instance parameter (W, L, AD, AS, PD, PS) and the extraction's line order. The kit draws its mismatch in line order, so the order decides which transistor gets which threshold shift. Characterisation decks are written from the cell object, while the verification decks of the constraint-value and timed-path checks paste the extraction file verbatim.

## Decks

Each arc kind has one deck template in `anvil_spread/decks/` and one module in `anvil_spread/arcs/` that computes its stimulus and reads its results:

| Kind | Template | Measures |
|---|---|---|
| edge | `edge.sp.j2` | clock to output cell_rise, rise_transition, cell_fall, fall_transition in one transient (a 1 captured, then a 0) |
| clear | `clear.sp.j2` | asynchronous clear to output in every side state; the slowest state is written |
| constraint | `constraint.sp.j2` | setup and hold by bisection inside the deck |
| capacitance | `capacitance.sp.j2` | rise and fall pin capacitance as charge over swing |
| leakage | `leakage.sp.j2` | the power of every source in each leakage state, at the end of a 20 us hold with gmin at 1e-15 S |
| delvto | `delvto.sp.j2` | the threshold shift the kit drew for every nfet_01v8 and pfet_01v8_hvt |

The input edge is the library's driver waveform, a straight ramp whose 20 to 80% time is the slew. Simulator options and the `.spiceinit` settings are those of the sign-off decks. A transient has a fixed count of 500 time steps, with the largest step ten of them. Every measurement is printed as `name = value`, and a run with any expected value missing or not a number fails and is kept under `build/failed/` with its log.

Setup and hold use a pushout criterion. The reference run places the data edge 2 ns from the clock edge. The constraint is the smallest offset at which the output still reaches the captured value with a clock-to-output delay at most 10% above the reference. The bisection runs from -1.5 to 1.5 ns for 13 steps, which resolves 0.37 ps, and a result at either end of the bracket fails the run.

## Cache and run folders

The cache key is the SHA-256 of the `.spiceinit` text and the deck text. The cache holds only the parsed measurements and the CPU time of the run. Each worker owns one run folder under `build/runs/`, runs one ngspice process with one thread, and the folder is removed when the step ends. The pool size is `--jobs` (default: the number of cores).

## Monte Carlo and LVF sigma

Every `kit_mc` sample is one deck with `.option seed=k` (k = 1 to 200) and the kit's mismatch switch on. The deck measures every fit point and every held-out point of the sample, so the held-out values come from exactly the devices the fit saw. Sample 0 has the switch off and gives the nominal values of the same points.

For each sample, the deviation from sample 0 at the fit points is interpolated bilinearly in linear slew and linear load to the 7 by 7 shipped grid. Early and late sigma at each grid point come from the Harrell-Davis quantiles Q of the interpolated samples:

| Sigma | Definition |
|---|---|
| early | Q(0.5) - Q(0.1587) |
| late | Q(0.8413) - Q(0.5) |

The CI profile fits at grid indices 0, 2, 4 and 6 of both axes and adds two off-grid slews, the midpoints between indices 2 and 4 and between 4 and 6. A fit on the 16 grid points alone missed the held-out bound (about 1.04 ps at slew index 5, load index 3, from the first 80 samples), because sigma bends with slew in those wide intervals. The held-out points are (1, 1), (3, 5), (5, 3) and (5, 5), and they never coincide with a fit point.

## Checks

`anvil-spread check` runs the project's own gates, and `make check` adds the tests and `signoff run`. The gates and their bounds are listed in the README, and every bound is set once, in `study.toml`. Any gate that misses, or cannot run, fails the step.

Two deliberate faults are planted by `signoff run` in a copy of the project. Each is a patch under `tests/faults/` to the Liberty writer, and each must make the held-out sigma check fail:

| Fault | Patch | Caught |
|---|---|---|
| dfrtp_1_sigma_swap | rise and fall swapped in every sigma group name | on dfrtp_1 CLK to Q |
| early_as_late | the early table written as the late one | where late and early differ by more than 1 ps (named in `signoff/anvil_spread.toml`) |

## Open items

`signoff/pending` lists every part of the specification that is not built or not met, one row each. No accuracy gate may stand on it, and the `pending_gates` check fails when one does.
