Design review
=============

The FIDAL architecture was reviewed once before design work began, and its findings R1 to
R13 changed it. This table holds each finding with the failing case, its severity, the fix,
and the test or run that covers it. A finding whose part is not built yet names that part, and the part
stands on ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 29 29

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Side states taken from ``when`` include states that leave the output still (DE = 0 on
       edfxtp_1, SCE = 1 with D toggling on sdfxtp_2, GATE_N = 1 on dlxtn_1, GATE = 0 on
       dlclkp_1), so those cells lose their arcs.
     - serious
     - Side states come from the Boolean difference of the function or next_state.
     - Not built yet: the side-state generator comes with edfxtp_1 and sdfxtp_2. On dfrtp_1 the
       clear arc reaches Q in every state of CLK and D, and each state is its own timing group
       with its ``when`` (``fidal/cells.py``).
   * - R2
     - A missing output edge in a bisection step was an error, so no constraint could finish.
     - serious
     - A converged step that fails its rule is a failing step. Only non-convergence, unparsed
       output or a bracket that does not hold raises.
     - ``tests/sim/test_measure.py::test_late_data_is_a_failing_step``: dfxtp_4 with D rising
       200 ps after CLK returns fail and does not raise. ``tests/unit/test_bisect.py`` raises
       on a relaxed end that fails and a tight end that passes.
   * - R3
     - One pass rule cannot serve constraints whose correct behaviour has no output edge
       (dfrtp_1 removal, dlclkp_1 hold with GATE rising, dlxtn_1 hold and setup).
     - serious
     - Output-edge and no-edge rules per constraint type (``fidal/measure/rules.py``), chosen in
       the cell description. The transparent-path rule comes with dlxtn_1.
     - ``tests/unit/test_rules.py``: flat rail passes, a glitch just past 10% of the rail fails,
       push-out just past 10% fails. ``tests/sim/test_measure.py::test_bisection_lands_between_its_ends``:
       dfxtp_4 setup and hold and dfrtp_1 recovery and removal at 10 ps slews pass at the
       bisected value and fail 0.3 ps short of it. The latch and clock-gate cases are not built yet.
   * - R4
     - Aged tables from ``alter`` of delvto against signoff simulating a gate-series netlist.
     - serious
     - Aged netlists through a build-time copy of the kit's device subcircuit with a dvt
       parameter; the gate-series source only in the single-device cross-check.
     - Not built yet: aged corners and the delvto cross-check.
   * - R5
     - ``alter`` values persist between points on a worker, so a fresh point after an aged one
       kept the aged delay.
     - serious
     - Every point sets delvto on every device, the kit's value read at load plus the point's
       shift (``Run.commands`` in ``fidal/spice/sim.py``).
     - ``tests/sim/test_measure.py::test_aged_point_does_not_persist``: a point with 50 mV on
       every device then a fresh point on one simulator, and the fresh point alone in a new
       process, with no cache; the fresh results are identical and the aged one is over 5%
       slower. ``tests/unit/test_run.py`` checks the alter list.
   * - R6
     - The stress period starts from an arbitrary stored state.
     - serious
     - ``.ic`` on the storage nodes, a settling period, and a state check.
     - Not built yet: stress extraction.
   * - R7
     - The kit's 3 by 3 constraint grids miss the released setup and hold tables by up to
       23.7 ps between their points, and by 9.2 ps (rise) and 14.1 ps (fall) for dfxtp_4 setup
       at CLK 0.01 ns and D 1.0 ns (``python -m fidal.report.review``,
       ``reports/review_tt_025C_1v80.txt``).
     - serious
     - Points are added on both axes until linear interpolation at every edge midpoint and
       cell centre is within 1.5 ps (G1 and G2 below). Bisection is seeded from the nearest
       entry (or from the verdict runs at a midpoint) and ends at 0.25 ps.
     - ``python -m fidal.report.verify`` in CI: direct bisections of setup and hold with no
       cache at three points a table drawn off both indices (G3), within 3 ps. On the released
       tables of both cells 24 of 24 lie within 1.20 ps
       (``reports/constraints_tt_025C_1v80.txt`` names the run). ``tests/unit/test_verify.py``
       has the cases at 2.99 and 3.01 ps. dlxtn_1 and the aged corners are not built yet.
   * - R8
     - CI could not fit in 60 minutes once the constraint grids were fixed.
     - serious
     - CI characterises the fixed sample of ``config/sample.toml`` and judges the committed
       per-cell files; ``.ci/run`` prints every stage's time.
     - The sample is dfxtp_4 alone. A clean clone of revision af51afb ran ``.ci/run`` under
       ``taskset -c 0,1`` with an empty cache and an empty HOME in 13.5 minutes and ended
       SIGNOFF PASS. Its stages: tools 0 s, venv 30 s, libngspice 0 s, test 95 s, sample 601 s
       (5,879 transients), merge 2 s, signoff 21 s, verify 59 s (24 of 24 within 3 ps),
       histogram 0 s, pending 0 s. A second clone of the same revision ran on cores 2 to 7
       meanwhile (351 s in all). Before the verdict rule the sample took 1489 s (9,031
       transients, revision 8030228, 29.1 minutes in all), and before the engine repairs the
       test stage took 910 s with the virtual environment (revision 6bee69c, 40.2 minutes).
       Since the extracted flavour CI characterises dfxtp_4 in both flavours; those stage
       times are in D3 below.
   * - R9
     - A two-cell CI sample cannot satisfy a configuration written for a merged library.
     - serious
     - Committed per-cell files in ``lib/tt_025C_1v80/``; ``signoff/fidal.toml`` judges them and
       pairs the sample's files in ``[[rebuilt]]``.
     - The CI run below. The ``[[fault]]`` ``committed_entry_2pct`` in ``signoff/fidal.toml``
       raises the first cell_rise entry of the committed dfxtp_4 file by 2%
       (``tests/faults/edit_committed_entry.py``), and signoff's faults check finds the
       rebuilt check failing on that copy.
   * - R10
     - The plain-netlist median passes only because slews are pooled with delays.
     - moderate
     - Pooled and per-class medians measured for every cell as soon as its tables exist; a cell
       that pushes the median over is left out and named.
     - ``make histogram`` in CI. On the released library the pooled median is 21.3% over 812
       entries (``reports/histogram_tt_025C_1v80.txt``): clear 18.5% (420 entries), CLK to Q
       delay 32.7%, CLK to Q slew 19.6%; dfxtp_4 alone is at 25.3% and dfrtp_1 at 20.5%. No
       cell pushes the library median over 25%, but the margin rests on the clear arcs, as C3
       below sets out. Constraints are 32% from the kit's at the median and are not judged
       by that check.
   * - R11
     - OpenSTA's default SDF leaves the typical value empty and Icarus falls back silently.
     - moderate
     - ``write_sdf -include_typ``; the Icarus bench fails on an unmatched IOPATH.
     - Not built yet: the counter, SDF and Icarus bench.
   * - R12
     - One multiplying derate per cell cannot serve positive and negative checks.
     - moderate
     - The Tcl derates carry only ``-cell_delay`` factors; constraints only in aged Liberty.
     - Not built yet: derates.
   * - R13
     - Bond-breaking current per device makes wide devices age faster at the same density.
     - moderate
     - I_D per unit width in I_BB.
     - Not built yet: stress extraction.

