Design review
=============

The FIDAL architecture was reviewed before design work began (rows R), and its rules, engine,
grids, netlist flavours and checks were reviewed again as they were built. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.
A run is named by its command and revision, and its figures are those of the report it wrote.
A part that is not built yet stands on ``signoff/pending`` under the row named there.

Architecture
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - Side states taken from ``when`` include states that leave the output still (DE = 0 on
       edfxtp_1, SCE = 1 with D toggling on sdfxtp_2), so those cells lose their arcs.
     - serious
     - Side states come from the Boolean difference of the function or next_state
       (``fidal/cells.py``); a select pin is run at either stored level.
     - ``tests/unit/test_cells.py``: the states of edfxtp_1 and sdfxtp_2, and of the latch and
       clock-gate functions of the kit's Verilog models of dlxtn_1 and dlclkp_1, with every
       other state shown to leave the output still. The dfrtp_1 clear arc reaches Q in every
       state of CLK and D, one timing group a state. The runs of edfxtp_1 at 33ca9ab measured
       every state of its tables, and stopped on one table past its point limit; edfxtp_1 and
       sdfxtp_2 are not released yet (``plan:cells:*``).
   * - R2
     - A missing output edge in a bisection step was an error, so no constraint could finish.
     - serious
     - A converged step that fails its rule is a failing step. Only non-convergence, unparsed
       output or a bracket that does not hold raises.
     - ``tests/sim/test_measure.py::test_late_data_is_a_failing_step``,
       ``tests/unit/test_bisect.py``
   * - R3
     - One pass rule cannot serve constraints whose correct outcome has no output edge
       (dfrtp_1 removal, dlclkp_1 hold with GATE rising, dlxtn_1 hold).
     - serious
     - Output-edge and no-edge rules, chosen per constraint in the cell description. The
       transparent-path rule comes with dlxtn_1.
     - ``tests/unit/test_rules.py``,
       ``tests/sim/test_measure.py::test_bisection_lands_between_its_ends``. Latch and clock
       gate not built yet (``plan:cells:*``).
   * - R4
     - Aged tables made by ``alter`` of delvto while signoff simulates a netlist with a
       gate-series source.
     - serious
     - Aged netlists through a build-time copy of the kit's device subcircuit with a dvt
       parameter; the series source only in the single-device cross-check.
     - Not built yet (``plan:ageing:aged_corners``, ``plan:ageing:delvto_cross_check``).
   * - R5
     - ``alter`` values persist in a loaded circuit, so a fresh point after an aged one kept
       the aged delay.
     - serious
     - Every point sets delvto on every device, the kit's value plus the point's shift.
     - ``tests/sim/test_measure.py::test_aged_point_does_not_persist``,
       ``tests/unit/test_run.py``
   * - R6
     - The stress period starts from an arbitrary stored state.
     - serious
     - ``.ic`` on the storage nodes, a settling period and a state check.
     - Not built yet (``plan:ageing:stress``).
   * - R7
     - The kit's 3 by 3 grids miss the released setup and hold tables between their points,
       by up to 23.79 ps.
     - serious
     - Points are added on both axes until every edge midpoint and cell centre holds 1.5 ps
       (G1, G2).
     - ``python -m fidal.report.review`` at ea1d47e on the release at d5ebb27
       (``reports/review_tt_025C_1v80.txt``); U1 checks the tables between their points.
   * - R8
     - CI could not fit in 60 minutes once the constraint grids were fixed.
     - serious
     - CI characterises the fixed sample of ``config/sample.toml`` (dfxtp_4 in both flavours)
       and judges the committed per-cell files. ``.ci/run`` prints the time of every stage and
       writes it to ``build/ci_stages.txt``.
     - ``.ci/run`` on a clean clone of b42fbe3 under ``taskset -c 0-3`` with an empty cache and
       an empty HOME passed in 1,186 s, 19.8 minutes (``reports/ci_stages_4cores.txt``), with
       both samples rebuilt from their committed indices and the one-worker probe on core 7
       beside it (I4).
   * - R9
     - A two-cell CI sample cannot satisfy a configuration written for a merged library.
     - serious
     - Committed per-cell files in ``lib/``, judged by signoff; the sample's files are its
       ``[[rebuilt]]`` pairs.
     - The ``[[fault]]`` ``committed_entry_2pct`` of each configuration raises one committed
       entry by 2%, and signoff's faults check finds the rebuilt pair failing, in CI.
   * - R10
     - The plain median passes only because slews are pooled with delays.
     - moderate
     - Pooled, per-class and per-cell medians for every cell; a cell that pushes the median
       over the bound is left out and named.
     - ``python -m fidal.report.histogram`` at 98f1aa8 (``reports/histogram_tt_025C_1v80.txt``):
       plain pooled median 19.6% over 1,112 entries, CLK to Q delay 32.7%, dfxtp_4 alone 25.3%.
   * - R11
     - OpenSTA's default SDF leaves the typical value empty and Icarus falls back silently.
     - moderate
     - ``write_sdf -include_typ``; the Icarus bench fails on an unmatched IOPATH.
     - Not built yet (``plan:views:counter``).
   * - R12
     - One multiplying derate cannot serve positive and negative checks.
     - moderate
     - The Tcl derates carry ``-cell_delay`` factors only; constraints are published in the
       aged Liberty.
     - Not built yet (``plan:ageing:derates``).
   * - R13
     - Bond-breaking current per device makes a wide device age faster than a narrow one at
       the same current density.
     - moderate
     - I_D per unit width in I_BB.
     - Not built yet (``plan:ageing:stress``).
   * - S1
     - Aged corners have no aged support cells, so an aged counter would time its logic fresh
       and understate end-of-life growth.
     - serious
     - Stress, aged netlists and aged Liberty for the support cells, judged in
       ``signoff/fidal_aged.toml``.
     - Not built yet (``plan:rules:aged_support_cells``).
   * - S2
     - Keeping only the slowest side state hides the fastest, which hold analysis needs.
     - moderate
     - Each sensitising state of a delay arc is its own timing group with its ``when``, beside
       an unconditional group that holds the slowest state.
     - The dfrtp_1 clear arc; signoff's arcs check simulates each group in its own state.
       Other cells not built yet (``plan:rules:side_state_when``).
   * - S3
     - A clock-gate hold with GATE falling passes on a runt GCLK pulse.
     - moderate
     - The output-edge rule also requires the output to stay within 10% of its new rail to the
       end of the run.
     - ``tests/unit/test_rules.py``. Clock gate not built yet (``plan:rules:clock_gate_runt``).
   * - S4
     - Requiring every aged delay to be at least the fresh one rejects correct models where an
       aged device lets go earlier on a slow input.
     - moderate
     - Aged-at-least-fresh on named arcs at fast slews only; elsewhere the change must match
       direct runs in sign and size.
     - Not built yet (``plan:rules:aged_at_least_fresh``).
   * - S5
     - DE setup falling, DE hold rising and clock-gate setup falling have no output edge.
     - moderate
     - The no-edge rule for those, the output-edge rule for their opposites.
     - Not built yet (``plan:rules:no_edge_enable``).

