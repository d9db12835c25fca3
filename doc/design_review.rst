Design review
=============

The FIDAL architecture was reviewed before design work began (rows R), and its rules, engine,
grids, netlist flavours and checks were reviewed again as they were built. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.
A run is named by its command and revision or by the report it wrote, and the runs and probes
behind a row are set out under its id in ``reports/design_review_runs.md``. A part that is not
built yet stands on ``signoff/pending`` under the row named there.

Architecture
------------

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "R1", "Side states taken from ``when`` include some that leave the output still (DE = 0 on edfxtp_1, SCE = 1 with D toggling on sdfxtp_2), and those cells lose arcs.", "serious", "Side states come from the Boolean difference of the function or next_state (``fidal/cells.py``), and a select pin is run at either stored level.", "``tests/unit/test_cells.py``, ``reports/design_review_runs.md`` (R1). sdfxtp_2 is released with every state run, edfxtp_1 not yet (``plan:cells:*``)."
   "R2", "A missing output edge in a bisection step was an error, so no constraint could finish.", "serious", "A converged step that fails its rule is a failing step. Only non-convergence, unparsed output or a bracket that does not hold raises.", "``tests/sim/test_measure.py::test_late_data_is_a_failing_step``, ``tests/unit/test_bisect.py``"
   "R3", "One pass rule cannot serve constraints whose correct outcome has no output edge (dfrtp_1 removal, dlclkp_1 hold with GATE rising, dlxtn_1 hold).", "serious", "Output-edge and no-edge rules, chosen per constraint in the cell description. The transparent-path rule comes with dlxtn_1.", "``tests/unit/test_rules.py`` (the transparent path both ways), ``tests/unit/test_scenario.py``, ``tests/sim/test_measure.py`` (a bisection of each cell lands between its ends, and a second simulation of the latch and the clock gate passes at the value and fails 5 ps short), and the release of dlxtn_1 and dlclkp_1 at e9a80bc."
   "R4", "Aged tables made by ``alter`` of delvto while signoff simulates a netlist with a gate-series source.", "serious", "Aged netlists use a build-time copy of the kit's device subcircuit with a dvt parameter. The series source serves only the single-device cross-check.", "The cross-check is built (``tests/unit/test_crosscheck.py``, ``tests/sim/test_crosscheck_devices.py``) and misses 1% at 43.1 mV (``tests:ageing:delvto_cross_check``, ``reports/ageing/crosscheck.txt``). The aged netlist and ``alter`` give the same delvto and I_D of NMOS X14 and PMOS X0 of dfxtp_4 within 0.1%, and a zero age gives the fresh CLK to Q to the printed digit (``tests/sim/test_aged_netlist_runs.py``). Aged corners are not built yet (``plan:ageing:aged_corners``)."
   "R5", "``alter`` values persist in a loaded circuit, so a fresh point after an aged one kept the aged delay.", "serious", "Every point sets delvto on every device, the kit's value plus the point's shift.", "``tests/sim/test_measure.py::test_aged_point_does_not_persist``, ``tests/unit/test_run.py``, and after one stress step every NMOS delvto above the kit's value and every PMOS one below (``tests/sim/test_stress_periods.py``)."
   "R6", "The stress period starts from an arbitrary stored state.", "serious", "``.ic`` on the storage nodes, a settling period and a state check.", "``tests/sim/test_stress_periods.py``: from Q = 0 and Q = 1 starts every dfxtp_4 device above 1e-6 of the largest stress agrees within 1%. X27, at 1e-7 of it, differs by 2.2% (``tests:stress:weak_devices``)."
   "R7", "The kit's 3 by 3 grids miss the released setup and hold tables between their points, by up to 23.79 ps.", "serious", "Points are added on both axes until every edge midpoint and cell centre holds 1.5 ps (G1, G2).", "``python -m fidal.report.review`` on the release at 774981d (``reports/review_tt_025C_1v80.txt``). U1 checks the tables between their points."
   "R8", "CI could not fit in 60 minutes once the constraint grids were fixed.", "serious", "CI characterises the sample of ``config/sample.toml`` (dfxtp_4 plain, the clock gate dlclkp_1 extracted), judges the committed files and logs stage times in ``build/ci_stages.txt``.", "``.ci/run`` on a clean clone of e1f4168 (six cells, stress, the aged sample) on 4 cores passed in 1,556 s (``reports/ci_stages_4cores.txt``), ``reports/design_review_runs.md`` (R8)."
   "R9", "A two-cell CI sample cannot satisfy a configuration written for a merged library.", "serious", "Committed per-cell files in ``lib/``, judged by signoff. The sample's files are its ``[[rebuilt]]`` pairs.", "The ``[[fault]]`` ``committed_entry_2pct`` of each configuration raises one committed entry by 2%, and signoff's faults check sees the rebuilt pair fail in CI."
   "R10", "The plain median passes only because slews are pooled with delays.", "moderate", "Pooled, per-class and per-cell medians for every cell. A cell that pushes the median over the bound is left out and named.", "The plain pooled median of the six cells is 19.7% over 2,932 entries, 32.9% for CLK to Q delay, 20.5% for the latch's D to Q delay and 25.3% for dfxtp_4, and the extracted one 3.6% (``reports/histogram_tt_025C_1v80.txt``, at a56339a)."
   "R11", "OpenSTA's default SDF leaves the typical value empty and Icarus falls back silently.", "moderate", "``write_sdf -include_typ``, and the Icarus bench fails on an unmatched IOPATH.", "Not built yet (``plan:views:counter``)."
   "R12", "One multiplying derate cannot serve positive and negative checks.", "moderate", "The Tcl derates carry ``-cell_delay`` factors only, and constraints are published in the aged Liberty.", "Not built yet (``plan:ageing:derates``)."
   "R13", "Bond-breaking current per device makes a wide device age faster than a narrow one at the same current density.", "moderate", "I_D per unit width in I_BB.", "``tests/unit/test_stress.py`` (equal current density at 0.42 and 1.0 um), and the four parallel output NMOS of dfxtp_4 within 3.2581 to 3.2582 mV at 10y in the stress run at 944e66e (``reports/ageing/dfxtp_4.txt``)."
   "S1", "Aged corners have no aged support cells, so an aged counter would time its logic fresh and understate end-of-life growth.", "serious", "Stress, aged netlists and aged Liberty for the support cells, judged in ``signoff/fidal_aged.toml``.", "Not built yet (``plan:rules:aged_support_cells``)."
   "S2", "Keeping only the slowest side state hides the fastest, which hold analysis needs.", "moderate", "Each sensitising state of a delay arc is a timing group with its ``when``, beside an unconditional group that holds the slowest state (J3).", "The dfrtp_1 clear arc and sdfxtp_2's four CLK to Q states, each group simulated in its own state by signoff's arcs check."
   "S3", "A clock-gate hold with GATE falling passes on a runt GCLK pulse.", "moderate", "The output-edge rule also requires the output to stay within 10% of its new rail to the end of the run.", "``tests/unit/test_rules.py``. Clock gate not built yet (``plan:rules:clock_gate_runt``)."
   "S4", "Requiring every aged delay to be at least the fresh one rejects correct models where an aged device lets go earlier on a slow input.", "moderate", "Aged-at-least-fresh on named arcs at fast slews only. Elsewhere the change must match direct runs in sign and size.", "Not built yet (``plan:rules:aged_at_least_fresh``)."
   "S5", "DE setup falling, DE hold rising and clock-gate setup falling have no output edge.", "moderate", "The no-edge rule for those, the output-edge rule for their opposites.", "Not built yet (``plan:rules:no_edge_enable``)."

