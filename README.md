# anvil-spread

anvil-spread characterises sequential cells of sky130_fd_sc_hd with ngspice on the sky130A kit and writes Liberty files with LVF sigma tables, early and late. The reference is the kit's own mismatch Monte Carlo (`kit_mc`), and the study compares other statistical methods against it, so that a sign-off engineer can see which sigma to trust.

This release characterises six cells at tt (25 C, 1.8 V):

| Cell | Kind | Nominal tables | `kit_mc` LVF sigma in CI |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | flop with asynchronous reset | CLK to Q, RESET_B to Q (clear), D setup and hold, RESET_B recovery and removal, min_pulse_width of CLK high, CLK low and RESET_B low | CLK to Q, D setup (rise_constraint); the full profile writes RESET_B to Q and D setup (fall_constraint) and hold |
| sky130_fd_sc_hd__sdfxtp_2 | scan flop (SCE high selects SCD) | CLK to Q with SCE low, setup and hold of D (SCE low), SCD (SCE high) and SCE, min_pulse_width of CLK high and low | none (the full profile writes CLK to Q) |
| sky130_fd_sc_hd__edfxtp_1 | flop with data enable (DE low keeps Q) | CLK to Q with DE high, setup and hold of D (DE high) and DE, min_pulse_width of CLK high and low | none (the full profile writes CLK to Q) |
| sky130_fd_sc_hd__dlxtn_1 | latch, transparent while GATE_N is low | GATE_N to Q (falling_edge), D to Q (combinational), D setup and hold against GATE_N rise, GATE_N min_pulse_width | none (the full profile writes GATE_N to Q, D to Q, and D setup and hold) |
| sky130_fd_sc_hd__dlclkp_4 | integrated clock gate (latch_posedge) | CLK to GCLK (combinational), GATE setup and hold against CLK rise, CLK min_pulse_width (low pulse) | none (the full profile writes CLK to GCLK, and GATE setup and hold) |
| sky130_fd_sc_hd__sdlclkp_2 | integrated clock gate with test enable (latch_posedge_precontrol) | CLK to GCLK with GATE high and SCE low, setup and hold of GATE (SCE low) and SCE (GATE low), CLK min_pulse_width (low pulse) | none (the full profile writes CLK to GCLK) |

The scan enable (SCE) of sdfxtp_2 and the data enable (DE) of edfxtp_1 choose which level the flop stores. Their setup and hold are searched with the selected data pin opposite to Q and the other one equal to it, once with Q ending at 0 and once at 1, and the larger value is written. sdfxtp_2 carries a `test_cell` group that marks SCD as `test_scan_in` and SCE as `test_scan_enable`.

Every cell also has pin capacitance and leakage by state, and every constraint is searched by its own criterion.

A device study simulates nfet_01v8, pfet_01v8_hvt and special_nfet_01v8 alone at every geometry the cells use and at a Stolk sweep, in 200 kit samples, and fits Stolk's constant for each type. Four generated methods are fitted from it: Gaussian VT (`gauss_vt`), the correlated Gaussian on delvto and mulu0 (`corr_gauss`), FMKL generalized lambda distributions (`gld`) and first-order sensitivity (`sensitivity`). Each is paired with the kit sample by sample and run on dfrtp_1 CLK to Q at 8 points, and the three that draw devices are played back in ngspice. The report sets every method's early, late and plain sigma against the kit's with a simultaneous bootstrap band and gives each point a verdict. What is not built yet is listed in `signoff/pending`.

## Commands

On a fresh machine, these two commands do all set-up themselves:

| Command | What it does |
|---|---|
| `make study` | Builds the virtual environment, extracts the cells, and runs the CI profile end to end: the device study, the method models, characterisation, Liberty, the project's own checks and the report. |
| `make check` | Runs `make study`, the tests (`pytest`) and `signoff run signoff/anvil_spread.toml`. |

The library is written to `build/lib/tt/anvil_spread_kit_mc__tt_025C_1v80.lib` and the report, with its PNG figures, to `build/report/report.md`. Each step can be rerun alone with `anvil-spread devices`, `models`, `characterise`, `liberty`, `check` or `report` (`make characterise` and so on), because every step reads and writes files under `build/`. A deck whose text has not changed is taken from `build/cache/`. `anvil-spread liberty` leaves out the sigma of every table that stands in `signoff/pending` as a miss (`study:miss:CELL:PIN:RELATED_PIN:TIMING_TYPE:TABLE`), and names it in the library's header.

## Tools it needs

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| Magic, through `signoff extract` | the C-only extraction of each cell |
| OpenSTA (`sta`) | the timed-path check |
| Yosys | the mapping check |
| `signoff` | the project's sign-off command |
| Python 3.11 or newer | the study; `make setup` installs numpy, scipy, jinja2, liberty-parser and matplotlib in `build/venv` |

`signoff` judges the nominal tables and the Liberty syntax against fresh ngspice runs and the kit's tables. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Checks of its own

`anvil-spread check` runs the project's gates and fails when one misses:

| Check | Compares | Bound |
|---|---|---|
| held_out_sigma | each LVF sigma entry at a held-out point (the centre of a constraint table) with early and late sigma taken straight from the same samples | 1 ps |
| constraint_values | setup, hold, recovery, removal and min_pulse_width at the centre of each table with a search on the extraction pasted verbatim, by the arc's own criterion | 5% or 2 ps |
| timed_path | OpenSTA's arrivals on three chains with ngspice runs of the same chains: path A (dfrtp_1 CLK to Q, dlxtn_1 D to Q while transparent, into a second dfrtp_1 D), path B (clock port through dlclkp_4 CLK to GCLK into dfrtp_1 CLK, to its Q) and path C (clock port through sdlclkp_2 CLK to GCLK into sdfxtp_2 CLK, its Q into edfxtp_1 D) | 10% |
| mapping | Yosys maps a 4-bit counter with asynchronous reset whose clock an instantiated dlclkp_4 gates, a 4-bit latch bank, a 4-bit register with enable, and a scan flop clocked through a scan clock gate; every flop with reset becomes dfrtp_1, every latch dlxtn_1 and every flop with enable edfxtp_1 (mapped by dfflibmap), while the clock gates and the scan flop are instantiated | every storage cell |
| pending_gates | no accuracy gate stands in `signoff/pending` | none |
| model_playback | the devices of each method that draws them (`gauss_vt`, `corr_gauss`, `gld`) played back in ngspice against the method's own fitted target: the delvto and mulu0 they hold and their simulated VT_lin (mean, standard deviation, 2.5% and 97.5% quantiles, Spearman correlation of delvto and mulu0), delvto ranked against the kit's threshold normal, and a held mulu0 by its value | `[playback]` in `study.toml`, 1e-9 for a held value |
| method_accuracy | each generated method's early, late and plain sigma against `kit_mc` at every point both have, paired sample by sample, in a simultaneous 95% bootstrap band (met, missed or undecided) | reported, not a gate: 10% of the kit's sigma or 1 ps |
| held_out_sigma_METHOD (full profile only) | the same held-out check on the library of each generated method, against that method's own samples (for `sensitivity`, its sum of half differences measured at the held-out point) | 1 ps |
| statistical_path (full profile only) | OpenSTA's POCV sigma of path A at capture/D with a kit Monte Carlo of the chain, 200 samples | reported, not a gate |

The design and its review are in `doc/`, and the results of the full-profile runs in `doc/study.md`.