Rules and views
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - C1
     - ``sdf_cond`` "CLK & D" is legal SDF, but Icarus reports a malformed COND and stops
       annotating the rest of the file.
     - serious
     - No ``sdf_cond`` is written. The clear arc is written unconditionally and in four
       ``when`` groups, and the counter's SDF for Icarus keeps the unconditional IOPATH.
     - Not built yet (``plan:views:counter``).
   * - C2
     - OpenSTA times no clear arc unless ``sta_preset_clear_arcs_enabled`` is set.
     - minor
     - The counter's STA scripts set it.
     - ``python -m fidal.report.review`` at 98f1aa8: no path without it; with it
       0.3711 and 0.3663 ns, the slowest and fastest of the four ``when`` groups.
   * - C3
     - signoff's kit median counts table entries, so the five clear groups are 720
       of the 1,112 plain entries.
     - moderate
     - The library median is the specification's bar and passes with one clear group as with
       five; per-class, per-cell and one-group medians are printed.
     - ``python -m fidal.report.histogram`` at 98f1aa8: pooled 19.63%, one clear group alone
       22.83 to 22.87%, no clear arc 25.23%.
   * - C4
     - A ``when`` is not always writable: dlclkp_1's CLK to GCLK hangs on its latch node, and
       edfxtp_1's CLK to Q has one state.
     - moderate
     - The per-state rule is narrowed to arcs with two or more states expressible in pins.
     - ``plan:rules:side_state_when``
   * - C5
     - Q collapses after the end of a run near a metastable point.
     - moderate
     - Every constraint and pulse boundary is judged again in a longer window (U3).
     - ``python -m fidal.report.window`` (U3)
   * - C6
     - The dfrtp_1 clear pulse width is decided only through Q's held value, with nothing on
       the master latch's storage node.
     - moderate
     - Listed until a criterion on that node is built (``plan:rules:clear_pulse_margin``).
     - ``python -m fidal.report.review`` at 98f1aa8: at 10 ps the released entry is
       187.18 ps, bisected afresh 187.17 ps, and 187.17 ps with every run 10 ns longer.
   * - C7
     - From 0.13 ns slew the dfxtp_4 pulse tables hold the input's full-swing ramp, and at
       0.5 ns a triangle clock pulse 70% as wide still stores both levels, so signoff's run 30%
       short of an entry would fail there.
     - minor
     - Pessimistic, and signoff samples 10 ps; listed (``plan:rules:pulse_floor``).
     - ``python -m fidal.report.review`` at 98f1aa8: both levels stored at 0.5 ns.
   * - C8
     - A run 4 ns longer was used to show that the bisection window is long enough, but it
       compared crossings only and could not fail.
     - minor
     - Replaced by the window check (U3).
     - U3