Rules and views
---------------

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "C1", "``sdf_cond`` ""CLK & D"" is legal SDF, but Icarus reports a malformed COND and stops annotating the rest of the file.", "serious", "No ``sdf_cond`` of that form is written (J3 writes the kit's form), and the counter's SDF for Icarus keeps the unconditional IOPATH.", "Not built yet (``plan:views:counter``)."
   "C2", "OpenSTA times no clear arc unless ``sta_preset_clear_arcs_enabled`` is set.", "minor", "The counter's STA scripts set it.", "``reports/review_tt_025C_1v80.txt`` finds no path without it and 0.3711 and 0.3663 ns with it, the slowest and fastest of the four ``when`` groups."
   "C3", "signoff's kit median counts table entries, so the five clear groups are 720 of the 2,932 plain entries.", "moderate", "The library median is the specification's bar and passes with one clear group as with five. Per-class, per-cell and one-group medians are printed.", "``reports/histogram_tt_025C_1v80.txt`` gives 19.73% pooled, 20.62 to 20.89% with one clear group alone and 21.52% with no clear arc."
   "C4", "A ``when`` is not always writable, as dlclkp_1's CLK to GCLK hangs on its latch node and edfxtp_1's CLK to Q has one state.", "moderate", "The per-state rule is narrowed to arcs with two or more states expressible in pins. CLK to GCLK has one state (GATE = 1) and is written without ``when``.", "The released dlclkp_1 and edfxtp_1, each with one CLK group, and sdfxtp_2 with four (``tests/unit/test_writer.py``)."
   "C5", "Q collapses after the end of a run near a metastable point.", "moderate", "Every constraint and pulse boundary is judged again in a longer window (U3).", "``python -m fidal.report.window`` (U3)"
   "C6", "The dfrtp_1 clear pulse width is decided only through Q's held value, with nothing on the master latch's storage node.", "moderate", "Listed until a criterion on that node is built (``plan:rules:clear_pulse_margin``).", "``reports/review_tt_025C_1v80.txt`` gives 187.18 ps released at 10 ps, 187.17 ps bisected afresh and 187.17 ps with every run 10 ns longer."
   "C7", "The dfxtp_4 pulse tables hold the full-swing ramp. At 0.5 ns slew a triangle pulse 70% as wide stores both levels, so signoff's run 30% short would fail.", "minor", "Pessimistic, and signoff samples 10 ps. Listed (``plan:rules:pulse_floor``).", "``reports/review_tt_025C_1v80.txt`` (both levels stored at 0.5 ns), ``reports/design_review_runs.md`` (C7)"
   "C8", "A run 4 ns longer was used to show that the bisection window is long enough, but it compared crossings only and could not fail.", "minor", "Replaced by the window check (U3).", "U3"

