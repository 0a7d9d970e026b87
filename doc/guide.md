# anvil-spread user guide

anvil-spread turns the kit's layout of a sequential cell into a Liberty file whose LVF sigma tables come from the kit's own mismatch Monte Carlo. You run it with `make study` and judge it with `make check`. This guide describes how the study is built, so that you can read its decks, rerun one step, or add a cell.

## Flow

Each step reads files under `build/` and writes its own, so you can rerun any step alone.

| Step | Command | Reads | Writes |
|---|---|---|---|
| Extract | `signoff extract signoff/anvil_spread.toml` | kit layout | `build/extracted/CELL.spice` |
| Devices | `anvil-spread devices` | corner record, kit models | `build/devices/tt/fom.csv`, `draws.csv`, `reextracted.csv`, `jacobian.json`, `stolk.json` |
| Models | `anvil-spread models` | device study | `build/models/tt/METHOD.json` |
| Characterise | `anvil-spread characterise` | extraction, corner record, shipped header and grids, models | `build/cache/` |
| Liberty | `anvil-spread liberty` | cache, shipped header | `build/lib/tt/anvil_spread_kit_mc__tt_025C_1v80.lib` |
| Check | `anvil-spread check` | library, cache, extraction | `build/checks/*.json` |
| Report | `anvil-spread report` | all of the above | `build/report/report.md` |

`anvil-spread study --profile ci` runs every step after the extraction, in order. The profiles in `study.toml` name the cells, methods, sample count, fit points and held-out points.

The full profile is run in parts. `--cells` keeps some of the profile's cells, `--sigma-arcs` some of its sigma arcs and `--methods` some of its generated methods, for example:

```
anvil-spread characterise --profile full --cells dlxtn_1,dlclkp_4 --methods kit_mc \
    --sigma-arcs dlxtn_1:Q:GATE_N:falling_edge,dlxtn_1:Q:D:combinational,dlclkp_4:GCLK:CLK:combinational
```

Without `--methods kit_mc` the full profile also runs the four generated methods on every delay arc it keeps, and those need the models that `anvil-spread devices` and `models` fit with the full profile's 1,000 device samples. Every step of such a run takes the same options. The CI profile accepts `--cells` only with dfrtp_1 in the list, because its sigma arcs and method points are dfrtp_1's, and a profile that names an arc of a cell left out is refused. A profile other than `ci` shares the deck cache but writes its library, checks and counts under `build/lib/PROFILE/`, `build/checks/PROFILE/` and `build/report/PROFILE/`, so CI's library, its sign-off and its transient count never include them.

## Corner record

A corner is one record in `study.toml`. The tt record names the model section `tt_mm` of `libs.tech/combined/sky130.lib.spice`, 1.8 V, 25 C and the shipped `tt_025C_1v80` Liberty, whose header and index grids the study reads. Every deck carries the section's `.param` and `.include` lines, `.temp`, the supplies and a comment with the SHA-256 of every model file the section includes, so a change to any of them gives every deck a new cache key. Before any deck is written, the shipped header's nominal voltage and temperature are compared with the record.

## Netlists

The cells are characterised on the Magic extraction with C-only parasitics that `signoff extract` writes, because that is the netlist signoff simulates. The netlist step parses it into a cell object that keeps every instance parameter (W, L, AD, AS, PD, PS) and the extraction's line order. The kit draws its mismatch in line order, so the order decides which transistor gets which threshold shift. Characterisation decks are written from the cell object, while the verification decks of the constraint-value and timed-path checks paste the extraction file verbatim.

## Decks

Each arc kind has one deck template in `anvil_spread/decks/` and one module in `anvil_spread/arcs/` that computes its stimulus and reads its results:

| Kind | Template | Measures |
|---|---|---|
| edge | `edge.sp.j2` | clock to output cell_rise, rise_transition, cell_fall, fall_transition in one transient (a 0 stored by a set-up pulse of 0.8 ns, then a 1 captured and a 0); a falling_edge arc of a latch is timed from the enable's fall that opens it |
| combinational | `combinational.sp.j2` | input to output cell_rise, rise_transition, cell_fall, fall_transition with the side pins held (dlxtn_1 D to Q with GATE_N low, dlclkp_4 CLK to GCLK with GATE high, sdlclkp_2 CLK to GCLK with GATE high and SCE low) |
| clear | `clear.sp.j2` | asynchronous clear to output in every side state; the slowest state is written |
| constraint | `constraint.sp.j2` | setup, hold, recovery and removal, each by a search inside the deck |
| pulse | `pulse.sp.j2` | min_pulse_width of a high or low pulse, by a search inside the deck |
| capacitance | `capacitance.sp.j2` | rise and fall pin capacitance as charge over swing |
| leakage | `leakage.sp.j2` | the power of every source in each leakage state, at the end of a 20 us hold with gmin at 1e-15 S |
| threshold | `threshold.sp.j2` | the threshold draw of every transistor in a kit sample: delvto of nfet_01v8 and pfet_01v8_hvt, vth0 of the model card of special_nfet_01v8 |
| shift | `shift.sp.j2` | a generated method's delvto and mulu0 shift of every transistor, applied with `alter` over the transistor's own nominal and read back |