Engine and harness
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - E1
     - libngspice slows down with every circuit loaded into one process, and the pool switched
       cells inside a worker.
     - serious
     - A worker process holds one circuit for its whole life; another circuit starts a new
       process.
     - ``tests/sim/test_pool.py::test_two_cells_run_in_two_processes``,
       ``tests/unit/test_run.py::test_simulator_holds_one_circuit``
   * - E2
     - A worker that ended with ``os._exit(1)``, as a crash inside libngspice would, hung the
       run.
     - serious
     - A worker that ends fails every waiting job with its circuit and job named.
     - ``tests/sim/test_pool.py::test_dead_worker_fails_the_run``
   * - E3
     - The cache key left out the init lines, ``.spiceinit``, nested model files and the code
       that turns vectors into figures.
     - serious
     - The key covers all of them; a ``.spiceinit`` in HOME, or one with lines in a run folder,
       is an error.
     - ``tests/unit/test_key.py`` (one test an input), ``tests/unit/test_engine_output.py``
   * - E4
     - The engine passed every libngspice line it did not know, so "Warning: Pd = 0 is less
       than W." passed as a clean run.
     - serious
     - Every printed line must be on the list of harmless lines, and a non-zero status raises.
     - ``tests/unit/test_engine_output.py``,
       ``tests/sim/test_measure.py::test_failing_load_names_the_point``
   * - E5
     - ``alter`` changes only the sources it names, so a run that left out an input kept the
       previous point's waveform.
     - serious
     - A run must drive every input and load every output of its circuit.
     - ``tests/unit/test_run.py::test_run_must_drive_every_input_and_load_every_output``
   * - E6
     - With one worker the simulator ran in the calling process and changed its folder, so
       relative output paths failed.
     - moderate
     - Every pool runs its jobs in worker processes, and only a worker changes folder.
     - ``tests/sim/test_pool.py`` (fresh and verify with one worker and relative paths)
   * - E7
     - With PDK_ROOT at a folder holding no kit, tests were skipped.
     - moderate
     - Tests read the kit through ``Kit()``, which fails naming the path; ``.ci/run`` loads
       libngspice and requires the version that the README names.
     - ``tests/unit/test_harness.py``
   * - E8
     - This document said who worked the cases, and some figures named no run.
     - minor
     - Every figure names the run and report that made it.
     - This table
   * - E9
     - Kit readers, the search helpers and the thresholds were spread over the measurement
       modules, and one branch built every constraint stimulus.
     - minor
     - Kit readers in ``fidal/kit.py`` and ``fidal/liberty/tables.py``, thresholds and
       windows in ``fidal/measure/stimulus.py``, one stimulus function a constraint kind.
     - ``tests/unit/test_scenario.py`` places each kind's edges against a hand calculation.