Engine and harness
------------------

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "E1", "libngspice slows down with every circuit loaded into one process, and the pool switched cells inside a worker.", "serious", "A worker process holds one circuit for its whole life, and another circuit starts a new process.", "``tests/sim/test_pool.py::test_two_cells_run_in_two_processes``, ``tests/unit/test_run.py::test_simulator_holds_one_circuit``"
   "E2", "A worker that ended with ``os._exit(1)``, as a crash inside libngspice would, hung the run.", "serious", "A worker that ends fails every waiting job with its circuit and job named.", "``tests/sim/test_pool.py::test_dead_worker_fails_the_run``"
   "E3", "The cache key left out the init lines, ``.spiceinit``, nested model files and the code that turns vectors into figures.", "serious", "The key covers all of them. A ``.spiceinit`` in HOME, or one with lines in a run folder, is an error.", "``tests/unit/test_key.py`` (one test an input), ``tests/unit/test_engine_output.py``"
   "E4", "The engine passed every libngspice line it did not know, so ""Warning: Pd = 0 is less than W."" passed as a clean run.", "serious", "Every printed line must be on the list of harmless lines, and a non-zero status raises.", "``tests/unit/test_engine_output.py``, ``tests/sim/test_measure.py::test_failing_load_names_the_point``"
   "E5", "``alter`` changes only the sources it names, so a run that left out an input kept the previous point's waveform.", "serious", "A run must drive every input and load every output of its circuit.", "``tests/unit/test_run.py::test_run_must_drive_every_input_and_load_every_output``"
   "E6", "With one worker the simulator ran in the calling process and changed its folder, so relative output paths failed.", "moderate", "Every pool runs its jobs in worker processes, and only a worker changes folder.", "``tests/sim/test_pool.py`` (fresh and verify with one worker and relative paths)"
   "E7", "With PDK_ROOT at a folder holding no kit, tests were skipped.", "moderate", "Tests read the kit through ``Kit()``, which fails naming the path. ``.ci/run`` loads libngspice and requires the version that the README names.", "``tests/unit/test_harness.py``"
   "E8", "This document said who worked the cases, and some figures named no run.", "minor", "Every figure names the run and report that made it.", "This table"
   "E9", "Kit readers, the search helpers and the thresholds were spread over the measurement modules, and one branch built every constraint stimulus.", "minor", "Kit readers in ``fidal/kit.py`` and ``fidal/liberty/tables.py``, thresholds and windows in ``fidal/measure/stimulus.py``, a stimulus function a constraint kind.", "``tests/unit/test_scenario.py`` places each kind's edges against a hand calculation."