Cases from the second review
----------------------------

A second reading of the FIDAL architecture gave five cases. Each that held is kept here with what was
done; the parts not built yet carry the rule in their ``signoff/pending`` rows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - case
     - status
     - test, run or row
   * - 1
     - Aged corners have no aged support cells, so an aged counter would time its logic fresh
       and understate end-of-life growth (48 ps of true growth shown as 24 ps in the example).
     - Holds for the architecture. Not built yet: stress, aged Liberty, support cells and counter.
     - ``plan:rules:aged_support_cells``
   * - 2
     - Keeping only the slowest side state hides the fastest one, which hold analysis needs.
     - Holds for the architecture. The only arc with several states built so far, the dfrtp_1 clear
       arc, is written as four timing groups, one per state of CLK and D, each with its
       ``when``. Over the union of the four grids the states differ by at most 7.3 ps (1.1%,
       at 1.5 ns and 9.4 fF) and by 2.2 ps at the median, in the tables of the fresh run that
       wrote ``lib/tt_025C_1v80``. The generator for the other cells is not built yet.
     - ``plan:rules:side_state_when``; signoff's arcs check simulates each group in its own
       state.
   * - 3
     - A clock-gate hold with GATE falling passes on a runt GCLK pulse, because the rule
       looks only at the edge.
     - For flip-flops the output-edge rule now also requires the output to stay within 10% of
       its new rail from reaching it to the end of the run. The clock gate is not built yet.
     - ``tests/unit/test_rules.py`` (an output that rises and falls back fails);
       ``plan:rules:clock_gate_runt``
   * - 4
     - Requiring every aged delay to be at least the fresh one rejects correct models where
       an aged device lets go earlier on a slow falling input.
     - Holds for the architecture. Not built yet: aged corners.
     - ``plan:rules:aged_at_least_fresh``
   * - 5
     - DE setup falling, DE hold rising and clock-gate setup falling have no output edge, so
       the output-edge rule cannot pass their relaxed end.
     - Holds for the architecture. Not built yet: edfxtp_1 and dlclkp_1.
     - ``plan:rules:no_edge_enable``