Grids
-----

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - G1
     - Refinement checked edge midpoints only, and a bilinear centre error can be the sum of
       the two edge errors (x² + y² errs 0.25 at the edges and 0.5 at the centre).
     - serious
     - Cell centres are checked beside edge midpoints; at a failing centre the axis that leaves
       the smaller error is split.
     - ``tests/unit/test_refiner.py`` (a table whose corners all differ)
   * - G2
     - Constraint midpoints cost full searches, most of which were then discarded.
     - serious
     - A constraint midpoint is decided by a verdict pair at plus and minus 1.5 ps and searched
       only when it misses. A relaxed run serves a row of a setup or hold table (U4).
     - ``tests/unit/test_refiner.py``; the release at 52107f6 took 5,879 transients for
       plain dfxtp_4 and the release at ada2453, whose entries are searched from their own
       points (I3), 9,174 (``reports/run_tt_025C_1v80.txt``), against the 5,500 of the
       architecture's budget (``budget:transients:plain:dfxtp_4``).
   * - G3
     - The first unseen-point check sat on the grid and read ``build/results``.
     - serious
     - It reads the released Liberty; superseded by U1.
     - U1
   * - G4
     - Thresholds and edges were untested, and every threshold the tests saw was symmetric.
     - serious
     - Tests against hand calculations with a header whose eight thresholds all differ.
     - ``tests/unit/test_levels.py``; the planted fault ``threshold_swap``, caught in
       signoff's faults check.
   * - G5
     - The pending guard was a regular expression that ``fidal:arcs:*`` and ``*:reference``
       passed.
     - serious
     - ``python -m fidal.pending``, widened by U2.
     - U2
   * - G6
     - The clear arc existed only as four ``when`` groups, and Q's ``max_transition`` went past
       the largest input slew of every index.
     - moderate
     - An unconditional clear group holds the slowest state; ``max_capacitance`` is the least
       load at which a transition table reaches 1.5 ns.
     - ``tests/unit/test_writer.py``, ``tests/unit/test_released.py``; signoff's liberty check
       reads the files with OpenSTA and Yosys.
   * - G7
     - The benchmark typed in its figures.
     - moderate
     - ``make bench`` measures every figure it prints or reads it from the run log it names.
     - ``tests/unit/test_bench.py``; ``reports/benchmark.md``
   * - G8
     - Released files and reports came from runs at earlier revisions and from the cache.
     - minor
     - Every release is one run with an empty cache, and its first line names it.
     - signoff's rebuilt check holds the dfxtp_4 files to CI's own run.
   * - V1
     - A pulse midpoint 88 ps above the ramp floor whose lower verdict passes could search
       below the floor.
     - serious
     - Every pulse search is bounded below by the floor, and a pass there is the entry.
     - ``tests/unit/test_refiner.py::test_floored_pulse_table_adds_no_point``
   * - V2
     - Between checked points, a pulse table can err by up to twice the midpoint bound at the
       knee where the pulse meets its ramp floor, as a width of max(0.371 + 0.2 s, s / 0.6) ns
       does.
     - moderate
     - The knee is placed in the index exactly (I1), and ``python -m fidal.report.verify``
       checks pulse widths at points that no table saw.
     - I1; ``python -m fidal.report.verify`` at 98f1aa8 checks 15 pulse-width points in each
       flavour, all within 3 ps (U1).
   * - V3
     - A table that needs more than its point limit (17, first 13) would be left coarse if the
       cap were only noted.
     - moderate
     - The table raises, and no Liberty is written for that cell.
     - ``tests/unit/test_refiner.py::test_table_past_its_point_limit_raises``
   * - V4
     - A failing centre whose edge midpoints were decided by verdict has no values for the
       split rule.
     - moderate
     - The four edge midpoints of a failing centre are measured first.
     - ``tests/unit/test_refiner.py::test_centre_split_measures_edges_decided_by_verdict``
   * - V5
     - A pulse verdict that tests only the first level accepts an error when the second level
       is slower.
     - moderate
     - The plus run must pass for every level and the minus run fail for one.
     - ``tests/unit/test_refiner.py::test_verdict_pair`` (both orders)
   * - V6
     - Centres may cost more transients than the budget leaves.
     - moderate
     - Measured and listed.
     - ``budget:transients:plain:dfxtp_4``, ``budget:transients:extracted:dfxtp_4``
   * - V7
     - The slowest of two crossing linear states is not linear (300 + 40 s and 320 - 20 s ps
       interpolate to 330 ps where the slowest is 320 ps).
     - minor
     - The slowest state at each entry is held to the bound with the states.
     - ``tests/unit/test_refiner.py::test_slowest_state_interpolation_is_bounded``
   * - V8
     - A search landing exactly 1.5 ps from the interpolation, or a plus run that fails while
       the minus run would pass, could form an inverted bracket.
     - minor
     - The search starts from the failing verdict run.
     - ``tests/unit/test_refiner.py::test_search_takes_a_known_failure_as_its_tight_end``,
       ``tests/unit/test_bisect.py``

Netlist flavours
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - D1
     - Both flavours of a cell were written to one build path, so one ``[[rebuilt]]`` pair
       failed on every run and an aged stage could seed from the plain file.
     - serious
     - Every built path carries the flavour, and each configuration pairs its own files.
     - ``tests/unit/test_netlists.py::test_flavours_have_their_own_keys_and_paths``,
       ``tests/unit/test_config.py``, ``tests/sim/test_pool.py::test_extracted_flavour_is_slower``
   * - D2
     - The verdict rule broke on pulse widths at the input ramp's floor, where a run 1.5 ps
       below cannot be built.
     - serious
     - Within 1.5 ps of the floor no lower run is made, because either outcome bounds the
       entry.
     - ``tests/unit/test_refiner.py::test_verdict_at_the_floor_makes_no_run_below_it``
   * - D3
     - An aged corner costs about a whole fresh run, so three characterisation stages of
       dfxtp_4 would not fit CI.
     - serious
     - The aged corner is budgeted at a whole fresh run, and CI is timed on 4 cores with every
       issue that adds a stage; where it overruns, a smaller cell is rebuilt.
     - R8's run and its probes (I4).