Grids
-----

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "G1", "Refinement checked edge midpoints only, and a bilinear centre error can be the sum of the edge errors (x² + y² errs 0.25 at the edges and 0.5 at the centre).", "serious", "Cell centres are checked beside edge midpoints. At a failing centre the axis that leaves the smaller error is split.", "``tests/unit/test_refiner.py`` (a table whose corners all differ)"
   "G2", "Constraint midpoints cost full searches, most of which were then discarded.", "serious", "A midpoint is decided by a verdict pair at plus and minus 1.5 ps and searched only when it misses. A relaxed run serves a row of a setup or hold table (U4).", "``tests/unit/test_refiner.py``. Transients against ``budget:transients:plain:dfxtp_4`` in ``reports/design_review_runs.md`` (G2)."
   "G3", "The first unseen-point check sat on the grid and read ``build/results``.", "serious", "It reads the released Liberty. Superseded by U1.", "U1"
   "G4", "Thresholds and edges were untested, and every threshold the tests saw was symmetric.", "serious", "Tests against hand calculations with a header whose eight thresholds all differ.", "``tests/unit/test_levels.py``, and the planted fault ``threshold_swap``, caught in signoff's faults check."
   "G5", "The pending guard was a regular expression that ``fidal:arcs:*`` and ``*:reference`` passed.", "serious", "``python -m fidal.pending``, widened by U2 and J7.", "U2, J7"
   "G6", "The clear arc existed only as four ``when`` groups, and Q's ``max_transition`` went past the largest input slew of every index.", "moderate", "An unconditional clear group holds the slowest state. ``max_capacitance`` is the least load at which a transition table reaches 1.5 ns.", "``tests/unit/test_writer.py``, ``tests/unit/test_released.py``, and signoff's liberty check reads the files with OpenSTA and Yosys."
   "G7", "The benchmark typed in its figures.", "moderate", "``make bench`` measures every figure it prints or reads it from the run log it names.", "``tests/unit/test_bench.py``, ``reports/benchmark.md``"
   "G8", "Released files and reports came from runs at earlier revisions and from the cache.", "minor", "Every release is one run with an empty cache, and its first line names it.", "signoff's rebuilt check holds the dfxtp_4 files to CI's own run."
   "V1", "A pulse midpoint 88 ps above the ramp floor whose lower verdict passes could search below the floor.", "serious", "Every pulse search is bounded below by the floor, and a pass there is the entry.", "``tests/unit/test_refiner.py::test_floored_pulse_table_adds_no_point``"
   "V2", "Between checked points a pulse table can err by twice the midpoint bound at the knee on its ramp floor, as a width of max(0.371 + 0.2 s, s / 0.6) ns does.", "moderate", "The knee is placed in the index exactly (I1), and ``python -m fidal.report.verify`` checks pulse widths at points that no table saw.", "I1, and 21 pulse-width points in each flavour within 3 ps (``reports/constraints_*tt_025C_1v80.txt``, U1)."
   "V3", "A table that needs more than its point limit (17, first 13) would be left coarse if the cap were only noted.", "moderate", "The table raises, and no Liberty is written for that cell.", "``tests/unit/test_refiner.py::test_table_past_its_point_limit_raises``"
   "V4", "A failing centre whose edge midpoints were decided by verdict has no values for the split rule.", "moderate", "The four edge midpoints of a failing centre are measured first.", "``tests/unit/test_refiner.py::test_centre_split_measures_edges_decided_by_verdict``"
   "V5", "A pulse verdict that tests only the first level accepts an error when the second level is slower.", "moderate", "The plus run must pass for every level and the minus run fail for one.", "``tests/unit/test_refiner.py::test_verdict_pair`` (both orders)"
   "V6", "Centres may cost more transients than the budget leaves.", "moderate", "Measured and listed.", "``budget:transients:plain:dfxtp_4``, ``budget:transients:extracted:dfxtp_4``"
   "V7", "The slowest of two crossing linear states is not linear (300 + 40 s and 320 - 20 s ps interpolate to 330 ps where the slowest is 320 ps).", "minor", "The slowest state at each entry is held to the bound with the states.", "``tests/unit/test_refiner.py::test_slowest_state_interpolation_is_bounded``"
   "V8", "A search landing exactly 1.5 ps from the interpolation, or a plus run that fails while the minus run would pass, could form an inverted bracket.", "minor", "The search starts from the failing verdict run.", "``tests/unit/test_refiner.py::test_search_takes_a_known_failure_as_its_tight_end``, ``tests/unit/test_bisect.py``"