Review of the rule changes
--------------------------

Two rules now differ from the FIDAL architecture: every sensitising state of a delay arc is written as its
own timing group with its ``when`` (second review, case 2), and the output-edge rule also
requires the output to keep its new value to the end of the run (case 3). Cases were worked
against the requirements and the architecture with these changes, with OpenSTA 3.1.0, Yosys
0.69, Icarus 13.0 and the project's engine. The figures of C2, C6, C7 and C8 were measured again by
``python -m fidal.report.review`` (``reports/review_tt_025C_1v80.txt``) and those of C3 by
``make histogram`` (``reports/histogram_tt_025C_1v80.txt``), each report naming its run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - #
     - case
     - severity
     - outcome
   * - C1
     - ``sdf_cond`` "CLK & D" is legal SDF, but Icarus reports a malformed COND and stops
       annotating the rest of the file; with "&&" it parses and is not annotated.
     - serious
     - ``sdf_cond`` is no longer written. The clear arc is written unconditionally and in four
       ``when`` groups, and the counter's SDF for Icarus must keep the unconditional IOPATH
       alone (``plan:views:counter``).
   * - C2
     - OpenSTA times no clear arc unless ``sta_preset_clear_arcs_enabled`` is set. With it,
       the max and min paths from RESET_B to Q of the released dfrtp_1 take the slowest and
       the fastest of the four ``when`` groups (0.3711 and 0.3663 ns at 0.5 ns and 9.35 fF,
       as the groups interpolate there; the unconditional group gives 0.3711 ns), with no
       warning.
     - minor
     - The STA scripts of the counter set it (``plan:views:counter``).
   * - C3
     - signoff's kit median counts table entries, so the unconditional clear group and the
       four ``when`` groups are 720 of the 1,112 entries. The pooled median is 19.63%; with one
       clear group alone it would be 22.83 to 22.87% (by group), with no clear arc 25.23%.
       dfxtp_4 alone is at 25.3%, and CLK to Q delays are 32.7% below the kit at the median.
     - moderate
     - The library median is the specification's bar and passes with one group as with five.
       The per-class and per-cell medians and the medians with each clear group alone are
       printed by ``make histogram``.
   * - C4
     - A ``when`` is not always writable: dlclkp_1's CLK to GCLK depends on its latch node,
       and edfxtp_1's CLK to Q has a single state.
     - moderate
     - The rule for the other cells is narrowed to arcs with two or more states expressible in
       pins (``plan:rules:side_state_when``).
   * - C5
     - A late collapse of Q after the end of the run.
     - none
     - Did not hold: near the metastable points, collapses came within 690 ps of the event,
       inside every window, and such runs already failed the rule.
   * - C6
     - The rule decides the clear pulse table at 10 ps (187.17 ps) only through Q's held
       value, with nothing on the master latch's storage node.
     - moderate
     - Measured again: bisected afresh the entry is 187.17 ps, and 187.17 ps with every run
       10 ns longer, so no late collapse of Q makes it optimistic. FIDAL does not probe the
       master's node, so its metastable point is not measured. A criterion on that node is
       listed (``plan:rules:clear_pulse_margin``).
   * - C7
     - From 0.13 ns slew the dfxtp_4 pulse tables hold the full-swing ramp itself (the released
       rise table has 220.83 ps at 0.1325 ns and 833.33 ps at 0.5 ns), and at 0.5 ns a
       triangle clock pulse 70% of that wide at 50%, peaking at 1.53 V, still stores both
       levels, so signoff's check 30% short of a table entry would fail there.
     - minor
     - Pessimistic, and signoff samples 10 ps. Listed (``plan:rules:pulse_floor``).
   * - C8
     - A longer run of the same stimulus was said to move Q's crossing by 0.3 to 3.6 ps near a
       boundary, and pulse runs end later as the width grows.
     - minor
     - Did not hold when measured again: near the dfxtp_4 setup boundary at 10 ps slews a run
       4 ns longer moved Q's crossing by 0.00 ps at six offsets from the boundary to 5 ps above
       it. Other slews and the pulse runs are not measured, so the item stays listed
       (``plan:rules:fixed_bisection_window``).

Repairs of the engine and harness
---------------------------------

The released two-cell library was read again with its code, its tests and probes of
libngspice, and the faults below were found in the engine and the test harness. Each was
repaired at its cause. Each failing case was reproduced on revision 7812e9f before its repair,
as the last column says, and each test named there passes after it.