Checks of constraints
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - U1
     - The unseen-point check tested the refiner's own points: a centre draw where the refiner
       had already held the table to 1.5 ps, and "anywhere" draws refused only within 1e-9 of
       an entry, so seed 130 drew a point beside the 1.0 ns entry of dfxtp_4 setup rise.
       Recovery and removal had no such check.
     - serious
     - Every point lies a tenth of its interval or more from each entry on both axes and from
       its cell's centre on one, one in the last interval of both axes; recovery and removal
       are checked under the same rules and 3 ps.
     - ``tests/unit/test_verify.py`` (each clearance just inside and just outside on both axes,
       the exact centre). ``python -m fidal.report.verify`` in each flavour at 98f1aa8 on the
       release at ada2453, pulse widths included: 45 of 45 points within 3 ps in each, worst
       1.09 ps plain and 1.45 ps extracted (``reports/constraints_*tt_025C_1v80.txt``).
   * - U2
     - The pending guard let ``fidal:arcs:...dfrtp_1.../recovery/CLK-RESET_B/rise`` through,
       which would excuse signoff's only simulation of the cell at its released recovery
       value, and ``fidal:rebuilt``, which would let a stale library stand.
     - serious
     - Every arcs row of delays, slews, setup, hold, recovery, removal and pulse widths, every
       reference and rebuilt row, and every row of the project's own unseen-point and
       timed-path checks is refused in every configuration. Capacitance, leakage, energy and
       ``tests:`` rows stay allowed.
     - ``tests/unit/test_pending.py`` (refused and allowed rows of each kind, garbled rows);
       the pending stage of ``.ci/run``.
   * - U3
     - C8's longer run could not fail: ngspice does not look ahead, so both runs shared their
       first 4 ns, and it never applied the pass rule.
     - moderate
     - ``python -m fidal.report.window`` bisects every released constraint and pulse table
       afresh at the ends of its indices, judges both ends again with every run 10 ns longer,
       and fails with the point named where a verdict flips.
     - ``tests/unit/test_window.py`` on ``tests/cases/window`` (a late edge after the usual
       end flips the passing end). ``python -m fidal.report.window`` in each flavour at
       98f1aa8 on the release at ada2453: no flip at any of the 50 points of either flavour
       (``reports/window_*tt_025C_1v80.txt``); CI runs it.
   * - U4
     - A recovery table shared one relaxed run a clock slew, taken at the least RESET_B slew,
       but the relaxed delay moves with RESET_B's slew and the boundary moves many times more.
       The first run of U1 found the extracted table 3.14 ps off at CLK 0.2033 ns and RESET_B
       0.6864 ns.
     - serious
     - Every recovery point makes its own relaxed run, and both flavours were released again.
     - ``python -m fidal.report.verify --flavour extracted`` at d2a5c21 on the release at
       7d5b2fb (``reports/constraints_extracted_tt_025C_1v80_7d5b2fb.txt``);
       ``tests/unit/test_relaxed.py``,
       ``tests/sim/test_measure.py::test_recovery_relaxed_run_follows_the_clear_slew``; U1.
   * - U5
     - C7 printed the full-swing ramp as the slew over 0.6, which holds only for 20 to 80%
       thresholds.
     - minor
     - The ramp comes from the header's driver waveform.
     - ``tests/unit/test_review.py`` (625.00 ps at 0.5 ns with 10 to 90% thresholds)