Netlist flavours
----------------

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "D1", "Both flavours of a cell were written to one build path, so one ``[[rebuilt]]`` pair failed on every run and an aged stage could seed from the plain file.", "serious", "Every built path carries the flavour, and each configuration pairs its own files.", "``test_netlists.py::test_flavours_have_their_own_keys_and_paths``, ``test_config.py``, ``tests/sim/test_pool.py::test_extracted_flavour_is_slower``"
   "D2", "The verdict rule broke on pulse widths at the input ramp's floor, where a run 1.5 ps below cannot be built.", "serious", "Within 1.5 ps of the floor no lower run is made, because either outcome bounds the entry.", "``tests/unit/test_refiner.py::test_verdict_at_the_floor_makes_no_run_below_it``"
   "D3", "An aged corner costs about a whole fresh run, so three characterisation stages of dfxtp_4 would not fit CI.", "serious", "The aged corner is budgeted at a whole fresh run, and CI is timed on 4 cores with every issue that adds a stage. Where it overruns, a smaller cell is rebuilt.", "R8's run and its probes (I4). The joint run of dlclkp_1 at the fresh corner, 1y and 10y took 7,988, 6,459 and 6,628 transients (``reports/run_extracted_aged_tt_025C_1v80_dlclkp_1.txt``), so an aged corner seeded from the fresh values costs about four fifths of the fresh one."

Checks of constraints
---------------------

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "U1", "The unseen-point check drew on the refiner's own points (centres, and points refused only within 1e-9 of an entry), and recovery and removal had no check.", "serious", "Points keep a tenth of an interval clear of each entry and of the centre, and recovery and removal are checked alike, ``reports/design_review_runs.md`` (U1).", "``tests/unit/test_verify.py``, 147 of 147 points within 3 ps in each flavour, worst 1.33 ps plain and 1.45 ps extracted (``reports/constraints_*tt_025C_1v80.txt``)."
   "U2", "The pending guard passed ``fidal:arcs:...dfrtp_1.../recovery/CLK-RESET_B/rise``, signoff's only run of that released value, and ``fidal:rebuilt`` for a stale library.", "serious", "Arcs rows of timing tables and all reference, rebuilt, unseen-point and timed-path rows are refused. Capacitance, leakage, energy and ``tests:`` rows pass.", "``tests/unit/test_pending.py`` (refused and allowed rows of each kind, garbled rows) and the pending stage of ``.ci/run``"
   "U3", "C8's longer run shared its first 4 ns with the usual run, as ngspice does not look ahead, and never applied the pass rule, so it could not fail.", "moderate", "``python -m fidal.report.window`` bisects each released boundary afresh at its index ends and judges both ends with every run 10 ns longer, naming any flip.", "``tests/unit/test_window.py``. No flip at any of the 174 points of either flavour (``reports/window_*tt_025C_1v80.txt``), and CI runs it."
   "U4", "A recovery table took one relaxed run a clock slew, at the least RESET_B slew, but the relaxed delay moves with RESET_B's slew and the boundary many times more.", "serious", "Every recovery point makes its own relaxed run, and both flavours were released again.", "``tests/unit/test_relaxed.py``, ``tests/sim/test_measure.py``, U1. The earlier 3.14 ps miss is in ``reports/design_review_runs.md`` (U4)."
   "U5", "C7 printed the full-swing ramp as the slew over 0.6, which holds only for 20 to 80% thresholds.", "minor", "The ramp comes from the header's driver waveform.", "``tests/unit/test_review.py`` (625.00 ps at 0.5 ns with 10 to 90% thresholds)"

