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
     - ``.ci/run`` prints the core-seconds of each part of the CI profile and fails above 4,800. Its run in a clean clone at commit 58c4e7c took 3,460 core-seconds in all, of which the 201 ``kit_mc`` decks took 2,951 (0.52 core-seconds a transient, against the 0.15 to 0.2 the budget assumed). The table is in ``doc/ci_report.md``.
   * - 5
     - Constraint sigma fitted at one corner leaves 8 of 9 entries extrapolated, wrong by tens of ps.
     - high
     - Constraint sigma is fitted at the four corners of the 3 by 3 grid and checked at the centre.
     - Not built yet. The constraint sigma part of the latch and clock gate release carries it with the ``held_out_sigma`` check on dfrtp_1 D setup (rise); it stands in ``signoff/pending`` as ``study:lvf:constraint_sigma``.
   * - 6
     - Libraries of the other methods built in CI from 50 samples shipped sigma that nothing checked.
     - high
     - CI writes only the ``kit_mc`` library. The other libraries come from the full study, each with its own held-out check at 200 samples.
     - The first table of the CI report names what CI ran and what only the full study runs. The other libraries stand in ``signoff/pending`` under ``study:method:*``.
   * - 7
     - With independent draws, the method comparison is decided by sampling noise (a standard error of 0.225 sigma between 50 and 200 samples).
     - medium
     - Methods reuse the kit sample's threshold normal for each transistor, and a method misses only when the bootstrap interval of the paired difference lies wholly outside the bound.
     - Not built yet. The methods part carries it with a pairing test (a method given the kit's own sigma reproduces ``kit_mc`` on nfet_01v8 devices). The kit decks already print every instance's delvto, which the pairing reads.
   * - 8
     - The early-as-late fault is caught only where late and early differ by more than 1 ps, and at 200 samples that difference can rest on noise.
     - medium
     - The fault entry names the arc and point where it is caught and the late minus early measured there, and the report gives the bootstrap interval of late minus early at every held-out point.
     - The ``early_as_late`` fault in ``signoff/anvil_spread.toml``, run by ``signoff run`` in CI, and the skew table of the report.
   * - 9
     - Doubling the length of a special_nfet_01v8 in the dlclkp_4 latch stops ngspice (no model bin at L = 0.3 um), and CLK to GCLK does not pass through the latch.
     - medium
     - The fault doubles an nfet_01v8 or pfet_01v8_hvt of the latch and is caught by the constraint value check on GATE setup or hold.
     - Not built yet. The dlclkp_4 part carries it as a fault entry; it stands in ``signoff/pending`` as ``study:fault:dlclkp_4_latch_length``.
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