The test stage must take at most 3 minutes on 2 cores. In a run of ``.ci/run`` on a clean clone
of revision 8030228 under ``taskset -c 0,1`` it took 146 s: 320 tests passed and the one listed miss
(``tests:second_simulation:dfxtp_4_hold_fall``) failed as expected. The virtual environment is
its own stage (40 s).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - repair
     - test
   * - E1
     - libngspice slows down with every circuit loaded into one process. The pool switched
       cells inside a worker, a one-worker pool ran its jobs in the calling process, and the
       simulation tests loaded seven circuits into one process.
     - serious
     - A worker process holds one circuit for its whole life (``fidal/spice/pool.py``). A job
       for another circuit starts a new process, in a free slot or in place of the idle worker
       used least recently. The simulator refuses a second circuit, and so does the engine's
       load. Each test circuit runs in a worker of its own.
     - ``tests/sim/test_pool.py::test_two_cells_run_in_two_processes``: on 7812e9f a one-worker
       pool served dfxtp_4 and dfrtp_1 in the test's own process.
       ``tests/unit/test_run.py::test_simulator_holds_one_circuit``,
       ``tests/unit/test_engine_output.py::test_second_circuit_raises``. The second simulation
       of each constraint case in ``tests/sim/test_measure.py`` is one deck for the ngspice
       program with a copy of the cell for each run. Its other time steps flip the verdict at
       the bisected dfxtp_4 hold fall value, a listed miss
       (``tests:second_simulation:dfxtp_4_hold_fall``); every case passes one bisection step
       above its value.
   * - E2
     - A job that ends its worker with ``os._exit(1)``, as a crash inside libngspice would,
       hung the run: ``multiprocessing.Pool`` replaced the worker, whose initializer waited on
       an emptied queue.
     - serious
     - The pool waits on each worker's reply and on its process at once. A worker that ends on
       its own fails every waiting and running job with an error naming the worker, its
       circuit and the job it held, and every later job fails at once.
     - ``tests/sim/test_pool.py::test_dead_worker_fails_the_run`` ends by that error. On
       7812e9f the same job had not returned after 60 s, when the run was killed.
   * - E3
     - The cache key left out the init lines of ``config/sim.toml``, any ``.spiceinit``, the
       model files that the corner's files include in turn (``corners/all.spice`` among them)
       and the code that turns vectors into figures, which only ``MEASURE_VERSION`` guarded.
       Adding ``set ngbehavior=ps`` to the init lines left the key unchanged.
     - serious
     - The key covers the init lines, the ``spinit`` that libngspice runs at start, every model
       file of the include chain and the source of ``fidal/spice/sim.py``,
       ``fidal/spice/engine.py`` and ``fidal/measure/waveform.py``. Each run folder holds an
       empty ``.spiceinit``; a ``.spiceinit`` in the home folder, or one with lines in the
       working folder, is an error. ``MEASURE_VERSION`` is gone.
     - ``tests/unit/test_key.py``, one test per input (sources, loads, shifts, stop time, step
       limit, probes, deck, init lines, ngspice version, ``spinit``, a nested model file, the
       figure code). ``tests/unit/test_kit.py`` follows nested includes;
       ``tests/unit/test_engine_output.py`` has the ``.spiceinit`` cases.
   * - E4
     - The engine passed every error line it did not know: a stderr line was fatal only if it
       held one of eleven words, stdout was never read and the load status was ignored, so
       "Warning: Pd = 0 is less than W." passed as a clean run.
     - serious
     - Every line that a command or the load prints must match the list of harmless lines in
       ``fidal/spice/engine.py`` (or the output a command is run for), and a non-zero status
       raises. ``noinit`` joins the options, so that a transient prints no initial solution.
       The list found one fault at once: an input pulse at its ramp's floor had its times
       written to seven digits, two of them fell together and ngspice warned of PWL times
       that do not rise. Times are now written to thirteen digits and must rise as written.
     - ``tests/unit/test_engine_output.py``: unknown warnings on either stream raise, the lines
       of a good run pass, a load with a non-zero status or an error line raises.
       ``tests/sim/test_measure.py::test_failing_load_names_the_point`` loads a broken fixture
       in libngspice. ``tests/unit/test_run.py`` has the PWL time cases.
   * - E5
     - ``alter`` changes only the sources it names, so a run that left out an input kept the
       previous point's waveform while its cache key said it was never driven. On 7812e9f a
       dfxtp_4 run with no source for D ran and returned a figure.
     - serious
     - The simulator rejects a run whose sources are not exactly the circuit's inputs or whose
       loads are not exactly its outputs, before the cache or libngspice is asked.
     - ``tests/unit/test_run.py::test_run_must_drive_every_input_and_load_every_output``: an
       input missing, an input too many, a load missing.
   * - E6
     - With one worker the simulator ran in the calling process and changed its folder to
       ``build/run/w0``, so ``python -m fidal.verify --out reports/c.txt dfxtp_4`` and
       ``python -m fidal fresh --workers 1 --out build/x`` failed with FileNotFoundError after
       their runs. On 7812e9f the calling process ended a one-worker job in ``build/run/w0``.
     - moderate
     - Every pool runs its jobs in worker processes, and only a worker changes to its run
       folder. The simulator changes no folder. Commit 1290ed7's mend in the benchmark is gone.
     - ``tests/sim/test_pool.py``: ``fidal fresh --workers 1`` and ``fidal.report.verify`` with
       relative output paths, each with its work replaced by one job that starts libngspice in
       the worker; the files land where asked and the test's folder is unchanged.
   * - E7
     - With PDK_ROOT at a folder holding no kit, 31 tests were skipped, and ``test_kit.py`` read
       a fixed kit path. ``.ci/run`` checked only that an ngspice program existed, and asked
       for python3-venv. Tests carried time limits, and ``requirements.txt`` asked for scipy
       and matplotlib, which nothing imports.
     - moderate
     - The tests read the kit through ``Kit()``, which reads PDK_ROOT and fails naming the
       missing path. ``.ci/run`` loads libngspice, requires the version that the README names
       (installing Debian's libngspice0 where none loads, which then fails by name if its
       version differs), checks Magic and asks for the venv package of its Python's own
       version. The tests hold no time limit, and ``requirements.txt`` lists numpy, pytest and
       liberty-parser.
     - ``tests/unit/test_harness.py`` runs the unit tests with PDK_ROOT at a missing folder:
       they fail, name the folder and skip nothing. On 7812e9f the same run skipped 31.
   * - E8
     - This document said who worked the cases of the rule changes, and the figures of C2, C3,
       C6 and C8, R7's 13.5 ps and the pending row ``clear_pulse_margin`` named no run.
     - minor
     - Those rows now say what was found and name the run that measured each figure again.
     - ``python -m fidal.report.review`` (``reports/review_tt_025C_1v80.txt``) and ``make
       histogram`` (``reports/histogram_tt_025C_1v80.txt``).
   * - E9
     - Kit readers lived in ``fresh.py``, ``greatest`` in ``capacitance.py``, the thresholds and
       window sizing in ``delay.py``, ``verify.py`` apart from the other reports, and
       ``Scenario.build`` chained every constraint kind in one 92-line branch. ``Wave.pulse``
       and ``Header.templates`` were unused.
     - minor
     - Timing groups, table indices, pins and areas are read in ``fidal/kit.py`` and
       ``fidal/liberty/tables.py``, ``greatest`` sits with the search in
       ``fidal/measure/bisect.py``, ``Levels``, ``context``, ``settle_time`` and ``SETUP_SLEW``
       in ``fidal/measure/stimulus.py``, and the check of setup and hold is
       ``fidal/report/verify.py``. Each constraint kind has its own stimulus function in
       ``fidal/measure/constraint.py``. The unused code is gone.
     - ``tests/unit/test_scenario.py`` places each kind's edges against a hand calculation of
       their 50% crossings; the moved functions keep their tests.