Index and reproduction
----------------------

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "I1", "An aged corner on the shared index breaks a table's point limit at the pulse-width knee, which ageing moves to slower slews.", "serious", "A pulse table's knee is bisected on the related slew on a 0.5 ps lattice and placed in the index exactly. The limit holds for the joint index of every corner.", "``tests/unit/test_index.py``, ``reports/design_review_runs.md`` (I1). Each flavour's five pulse tables hold 4 to 7 entries (``reports/run_*tt_025C_1v80.txt``). On its committed index dlclkp_1 at 10y stopped with its CLK pulse knee adding 0.1915 ns, and the joint run put that entry in the fresh corner and both ages (8 entries)."
   "I2", "The shared index had no owner, so an entry added by one corner had no fresh value and each corner could pass against its own committed index.", "serious", "One committed index a cell and flavour (``lib/index/CELL.json``, ``lib/extracted/index/CELL.json``), refined over every corner and read by every rebuild.", "``tests/unit/test_committed_index.py`` (each committed corner against its index, and every released corner listed in it), ``tests/unit/test_index.py`` (a missing, garbled or foreign file or table), and the joint run of dlclkp_1 (``fresh --age``) whose one index lists its three corners."
   "I3", "A rebuild seeded entries from neighbours of earlier rounds, so they moved by up to 0.2 ps and a correct library could fail rebuilt on every run.", "serious", "Each entry and joined midpoint is searched from its own seed, and a verdict rests only on its point and neighbours. CI rebuilds from the committed index.", "``tests/unit/test_index.py``, ``tests/sim/test_rebuild.py``, rebuilds that equal the release entry for entry, ``reports/design_review_runs.md`` (I3). An aged entry is searched from the fresh value at its point, 3 ps each way (``tests/unit/test_aged_netlist.py``)."
   "I4", "The CI budget at the end state has no margin, and a 4-core time measured on a fast day understates a slow one.", "moderate", "CI is timed on 4 cores for every stage-adding issue and scaled by the slowest one-worker probe beside it. The extracted sample moves to the latch or clock gate.", "1,556 s at e1f4168, with the stress of six cells, the cross-check, the guideline estimate and the aged sample (``reports/ci_stages_4cores.txt``), about 2,670 s at the probe ratio of the run at b42fbe3, ``reports/design_review_runs.md`` (I4). The extracted sample moved to dlclkp_1, whose rebuild from its committed index took 7,806 transients in 203 s at a56339a, against 7,914 in 262 s for dlxtn_1 and 446 s for dfxtp_4 at aa94ad3, on 4 cores with no cache, each equal to its committed file (``reports/rebuild_extracted_*.txt``)."

Side states and power
---------------------

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "P1", "A setup of DE rising starts with DE low, where the flop keeps what it held, and the first clock pulse cannot store the state's level from the event's inputs.", "serious", "The first pulse takes the fewest other levels that store it (DE and D high), back at the event's levels 0.3 ns after its edge. The event moves 0.3 ns later.", "``tests/unit/test_cells.py::test_preparation_stores_the_level_whatever_was_stored``. The plain flops need none."
   "P2", "DE falling at setup and rising at hold keep the stored level, so no output edge shows a pass.", "serious", "Each state's rule follows from the next state. A capture that keeps the stored level takes the no-edge rule, and both stored levels are states.", "``tests/unit/test_cells.py::test_enable_states_hang_on_the_stored_level``, ``test_enable_hold_rules``"
   "P3", "Leakage with ``.ic`` on both storage nodes at Q forces the master against its input while CLK is low and D differs from Q.", "serious", "The master starts at the state's level, the next state while CLK is low. With Q held, current must agree within 1% at both ends of a 2 ns run's second half.", "``tests/unit/test_power.py::test_storage_levels_of_a_flop``, ``tests/sim/test_energy.py``, ``reports/design_review_runs.md`` (P3)."
   "P4", "On the extracted netlists an operating point under ``.ic`` converges only by dynamic gmin stepping, whose two notes the engine took for errors.", "moderate", "The two notes are harmless lines, and any other line still raises.", "``tests/unit/test_engine_output.py::test_dynamic_gmin_stepping_passes``, and a leakage probe of every state of edfxtp_1 and sdfxtp_2 on the extracted netlists."
   "P5", "Internal energy with the load's charge left in, halved or taken from the wrong edge.", "moderate", "The supply charges the load on the rising output only, so CV² comes off the rise.", "``tests/sim/test_energy.py`` (a fixture capacitor gives C V² on the rise only, within 1%, and dfxtp_4 into 300 fF keeps under a fifth of C V²)"
   "P6", "Leakage from VPWR alone misses the n-well. Plain dfxtp_4 gave 13.6 pW in !CLK&D&!Q against 79.8 pW from every source, and signoff failed two of three states.", "serious", "Leakage is the power of every source (VPWR, VPB and the inputs held high), and energies take VPB's charge with VPWR's.", "The same states gave signoff's 79.75 pW and 66.96 pW at the gmin of that time (1e-12 S), which P10 lowered."
   "P7", "A held clear was taken to empty the master in every state, but dfrtp_1's master follows D while CLK is low, and the settle check refused !RESET_B&!CLK&D&!Q.", "serious", "A clear empties the master only while CLK is high. While CLK is low the master starts at the next state.", "``tests/unit/test_power.py::test_clear_empties_the_holding_latches``, the released dfrtp_1 runs, ``reports/design_review_runs.md`` (P7)."
   "P8", "The setup of D falling on edfxtp_1 needed more than 13 clock slews in both flavours (runs at 33ca9ab), so the cell was left out.", "moderate", "Halving reaches the smooth table's bend below 0.1 ns clock slew late. The limit is 25 points (P11), and geometric midpoints would move every committed index.", "A probe at ed48b12, the stopped runs at bff0d17 and the release of edfxtp_1 at a208986 (14 by 11 plain, 11 by 9 extracted), ``reports/design_review_runs.md`` (P8)."
   "P9", "The DE boundaries of edfxtp_1 did not settle under refinement, their worst midpoints at 2.9 to 15.9 times the 1.5 ps bound at 9 by 9.", "serious", "The low phase before the capture was sized without DE, and a slow DE edge started as the master opened. Settled runs (J1) fix it.", "Probes at bff0d17, be395c7 and c83a9ff, ``reports/design_review_runs.md`` (P9), and the release of edfxtp_1 at a208986, whose DE tables settled at up to 20 by 24."

