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
     - The kit's 3 by 3 constraint grids miss by up to 13.5 ps between points.
     - serious
     - Points are added on both axes until linear interpolation at every midpoint is within
       1.5 ps. Bisection is seeded from the nearest entry (or from the interpolated value at a
       midpoint) and ends at 0.25 ps.
     - ``python -m fidal.verify`` in CI: direct bisections of setup and hold at (CLK 0.01, D
       1.0), (1.0, 0.25), (0.043, 0.917) and (0.61, 0.187) ns against the tables, within 3 ps,
       with no cache. On the released tables of both cells all 32 lie within 0.82 ps
       (``reports/constraints_tt_025C_1v80.txt`` names the run). ``tests/unit/test_verify.py``
       has the cases at 2.99 and 3.01 ps. dlxtn_1 and the aged corners are not built yet.
   * - R8
     - CI could not fit in 60 minutes once the constraint grids were fixed.
     - serious
     - CI characterises the fixed sample of ``config/sample.toml`` and judges the committed
       per-cell files; ``.ci/run`` prints every stage's time.
     - The sample is dfxtp_4 alone: with both cells on 2 workers the library took 57.6 minutes
       (``reports/benchmark.md``), over the budget with the tests. A clean clone of revision
       6bee69c ran ``.ci/run`` under ``taskset -c 0,1`` with an empty cache and an empty HOME
       in 40.2 minutes and ended SIGNOFF PASS. Its stages: tools 1 s, test 910 s (with the
       virtual environment), sample 1429 s (9031 transients), merge 2 s, signoff 16 s, verify
       54 s, histogram 1 s, pending 0 s. Three other runs used cores 2 to 4 meanwhile.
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
requires the output to keep its new value to the end of the run (case 3). One reviewer, given
the requirements and the architecture with these changes, worked cases against them with OpenSTA
3.1.0, Yosys 0.69, Icarus 13.0 and about 8 minutes of simulation on the project's engine.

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
     - ``sdf_cond`` is no longer written. The four clear groups still give four IOPATHs, which
       the counter's SDF for Icarus must reduce to one (``plan:views:counter``).
   * - C2
     - OpenSTA times no clear arc unless ``sta_preset_clear_arcs_enabled`` is set. With it,
       max and min paths from RESET_B pick the slowest and fastest state (1.3711 and
       1.3663 ns at 0.5 ns and 9.35 fF), with no warning.
     - minor
     - The STA scripts of the counter set it (``plan:views:counter``).
   * - C3
     - signoff's kit median counts table entries, so the four clear groups are 392 of 812
       entries. The pooled median is 21.33%; with one clear group it would be 23.55%, with no
       clear arc 25.25%. dfxtp_4 alone is at 25.3% and CLK to Q delays are 31 to 38% below
       the kit.
     - moderate
     - The library median is the specification's bar and passes with one group as with four.
       The per-class and per-cell medians are printed by ``make histogram`` and kept below.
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
     - The clear pulse table at 10 ps (187.17 ps) lies 0.27 ps above the master's metastable
       point (186.9 ps); the rule decides it only through the held value.
     - moderate
     - Not optimistic at four midpoints checked (0.02 to 1.1 ps above the true width). A
       criterion on the master's node is listed (``plan:rules:clear_pulse_margin``).
   * - C7
     - From 0.13 ns slew the pulse tables equal the full-swing ramp, and a triangle pulse of
       70% of the table still stores both levels, so signoff's 30% check would fail there.
     - minor
     - Pessimistic, and signoff samples 10 ps. Listed (``plan:rules:pulse_floor``).
   * - C8
     - The same stimulus run 4 ns longer moved Q's crossing by 0.3 to 3.6 ps near a boundary,
       and pulse runs end later as the width grows.
     - minor
     - Listed (``plan:rules:fixed_bisection_window``).
