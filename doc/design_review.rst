Design review
=============

The plan was reviewed once before design work began, and its findings R1 to R13 changed
it. This table holds each finding with the failing case, its severity, the fix, and the test
or run that covers it. A finding whose part is not built yet names that part, and the part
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
       clear arc reaches Q in every state of CLK and D, and each state is simulated
       (``fidal/cells.py``).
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
     - ``python -m fidal.verify`` in CI: direct bisections of dfxtp_4 setup and hold at (CLK
       0.01, D 1.0), (1.0, 0.25), (0.043, 0.917) and (0.61, 0.187) ns against the tables, within
       3 ps, with no cache. ``tests/unit/test_verify.py`` has the cases at 2.99 and 3.01 ps.
       dlxtn_1 and the aged corners are not built yet.
   * - R8
     - CI could not fit in 60 minutes once the constraint grids were fixed.
     - serious
     - CI characterises the fixed sample of ``config/sample.toml`` and judges the committed
       per-cell files; ``.ci/run`` prints every stage's time.
     - Stage times of the run under ``taskset -c 0,1`` are below.
   * - R9
     - A two-cell CI sample cannot satisfy a configuration written for a merged library.
     - serious
     - Committed per-cell files in ``lib/tt_025C_1v80/``; ``signoff/fidal.toml`` judges them and
       pairs the sample's files in ``[[rebuilt]]``.
     - The CI run below. The planted 2% edit of a committed entry is not built yet.
   * - R10
     - The plain-netlist median passes only because slews are pooled with delays.
     - moderate
     - Pooled and per-class medians measured for every cell as soon as its tables exist; a cell
       that pushes the median over is left out and named.
     - ``make histogram`` in CI, and the figures below.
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

A second reading of the plan gave five cases. Each that held is kept here with what was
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
     - Holds for the plan. Not built yet: stress, aged Liberty, support cells and counter.
     - ``plan:rules:aged_support_cells``
   * - 2
     - Keeping only the slowest side state hides the fastest one, which hold analysis needs.
     - Holds for the plan. The only arc with several states built so far, the dfrtp_1 clear
       arc, is written as four timing groups, one per state of CLK and D, each with its
       ``when`` and ``sdf_cond``. The states differ by at most 1.6 ps at (0.01 ns, 0.5 fF)
       and (0.5 ns, 50 fF) in the fresh run that wrote ``lib/tt_025C_1v80``. The generator for
       the other cells is not built yet.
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
     - Holds for the plan. Not built yet: aged corners.
     - ``plan:rules:aged_at_least_fresh``
   * - 5
     - DE setup falling, DE hold rising and clock-gate setup falling have no output edge, so
       the output-edge rule cannot pass their relaxed end.
     - Holds for the plan. Not built yet: edfxtp_1 and dlclkp_1.
     - ``plan:rules:no_edge_enable``