Settled runs, gmin and the clear
--------------------------------

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "J1", "A settled-cell rule timed from the preceding clock edge would take the capture edge for a positive hold or removal, and recovery and removal had no first pulse.", "serious", "Edges before the capture wait for the first pulse's fall ramp, the settle time and 0.3 ns, and recovery and removal get a first pulse.", "``tests/unit/test_scenario.py``, ``tests/sim/test_measure.py`` and the release at d5ebb27, ``reports/design_review_runs.md`` (J1)."
   "J2", "A fresh bisection with the low phase 1 ns longer cannot be held to 0.5 ps (extracted dfxtp_4 hold fall moved from -493.73 ps to -494.98 ps).", "serious", "With the low phase 1 ns longer, a run 1.5 ps relaxed of each released boundary must pass at every level and one 1.5 ps tight must fail at one.", "``tests/unit/test_window.py``, ``tests/sim/test_measure.py``. No flip and no miss at 174 of 174 points in each flavour (``reports/window_*tt_025C_1v80.txt``)."
   "J5", "The window check over every released cell outgrows the CI budget (57 s plain and 77 s extracted for 50 points at 9199a39, about 17 minutes at the end state).", "serious", "CI runs the window check on the tables that it rebuilds (the sample's, with ``--lib``), and a release runs it on every cell and commits the report.", "``tests/unit/test_window.py::test_committed_report_judges_the_release``, the window stages of ``.ci/run`` (``reports/ci_stages_4cores.txt``)"
   "P10", "Every deck ran at ngspice's gmin of 1e-12 S, which put 1.8 pA across every reverse-biased junction (dfxtp_4 drew 82.47 pW in CLK&D&!Q, 28.91 pW at 1e-15 S).", "serious", "``gmin=1e-15`` in ``config/sim.toml`` and both signoff configurations. A leakage run at a tenth of it must agree within 1%, and every run sets its gmin.", "``test_power.py``, ``test_run.py``, ``test_key.py``, ``tests/sim/test_energy.py`` and signoff at ea1d47e, ``reports/design_review_runs.md`` (P10)."
   "H1", "dfrtp_1's master feeds back through a clocked NAND with RESET_B whose inner nodes float under a held clear with CLK low, and one history gave a failing removal.", "serious", "Recovery and removal take the greater of two histories of the clear (a first pulse under it, a 1 stored before it falls). No other history was searched.", "``tests/sim/test_measure.py::test_recovery_and_removal_keep_the_greater_history``, ``reports/design_review_runs.md`` (H1)."