Index and reproduction
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - I1
     - An aged corner on the shared index breaks a table's point limit at the pulse-width knee.
       The extracted dfxtp_4 CLK fall table of the release at 52107f6 had 13 entries, three of
       them about the knee near 0.174 ns, and ageing moves the knee to slower slews.
     - serious
     - The knee of a pulse table is found by bisection on the related slew, on a lattice of
       0.5 ps, and placed in the index exactly. The point limit applies to the joint index of
       every corner before any corner measures a new entry.
     - ``tests/unit/test_index.py`` (the knee placed exactly; the knee moved 10 ps either way
       gains one entry within the limit; a knee already in the index costs one floor test;
       the limit of a joint index of two corners that alone fit). The release at ada2453 placed
       one knee entry in each of the five pulse tables of each flavour, which now hold 4 to 7
       entries, against 9 to 13 at 52107f6; the extracted dfxtp_4 CLK fall table has 7
       (``reports/run_*tt_025C_1v80.txt``).
   * - I2
     - The shared index had no owner, so an entry added by one corner had no fresh value and
       each corner could pass against its own committed index.
     - serious
     - One committed index a cell and flavour (``lib/index/CELL.json``,
       ``lib/extracted/index/CELL.json``), written by the refinement that takes every corner of
       the flavour together until none adds a point, and read by every rebuild.
     - ``tests/unit/test_committed_index.py`` holds every committed corner of each cell to its
       committed index, table by table; ``tests/unit/test_index.py`` (a missing, garbled or
       foreign file or table fails with the file and the table named).
   * - I3
     - A rebuild from the committed index was not the release's computation: entries were
       seeded from neighbours of earlier rounds, so they moved by up to 0.2 ps and a correct
       library could fail rebuilt on every run.
     - serious
     - Every entry is seeded from its own point (the kit's value there, moved by the
       measured-minus-kit difference at the first entry, 20 ps each way), a joined midpoint is
       measured again from its own seed, and every verdict depends only on its point and the
       entries around it. CI rebuilds its sample from the committed index.
     - ``tests/unit/test_index.py`` (a seed ignores a new neighbour; a rebuild from the index
       reproduces the table; an index that lacks a needed point is rebuilt with it);
       ``tests/sim/test_rebuild.py`` (one table refined with 1 and 4 workers and rebuilt from
       the committed index gives three identical files, equal to the released table). The
       sample rebuilt from the committed indices in a clean worktree of 98f1aa8, on netlists
       extracted afresh, equals the release at ada2453 entry for entry in both flavours, and
       so do the samples of ``.ci/run`` on a clean clone of d774150, whose rebuilt pairs pass. The cost, which the run logs give table by table
       against the release at 52107f6: 24,282 transients plain and 24,528 extracted for both
       cells, against 15,784 and 17,207, because every entry is searched from a 40 ps bracket
       and a joined midpoint is searched again; the rebuild of dfxtp_4 took 7,098 plain and
       6,896 extracted (``budget:transients:*:dfxtp_4``).
   * - I4
     - The CI budget at the end state has no margin, and a 4-core time measured on a fast day
       understates a slow one.
     - moderate
     - CI is timed on 4 cores with every issue that adds a stage, with the one-worker probe of
       the benchmark beside it, so that the time can be scaled to the slowest probe. The
       extracted sample moves to the latch or the clock gate once they are built.
     - ``.ci/run`` on a clean clone of b42fbe3 under ``taskset -c 0-3``, empty cache and
       HOME, with the window check on the sample only: 1,186 s, of which the test stage took
       181 s, the plain sample 387 s, the extracted sample 421 s and the two window stages
       22 s and 21 s (``reports/ci_stages_4cores.txt``). Four probes on core 7 through the run
       gave 0.273 to 0.432 s a delay point (mean 0.337 s) and 0.165 to 0.253 s a step; scaled
       by the slowest the run takes 1,520 s, and by the benchmark's 0.578 s, 2,034 s,
       34 minutes. Before, on a clean clone of 9199a39, the same way,
       with power in the sample and two of the other four cores characterising
       sdfxtp_2: 1,712 s, of which the test stage took 208 s, the plain sample 569 s and the
       extracted sample 602 s. Six probes on core 7 through
       the run gave 0.379 to 0.645 s a delay point (mean 0.456 s) and 0.236 to 0.312 s a step;
       scaled by the slowest, 0.645 / 0.456, the run takes 2,422 s, 40 minutes. Earlier, on a
       clean clone of a870bb3: 1,734 s, of which the test stage took 174 s, the plain sample
       596 s and the extracted sample 645 s. Seven runs of ``python -m
       fidal.report.bench --flavour plain --probe-only`` on core 7, one every 4 to 5 minutes
       through the run, gave 0.367 to 0.498 s a delay point (mean 0.419 s) and 0.213 to
       0.341 s a bisection step (mean 0.265 s). The slowest probe of the day, that of
       ``make bench`` at 98f1aa8 after the run (0.578 s a delay point, 0.316 s a step,
       ``reports/benchmark.md``), scales the run by 0.578 / 0.419, to 2,390 s, 40 minutes.
       At 5317b2f the probe gave 0.493 s and 0.308 s.

