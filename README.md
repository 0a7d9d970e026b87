# anvil-spread

anvil-spread characterises sequential cells of sky130_fd_sc_hd with ngspice on the sky130A kit and writes Liberty files with LVF sigma tables, early and late. The reference is the kit's own mismatch Monte Carlo (`kit_mc`), and the study compares other statistical methods against it, so that a sign-off engineer can see which sigma to trust.

This release characterises six cells at tt (25 C, 1.8 V):

| Cell | Kind | Nominal tables |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | flop with asynchronous reset | CLK to Q, RESET_B to Q (clear), D setup and hold, RESET_B recovery and removal, min_pulse_width of CLK high, CLK low and RESET_B low |
| sky130_fd_sc_hd__sdfxtp_2 | scan flop (SCE high selects SCD) | CLK to Q with SCE low, setup and hold of D (SCE low), SCD (SCE high) and SCE, min_pulse_width of CLK high and low |
| sky130_fd_sc_hd__edfxtp_1 | flop with data enable (DE low keeps Q) | CLK to Q with DE high, setup and hold of D (DE high) and DE, min_pulse_width of CLK high and low |
| sky130_fd_sc_hd__dlxtn_1 | latch, transparent while GATE_N is low | GATE_N to Q (falling_edge), D to Q (combinational), D setup and hold against GATE_N rise, GATE_N min_pulse_width |
| sky130_fd_sc_hd__dlclkp_4 | integrated clock gate (latch_posedge) | CLK to GCLK (combinational), GATE setup and hold against CLK rise, CLK min_pulse_width (low pulse) |
| sky130_fd_sc_hd__sdlclkp_2 | integrated clock gate with test enable (latch_posedge_precontrol) | CLK to GCLK with GATE high and SCE low, setup and hold of GATE (SCE low) and SCE (GATE low), CLK min_pulse_width (low pulse) |

`kit_mc` LVF sigma is written where a profile names the arc in `sigma_arcs` (`study.toml`). The CI profile names two tables. The full profile names every delay arc and the setup and hold of every data pin, but it has only been run in parts, and the last column says which. Recovery, removal and min_pulse_width carry nominal values only.

| Cell | Sigma in CI | Sigma the full profile writes | Full-profile runs so far (doc/study.md) |
|---|---|---|---|
| dfrtp_1 | CLK to Q, D setup (rise_constraint) | CLK to Q, RESET_B to Q, D setup and hold | CLK to Q, RESET_B to Q, D setup (fall_constraint) and hold |
| sdfxtp_2 | none | CLK to Q, setup and hold of D, SCD and SCE | CLK to Q |
| edfxtp_1 | none | CLK to Q, setup and hold of D and DE | CLK to Q |
| dlxtn_1 | none | GATE_N to Q, D to Q, D setup and hold | all of them |
| dlclkp_4 | none | CLK to GCLK, GATE setup and hold | all of them |
| sdlclkp_2 | none | CLK to GCLK, setup and hold of GATE and SCE | CLK to GCLK |

The full-profile runs were made at several commits, and the decks of the earlier ones have changed since, so each section of doc/study.md names its run and says whether its decks still hold. The constraint sigma of sdfxtp_2, edfxtp_1 and sdlclkp_2 stands in `signoff/pending`.

The scan enable (SCE) of sdfxtp_2 and the data enable (DE) of edfxtp_1 choose which level the flop stores. Their setup and hold are searched with the selected data pin opposite to Q and the other one equal to it, once with Q ending at 0 and once at 1, and the larger value is written. sdfxtp_2 carries a `test_cell` group that marks SCD as `test_scan_in` and SCE as `test_scan_enable`.

A latch keeps charge from the level it stored last, so the setup and hold of dlxtn_1, dlclkp_4 and sdlclkp_2, and the recovery and removal of dfrtp_1, are searched after the cell stored a 1 and after it stored a 0 (recovery and removal also from the DC state with RESET_B asserted), and the largest value is written.

Every cell also has pin capacitance and leakage by state, and every constraint is searched by its own criterion.

A device study simulates nfet_01v8, pfet_01v8_hvt and special_nfet_01v8 alone at every geometry the cells use and at a Stolk sweep, in 200 kit samples, and fits Stolk's constant for each type. Four generated methods are fitted from it: Gaussian VT (`gauss_vt`), the correlated Gaussian on delvto and mulu0 (`corr_gauss`), FMKL generalized lambda distributions (`gld`) and first-order sensitivity (`sensitivity`). Each is paired with the kit sample by sample and run on dfrtp_1 CLK to Q at 8 points, and the three that draw devices are played back in ngspice. The report sets every method's early, late and plain sigma against the kit's with a simultaneous bootstrap band and gives each point a verdict. What is not built yet is listed in `signoff/pending`.

OpenSTA 3.1.0 reads the setup and hold sigma of these libraries (`ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint`) without a warning but binds none of it, because its reader looks the groups up under a misspelt name. If you time with OpenSTA in `sta_pocv_mode normal`, your setup and hold checks carry no sigma, while every delay arc does. The user guide shows the test of this, and `signoff/pending` carries the row.

## Commands

On a fresh Debian machine with `make` and Python 3.11 or newer, these two commands do all set-up themselves:

| Command | What it does |
|---|---|
| `make study` | Installs the Debian packages it uses where one is missing (python3-venv and time, through apt-get, with sudo when you are not root), builds the virtual environment `build/venv` with the project installed editable, extracts the cells with `signoff extract`, and runs the CI profile end to end: the device study, the method models, characterisation, Liberty, the project's own checks and the report. |
| `make check` | Runs `make study`, then the tests (`pytest -n` with one worker a core) and `signoff run signoff/anvil_spread.toml`. |

`make checks` runs the project's own checks alone (`anvil-spread check`), and `make tests` the tests alone. The library is written to `build/lib/tt/anvil_spread_kit_mc__tt_025C_1v80.lib` and the report, with its PNG figures, to `build/report/report.md`. Each step can be rerun alone with `make devices`, `models`, `characterise`, `liberty`, `checks` or `report`, or with the installed command, `build/venv/bin/anvil-spread STEP --profile ci` (or `anvil-spread STEP` after `. build/venv/bin/activate`). The install is editable, so the command runs the working tree's sources after every change. If you move the checkout, delete `build/venv/installed` and run `make setup` again. Every step reads and writes files under `build/`, and a deck whose text has not changed is taken from `build/cache/`. `anvil-spread liberty` leaves out the sigma of every table that stands in `signoff/pending` as a miss (`study:miss:CELL:PIN:RELATED_PIN:TIMING_TYPE:TABLE`), and names it in the library's header.

## Tools it needs

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| Magic, through `signoff extract` | the C-only extraction of each cell |
| OpenSTA (`sta`) | the timed-path check |
| Yosys | the mapping check |
| `signoff` | the project's sign-off command |
| Python 3.11 or newer | the study; `make setup` installs numpy, scipy, jinja2, liberty-parser and matplotlib, and pytest with pytest-xdist for the tests, in `build/venv` |

`signoff` judges the nominal tables and the Liberty syntax against fresh ngspice runs and the kit's tables. The kit median is signoff's reference check, the median error over every delay and slew entry of the corner against the kit's tables, so it is not the error of any one table. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Checks of its own

`anvil-spread check` runs the project's gates and fails when one misses:

| Check | Compares | Bound |
|---|---|---|
| held_out_sigma | each LVF sigma entry at a held-out point (the centre of a constraint table) with early and late sigma taken straight from the same samples; an arc or table that the profile's `sigma_arcs` name and that has no samples fails | 1 ps |
| constraint_values | setup, hold, recovery, removal and min_pulse_width at the centre of each table with a search on the extraction pasted verbatim, by the arc's own criterion | 5% or 2 ps |
| constraint_between | every written constraint and min_pulse_width table read linearly between its grid points, with a search there on the extraction pasted verbatim, by the arc's own criterion: the centre of each cell on both diagonals of a 2-D table in the CI profile and of every cell in the full profile, and the midpoint of each interval of a pulse-width table | 5% or 2 ps |
| constraint_history | the tables named in `[history_check]` of `study.toml` (dlxtn_1 D hold_rising and dlclkp_4 GATE hold_rising rise_constraint), read linearly at the points it names, with a search there on the extraction pasted verbatim after a set-up pulse that stored the level other than the output's starting level | 5% or 2 ps |
| timed_path | OpenSTA's arrivals (any other line OpenSTA prints, a warning or an error fails the check) on three chains with ngspice runs of the same chains: path A (dfrtp_1 CLK to Q, dlxtn_1 D to Q while transparent, into a second dfrtp_1 D), path B (clock port through dlclkp_4 CLK to GCLK into dfrtp_1 CLK, to its Q) and path C (clock port through sdlclkp_2 CLK to GCLK into sdfxtp_2 CLK, its Q into edfxtp_1 D) | 10% |
| mapping | Yosys maps a 4-bit counter with asynchronous reset whose clock an instantiated dlclkp_4 gates, a 4-bit latch bank, a 4-bit register with enable, and a scan flop clocked through a scan clock gate; every flop with reset becomes dfrtp_1, every latch dlxtn_1 and every flop with enable edfxtp_1 (mapped by dfflibmap), while the clock gates and the scan flop are instantiated | every storage cell |
| pending_gates | no accuracy gate stands in `signoff/pending` | none |
| model_playback | the devices of each method that draws them (`gauss_vt`, `corr_gauss`, `gld`) played back in ngspice against the method's own fitted target: the delvto and mulu0 they hold and their simulated VT_lin (mean, standard deviation, 2.5% and 97.5% quantiles, Spearman correlation of delvto and mulu0), delvto ranked against the kit's threshold normal, and a held mulu0 by its value | `[playback]` in `study.toml`, with `readback` for a held value |
| method_accuracy | each generated method's early, late and plain sigma against `kit_mc` at every point both have, paired sample by sample, in a simultaneous 95% bootstrap band (met, missed or undecided) | reported, not a gate: `[method_accuracy]` in `study.toml` (10% of the kit's sigma or 1 ps) |
| held_out_sigma_METHOD (full profile only) | the same held-out check on the library of each generated method, against that method's own samples (for `sensitivity`, its sum of half differences measured at the held-out point) | 1 ps |
| statistical_path (full profile only) | OpenSTA's POCV sigma of path A at capture/D with a kit Monte Carlo of the chain, 200 samples | reported, not a gate |

The design and its review are in `doc/`, and the results of the full-profile runs in `doc/study.md`.