Side states, rebuilds and the pending list
------------------------------------------

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "J3", "``when`` groups without ``sdf_cond`` gave k+1 bare IOPATHs that nothing tells apart, and Icarus took the last. The writer refused states that differ in sense.", "serious", "Groups carry ``sdf_cond`` in the kit's form (``CLK==1'b1 && D==1'b0``). Their slowest follows as an unconditional group without it, non_unate if senses differ.", "``test_writer.py``, ``test_sdf.py`` and ``reports/design_review_runs.md`` (J3). The released dfrtp_1 files were written again at 774981d."
   "J6", "A rebuild was held only to signoff's 1% or 0.5 ps, where the reference manual has it exact, and ``make sample-*`` silently used the kit's grids without an index.", "serious", "``fresh --index`` fails where refinement would add a point (unless ``--extend-index``), and ``fidal.liberty.compare`` holds rebuilds to committed files.", "``tests/unit/test_refiner.py``, ``test_index.py``, ``test_compare.py``, ``test_sample_stage.py`` and ``reports/design_review_runs.md`` (J6)."
   "J7", "The pending guard let a row excuse signoff's faults check, which is the proof that the rebuilt check can fail, and its logic and liberty checks.", "serious", "``fidal/pending.py`` refuses faults, logic and liberty rows outside the project's names, save a whole liberty ``CELL/CORNER/present`` or ``CORNER/present`` item.", "``tests/unit/test_pending.py`` (a refused and an allowed row of each kind, garbled rows)"
   "P11", "sdfxtp_2's setup of SCE rising, the greater of two side states, still added 3 clock slews at 16 by 17 (worst midpoint 1.62 times the bound), past the limit of 17.", "moderate", "The point limit is 25. It bounds the cost of a table, and the 1.5 ps bound of its midpoints is unchanged.", "The plain run at 158d859, stopped at that round, and the release runs of sdfxtp_2 (``reports/run_*tt_025C_1v80_sdfxtp_2.txt``)."
   "P12", "A hold search could not go below the offset at which the pin's two edges meet. Extracted edfxtp_1 still held D falling there (-695 ps at 0.01 ns clock, 1.5 ns D slew), and its run stopped.", "serious", "Below that offset the pin's first edge comes earlier and the capture waits, so the two edges stay 50 ps apart. The search reaches twice the relaxed offset, as a setup search does.", "``test_scenario.py`` (the two edges 50 ps apart below it, the capture unchanged above it), a probe at a208986 and the release of edfxtp_1 (``reports/design_review_runs.md``, P12)."

Latch and clock gate
--------------------

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "L1", "A latch hold judged from the closing edge raised 'did not start from the expected state' where D left well before it (dlxtn_1 hold fall at 0.01/0.5 ns, -400 ps), because the open latch had followed D.", "serious", "A latch hold is judged by the no-edge rule from D's leaving edge, as its setup is judged from D's edge.", "``tests/unit/test_scenario.py``, ``tests/sim/test_measure.py`` (a bisection and a second simulation of dlxtn_1 hold fall), ``reports/design_review_runs.md`` (L1)."
   "L2", "A short low CLK pulse of the clock gate that passes 0 raised at 0.132 ns slew (220 ps), because GCLK was still falling when the closing edge began.", "serious", "A pulse that passes 0 is judged from the opening edge: GCLK falls with CLK within 10% of the relaxed delay and stays low to the end.", "``tests/unit/test_scenario.py``, ``tests/sim/test_measure.py`` (the pulse of each cell), the release of dlclkp_1 at e9a80bc."
   "L3", "The clock gate writes no ``function`` for GCLK, so a wrong ``state_function`` is not caught by OpenSTA 3.1.0, which read ``(CLK*IQ)`` without a warning in a probe.", "moderate", "``state_function`` and ``statetable`` are built from the description and refuse any other form (a product without both pins, a bracketed or inverted pin).", "``tests/unit/test_writer.py``, ``tests/sim/test_liberty_sta.py`` (OpenSTA's arcs equal its arcs of the kit's cells)."
   "L4", "Every GATE setup rise run left the GCLK NAND's inner node below ground. GATE high earlier in the open phase needs 4 to 5 ps more.", "serious", "The greatest of three open-phase histories.", "``test_clock_gate_history.py``, the release at 2db5262."

Hot-carrier stress
------------------

.. csv-table::
   :header: "#", "failing case", "severity", "fix or reason for none", "test or run"
   :widths: 5, 30, 9, 28, 28

   "A1", "libngspice garbled an ``alter`` of a 33-point clock PWL (1,115 characters) without a word. Two fresh workers parted by 3.5e-9 in the stress figures, or one failed with 'missing }'.", "serious", "The engine refuses commands over 960 characters. A stressed circuit holds the workload's waveforms in its deck, a few points a line.", "``tests/unit/test_engine_output.py``, ``tests/unit/test_run.py``, ``reports/design_review_runs.md`` (A1)."
   "A2", "``pytest.approx`` with a relative tolerance alone keeps its absolute default of 1e-12, so a test of mean bond-breaking currents near 1e-17 A/m passed a 2.2% difference.", "moderate", "Every comparison of such small figures sets ``abs=0``.", "``tests/sim/test_stress_periods.py``, ``tests/unit/test_stress.py``"