Side states and power
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - P1
     - A setup of DE rising starts with DE low, where the flop keeps whatever it held, so the
       first clock pulse cannot store the state's level from the event's own inputs.
     - serious
     - The first pulse is given the fewest other levels that store the level whatever was
       stored (DE and D high), and they return to the event's levels 0.3 ns after its edge,
       with the event itself 0.3 ns later than otherwise.
     - ``tests/unit/test_cells.py::test_preparation_stores_the_level_whatever_was_stored``;
       the plain flops need none, so their runs are unchanged.
   * - P2
     - DE falling at setup and rising at hold keep the stored level, so no output edge shows a
       pass.
     - serious
     - The rule of each state follows from the next state: a capture that keeps the stored
       level takes the no-edge rule, and both stored levels are states.
     - ``tests/unit/test_cells.py::test_enable_states_hang_on_the_stored_level``,
       ``test_enable_hold_rules``.
   * - P3
     - Leakage with ``.ic`` on both storage nodes at Q: with CLK low and D apart from Q the
       master is forced against its input, and a probe of plain dfxtp_4 still drew 1.4 nA
       3 ns later and 18 pA at 200 ns, against 7.6 pA in the true state.
     - serious
     - The master starts at the level the state implies (the next state while CLK is low),
       the current is taken over the second half of a 2 ns run and must agree within 1% at
       both ends, and Q must keep its level.
     - ``tests/unit/test_power.py::test_storage_levels_of_a_flop`` (both orders of D and Q);
       ``tests/sim/test_energy.py`` (a fixture resistor against V²/R, a state that loses Q
       fails, both levels of dfxtp_4 kept).
   * - P4
     - On the extracted netlists an operating point under ``.ic`` converges only by dynamic
       gmin stepping, whose two notes the engine took for errors.
     - moderate
     - The two notes are harmless lines; any other line still raises.
     - ``tests/unit/test_engine_output.py::test_dynamic_gmin_stepping_passes``; a probe of the
       leakage of every state of edfxtp_1 and sdfxtp_2 on the extracted netlists.
   * - P5
     - Internal energy with the load's charge left in, halved or taken from the wrong edge.
     - moderate
     - The supply charges the load on the rising output only, so CV² comes off the rise.
     - ``tests/sim/test_energy.py``: a fixture capacitor charged through a switch gives C V²
       on the rise and nothing on the fall within 1%; dfxtp_4 into 300 fF keeps less than a
       fifth of C V² on either edge.
   * - P6
     - Leakage from VPWR alone misses the n-well: a preview of plain dfxtp_4 gave 13.6 pW in
       !CLK&D&!Q where every source gives 79.8 pW at the configured gmin, and signoff's check
       failed on two of its three states.
     - serious
     - Leakage is the power of every source (VPWR, VPB and the inputs held high), and energies
       take VPB's charge with VPWR's.
     - The same states measured again gave signoff's figures, 79.75 pW and 66.96 pW, at the
       gmin of that time (1e-12 S); P10 lowered it.
   * - P7
     - A clear held low was taken to empty the master in every state, but the master of
       dfrtp_1 follows D while CLK is low. In !RESET_B&!CLK&D&!Q on the extracted netlist the
       master started low against D, and the power drawn went from 58.0 pW to 62.7 pW between
       1 ns and 2 ns, which the settle check refused.
     - serious
     - A clear empties the master only while CLK is high; while CLK is low the master starts
       at the next state.
     - ``tests/unit/test_power.py::test_clear_empties_the_holding_latches``; the runs of
       dfrtp_1 in both flavours for the released files.
   * - P8
     - The setup of D falling on edfxtp_1 needed more than 13 clock slews in both flavours
       (worst midpoint 1.50 times the 1.5 ps bound at 10 by 10 plain, 2.25 times at 13 by 10
       extracted, runs at 33ca9ab), so the cell was left out.
     - moderate
     - A probe of 13 clock slews by 6 data slews at ed48b12 found the table smooth, with its
       bend below 0.1 ns of clock slew (about 3,600 ps/ns² near 0.05 ns), where halving the
       kit's 0.01 to 0.5 ns interval reaches a spacing of 0.06 ns only after several rounds.
       The limit is 17 points. Midpoints at the geometric mean of a slew interval would need
       fewer, but they move the check points of every committed index.
     - The runs of edfxtp_1 at bff0d17 were stopped before that table settled, while the four
       DE tables still added up to 6 points an axis (P9).
   * - P9
     - The DE boundaries of edfxtp_1 do not settle under refinement: at 9 by 9 their worst
       midpoints stood at 2.9 to 15.9 times the 1.5 ps bound. Direct bisections of the setup
       of DE falling at 0.5 ns DE slew, in the state that keeps 0 by the no-edge rule, give
       365.4, 369.5, 384.8 and 374.6 ps at 0.019, 0.035, 0.065 and 0.122 ns clock slew
       (extracted, probe at bff0d17).
     - serious
     - The boundary followed the stimulus: the clock's low phase before the capturing edge was
       sized from the clock and the output only, and a slow DE edge at these offsets started
       about as the master opened. With that phase 0.5 ns longer the same points gave 406.1,
       400.6, 391.6 and 375.4 ps, and 1.0 ns longer 406.5, 401.0, 392.0 and 375.6 ps. Fixed by
       constraint runs from a settled cell (J1).
     - Probes at bff0d17 and be395c7 found the cause (the low phase as it was, 0.5 ns and 1.0 ns
       longer, and reltol at 1e-5). A probe at c83a9ff bisected the four extracted DE tables at
       0.5 ns DE slew and 0.019, 0.035, 0.065 and 0.122 ns clock slew in both states: the
       setup of DE falling in the state that keeps 0 gives 406.05, 400.78, 391.60 and
       375.20 ps, a smooth table, and every point of the four tables moves by at most 0.59 ps
       with the low phase 1 ns longer (the hold tables not at all). edfxtp_1 is not
       characterised again yet (``plan:cells:*``).