The device study has two templates of its own. `devices.sp.j2` holds every device of one sample at its own drain source and measures the figures of merit, and `kit_sigma.sp.j2` evaluates the kit's mismatch expressions.

The input edge is the library's driver waveform, a straight ramp whose 20 to 80% time is the slew. Simulator options and the `.spiceinit` settings are those of the sign-off decks. A transient has a fixed count of 500 time steps, with the largest step ten of them. Every measurement is printed as `name = value`, and a run with any expected value missing or not a number fails and is kept under `build/failed/` with its log.

## Constraints

Every constraint arc in `cells/*.toml` names, for each of its tables, the criterion a trial must meet and the level the output ends at:

| Criterion | The trial passes when | Tables |
|---|---|---|
| pushout | the output reaches its new value, and its delay from the edge that moves it is at most 10% above the reference | dfrtp_1 D setup and hold, RESET_B recovery and every min_pulse_width; sdfxtp_2 D, SCD and SCE setup and hold; edfxtp_1 D setup and hold, DE setup rise_constraint and hold fall_constraint; dlxtn_1 D setup and GATE_N min_pulse_width; dlclkp_4 and sdlclkp_2 GATE (and SCE) setup rise_constraint, hold fall_constraint and CLK min_pulse_width |
| still | the output's peak excursion stays within 10% of the supply from its rail, and it ends there | dfrtp_1 RESET_B removal; edfxtp_1 DE setup fall_constraint and hold rise_constraint; dlxtn_1 D hold; dlclkp_4 and sdlclkp_2 GATE (and SCE) setup fall_constraint and hold rise_constraint |

Every constraint and pulse-width search loads the output with the first load index of the delay tables (0.5 fF).

A hold table of a flop ends at the opposite level of the setup table of the same data edge, because hold protects the value present at the clock edge. A latch's setup is timed from D, not from GATE_N: while the latch is transparent Q follows D, so its delay from the closing edge would be negative. The D to Q delay must stay within 10% of its reference when GATE_N closes, and Q must keep the new level afterwards. The latch's hold moves D after GATE_N has closed, and Q must not move.

A select pin chooses which level a flop stores: SCE of sdfxtp_2 picks SCD (high) or D (low), and DE of edfxtp_1 picks D (high) or the stored level (low). Its arc in the cell file names the data pins it selects (`selects`) and, for each table, the one whose level differs from Q (`differs`), which is the value the check protects. A setup check protects the value that the select pin's new level picks, a hold check the one its old level picks. For SCE rise setup SCD differs and D equals Q, for SCE rise hold D differs and SCD equals Q, and the reverse for SCE fall. DE rising before CLK must make the flop take D (pushout), DE falling before CLK must keep Q (still), and the reverse for hold. The set-up clock pulse stores Q's starting level from every selected pin, with DE held high while it does (`store`), and the differing pin then moves to the other level. Each select table is searched with Q ending at 0 and at 1 (or keeping either level, for still) and the larger value is written. In the CI profile's nominal tables the two levels of edfxtp_1 DE setup rise_constraint lie up to 233 ps apart on the grid (310.7 ps with Q falling and 183.9 ps with Q rising at the centre point), and which level is larger changes from table to table. A select table that names no differing pin has nothing to protect and is refused. The scan clock gate sdlclkp_2 takes GATE or SCE into its latch, so its GATE arcs hold SCE low, its SCE arcs hold GATE low, and both use the criteria of dlclkp_4.

A clock gate's output is a pulse. In its constraint decks CLK stays high for a settle time (0.6 ns plus 30 ns/pF of load) and then falls. GATE rising before CLK (setup rise_constraint) and GATE falling after CLK (hold fall_constraint) must give a full GCLK pulse: its delay from CLK passes the pushout bound, and GCLK reaches 90% of the supply and stays above it until CLK starts to fall, so a pulse cut short fails. GATE falling before CLK and rising after it must give no pulse at all, by the still criterion over the whole transient, so a false pulse that ends low fails as well. A min_pulse_width delay is timed from the edge that moves the output: the opening edge of a CLK high pulse, a RESET_B low pulse and a GATE_N low pulse of the latch, the closing edge of a CLK low pulse. The clock gate's CLK low pulse must be wide enough for its latch to take a GATE level that rose while CLK was high, so GCLK rises from the closing edge. A pulse narrower than its full ramp is drawn as a triangle whose two edges still cross half the supply the pulse width apart. Both bounds are set in `study.toml` under `[criteria]`.

The reference run of each search places the constrained edge a margin from the clock edge (or draws a pulse that wide): the full ramps of both edges plus 2 ns. Doubling that margin moved every reference delay at the slowest point of each table by at most 0.011% (`tests/test_references.py`). A reference that fails its own criterion fails the run.

