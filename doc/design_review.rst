Design review
=============

The plan of the study was reviewed before it was built. Each finding below gives the case that failed, its severity, the change made to the plan (or the reason for none), and the test or run that now covers it. A row whose cover is not built yet names the part of the study that will carry it, and that part stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Per-sample deviations interpolated in log slew and log load miss the held-out bound. On the kit's geometric grids a delay term linear in slew is put 10 to 18% high, and leave-one-out refinement would add the held-out points to the fit.
     - high
     - Deviations are interpolated bilinearly in linear slew and linear load. The fit may only gain off-grid points, and fit and held-out points never overlap.
     - ``tests/test_tables.py`` (off the grid in both axes and in the last interval, on tables whose corners all differ; exact for a + bx + cy + dxy; ``check_disjoint``), ``tests/test_library.py`` (``fit_split`` refuses a shared point), and the ``held_out_sigma`` check in CI.
   * - 2
     - The kit draws its mismatch in netlist line order, so a held-out deck with its lines in another order compares two independent samples and fails a correct library at 1 ps.
     - high
     - Held-out points are measured in the same deck as the fit points of each sample, and the netlist writer keeps the extraction's line order.
     - ``tests/test_netlist_equivalence.py`` (the written and the pasted netlist give the same delvto on every nfet_01v8 and pfet_01v8_hvt at seed 7, and swapping two lines changes it), ``tests/test_library.py`` (changing held-out values leaves every sigma entry unchanged).
   * - 3
     - A cell object that keeps only type, W and L drops AD, AS, PD and PS and moves dfrtp_1 CLK to Q by 6 to 7%.
     - high
     - The cell object keeps every instance parameter in the extraction's order.
     - ``tests/test_netlist.py`` (every parameter kept, a device line without one refused), ``tests/test_netlist_equivalence.py`` (the same delay at one point from both netlists), and the ``constraint_values`` check in CI, which bisects on the pasted extraction.
   * - 4
     - The first CI budget counted about a third of the work and needed 100 to 130 minutes on 2 cores.
     - high
     - Budgets are counted in transients, CI signs off one library on the CI cells with LVF only where CI checks it, and each fault is planted once.
     - Every deck counts its ``tran`` analyses, and ``.ci/run`` prints the transients and core-seconds of each part and fails above 24,000 transients (``.ci/budget.py``, ``tests/test_budget.py``). The run that made ``doc/ci_report.md`` gives the figures of the current CI profile.
   * - 5
     - Constraint sigma fitted at one corner leaves 8 of 9 entries extrapolated, wrong by tens of ps.
     - high
     - Constraint sigma was fitted at the four corners of the 3 by 3 grid and checked at the centre. That fit missed 10 of 16 latch and clock gate centres, and the eight edge points with the quadratic surface replaced it (row 44).
     - The ``held_out_sigma`` check on dfrtp_1 D setup (rise_constraint) at the centre in CI, and ``tests/test_constraint_config.py`` (the sample points are the eight edge points in search order and the centre, and each sample search starts from its own grid point's nominal value). The other data-pin tables are checked in the full-profile run of doc/study.md.
   * - 6
     - Libraries of the other methods built in CI from 50 samples shipped sigma that nothing checked.
     - high
     - CI writes only the ``kit_mc`` library. The other libraries come from the full study, each with its own held-out check at 200 samples.
     - The first table of the CI report names what CI ran and what only the full study runs. The other libraries stand in ``signoff/pending`` under ``study:method:*``.
   * - 7
     - With independent draws, the method comparison is decided by sampling noise (a standard error of 0.225 sigma between 50 and 200 samples).
     - medium
     - Methods reuse the kit sample's threshold normal for each transistor, and a method misses only when the bootstrap interval of the paired difference lies wholly outside the bound.
     - ``tests/test_devices.py::test_method_with_the_kit_sigma_reproduces_kit_devices`` (Gaussian VT given the kit's own sigma of each geometry, paired through the printed draws of kit samples 1 to 3, gives nfet_01v8 devices at 0.42 and 0.64 um whose VT_lin and VT_sat match the kit's to 1 uV and whose Ion matches to 1e-6), ``tests/test_methods.py`` (the same in pure form, every delvto shift equal to the kit's), and the generated-methods table of the CI report, where both methods are paired with ``kit_mc`` sample by sample on dfrtp_1 CLK to Q. The verdicts of the method comparison come with the method accuracy part, under ``study:method:sensitivity``.
   * - 8
     - The early-as-late fault is caught only where late and early differ by more than 1 ps, and at 200 samples that difference can rest on noise.
     - medium
     - The fault entry names the arc and point where it is caught and the late minus early measured there, and the report gives the bootstrap interval of late minus early at every held-out point.
     - The ``early_as_late`` fault in ``signoff/anvil_spread.toml``, run by ``signoff run`` in CI, and the skew table of the report.
   * - 9
     - Doubling the length of a special_nfet_01v8 in the dlclkp_4 latch stops ngspice (no model bin at L = 0.3 um), and CLK to GCLK does not pass through the latch.
     - medium
     - The fault doubles an nfet_01v8 or pfet_01v8_hvt of the latch and is caught by the constraint value check on GATE setup or hold.
     - The fault ``dlclkp_4_latch_length`` (``tests/faults/dlclkp_4_latch_length.patch``) doubles the length of X14, a pfet_01v8_hvt of the latch whose drain is M0, in the netlist step. ``signoff run`` plants it in a copy, rebuilds the tables and runs ``make constraints``, which must fail on GATE setup_rising rise_constraint at the centre. In the CI run at commit aa402a3 it was caught there, the faulty table giving 261.5 ps against 181.6 ps from the pasted extraction.
   * - 10
     - The corner was only a model section. A deck without ``.temp`` runs at 27 C, and an ss run would have used the tt supply, header and file name.
     - low now, high at the next release
     - One corner record in ``study.toml`` sets the model section, ``.temp``, the supplies, the shipped header, the index grids and the file name, and enters the deck text. The shipped header's nominal voltage and temperature are compared with the record before any deck is written.
     - ``tests/test_kit.py`` (the tt record gives ``.temp 25.0`` and 1.8 V supplies in the deck), ``tests/test_liberty.py`` (a 1.6 V record against the 1.8 V header is refused), and signoff's liberty check of voltage and temperature.
   * - 11
     - The full study needs about 11.5 hours on 8 cores with constraint sigma everywhere, and a long nominal deck would grow to 0.65 GB of kept plots.
     - medium
     - Constraint sigma on data pins only, generated methods on delay arcs only, and ``destroy all`` after every measurement. The full study is split by cell if a measured part runs over.
     - Not built yet. The full study run carries it, with its measured core-seconds in ``doc/study.md``; it stands in ``signoff/pending`` as ``study:full_run``. Every deck template already ends each measurement with ``destroy all``.

The plan's second review and the review of the changed plan found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - One pushout criterion served every constraint arc. A latch setup, a clock gate's GATE fall, RESET_B removal and an enable flop's DE fall have no clock-to-output delay to push out, so the search agreed with wrong values.
     - high
     - Each constraint table in ``cells/*.toml`` names its criterion, pushout or still, and the level the output ends at.
     - ``tests/test_search.py`` (each criterion just inside and just past its bound, a glitch past 10% that returns, an output that never reaches its new value), ``tests/test_constraint_config.py`` (hold ends opposite to setup, a garbled criterion is refused), ``tests/test_search.py::test_false_gated_pulse_ending_low_fails_still`` and ``test_gated_pulse_cut_short_fails`` (a GCLK pulse that ends low fails the still criterion, one that falls before CLK fails the pulse criterion), ``tests/test_arcs.py`` (latch setup is timed from D), and the ``constraint_values`` check in CI on every table of dfrtp_1, dlxtn_1 and dlclkp_4, each by its own criterion (latch hold and the clock gate's GATE fall setup and GATE rise hold by the still criterion).
   * - 13
     - Paired methods took a special_nfet_01v8 normal from its delvto shift, which is always 0, so the generated methods would leave these devices at nominal.
     - high
     - The kit deck prints the drawn vth0 of each special_nfet_01v8, and pairing fails on a device type whose normals have no spread.
     - ``tests/test_methods.py`` (pairing refuses a device type whose normals are all equal or missing, naming it, and refuses special_nfet_01v8 normals that are all 0), ``tests/test_devices.py::test_normals_have_mean_zero_and_spread_one`` (200 special_nfet_01v8 draws of vth0 at one seed give normals of mean +0.025 and spread 1.033 over the kit's sigma, which ngspice evaluates from the kit's own expression, and 200 nfet_01v8 delvto draws +0.116 and 1.074), ``tests/test_devices.py::test_kit_sigma_of_nfet_matches_hand_calculation``, and the pairing-normals table of the CI report. Every kit cell deck prints the vth0 of each special_nfet_01v8's model card.
   * - 14
     - A method with a 30% sigma error was not listed as a miss, because an interval too wide to decide counted as met.
     - high
     - Three verdicts (met, missed, undecided), with missed and undecided points listed.
     - ``tests/test_accuracy.py`` (an interval just inside, just outside and straddling the bound, with the method above and below the kit, and an interval that touches the bound exactly), ``tests/test_method_accuracy.py`` (a method with twice the kit's spread is missed, one at 1.1 times is undecided and listed with the kit samples that would decide it), and the ``method_accuracy`` check of the CI run, which prints every missed and undecided point.
   * - 15
     - Minimum pulse width set at the narrowest pulse that still toggles the output is legal in OpenSTA while Q comes much later.
     - medium
     - Pulse width uses the pushout criterion, and the constraint value check covers it.
     - The ``constraint_values`` check in CI on the CLK high, CLK low and RESET_B low pulse widths, and signoff's arcs check, which finds the cell working 5% above each width.
   * - 16
     - The CI budget of 16,000 transients lay below the plan's own parts, so correct work would fail every landing.
     - high
     - Every part counted with its true deck count, a fixed constraint bracket, and a limit of 24,000 transients.
     - ``.ci/budget.py`` and ``tests/test_budget.py`` (just under, at and just over 24,000, a missing or garbled count), and the CI run's table in ``doc/ci_report.md``.
   * - 17
     - Clock gate hold arcs had the criterion of their setup arc, so GATE low at the CLK rise had no edge to measure.
     - high
     - The criterion is named per data edge and check.
     - ``tests/test_references.py`` runs the long-margin reference of every constraint and pulse table of dfrtp_1, dlxtn_1 and dlclkp_4 through its own criterion at the slowest point (the dlclkp_4 GATE rise hold reference leaves GCLK within 0.02% of the supply, the GATE fall hold reference gives a full pulse 310.4 ps after CLK), and the deck fails any search whose reference does not pass. The ``constraint_values`` check in CI covers all four dlclkp_4 tables.
   * - 18
     - Minimum pulse width timed from the closing edge gave a negative reference delay for a CLK high pulse and a pulse near 1.8 ns.
     - high
     - The delay is timed from the edge that moves the output.
     - ``tests/test_references.py`` (every pushout reference delay is positive at the slowest point of each table; the deck itself fails a reference that is not), ``tests/test_constraint_config.py`` (each table's timed edge), and the ``constraint_values`` check on each min_pulse_width table.
   * - 19
     - The sensitivity method, having no samples, could never be shown to meet a 10% bound, and per-point intervals over thousands of points list accurate methods by chance.
     - high
     - Sensitivity is paired through the kit's normals, and verdicts use a simultaneous bootstrap band.
     - ``tests/test_accuracy.py`` (a method scaled by exactly 1.1 about the kit's median is undecided at every point, never met or missed; an exact linear model on linear data has zero-width intervals and is met everywhere; the band's multiplier exceeds the pointwise one and grows with the number of points), ``tests/test_sensitivity.py::test_linear_model_recovered`` (the linearised delays equal the linear model at the drawn shifts to 1e-12), and the CI run, where the sensitivity method is paired with the same 100 kit samples as the others.
   * - 20
     - A fixed 2 ns reference margin lies inside the setup of slow edges.
     - medium now, high at the next release
     - The margin is both edges' full ramps plus 2 ns.
     - ``tests/test_references.py``: doubling the margin moved the reference delay of every table of the three CI cells at its slowest point by at most 0.047% (dlclkp_4 GATE setup rise_constraint).
   * - 21
     - In the changed plan, a Newton step taken with no nominal slope divides by zero, and the deck repeats the same trial until its limit.
     - high
     - Every Newton step needs a negative slope, and a nominal search has none, so it strides and halves.
     - ``tests/test_search.py`` (the nominal searches near each end of the bracket, beyond it and beyond the widened bracket).
   * - 22
     - A Newton step from one end that lands on the fail side without a merit aims at the same point again, and the search creeps by the resolution until it fails.
     - medium
     - A Newton trial that finds no merit blocks further Newton steps, so the search halves, and Newton steps use the raw merits, not the Illinois-halved ones.
     - ``tests/test_search.py::test_sample_search_with_nominal_slope_half_too_shallow`` (found in 6 trials).
   * - 23
     - The merit is undefined where the delay does not exceed its reference or the output never moves, and a coding of "pass when the merit is at most 0" would fail every reference.
     - medium
     - A trial passes by its criterion, and a merit is computed only where the excess or excursion is above 0.
     - ``tests/test_search.py`` (an output that never reaches its new value fails with no merit; merits just inside and past each bound).
   * - 24
     - At 6.25 transients a point, setup sigma exceeds the 5-a-point budget of its part.
     - medium
     - The part's count is measured and printed, and the total stays under 24,000. Sharing one reference among the points of one clock slew would save about one transient a point, and is not built.
     - The CI run at commit aa402a3 in ``doc/ci_report.md``: its 1,005 sample searches took 6.12 transients a point (14 at most), and the whole CI profile, now with dlxtn_1 and dlclkp_4, 15,226 transients against 24,000.
   * - 25
     - A sample bracket of plus and minus 100 ps, widened once to 300 ps, fails a run at about 3 sigma, because the kit moves dfrtp_1 setup by 108 ps sigma at 1.5 ns slews (shifts of -297.8 to +291.9 ps from sample 0 in the 200 samples of the CI run at commit e830bc5).
     - high
     - The sample bracket is plus and minus 0.5 ns. It costs nothing unless a search reaches it, and a search still at its widened edge fails the run.
     - ``tests/test_search.py`` (sample searches shifted up to 1.4 ns from nominal, and one beyond the widened bracket), and the 200 CI samples, each of which found its value.
   * - 26
     - A still criterion whose merit jumps in a step gives a nominal slope so steep that the first stride is a fraction of a picosecond.
     - medium
     - The first stride of a sample search is at least a 64th of its bracket.
     - ``tests/test_search.py::test_sample_search_on_step_like_curve`` (a step 60 ps from nominal, found in 4 trials).

Review of the latch and clock gate plan
---------------------------------------

The plan for dlxtn_1, dlclkp_4, the two timed paths, the mapping design, runs split by cell and the latch-length fault was read against its requirements by one reviewer. Two findings were shown by runs and the rest argued, and each was checked against the plan as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - OpenSTA links an instance to the first library that holds its cell but takes the cell's delays, slews and sigma from the last library read. With the split full-profile library read before the CI library, the latch's D to Q sigma on path A read 0 instead of 30 ps in a probe.
     - high
     - The statistical path A writes one library, dfrtp_1 from the CI samples and dlxtn_1 from the split run, and refuses to run when either stage lacks its sigma. The nominal 10% gate runs with POCV off.
     - The statistical path A run in ``doc/study.md``: the rise sigma at capture/D is 18.50 ps with the latch's sigma against 14.79 ps on the CI library, whose latch has none.
   * - 28
     - With an ideal clock OpenSTA leaves the clock gate out of path B, 29% short of a simulation that includes it, and with no input transition the ports switch in zero time.
     - medium
     - Path B propagates the clock through the clock gate, and both paths set the input transition of their ports to the chain's source slew.
     - The ``timed_path`` check in CI on both edges of paths A and B, and ``tests/test_paths.py`` (STA reads the planes written for each path at one point).
   * - 29
     - The plan named no arc kind for the GATE_N min_pulse_width of dlxtn_1.
     - medium
     - The pulse kind serves it: a GATE_N low pulse timed from its falling (opening) edge, by the pushout criterion, written as fall_constraint of min_pulse_width.
     - The ``constraint_values`` check in CI on dlxtn_1 GATE_N min_pulse_width, ``tests/test_references.py`` (its reference passes at the slowest point), and signoff's arcs check, which tries the cell at the written width and 30% short of it.
   * - 30
     - Constraint sigma on all eight data-pin tables of the latch and the clock gate would cost about 100,000 transients, five times the delay LVF that was asked for.
     - medium
     - The LVF run for the latch and the clock gate carries sigma on GATE_N to Q, D to Q and CLK to GCLK. Their data-pin constraint sigma is a second split run of its own.
     - The two split runs in ``doc/study.md``: 19,899 transients for the delay arcs and 68,346 for the constraint tables, whose searches took 8.5 transients a point. In that run ten of the 16 constraint entries, fitted through the four corners, missed at the held-out centre. The eight-point surface of row 44 replaced that fit, and in the run at 3327fad every centre lies within 1 ps, so none stands in ``signoff/pending``.
   * - 31
     - A sample judged against the nominal pushout reference moves setup by about 8 ps for a gate 3 ps slower, against 0.8 ps against its own reference, so sigma would be inflated while the held-out gate still passed.
     - medium
     - None needed: every search, in a sample deck too, runs its own reference trial first with the sample's devices.
     - ``tests/test_references.py::test_deck_counts_its_transients`` (each search counts its reference transient), and the sample decks of the CI run, whose searches print their own reference.
   * - 32
     - A fault planted in the netlist step could leak into a clean run through a shared cache, or miss its effect if the cache ignored it.
     - low
     - None needed: the cache key is the SHA-256 of the whole deck text, which holds the written netlist, and signoff plants the fault in a copy of the project.
     - The ``dlclkp_4_latch_length`` fault run of ``signoff run`` in CI, and the clean ``constraint_values`` check of the same run.
   * - 33
     - A combinational arc that ramps down straight after ramping up measures cell_fall from a partial swing at heavy loads.
     - low
     - None needed: the combinational kind waits 0.6 ns plus 30 ns/pF of load after each ramp.
     - signoff's arcs check on dlxtn_1 D to Q and dlclkp_4 CLK to GCLK at the heaviest loads (dlclkp_4 CLK to GCLK rise at 508.1 fF within 0.2 ps of ngspice).

Review of the generalized lambda, sensitivity and re-extraction change
----------------------------------------------------------------------

The first CI run of the generalized lambda method failed model playback. The linear re-extraction gives nfet_01v8 and pfet_01v8_hvt, which the kit varies in delvto alone, a mulu0 that holds only the bend of the figures (skewness near -2.9 and kurtosis near 11.7 on nfet_01v8 0.42x0.15). Its moment-fitted FMKL is a spike with lambda3 of 17 to 94, and 200 draws of it miss the playback bounds by sampling alone. The plan was changed so that each device type re-extracts only the parameters the kit varies, a parameter with no spread is held, and playback checks a held parameter by its value. One reviewer read the changed plan against its requirements. Each finding was checked against the code and, where it could be, against the CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - With sigma_mulu0 = 0 the sensitivity derivative is 0/0, and a NaN would reach every sigma of the cell.
     - high
     - None needed: the sigma is summed over half differences (D+ - D-)/2, which are 0 for a parameter that does not move, and no derivative is divided out.
     - ``tests/test_sensitivity.py::test_held_mulu0_gives_a_finite_sigma_from_delvto_alone`` and the sensitivity decks of the CI run.
   * - 35
     - Comparing the statistics only where both parameters vary would drop the delvto checks of nfet_01v8 and pfet_01v8_hvt.
     - high
     - The statistics are compared for every parameter that varies, and the Spearman correlation of the pair only where both vary.
     - ``tests/test_models.py::test_playback_of_a_held_mulu0_checks_the_held_value`` (the delvto items stand beside the held mulu0 item).
   * - 36
     - Quantile targets taken from the FMKL quantile function move with any fault in it. Swapping lambda3 and lambda4 there changes neither the spread nor the target quantiles.
     - medium
     - The gld quantile targets are the Harrell-Davis quantiles of the re-extracted kit samples the fit was made from, and the played-back devices are paired with them. The mean and sigma targets come from the moments in beta functions.
     - ``tests/test_models.py::test_gld_playback_passes_its_own_draw_and_catches_a_flipped_lambda3`` and the ``gld_lambda3_sign`` fault in CI.
   * - 37
     - A catch by the spread alone rests on the fitted lambda3 of one seed: at lambda3 of 0.08 a flip moves sigma by less than the 20% bound in most seeds.
     - medium
     - The fault is caught by the 2.5% quantile against the kit samples as well, and its entry names the device with the largest effect.
     - The ``gld_lambda3_sign`` fault in CI, caught on 19 playback items, worst on pfet_01v8_hvt 0.84x0.15 delvto at 5.1 target sigmas. ``tests/test_gld.py::test_flipped_lambda3_on_400_values_changes_spread`` stays as a strict expected failure for the weak spread catch at 400 values.
   * - 38
     - A flipped lambda3 could draw a mobility multiplier at or below 0 and stop ngspice, which is no catch.
     - medium
     - None needed now: the fitted lambda3 of every varied parameter lies between 0.01 and 0.25, and the fault run finishes.
     - The ``gld_lambda3_sign`` fault run in CI, which reports its failing items.
   * - 39
     - The root search was not specified at its edges, and a root between 17 and 50 would bring back a spike fit.
     - medium
     - A sample with no root inside the search fails, naming the parameter and the geometry. A spike fit that remains is left for playback to judge.
     - ``tests/test_gld.py::test_heavy_tailed_sample_fails``, ``test_sample_of_symmetric_heavy_tails_fails`` and ``test_kurtosis_no_fmkl_reaches_fails``, and the ``model_playback`` check.
   * - 40
     - A mulu0 written as 0 instead of as a shift would give devices no mobility while the read-back passed.
     - medium
     - None needed: every method alters mulu0 to the instance's own nominal plus the shift and reads back the shift.
     - ``tests/test_models.py::test_shift_check_refuses_a_transistor_off_its_draw`` and the read-back check of every method deck.
   * - 41
     - Nothing checked that method sample k is paired with kit sample k. A draw from the negated normal would keep every distribution statistic.
     - medium
     - Playback ranks each device's delvto against its kit sample's threshold normal, with a target Spearman correlation of 1.
     - ``tests/test_models.py::test_playback_refuses_a_draw_off_its_kit_pairing`` for all three drawing methods, and the ``pairing`` items of the CI run.
   * - 42
     - A device type with no varied parameter, or one the kit does not vary, would pass every check silently.
     - low
     - The re-extracted parameters are mapped from the kit's own mismatch parameter, and an unknown device type is refused.
     - ``tests/test_reextract.py::test_varied_parameters_follow_the_kit_mismatch`` and ``test_solve_refuses_garbled_parameters``.
   * - 43
     - lambda = 0 lies inside the search, where the quantile function and the beta sums divide by lambda.
     - low
     - None needed: the quantile function takes the log limit through expm1, and the moments switch to a Taylor series below 0.1.
     - ``tests/test_gld.py`` (moments at and near 0 against numerical quadrature).


Review of the constraint fit, the warm-started search and the six-cell budget
-----------------------------------------------------------------------------

After the latch and clock gate landing, the constraint sigma fit, the search start, timed path C and the CI budget for six cells were changed in the plan, and one reviewer read the changed plan. Rows 44 to 46 are that review's findings. Building the search then changed the plan again in four places: one reference a slew of the edge the pushout is timed from (the data slew for a latch setup timed from D), a sample start held within the sample bracket of its nominal value, halving where the merit moves in a step, and the clear arc's sample decks. A fresh reviewer read those changes with the requirements, ran the search macro on analytic pass curves in ngspice and read the cached decks of the full run. Rows 47 and 48 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - A sample search that starts from the deviation copied from its nearest searched point. Mismatch scales with slew, so on dfrtp_1 D setup (rise_constraint) a copy erred by 33 to 75 ps rms, as far off as a cold start, and CI would pass 24,000 transients.
     - high
     - The searches of a table step once around the edge, each point a grid neighbour of the one before, then the centre. A sample starts from the line or least-squares plane in linear slews through its own searched deviations, in a bracket of that start plus and minus the sample bracket. One reference run serves every point at the same slew of the timing edge. Constraint sigma is fitted at the eight edge points by the eight-term quadratic surface and held out at the centre.
     - ``tests/test_search.py`` (chains in ngspice: starts exact from the fifth point on linear deviations, nominal starts from the value before, warm starts on the far side, beyond the bracket and needing the widened bracket each within 0.5 ps of a cold search, a search still at the widened edge prints outside-bracket, transients counted equal trials plus references; prediction weights of one, two and collinear points and of planes with unequal slopes in both orders), ``tests/test_tables.py`` (the surface exact for x²y, xy², xy and quadratics at the centre, off the grid and in the last interval, and missing x²y² by the product of the edge distances), ``tests/test_library.py`` (edge entries measured, the centre's samples reaching no entry), ``tests/test_constraint_config.py`` (search order checked), the CI report's transients a point by table, and the ``held_out_sigma`` check on dfrtp_1 D setup (rise_constraint) at the centre in CI.
   * - 45
     - The statistical version of path A charges the latch's whole spread to OpenSTA where the library's dlxtn_1 carries no sigma.
     - medium
     - The statistical path is a figure of the full study only, and the CI report says so.
     - Already built that way: the full-profile statistical path run in doc/study.md (Latch and clock gate LVF), and the CI report's first table, which lists the statistical path as full study only.
   * - 46
     - The timed-path gate named two paths, so sdlclkp_2, sdfxtp_2 and edfxtp_1 would stay out of every timed path.
     - medium
     - The gate names paths A, B and C.
     - The ``timed_path`` check on path C in CI (sdlclkp_2 CLK to GCLK with GATE high and SCE low, into sdfxtp_2 CLK to Q, into edfxtp_1 D with DE high), and ``tests/test_paths.py`` (path C's deck, its OpenSTA script without a warning on the built library, a library without each of its cells refused, and its ngspice arrivals against the sum of each stage simulated alone).
   * - 47
     - The clear arc's samples took each point's side state from sample 0. At dfrtp_1 RESET_B to Q cell_fall (slew index 5, load index 0) the four states lie within 0.37 ps in sample 0, while in one sample another state was 3.5 ps slower, so the table held a value below that sample's slowest state. Over 33 points of 8 samples the state fixed by sample 0 was not the slowest in 126 of 264 cases.
     - medium
     - The sample decks run every side state and each sample takes the slowest, the rule of the nominal table.
     - ``tests/test_arcs.py`` (the slowest state is taken whichever comes first) and the ``held_out_sigma`` check on dfrtp_1 RESET_B to Q in the full-profile run of doc/study.md.
   * - 48
     - The first points of a table have no prediction, and the second and fourth only a weak one, so a sample point costs more than 4 transients on some tables. In the first decks of the full run, dfrtp_1 D hold (rise_constraint) took 4.65 a point with the references, and the prediction missed by about 24 ps rms at the second and fourth points against 3.6 ps or less from the fifth on.
     - low
     - None in the plan: any walk around the edge starts with three collinear points. The searches of a table whose merit moves in a step halve after short strides instead of taking Newton steps.
     - The CI report and doc/study.md give the measured transients a point for each table.
   * - 49
     - The CLK pulse widths of sdfxtp_2 and edfxtp_1 were searched with Q rising only. Signoff's arcs check started the cell from Q high and found it still failing at 225.9 ps on sdfxtp_2 CLK low (table 215.2 ps), 210.7 ps on edfxtp_1 CLK low (table 200.6 ps) and 168.8 ps on edfxtp_1 CLK high (table 159.0 ps), all at 10 ps slew.
     - high
     - The pulse widths of the two flops are searched with Q ending at 0 and at 1 (side states of the output), and the wider is written.
     - ``tests/test_select_pins.py`` (both levels scheduled, q beside the levels and a level given twice refused) and signoff's arcs check in CI.
   * - 50
     - The clock to output decks stored Q's starting level with a set-up pulse of 0.3 ns. In the full-profile run of edfxtp_1 CLK to Q, 40 of the first 130 kit samples kept the 1 of the operating point at the lightest load, so no rising edge was measured and the run failed.
     - high
     - The set-up pulse of every edge arc lasts 0.8 ns and D moves at 1.0 ns.
     - ``tests/test_edge_setup.py`` (kit samples 0, 1 and 2 of edfxtp_1 measured at the fastest slew and lightest load, and sample 1 failing with the 0.3 ns pulse), and the full-profile run of the three cells in doc/study.md.
   * - 51
     - The sample searches of a select pin found no nominal start, because the starts were named without the side state that sets Q's level: planning the full profile's samples of sdfxtp_2 and edfxtp_1 stopped with ``KeyError: 'r0c0.rise_constraint'``.
     - high
     - Nominal starts are read and named by the search name, side state included.
     - ``tests/test_select_pins.py`` (a full-profile sample plan of sdfxtp_2 SCE setup starts each level from its own nominal value).
   * - 52
     - A select table holds the larger of its two levels, so at the other level the cell still works 30% short of the table: edfxtp_1 DE setup (rise_constraint) is 309.9 ps with Q falling, and with Q rising the cell passed at 217.0 ps. The same holds for sdfxtp_2 SCE hold (fall_constraint) and edfxtp_1 DE hold (rise_constraint).
     - medium
     - None: a setup or hold table must hold for either stored level, so the larger value is written, and the smaller level carries the difference as margin.
     - The nominal searches print both levels (the guide gives the spread), and signoff's arcs check judges the setup and hold of every select table in CI.
   * - 53
     - sdfxtp_2 CLK to Q is measured with SCD held low only, and no ``when`` limits it. With SCD high, cell_rise was 0.7 ps slower at 10 ps and 0.5 fF, and 1.5 ps slower at 10 ps and 0.31 pF (0.1%).
     - low
     - None: the difference is 0.1% of the delay, against 5% or 2 ps in signoff's arcs check, and measuring both levels would double the arc's decks.
     - Signoff's arcs check in CI, which takes the slowest side state.
   * - 54
     - The transient count of CI leaves out the ngspice runs of the tests. The select pin tests alone ran 24 decks and 123 transients.
     - low
     - None: the budget counts the study's own transients by part, and the tests' ngspice runs are counted in core-seconds on the pytest line of the same table.
     - ``.ci/budget.py`` and the CI report's table of transients and core-seconds.
   * - 55
     - dfrtp_1's CLK low pulse was searched with Q rising only. Started from Q high at 10 ps slew, the project's pulse deck run at fixed widths left Q high at the table's 196.87 ps and at 220 ps, and the width passed only from 238.5 ps. A review deck with its own timing, not committed, agreed (Q high up to 220 ps, falling at 240 ps).
     - high
     - The CLK pulse widths of dfrtp_1 are searched with Q ending at 0 and at 1, and the wider is written (237.8 ps at 10 ps slew).
     - ``tests/test_constraint_config.py`` (every clock pulse of a flop and every enable pulse of the latch searches both levels), the CI profile's nominal tables, and signoff's arcs check in CI.
   * - 56
     - dlxtn_1's GATE_N pulse was searched with Q rising only. At 0.5 ns slew Q falling needs 490.7 ps against the table's 441.5 ps, and at the table width plus 5% Q fell 23% late.
     - high
     - The GATE_N pulse width is searched with Q ending at 0 and at 1, and the wider is written.
     - As row 55.
   * - 57
     - The set-up history still moves a constraint value a little. edfxtp_1 DE setup (rise_constraint, Q falling) at the fastest slews is 348.76 ps after a set-up pulse ending at 0.4 ns, 349.56 ps at 0.9 ns and 350.74 ps at 7.9 ns, the same at 5,000 time steps.
     - low
     - None: the drift is a third of the constraint value gate's 2 ps, and the gate's direct search runs with the same history.
     - The ``constraint_values`` check in CI.
   * - 58
     - The clock gates' CLK low pulse is searched for a latch that takes a 1 (GATE rising while CLK is high, then a full GCLK pulse). A latch that must take a 0 (GATE falling, then no GCLK pulse) would be judged by the still criterion, which one table cannot combine with pushout, and it is not searched.
     - medium
     - None yet: the pulse width of dlclkp_4 and sdlclkp_2 covers the latch taking a 1 only.
     - Not covered yet. Signoff's arcs check judges the written width in CI.
   * - 59
     - The full profile fitted the load axis at grid indices 0, 2, 4 and 6 only. On edfxtp_1 CLK to Q, whose fall_transition sigma bends between load indices 4 and 6, two held-out entries missed: cell_fall early at (3, 5) by +1.15 ps and fall_transition late at (5, 5) by +1.04 ps, with fall_transition errors of +0.63 to +1.04 ps at every held-out point of load index 5 and -0.70 to -0.72 ps (early) at index 3. With the off-grid loads every entry lies within 1 ps, the worst edfxtp_1 fall_transition late at (5, 5) at +0.70 ps.
     - high
     - The full profile gains the linear midpoints of load indices 2 to 4 and 4 to 6 as off-grid fit points, as it already had for slew.
     - The ``held_out_sigma`` check of the full-profile run of the three cells in doc/study.md.
   * - 60
     - OpenSTA 3.1.0 reads ocv_sigma_rise_constraint and ocv_sigma_fall_constraint without a warning but looks them up under a misspelt name (ocv_sigma_{}_constraiint), so a setup or hold check gives the same slack with and without them. A test kept as an expected failure would also fail as expected when POCV is off, ``sta`` is missing or the script stops, and a register-to-register check adds the sigmas in quadrature, so even a corrected OpenSTA would not move its slack by the written sigma.
     - medium
     - The libraries still write the constraint sigma under Liberty's names, and ``signoff/pending`` says that OpenSTA binds none of it. The test runs one OpenSTA process in ``sta_pocv_mode normal`` on dfrtp_1 of the Liberty sample: first a control that the CLK to Q arrival moves by the quantile times the written late sigma, then a setup check from an input port against an ideal clock. Only the last assertion is a strict expected failure, matched on its own message, and every line OpenSTA prints is parsed.
     - ``tests/test_sta_constraint_sigma.py`` on the Liberty sample (control passes at 3 times 83.6 ps rise and 78.2 ps fall, the setup required time moves by 0 ps instead of 281.9 ps, a strict expected failure) and on a copy whose constraint groups carry the misspelt name (the required time moves by 281.9 ps, and the test passes).
   * - 61
     - On the kit's three slews, constraint and pulse-width tables missed 5% or 2 ps between their grid slews at 60 of 188 checked points, by up to 11 times.
     - high
     - Both axes gain slews.
     - ``constraint_between`` in CI.
   * - 62
     - The changed plan counted 4.6 transients a point on the 8 by 8 constraint grids and about 41,500 for CI. The 8 by 8 grids took 7.19 a point (24,151 transients over 3,360 searches), and the CI profile counted 50,222.
     - high
     - The CI budget in ``study.toml`` (54,000) is set from the count of the grids that passed (53,750, of which 27,193 are the constraint and pulse-width grids at 7.19 a point), and the CI report gives the run's wall time against the 60-minute limit.
     - ``.ci/run`` (the count against the budget) and the phase table of the CI report.
   * - 63
     - One slew list for every table cannot follow a kink where a select table's two output levels cross, because in two dimensions the crossing is a curve. A scan at equal slews on both axes put sdfxtp_2 SCE hold_rising rise_constraint 1.37 times the bound near 0.41 ns and edfxtp_1 DE setup_rising rise_constraint 1.28 times near 1.3 ns, between the check's points.
     - high
     - None yet. The grids follow the check's misses, and the check reads cell centres.
     - Not covered. Row 64 gives the check's limit.
   * - 64
     - ``constraint_between`` reads the centre of a grid cell. Next to a kink the error peaks at the kink, not at the centre: a kink at 0.41 ns in the interval from 0.25 to 0.5 ns shows 78% of its error at 0.375 ns, so a table 1.2 times over the bound at the kink passes at the centre.
     - medium
     - None yet.
     - Not covered: no check reads a table off the centres of its cells.
   * - 65
     - The scan that chose the first slews held the other axis at 0.255 ns, 5 ps from the grid slew 0.25 ns, so it hardly tested the bilinear cross term. In CI the check reads the cells on both diagonals, 14 of the 56 cells of a 9 by 8 table.
     - medium
     - The slews follow the check's own misses on the written tables (three recorded attempts), and the full profile reads every cell.
     - ``constraint_between`` in CI (both diagonals). Read at every cell on the CI library (Study results, "Constraint tables between their grid points, every cell"), 8 of 2,432 values missed, in four near-zero tables by up to 2.98 ps against the 2 ps floor, and they stand in ``signoff/pending`` under ``study:miss:constraint_grid:every_cell``.
   * - 66
     - A table left out of the written library would make ``constraint_values`` and ``constraint_between`` fail to read it, so CI would stop instead of listing it, and the timing group would lose that check in OpenSTA.
     - medium
     - None needed at this commit, because no constraint table is left out.
     - Not covered.
   * - 67
     - Constraint sigma stays on the kit's 3 by 3 grid and is checked at its centre only, so its worst error between grid slews (at 0.255 or 1.0 ns) is not measured.
     - medium
     - None yet.
     - Not covered: the ``held_out_sigma`` check reads the centre (0.5, 0.5) only.
   * - 68
     - The plan changed the grids and added the check in one step, so the check would never have shown the fault on the kit's grids.
     - low
     - The check ran first on the kit's three slews and missed 60 of its 188 points.
     - The commit that adds the check and the grids records each attempt.
   * - 69
     - The diagonal points of a table are searched in one chain, which jumps from one end of the first diagonal to one end of the second, so that search starts far from its value.
     - low
     - None. The cost is part of the measured count.
     - ``.ci/run``'s count.
   * - 70
     - The set-up pulse stored one level only, so latch and clock-gate tables held for that history alone. After a closed phase that stored 1, dlxtn_1 D hold_rising rise_constraint read 13.8 ps optimistic, 3.7 times the bound.
     - high
     - Each such table is searched from both stored levels, and the largest value is written.
     - ``constraint_history`` in CI, which missed 4 of its 6 points on the library of a70776d.
   * - 71
     - RESET_B recovery was left with its DC start as a pushout table, but after a CLK pulse that stored 0 it needs up to 29 ps more (2.14 times the bound at (0.01, 0.01) ns).
     - high
     - Recovery is searched from dc, stored_0 and stored_1, as removal is.
     - The recovery table's own searches (it rose at all 72 points, by up to 29.1 ps) and ``tests/test_constraint_config.py``, which fixes the histories of every arc. No check searches a table from a history its arc does not name.
   * - 72
     - The summary that names a narrowed run's unchecked tables was also appended to ``constraint_between``, where its list is undefined, so that check stopped with a NameError.
     - high
     - The clause stands in ``constraint_history`` only.
     - ``tests/test_checks.py`` (the between check runs with its summary).
   * - 73
     - The extra searches put the CI count above its budget of 54,000.
     - medium
     - The budget is set from the measured count, 56,276, to 56,500.
     - ``.ci/run``'s count.
   * - 74
     - The reference test expected one search a table and side state, and removal now has three.
     - low
     - It counts every state, histories included.
     - ``tests/test_references.py``.
   * - 75
     - The probe that chose the histories searched them in one order with the early end, so a later history never read below an earlier one. It could not rank them and hid the recovery fault.
     - medium
     - The claim rests on dc only (it never passed above the stored ones), and the order of the searches follows the full searches of the CI build: for a still table the stored level other than the starting level first, for a pushout table the starting level.
     - The report's transients a point of each table. In the CI build 1,311 of the 1,440 later searches passed at once.
   * - 76
     - The searches of dlclkp_4 grow by about a third, and signoff's latch-length fault rebuilds them, so CI could pass 60 minutes.
     - medium
     - None beyond the early end of a later history.
     - The CI run's time in the CI report.