Settled runs, gmin and the clear
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - J1
     - A settled-cell rule measured from the preceding clock edge would take the capture edge
       itself for a positive hold or a removal, and recovery and removal runs had no first
       clock pulse.
     - serious
     - Every input edge before the capture (the constrained edge of a setup, the first edge of
       a hold, a side input's, the release of RESET_B) starts once the first pulse's fall has
       finished its ramp, plus the settle time and 0.3 ns; side inputs move then, and the
       constrained pin waits for a second settle. The capture is placed for every offset of
       a search, and the offset is never bound. Recovery and removal get a first pulse.
     - ``tests/unit/test_scenario.py`` (setup and hold at 0.01 and 1.5 ns clock slew, 1.5 ns
       pin slew, at both ends of a search's reach; recovery and removal in both histories; the
       side inputs of edfxtp_1 and sdfxtp_2). The release at d5ebb27 moved the setup and hold
       entries of both cells by at most 0.94 ps plain and 3.75 ps extracted
       (``reports/run_*tt_025C_1v80.txt``). The one-deck second simulation of the dfxtp_4
       hold fall value, a listed miss before, now passes (``tests/sim/test_measure.py``).
   * - J2
     - A fresh bisection with the low phase 1 ns longer cannot be held to 0.5 ps: extracted
       dfxtp_4 hold_rising fall at 0.01 ns clock and 1.5 ns data slew, released at
       -493.73 ps, bisected again at -494.98 ps on the same stimulus.
     - serious
     - The window check runs two verdicts at every released boundary at the ends of its
       indices with the low phase 1 ns longer: 1.5 ps to the relaxed side must pass at every
       level, 1.5 ps to the tight side must fail at one. A miss fails with the point named.
     - ``tests/unit/test_window.py`` (a boundary 1.4 and 1.6 ps from the entry on each side,
       levels in both orders, a pulse floor, missing verdicts, a missing table);
       ``tests/sim/test_measure.py::test_low_phase_verdicts_at_the_extracted_hold_fall_entry``.
       ``python -m fidal.report.window`` at ea1d47e on the release at d5ebb27: 50 of 50 points
       with no flip and no miss in each flavour (``reports/window_*tt_025C_1v80.txt``).
   * - J5
     - The window check over every released cell grows out of the CI budget (57 s plain and
       77 s extracted for 50 points at 9199a39, about 17 minutes at the end state).
     - serious
     - CI runs the window check on the tables that it rebuilds (the sample's, with ``--lib``);
       a release runs it on every cell and commits the report.
     - ``tests/unit/test_window.py::test_committed_report_judges_the_release`` holds the files
       that each committed report judged to the released ones; the window stages of
       ``.ci/run`` (``reports/ci_stages_4cores.txt``).
   * - P10
     - Every deck ran at ngspice's gmin of 1e-12 S, which put 1.8 pA across every
       reverse-biased junction: dfxtp_4 drew 82.47 pW in CLK&D&!Q at that gmin and 28.91 pW at
       1e-15 S, and 64.24 pW against 11.06 pW in CLK&!D&Q.
     - serious
     - ``gmin=1e-15`` in the options of ``config/sim.toml`` and of both signoff
       configurations. Each leakage state is run again at a tenth of it and must agree
       within 1%, a leakage run refuses a configured gmin above 1e-15 S, and every run sets
       its gmin because an option persists in a loaded circuit.
     - ``tests/unit/test_power.py`` (agreement 0.99% and 1.01% apart, above and below);
       ``tests/unit/test_run.py`` (a missing, repeated or garbled gmin fails);
       ``tests/unit/test_key.py`` (the gmin is in the cache key); ``tests/sim/test_energy.py``
       (a diode fixture against its saturation current scaled to 25 C plus 1.8 fA, within
       0.1%, and one whose leakage gmin sets fails). signoff at ea1d47e gives the released
       figures at the configured gmin and at 1e-15 S alike (11.06 pW and 28.91 pW above).
   * - H1
     - The master of dfrtp_1 feeds back through a clocked NAND with RESET_B, whose inner nodes
       float while the clear is held and CLK is low. With a first pulse under the held clear
       alone, the plain removal at 10 ps slews fell from 171.3 ps to 119.5 ps, and signoff's
       arcs check failed: at CLK 10 ps and RESET_B 1 ns the table gave 379.3 ps where the cell
       still failed at 398.2 ps.
     - serious
     - Recovery and removal are run after two histories of the clear, a first pulse under the
       held clear and a 1 stored before the clear falls, and keep the greater. At 10 ps slews
       the removal is 182.0 ps after the second and the recovery -73.6 ps after the first.
       Other histories were not searched.
     - ``tests/sim/test_measure.py::test_recovery_and_removal_keep_the_greater_history``;
       probes at c83a9ff, the histories each 1, 5 and 20 ns longer alike. The release at
       d5ebb27 grew the recovery index to 15 by 11 plain and 13 by 11 extracted and the
       removal index to 12 by 12 and 13 by 12; signoff's arcs check passes 69 of 69 items in
       each flavour at ea1d47e.