For D, a set-up clock pulse first stores the level Q must leave. Every deck's set-up pulse lasts 0.8 ns, and the pins move to their levels for the measurement at 1.0 ns, because a 0.3 ns pulse left 40 of the first 130 kit samples of edfxtp_1 holding the 1 of the operating point at the lightest load (`tests/test_edge_setup.py` keeps one of those samples). The RESET_B min_pulse_width is searched with CLK and D at each level and the widest pulse is written, because with CLK high the master latch must be cleared too (301.1 ps against 181.0 ps with CLK low, at 10 ps slew, in the nominal table run of the CI profile).

### Histories

A latch keeps charge from its last closed phase. In dlxtn_1 a node of the feedback, between two pfets, floats while the latch is open and Q is low, so it holds the voltage that the last closed phase left. When GATE_N closes, that node is joined to the storage node, and its charge helps a late D edge flip the latch. The constraint a cell needs therefore depends on what it stored before, and each table below is searched from every history its arc names in the cell file (`histories`). The largest value is written.

| History | Before the measurement |
|---|---|
| stored_1 | the set-up pulse stores a 1, then the constrained pin moves to its old level (for a latch or clock gate while it is open, so the output starts at its usual level) |
| stored_0 | the same with a 0 |
| dc | no set-up pulse: the cell starts in the DC steady state of the pins' old levels |

| Tables | Histories |
|---|---|
| dlxtn_1 D, dlclkp_4 GATE, sdlclkp_2 GATE and SCE setup and hold | stored_1, stored_0 |
| dfrtp_1 RESET_B recovery and removal | dc (RESET_B asserted from the start), stored_1 and stored_0 (RESET_B released during the set-up pulse and asserted at 1.0 ns, while D moves to 1) |

Against the CI library of commit a70776d, which searched one history a table, the CI library of commit a584127 rose in these tables and fell in none:

| Table | Points that rose (of 72) | Largest rise | At slews (ns) |
|---|---|---|---|
| dlxtn_1 D hold_rising rise_constraint | 72 | 12.8 ps | (0.07, 1.5) |
| dlxtn_1 D hold_rising fall_constraint | 72 | 3.6 ps | (1.5, 1.5) |
| dlxtn_1 D setup_rising fall_constraint | 12 | 12.6 ps | (1.5, 0.01) |
| dlclkp_4 GATE setup_rising fall_constraint | 72 | 12.1 ps | (0.01, 1.0) |
| dlclkp_4 GATE setup_rising rise_constraint | 24 | 5.7 ps | (0.01, 0.07) |
| dlclkp_4 GATE hold_rising rise_constraint | 72 | 4.8 ps | (0.75, 1.5) |
| sdlclkp_2 GATE setup_rising fall_constraint | 72 | 14.2 ps | (0.01, 1.5) |
| sdlclkp_2 GATE setup_rising rise_constraint | 41 | 5.8 ps | (0.01, 0.13) |
| sdlclkp_2 GATE hold_rising rise_constraint | 72 | 3.9 ps | (0.01, 1.5) |
| sdlclkp_2 SCE setup_rising fall_constraint | 72 | 15.5 ps | (0.01, 1.5) |
| sdlclkp_2 SCE setup_rising rise_constraint | 41 | 6.0 ps | (0.01, 1.0) |
| sdlclkp_2 SCE hold_rising rise_constraint | 72 | 3.7 ps | (0.01, 1.5) |
| dfrtp_1 RESET_B recovery_rising rise_constraint | 72 | 29.1 ps | (1.5, 0.01) |
| dfrtp_1 RESET_B removal_rising rise_constraint | 72 | 17.2 ps | (1.5, 1.5) |

dlxtn_1 D setup_rising rise_constraint and the hold_rising fall_constraint tables of both clock gates did not move.