Repairs of the grids and checks
-------------------------------

The tables of the released two-cell library agreed with independent ngspice runs at points
that no index holds (worst 1.8% for delays and slews, 1.6 ps for setup and hold), but the
checks and grids that should guarantee this had holes, and most transients went to grid points
that were then discarded. Each finding below was repaired at its cause, and both cells were
rewritten from one run with an empty cache at revision 59d5a30 (``reports/run_tt_025C_1v80.txt``
is that run's own log). The stage times of ``.ci/run`` on 2 cores after these repairs are in R8
above: 13.5 minutes on a clean clone of af51afb.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - repair
     - test
   * - G1
     - Refinement checked edge midpoints only. At a cell centre the bilinear error can be the
       sum of the two edge errors: x² + y² on the unit square errs 0.25 at every edge midpoint
       and 0.5 at the centre, so a delay table within 2.5% at every edge midpoint can be 5%
       off at a centre.
     - serious
     - Centres are checked as well as edges. The edge midpoints of a round are settled
       first, and only the centres of cells that no failing edge splits are checked. At a
       failing centre the four edge midpoints of its cell are measured, and the axis that
       leaves the smaller error at the centre is split, or both where they tie.
     - ``tests/unit/test_refiner.py``: ``test_centre_error_is_the_sum_of_the_edges``,
       ``test_centre_splits_the_axis_with_the_larger_edge_error`` (a table whose corners all
       differ), ``test_centre_split_leaves_the_smaller_error``,
       ``test_centre_split_measures_edges_decided_by_verdict`` and
       ``test_centre_of_a_split_cell_is_not_run``.
   * - G2
     - Midpoints cost full searches that were then thrown away: 85% of the 23,141 transients
       of the released library went to midpoint searches, and 1,620 of the 2,297 constraint
       midpoints were discarded after a full search.
     - serious
     - A constraint midpoint or centre is decided by one run at the interpolated value plus
       1.5 ps (must pass for every stored level) and one at minus 1.5 ps (must fail for one).
       A point that misses is searched from those runs and joins the index only when it lies
       more than 1.5 ps from the interpolation. The relaxed run is made once per related slew
       and stored level of a table. A second pulse level is run once at the width found for
       the first and searched only if it fails there. Runs already made narrow a search's
       bracket. The run log gives the transients of every table by kind.
     - ``tests/unit/test_refiner.py``: ``test_verdict_pair``,
       ``test_plus_run_failing_is_searched_and_added``,
       ``test_minus_run_passing_is_searched_and_added``, ``test_verdict_hit_is_not_searched``,
       ``test_searched_midpoint_within_the_bound_is_not_added``, ``test_greatest_over_levels``
       (both orders), ``test_search_takes_a_known_failure_as_its_tight_end``.
       ``tests/sim/test_measure.py::test_relaxed_run_ignores_the_data_slew``: the relaxed
       delays of the four dfxtp_4 setup and hold tables at 0.5 ns clock slew differ by at most
       0.037 ps between 0.01 and 1.5 ns data slew. The release run took 5,879 transients for
       dfxtp_4, above the 5,500 that the architecture estimated; the miss stands on
       ``signoff/pending`` (``budget:transients:plain:dfxtp_4``).
   * - D2
     - The verdict rule broke on pulse widths at the input ramp's floor: in the dfxtp_4 CLK
       min_pulse_width fall table every entry from 0.13 ns slew up is the ramp itself, so the
       run 1.5 ps below raised "edges overlap", and a clamped run passed, adding a point past
       the 13-point limit.
     - serious
     - Where the interpolated value lies within 1.5 ps of the floor no lower run is made,
       because a pass at the floor means the floor itself and a failure bounds the entry
       above it, so either outcome is a hit. No search runs below the floor, and a pass there
       is the entry.
     - ``tests/unit/test_refiner.py``: ``test_floored_pulse_table_adds_no_point`` (its
       boundary raises on any run below the floor) and
       ``test_verdict_at_the_floor_makes_no_run_below_it``. In the release run the dfxtp_4
       CLK pulse tables hold 10 (rise) and 11 (fall) points.
   * - G3
     - The unseen-point check of setup and hold mostly sat on the grid: (0.01, 1.0) ns was an
       entry of all eight tables and (1.0, 0.25) ns lay on index_1, so half of its 32 rows
       tested no interpolation and none lay in a last interval. It also read
       ``build/results``, not the released Liberty.
     - serious
     - ``fidal.report.verify`` reads the tables from ``lib/``, draws three points a table with
       the seed of ``config/verify.toml`` (a cell centre, one in the last interval of both
       indices, one anywhere), refuses any point on an index, and names the run of each file.
       CI runs it on both released cells.
     - ``tests/unit/test_verify.py``: a point on index_1 or index_2 is refused, the drawn
       points lie off both indices on a table whose corners all differ, the same seed gives
       the same draw, a file without its run line fails. ``reports/constraints_tt_025C_1v80.txt``:
       24 of 24 points within 3 ps, the worst 1.20 ps (dfxtp_4 setup fall).
   * - G4
     - Thresholds and edges were untested, and every threshold the tests saw was symmetric:
       a patch that swaps rise with fall and lower with upper in ``Levels`` gave negative
       slews, and all 232 unit tests passed.
     - serious
     - Tests on straight ramps of each edge against hand calculations, with a header whose
       eight thresholds all differ and a derate of 0.6. The header reader now refuses a
       derate outside (0, 1] and slew thresholds out of order, and a slew whose upper crossing
       comes first raises. The swap is the planted fault ``threshold_swap``.
     - ``tests/unit/test_levels.py``; ``tests/faults/threshold_swap.patch`` fails ten of its
       tests, and signoff's faults check reports ``threshold_swap`` caught.
   * - G5
     - The pending guard of ``.ci/run`` let accuracy rows through: ``fidal:arcs:*``,
       ``fidal:arcs``, ``*:reference`` and an item ending in ``/setup_rising/rise`` all passed
       its regular expression.
     - serious
     - ``python -m fidal.pending signoff/pending`` refuses signoff's reference check and any
       arcs row that could cover a delay, slew, setup or hold item, under any configuration
       name or pattern, the project's own check of setup and hold (``verify``), and any row it
       cannot read.
     - ``tests/unit/test_pending.py``: one test for each of those rows, an allowed
       ``fidal:liberty:CELL/CORNER/present`` row, a garbled row, a missing file and the real
       list.
   * - G6
     - The dfrtp_1 clear arc existed only as four ``when`` groups, so a tool or SDF flow that
       ignores ``when`` had nothing to fall back on. Its Q ``max_transition`` was 1.8439 ns,
       above 1.5 ns, the largest slew of every input index: an output at ``max_capacitance``
       drove the next cell's lookup into extrapolation.
     - moderate
     - An unconditional clear group holds the slowest state at every entry, and the four
       states share one index with the slowest held to the bound. ``max_capacitance`` is the
       least load at which a transition table reaches 1.5 ns. The released dfrtp_1 Q has
       ``max_capacitance`` 0.1420362 pF (the kit's is 0.174876 pF) and ``max_transition`` 1.4999998 ns.
     - ``tests/unit/test_writer.py`` (a crossing worked by hand, no crossing, two tables in
       both orders, a table past the limit at its least load, garbled tables, states whose
       indices differ); ``tests/unit/test_released.py`` holds the committed files to their own
       tables; ``test_slowest_state_interpolation_is_bounded``. OpenSTA and Yosys read the
       written library in signoff's liberty check.
   * - G7
     - The benchmark typed in its figures: ``reports/benchmark.md`` took its wall times and
       transient counts from ``BENCH_ARGS``, and its probe line named no revision.
     - moderate
     - ``make bench`` runs the dfxtp_4 CLK to Q table and its two setup tables afresh with 1,
       2 and all workers, counts its own transients, records every circuit load, names the
       revision and takes the whole-library figures from the run log that ``make fresh``
       writes.
     - ``tests/unit/test_bench.py``; ``reports/benchmark.md``.
   * - G8
     - The released files and reports came from runs at earlier revisions and from the
       cache.
     - minor
     - Both cells were rewritten from one run with an empty cache at revision 59d5a30, and the
       histogram, constraint, review and benchmark reports were made again from it.
     - The first line of each file in ``lib/tt_025C_1v80`` names that run; signoff's rebuilt
       check holds the dfxtp_4 file to CI's own run.

Review of the grid rules
~~~~~~~~~~~~~~~~~~~~~~~~

Concrete cases were worked against the findings and the rules above, from those two texts
alone and not from the code, on numpy models of the rules (no ngspice). Each case is kept with
what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - case
     - severity
     - outcome
   * - V1
     - A pulse midpoint between an entry above the floor and one on it, 88 ps above the
       floor: the lower verdict run passes and the search must not step below the floor.
     - serious
     - Holds: every search of a pulse is bounded below by the floor and a pass there is the
       entry, as ``test_floored_pulse_table_adds_no_point`` shows with a boundary that raises
       below the floor.
   * - V2
     - A kink where a pulse meets its ramp floor, between checked points: with
       max(0.371 + 0.2 s, s / 0.6) ns every midpoint holds 1.5 ps while the table is 2.97 ps
       off at the kink.
     - moderate
     - Open. Pulse widths are not among the points that ``fidal.report.verify`` checks, and
       the error at a knee can reach twice the midpoint bound; the row
       ``plan:rules:pulse_floor_kink`` stands on ``signoff/pending``.
   * - V3
     - A table that needs more than 13 points (400 s² ps) leaves a table 6.25 ps off if the
       cap is only noted.
     - moderate
     - Holds: the table raises, and no Liberty is written for that cell.
   * - V4
     - A failing centre whose edge midpoints were decided by verdict has no values for the
       split rule: both choices leave the same error, and floating-point noise or a tie
       splits both axes (5.6 x² + 0.8 y² ps: x should be split).
     - moderate
     - Fixed: the four edge midpoints of a failing centre are measured first
       (``test_centre_split_measures_edges_decided_by_verdict``).
   * - V5
     - A pulse verdict that tests only the first level accepts an 8 ps error when the second
       level is slower.
     - moderate
     - Holds: the plus run must pass for every level and the minus run fail for one
       (``test_verdict_pair``, both orders).
   * - V6
     - Centres may cost more than the 615 transients left by the 4,885 of the replay.
     - moderate
     - Measured: the release run took 5,879 transients for dfxtp_4
       (``budget:transients:plain:dfxtp_4``).
   * - V7
     - The slowest of two crossing linear states is not linear: 300 + 40 s and 320 - 20 s ps
       interpolate to 330 ps at the middle, where the slowest is 320 ps (3.1%).
     - minor
     - Fixed: the slowest state at each entry is held to the bound with the states
       (``test_slowest_state_interpolation_is_bounded``).
   * - V8
     - A midpoint whose search lands exactly 1.5 ps from the interpolation, and a midpoint
       whose plus run fails while its minus run would pass, and the relaxed hold run at the
       slowest data ramp.
     - minor
     - The search starts from the failing verdict run, so no inverted bracket is formed; the
       relaxed delays at 0.01 and 1.5 ns data slew differ by at most 0.037 ps
       (``test_relaxed_run_ignores_the_data_slew``).

Netlist flavours
----------------

Every cell is now characterised on the kit's plain netlist and on Magic's capacitance-only
extraction of its layout (``doc/characterisation.rst``, Netlists). The findings of the design
review that bear on the two flavours are held here with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The two flavours of one cell were written to one build path: CI builds the plain and
       the extracted dfxtp_4 at tt_025C_1v80, the files differ by 30 to 40%, so one
       ``[[rebuilt]]`` pair fails on every run, and an aged stage could seed from the plain
       file.
     - serious
     - Every built path carries the flavour (``build/netlists/FLAVOUR``,
       ``build/lib/FLAVOUR/CORNER``, ``build/results/FLAVOUR/CORNER``, ``build/run/FLAVOUR``,
       the merged library of each flavour), the released extracted files are in
       ``lib/extracted/CORNER``, and each sign-off configuration pairs its own files.
     - ``tests/unit/test_netlists.py::test_flavours_have_their_own_keys_and_paths``: one point
       has two cache keys and every path differs.
       ``tests/sim/test_pool.py::test_extracted_flavour_is_slower``: one CLK to Q point on
       each flavour, the extracted one over 10% slower in both edges. ``tests/unit/test_config.py`` holds each ``[[rebuilt]]`` pair to its
       flavour's folders. The ``.ci/run`` of D3 built both flavours of dfxtp_4 afresh into
       ``build/lib/plain`` and ``build/lib/extracted``, and the ``[[rebuilt]]`` pair of each
       configuration passed; each configuration's ``committed_entry_2pct`` fault failed its
       pair.
   * - D3
     - An aged corner costs about a whole fresh run, not a third, so three characterisation
       stages of dfxtp_4 would take about 39 minutes of CI on 2 cores.
     - serious
     - The aged corner is budgeted at a whole fresh run. The whole ``.ci/run`` is timed on 2
       cores with an empty cache with each issue that adds a stage, and where it overruns a
       smaller cell is rebuilt in that flavour; no grid is coarsened.
     - ``.ci/run`` on clean clones under ``taskset`` on 2 cores with an empty cache and an
       empty HOME, both samples (dfxtp_4 in each flavour) and both configurations:

       A clean clone of 28cd246 under ``taskset -c 2,3``, alone on the machine, took 2,913 s
       (48.6 minutes) and ended SIGNOFF PASS in both configurations: tools 1 s, venv 35 s,
       libngspice 0 s, test 147 s (712 passed, the one listed miss), netlists 2 s, sample-plain
       1,127 s, sample-extracted 1,338 s, merge 3 s, signoff-plain 37 s, signoff-extracted
       24 s, verify-plain 94 s and verify-extracted 103 s (24 of 24 within 3 ps each),
       histogram 2 s, pending 0 s.

       The clone of 7d5b2fb, whose code the final one changed only in the tests, the
       Liberty splitter and the command's error exit, took 2,964 s with the extracted release
       running on the other six cores: tools 1 s, venv 44 s, libngspice 1 s, test 220 s,
       netlists 3 s, sample-plain 1,200 s, sample-extracted 1,247 s, merge 3 s, signoff 28 and
       22 s, verify 95 and 96 s (24 of 24 within 3 ps each), histogram 4 s, pending 0 s.

       The machine ran slower than in R8: the probe of ``fidal.report.bench`` on one core gave
       0.59 s a delay point and 0.36 s a bisection step at revision 3849d7b (before this
       change) and the same at 28cd246, against 0.335 and 0.168 s in ``reports/benchmark.md``,
       and the plain release run took 694 s on 8 cores against 417 s at 59d5a30 for the same
       15,514 transients. At this speed an aged corner of the dfxtp_4 sample, about a whole
       fresh run, would add about 1,250 s and take CI past 60 minutes, so the aged stage must
       come with a smaller sample cell, as the fix says.