A flop's data-pin tables keep one history. Their set-up pulse must store the level Q leaves, and the last closed phase of the master latch then holds Q's own level. Where a table is searched with Q at 0 and at 1 (the select pins of sdfxtp_2 and edfxtp_1, whose tables include edfxtp_1's two still tables), both stored levels are covered. In the review of this plan, dfrtp_1 D hold_rising fall_constraint and setup_rising rise_constraint searched after a reset that cleared a stored 1 moved by 1.4 ps at most. A min_pulse_width pulse opens the latch right after the closed phase that stored the level Q leaves, so it has one history as well. The dc history is not searched for the latch and the clock gates, because at six points of each of their 16 tables it never needed more than the larger stored history (a probe on the working tree of commit a70776d).

### Grids

A constraint or pulse-width table is searched on the kit's three slews (0.01, 0.5 and 1.5 ns) and on the slews that `study.toml` adds to each axis. `constraint_slews_1` adds to index_1, the related pin's slew (the clock's, or the pin's own for a pulse width), and `constraint_slews_2` to index_2, the constrained pin's slew. Both profiles write the same grids:

| Axis | Slews (ns) |
|---|---|
| index_1, related pin | 0.01, 0.07, 0.13, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5 |
| index_2, constrained pin | 0.01, 0.07, 0.13, 0.25, 0.5, 0.75, 1.0, 1.5 |

The added slews are needed because a timing tool reads a table linearly between its points, and constraints bend strongly with slew below 0.5 ns. Where an output crosses from one level's value to the other's, as a select table's larger level does, the table has a kink instead. With these slews every table of the CI library meets 5% or 2 ps at the points between its grid points that CI's `constraint_between` check reads, the centres of the cells on both diagonals. Read at the centre of every cell, four near-zero tables of dfrtp_1 and sdfxtp_2 still miss by up to 2.98 ps (Study results, "Constraint tables between their grid points, every cell"). The searches of a table run row by row over its grid, turning at each end, so that each point is a grid neighbour of the one before.

Constraint sigma stays on the kit's 3 by 3 grid (see Monte Carlo and LVF sigma), so a written table and its `ocv_sigma_rise_constraint` or `ocv_sigma_fall_constraint` carry different index values, as the delay tables and their sigma do.

### Search

The search runs in ngspice's control language inside the deck. Each trial is one transient and gives a merit, ln(e / 0.10), where e is the delay's excess over its reference (pushout) or the output's excursion as a share of the supply (still). The merit falls through zero at the constraint and is close to linear there, so regula falsi with the Illinois rule closes on it in a few trials. Where a trial has no merit (the output never moved, or its delay did not exceed the reference), the search takes one Newton step on the nominal slope or strides that double. The search stops when a failing and a passing trial lie within 0.5 ps and writes the passing one.

The histories of a table are searched one chain each. The history likeliest to need the largest value runs first: for a still table the stored level other than the output's starting level, for a pushout table the starting level itself. Each later history starts at the largest value found before it at the same point. A pass there ends its search with that value, because only the largest is written. A fail starts strides upward from one resolution.

| Search | Bracket | Start |
|---|---|---|
| nominal table and constraint check | -1.5 to 1.5 ns of offset, 0.5 ps to 1.5 ns of pulse width | the middle |
| Monte Carlo sample | the nominal value plus and minus 0.5 ns | the nominal value, with the merit's slope that the nominal search measured |

A search that reaches an edge of its bracket widens that side once by the bracket's width, and a result still at an edge fails the run, as does a search that takes more than 40 trials. The sample bracket is wider than the 100 ps first planned, because the kit's mismatch moves dfrtp_1 setup (rise_constraint) by up to 298 ps from sample 0 at 1.5 ns slews, with a sigma of 108 ps there, in the 200 samples of the CI run at commit e830bc5. The bracket costs nothing unless a search reaches it. In that run the 1,005 sample searches (sample 0 included) took 6.12 transients a point on average, the reference included, and 14 at most.

## Cache and run folders

The cache key is the SHA-256 of the `.spiceinit` text and the deck text. The cache holds only the parsed measurements and the CPU time of the run. An entry that cannot be read (a file cut short, for example) is reported by its path and the deck runs again, while every other entry is kept. Each worker owns one run folder under `build/runs/`, runs one ngspice process with one thread, and the folder is removed when the step ends. The pool size is `--jobs` (default: the number of cores). Measurements are read from ngspice's standard output alone, and its notes on standard error go to `run.err` beside `run.log`, because an unbuffered note (gmin stepping, for example) would otherwise split a measurement line.

## Transients

Every deck counts its `tran` analyses and prints the count as `transients`, which is cached with its measurements. `.ci/run` prints the transients and core-seconds of each part of the CI profile and fails when the transients exceed the budget in `study.toml` (56,500). The CI profile counts 56,276, of which 31,078 are the nominal tables (the constraint and pulse-width grids take 29,118 of them over 5,220 searches, 5.6 a search, a later history's search that passes at once taking one), 12,991 the `kit_mc` samples and 7,926 the checks between constraint grid points. The budget was set from that count, and the CI report gives the run's wall time against the 60-minute limit on 8 cores. It then prints the wall seconds, core-seconds and busy cores of each phase (set-up, extraction, each study step, the tests and signoff), which `anvil-spread` records in `build/report/step_seconds.json` and the Makefile in the `.time` files beside it. The transient count is the budget, because the core-seconds of the same work differ by 1.75 times between runs.

## Monte Carlo and LVF sigma

Every `kit_mc` sample is one deck with `.option seed=k` (k = 1 to 200) and the kit's mismatch switch on. The deck measures every fit point and every held-out point of the sample, so the held-out values come from exactly the devices the fit saw. Sample 0 has the switch off and gives the nominal values of the same points.

For each sample, the deviation from sample 0 at the fit points is interpolated bilinearly in linear slew and linear load to the 7 by 7 shipped grid. Early and late sigma at each grid point come from the Harrell-Davis quantiles Q of the interpolated samples:

| Sigma | Definition |
|---|---|
| early | Q(0.5) - Q(0.1587) |
| late | Q(0.8413) - Q(0.5) |

Constraint sigma is built on the kit's 3 by 3 grid (0.01, 0.5 and 1.5 ns on both axes) from the eight edge points (the four corners and the four edge midpoints). Each sample's deviations there are carried to the centre by the quadratic surface through all eight (the terms 1, x, y, x², xy, y², x²y and xy² in linear slews), so the table holds the measured sigma at the edge and a modelled one at the centre, which is held out. The CI profile carries dfrtp_1 D setup (rise_constraint), and the full profile adds the other data-pin tables of every cell. Recovery, removal and pulse width carry nominal values only. The surface replaced a bilinear fit through the four corners, which missed 10 of 16 centre entries of dlxtn_1 and dlclkp_4 by 1 to 3 ps, because sigma bends by about 10% between the corners.

The searches of a constraint table run in one deck, once around the edge in the order of `constraint_fit` in `study.toml` (each point a grid neighbour of the one before) and then at the centre. A sample search starts from the deviation its own points already searched predict: the deviation itself after one point, the line through two, and the least-squares plane in linear slews once the points span both slews. The start is held within the sample bracket (0.5 ns) of the nominal value, and the search brackets that start by the sample bracket, widened once at an edge. A prediction is needed because mismatch scales with slew, so a copied deviation can be tens of picoseconds off. A nominal search starts from the value found at the point before, inside the whole offset range.

One reference run serves every point of a chain at the same slew of the edge the pushout is timed from: the clock slew for a flop, a clock gate and every still criterion, and the data slew for dlxtn_1 D setup, whose delay runs from D. Its margin covers the slowest edges of the points it serves. Where the merit moves in a step rather than smoothly (the still criterion, and the gated clock pulse that is cut short), Newton steps on the merit are skipped and the search halves its bracket instead, after strides of 2 ps that double (`sample_stride`). The report gives the transients a point for each table, sample and nominal searches apart.

dfrtp_1 RESET_B to Q carries `kit_mc` sigma of cell_fall and fall_transition in the full profile, with the fit and held-out points of the other delay arcs. Its sample decks run every side state at every point, and each sample takes the slowest, as the nominal table does. The states lie within a picosecond of each other at nominal but swap order from sample to sample by up to 3.5 ps, so a state fixed by sample 0 would understate the spread of the slowest one.

With two delay arcs in one sample deck (the latch's GATE_N to Q and D to Q) or setup and hold of the same pin, the point names of each such arc carry a prefix of its pins (and check), so that every measurement of the deck has its own name.

The CI profile fits the delay tables at grid indices 0, 2, 4 and 6 of both axes and adds two off-grid slews, the midpoints between indices 2 and 4 and between 4 and 6. A fit on the 16 grid points alone missed the held-out bound (about 1.04 ps at slew index 5, load index 3, from the first 80 samples), because sigma bends with slew in those wide intervals. The held-out points are (1, 1), (3, 5), (5, 3) and (5, 5), and they never coincide with a fit point. The full profile also adds two off-grid loads, the midpoints between load indices 2 and 4 and between 4 and 6, because edfxtp_1's fall_transition sigma bends along the load axis: with the grid loads alone two of its held-out entries missed by 1.04 and 1.15 ps (Study results, "Scan flop, enable flop and scan clock gate LVF").

## Device study

Each device type of the cells is simulated alone, at every geometry the cells use and at the Stolk sweep, in one deck a sample. The geometries, the biases and the steps are in the `[devices]` table of `study.toml`, and the study refuses a cell whose transistor has a geometry outside it. The CI profile runs 200 kit samples, and the full profile 1,000.

| Figure | Definition |
|---|---|
| VT_lin | gate voltage at which the drain current reaches 100 nA times W/L, at VDS = 0.05 V |
| VT_sat | the same at VDS = 1.8 V |
| Ion | drain current at VGS = VDS = 1.8 V |
| Ioff | drain current at VGS = 0, VDS = 1.8 V, reported as log10 |
| DIBL | (VT_lin - VT_sat) / 1.75 V, in mV/V |

A PMOS sees the gate and drain biases mirrored from the supply, and its magnitudes are reported. The gate is swept in 2 mV steps, and each threshold is found on log10 of the drain current, which is close to linear in the gate voltage near the criterion. On the current itself the linear interpolation of a 5 mV sweep erred by up to 70 uV, which is larger than the whole DIBL spread of a pfet_01v8_hvt. Every figure is printed with 10 digits.

### The kit's sigma and the pairing normals

The kit draws nfet_01v8 and pfet_01v8_hvt mismatch in delvto, and special_nfet_01v8 mismatch in vth0, toxe and voff. A kit deck prints each transistor's delvto, or the vth0 of the model card that holds a special_nfet_01v8. A generated method is paired with the kit through each transistor's standard normal, its printed draw less the nominal over the kit's sigma for its geometry. The kit's sigma is not read from a table. The study takes the expression of the parameter from the kit's model files, sets the draw to 0 and to 1, and has ngspice evaluate both in `kit_sigma.sp.j2`. The value with no draw must equal the nominal that a deck prints with the mismatch switch off, to 1 uV, or the step fails. Pairing fails, naming the device type, when the normals of a varied type are all equal or missing.

### Stolk's relation

sigma(VT_lin) = c2 / (sqrt(2) sqrt(W L)) is fitted for each device type by least squares through the origin, each geometry weighted by the inverse variance of its sigma, and c2 is given with a 95% bootstrap interval (2000 resamples of the samples). The report gives the residual of every geometry. The kit scales nfet_01v8 mismatch by extra 1/L, 1/W and 1/(WL) factors, so its small devices lie far above the line, and the report states that departure instead of forcing the fit.

### Re-extraction

The Jacobian of the five figures against delvto and mulu0 is simulated at nominal by central differences (10 mV of delvto, 5% of mulu0), one deck a perturbation holding every device. Each kit sample's (delvto, mulu0) pair is the weighted least-squares solution for its five figures, each figure weighted by its own spread over the samples.

Each device type is re-extracted in the parameters its kit mismatch moves. The kit varies nfet_01v8 and pfet_01v8_hvt in delvto alone, so their samples are solved for delvto through the Jacobian's delvto column, and their mulu0 is 0 in every sample. special_nfet_01v8, which the kit varies in vth0, toxe and voff, is solved for both delvto and mulu0. Note that the re-extraction is linear. A two-parameter solve on nfet_01v8 puts the bend of the figures over the drawn range into mulu0, a bounded and strongly skewed spread (skewness near -2.9 on the 0.42 by 0.15 um device) that the kit never draws.

## Generated methods

| Method | Draws | Fitted from |
|---|---|---|
| `gauss_vt` | delvto | sigma(VT_lin) of each geometry, divided by the magnitude of dVT_lin/d(delvto) from the Jacobian, so that VT_lin itself gets the kit's spread (a pfet_01v8_hvt moves VT_lin by about 0.9 V a volt of delvto) |
| `corr_gauss` | delvto, mulu0 | the mean and covariance of the re-extracted pairs of each geometry |
| `gld` | delvto, mulu0 | an FMKL generalized lambda distribution of each re-extracted parameter, fitted by its first four moments, and the Spearman correlation of the pair |
| `sensitivity` | nothing (deterministic) | the sigma of delvto and mulu0 and their correlation from the re-extracted pairs, as for `corr_gauss` |

Sample k of a method takes each transistor's threshold normal from kit sample k, and its mobility normal from NumPy's PCG64 seeded by the study seed, the method, the cell and the sample. A Gaussian VT delvto is sigma times the normal. A correlated Gaussian pair is the mean plus the Cholesky factor of the covariance times the two normals, the threshold normal first. A mulu0 with no variance (nfet_01v8 and pfet_01v8_hvt) is held at its mean. The models are written to `build/models/tt/METHOD.json` for every device type and cell geometry.

### Generalized lambda

The FMKL quantile function is Q(u) = lambda1 + ((u^lambda3 - 1)/lambda3 - ((1 - u)^lambda4 - 1)/lambda4) / lambda2, with the log limit where lambda3 or lambda4 is 0. lambda3 and lambda4 are solved from the sample's skewness and kurtosis, lambda2 from its variance and lambda1 from its mean, with the moments written as sums of beta functions (a Taylor series of the same functions takes over below 0.1, where the sums lose their digits). The search spans -1/4 to 50 in both. Where several pairs meet the moments, the one nearest the normal's shape (0.1349, 0.1349) is taken, because a near-normal sample also has a root near 5 with bounded tails and a sharp peak. A sample whose moments no FMKL of the region reaches fails, naming the parameter and the geometry. A parameter with no spread (mulu0 of nfet_01v8 and pfet_01v8_hvt) is held at its value.

The rank correlation rho_s of the pair is kept by a Gaussian copula of correlation r = 2 sin(pi rho_s / 6). delvto is Q(Phi(z)) of the kit's threshold normal z, and mulu0 is the mulu0 quantile function of Phi(r z + sqrt(1 - r^2) w), with w the method's own mobility normal.

### Sensitivity

The sensitivity method runs one deck at nominal and one for each transistor, parameter and sign, with that parameter moved by one sigma (4T + 1 decks for T transistors, every deck at all the method's points). A mulu0 of no spread moves nothing, and its decks still run. With the half difference h = (D+ - D-)/2 of each transistor and parameter, and rho the transistor's correlation of delvto and mulu0:

sigma^2 = sum over transistors of (h_delvto^2 + h_mulu0^2 + 2 rho h_delvto h_mulu0)

Early and late sigma are equal. A sensitivity library interpolates every half difference bilinearly from the fit points to the grid and sums there, and its held-out check sets that against the sum of the half differences measured at each held-out point. For the method accuracy, the linear model is applied to kit sample k's threshold normals (the mobility normal from the method's own seed), which gives one linearised delay a sample.

### Method decks and profiles

A method's cell deck has the mismatch switch off. After an operating point it reads each transistor's nominal delvto and mulu0 with `let`, because the kit sets a geometry-dependent delvto and instance parameters read as 0 before the circuit is set up, and then alters both by the drawn shift. It prints the shift that each transistor then holds, and the step fails when one differs from the draw by more than 1e-9.

The CI profile runs all four methods on dfrtp_1 CLK to Q at the four held-out points and the four corners of the fit grid, 100 samples each (`sensitivity` with its 113 decks), for the report. It writes no library of them. A profile that names no `method_points` runs the methods at every sample point and writes a library of each, with its own held-out check. `--methods` keeps some of a profile's methods in a split run, with `kit_mc` always kept because the others pair with it.

### Model playback

Model playback plays each drawing method's devices back in ngspice, sample k paired with the device study's kit sample k, and compares them with the method's own fitted target:

| Method | Compared | Target |
|---|---|---|
| `gauss_vt` | the delvto each device holds, and its simulated VT_lin less the nominal | N(0, sigma of delvto), and N(0, the kit's sigma(VT_lin)) |
| `corr_gauss` | the delvto and mulu0 each device holds, their Spearman correlation, and the simulated VT_lin | the fitted Gaussian, its Spearman correlation (6/pi) asin(rho/2), and the Gaussian that the Jacobian's VT_lin row gives |
| `gld` | the delvto and mulu0 each device holds, their Spearman correlation, and the simulated VT_lin | the mean and sigma of each FMKL from its moments, the 2.5% and 97.5% quantiles of the re-extracted kit samples it was fitted to, the copula's Spearman correlation, and a draw of 200,000 through the Jacobian's VT_lin row |

The statistics are the mean, the standard deviation and the 2.5% and 97.5% quantiles (Harrell-Davis), and the bounds are in the `[playback]` table of `study.toml`. The gld quantile targets are the kit samples and not the FMKL's own quantile function, because that function draws the devices and a fault in it would move its target with it. A parameter that a model holds (mulu0 of nfet_01v8 and pfet_01v8_hvt) is checked by its value instead: every device must hold it within the read-back tolerance of 1e-9, and no rank correlation is taken. Every method's delvto is also ranked against the kit sample's threshold normal (the `pairing` item, target 1), so that a draw that has lost its pairing fails even where its distribution is right. VT_lin is the one figure compared, because it is linear in delvto. The other figures bend over the drawn range, so a target carried through the nominal Jacobian does not hold for them.

## Method accuracy

Each generated method's early, late and plain sigma is set against `kit_mc` at every point both have, sample k against kit sample k. The bound is 10% of the kit's sigma or 1 ps, whichever is larger. A simultaneous 95% bootstrap band covers every point, table and kind of one method and arc: 2000 paired resamples with a fixed seed give each error its standard error, and the band's multiplier is the 95% quantile of the largest standardised deviation over the points in each resample. That keeps a few hundred points from giving chance misses.

| Verdict | The error's interval |
|---|---|
| met | lies wholly inside the bound |
| missed | lies wholly outside the bound |
| undecided | straddles it |

`anvil-spread check` prints every missed and undecided point with its error and interval, and for an undecided point the kit sample count that would decide it (the interval narrows as one over the square root of the count). A method with a missed point must then be entered in `signoff/pending` as `study:miss:METHOD`, and one with an undecided point as `study:undecided:METHOD`. No step writes these rows, so they are updated from the printed points after each run that changes them. Method accuracy gates nothing, and no method is required to win. The report draws histograms of the errors, Q-Q plots of the delay samples at the fastest and slowest shared point of cell_rise and cell_fall, and the bootstrap intervals of every sigma and of each method's median error.

## Constraint sigma in OpenSTA

The libraries write setup and hold sigma as `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` with sigma_type early and late, which OpenSTA 3.1.0 reads without a warning. It binds none of them, because its Liberty reader looks these groups up as `ocv_sigma_rise_constraiint` and `ocv_sigma_fall_constraiint`. If you time with OpenSTA in `sta_pocv_mode normal`, you therefore get the sigma of every delay arc but no setup or hold sigma from these libraries. The study keeps Liberty's names, and `signoff/pending` carries the row `study:miss:opensta:constraint_sigma`.

`tests/test_sta_constraint_sigma.py` shows it in one OpenSTA run on dfrtp_1 of the committed Liberty sample at 1.5 ns slews. As a control, the CLK to Q arrival must move by the POCV quantile (3) times the written late sigma, which it does (250.8 ps rise, 234.5 ps fall). A setup check from input port `d` against an ideal clock must then move its required time by 3 times the written late setup sigma (281.9 ps). It moves by 0 ps, and that last assertion is a strict expected failure matched on its own message, so a crash, a missing `sta` or an unparsed line still fails the test. On a copy of the library whose constraint groups carry the misspelt names, the same test passes, with the required time moved by 281.9 ps.

## Checks

`anvil-spread check` runs the project's own gates, and `make check` adds the tests and `signoff run`. The gates and their bounds are listed in the README. Every bound is set once, in `study.toml`: the gates under `[gates]`, model playback under `[playback]` (with `readback`, the tolerance of a held value), and the method accuracy's share, floor, resample count and level under `[method_accuracy]`. The bootstrap intervals that the report only prints (2000 resamples, 95%) are set in the code that draws them. Any gate that misses, or cannot run, fails the step.

Four deliberate faults are planted by `signoff run` in a copy of the project, each a patch under `tests/faults/`:

| Fault | Patch | Caught |
|---|---|---|
| dfrtp_1_sigma_swap | the Liberty writer swaps rise and fall in every sigma group name | by the held-out sigma check on dfrtp_1 CLK to Q |
| early_as_late | the Liberty writer writes the early table as the late one | by the held-out sigma check where late and early differ by more than 1 ps (named in `signoff/anvil_spread.toml`) |
| dlclkp_4_latch_length | the netlist step doubles the length of X14, a pfet_01v8_hvt of the dlclkp_4 latch | by the constraint value check on GATE setup_rising rise_constraint at the centre, which the pasted extraction keeps at its true value |
| gld_lambda3_sign | the FMKL quantile function takes lambda3 with its sign flipped | by model playback (`make playback`) on the delvto the gld devices hold, against the kit samples (named in `signoff/anvil_spread.toml`) |

The latch-length fault rebuilds the nominal tables of dlclkp_4 in the copy. Its transients are not part of CI's count, which reads the project's own build folder.

The timed-path check builds three chains of the CI cells, each in OpenSTA and in ngspice with the extractions pasted verbatim:

| Path | Chain | Compared |
|---|---|---|
| A | dfrtp_1 CLK to Q, dlxtn_1 D to Q with GATE_N held low, into a second dfrtp_1 D | arrival at capture/D, rise and fall |
| B | clock port, dlclkp_4 CLK to GCLK with GATE held high, into dfrtp_1 CLK, to its Q | arrival at the flop's Q, rise and fall |
| C | clock port, sdlclkp_2 CLK to GCLK with GATE high and SCE low, into sdfxtp_2 CLK (SCE low), its Q into edfxtp_1 D (DE high) | arrival at capture/D, rise and fall |

The flops of path C have no reset, so one clock edge first stores a 0 before the two timed edges. OpenSTA propagates the clock, so paths B and C include the clock gate, and the ports switch with the chain's clock slew. The full profile adds the statistical path A, a reported figure: OpenSTA's POCV sigma at capture/D against a kit Monte Carlo of the chain, 200 samples. Its results are in `doc/study.md`.

## Adding a cell

A cell of sky130_fd_sc_hd is added with one cell file and four lists:

| File | Change |
|---|---|
| `cells/NAME.toml` | the cell file, NAME being the short name (dfrtp_1) |
| `study.toml` | the short name in `cells` of the CI profile and of the full profile |
| `Makefile` | the full name in `CELLS`, so that `make extract` extracts it |
| `signoff/anvil_spread.toml` | the full name in `[library] cells`, so that signoff judges it |

The cell file is read and checked when the study loads, before any deck is written. Its keys are:

| Key | Holds | Required |
|---|---|---|
| `name` | the Liberty cell name, which must equal the extraction's | yes |
| `footprint` | the cell_footprint | no |
| `pins.PIN` | `direction` (input, output or internal), `clock`, `function` and the Liberty pin attributes the writer knows (clock_gate_clock_pin, clock_gate_enable_pin, clock_gate_test_pin, clock_gate_out_pin, state_function, internal_node) | yes |
| `capacitance_state` | the level of every input while another input is ramped for its capacitance | yes |
| `sequential` | `kind` (ff or latch), the two state `names`, and its Liberty attributes as written (clocked_on, next_state, enable, data_in, clear) | no |
| `reset` | the `pin` and `active` level of the asynchronous reset, for leakage | no |
| `storing` | the `clock`, `data` and `side` levels that store a level, where next_state is an expression | no |
| `leakage.states` | the when condition of each leakage_power group, every input and output set | no |
| `attributes` | cell attributes written as given (clock_gating_integrated_cell) | no |
| `statetable` | `inputs`, `internal` and `table` of a clock gate's statetable | no |
| `test_cell` | `ff` with its two `names`, and `pins` with direction, function and signal_type | no |
| `[[arc]]` | one table of arcs: `kind`, `pin`, `related_pin`, `timing_type`, and where the kind needs them `timing_sense`, `data`, `clock`, `output`, `side`, `side_states`, `selects`, `store`, `histories`, and `rise_constraint` or `fall_constraint` with `criterion`, `q`, `timed_from` and `differs` | one at least |

The arc kinds are those of the deck table above. Note the limits of each:

| Kind | Limit |
|---|---|
| edge | rising_edge or falling_edge, with the output following the captured level (an inverting output is not supported, and nothing refuses one) |
| combinational | positive_unate only |
| clear | an active-low clear to 0, from a stored 1 |
| constraint | setup, hold, recovery and removal against a rising clock edge only, side pins held by `side` |
| pulse | min_pulse_width, with `clock` named |

Leakage takes the stored level from the first output and allows one reset pin at most. Every arc must be present in the shipped Liberty of the corner with its table, because the index grids are read from there, and every transistor's type and W by L must be listed under `[devices]` in `study.toml`, or the device study refuses the cell. The CI profile's sigma and method arcs name dfrtp_1 only, so a new cell carries nominal tables in CI and its sigma in the full profile.

## Open items

`signoff/pending` lists every part of the specification that is not built or not met, one row each. No accuracy gate may stand on it, and the `pending_gates` check fails when one does.
