Fresh characterisation
======================

FIDAL simulates two netlists of every cell, in the flavours below, with the tt section of
``libs.tech/combined/sky130.lib.spice`` at the corner's temperature and supply.
libngspice runs in worker processes through ctypes, one instance and one run folder
(``build/run/FLAVOUR/wN``) each. A worker loads one deck (``fidal/spice/decks/cell.sp``) and holds that
circuit for its whole life, because libngspice slows down with every circuit loaded into one
process. A job for another cell or fixture starts a new process, in a free slot or in place of
the idle worker used least recently. A cell whose storage nodes start from ``.ic`` (leakage and
input energy) is a circuit of its own for each set of levels. The worker serves every point by ``alter`` of the input
sources, the load capacitor and the delvto of every device, which is the kit's value read at
load plus the point's shift. Every run must drive each input of the circuit and load each
output, because ``alter`` leaves an unnamed source with the waveform of the previous point.
The options and the init lines are those of ``config/sim.toml``, and both sign-off
configurations give signoff the same options.

A run of ``python -m fidal fresh`` prints, as each table finishes, the corners it refines
together, the cells and tables done and to go, and the transients so far: one line rewritten
in place on a terminal, and a log line each otherwise. ``--age AGE`` (repeatable) refines the
named ages of ``config/ageing.toml`` with the fresh extracted corner on one index, each age on
its aged netlists (``doc/ageing.rst``), and every aged constraint search is seeded from the
fresh value at its point, 3 ps each way. A point that any corner adds is measured in all.

Every line that libngspice prints is held to a list of lines known to be harmless (the
compatibility note, the circuit title, the scale option, the analysis and solver lines and the
row count). Any other line, a non-zero status from a command or from the load, or the
simulator's exit raises an error that names the cell, arc, point and deck hash. A worker whose
job raised serves no other job. A worker that ends on its own fails the whole run with an error
naming its circuit and the job it held, and no job waits for it.

Every figure is cached in ``build/cache/fidal.sqlite`` under a SHA-256 of the deck (with the
netlist and options), the source waveforms, loads and shifts, the analysis command, the probes,
the init lines, the ngspice version, the ``spinit`` that libngspice runs at start, every model
file that the corner's section includes in turn, and the source of the modules that turn
vectors into figures (``fidal/spice/sim.py``, ``fidal/spice/engine.py`` and
``fidal/measure/waveform.py``). Each run folder holds an empty ``.spiceinit``, and a
``.spiceinit`` in the home folder is an error, since libngspice would read either. A run that
fails to converge, cannot be parsed or does not settle in its window raises an error naming the
cell, arc, point and deck hash, and no table is written for that cell.

Netlists
--------

.. list-table::
   :header-rows: 1
   :widths: 14 40 22 24

   * - flavour
     - netlist
     - released Liberty
     - sign-off
   * - extracted
     - Magic's capacitance-only extraction of the kit's layout
       (``libs.ref/sky130_fd_sc_hd/mag``)
     - ``lib/extracted/CORNER/``
     - ``signoff/fidal_extracted.toml``, ``parasitics = "c"``, kit median within 10%
   * - plain
     - the kit's SPICE netlist (``libs.ref/sky130_fd_sc_hd/spice``)
     - ``lib/CORNER/``
     - ``signoff/fidal.toml``, kit median within 25%

The kit stage (``python -m fidal kit CELL ...``, ``make netlists``) writes both flavours of
every cell to ``build/netlists/FLAVOUR/CELL.sp``. The extraction runs Magic with the kit's
``sky130A.magicrc`` on ``fidal/magic/extract.tcl`` and keeps every capacitor that Magic writes,
with no resistor. Magic's own files (``.ext``, its netlist and log) stay in
``build/netlists/extracted/magic/CELL/``. The extracted subcircuit must have the kit netlist's
ports in the same order and its transistors, compared as a multiset of model, gate, drain and
source pair, bulk, width and length, because the two netlists number their devices
differently. A missing layout, a Magic run that fails or does not finish its script, a port
list in another order and any device that differs stop the stage with an error naming the
cell. Nothing extracted is committed. Magic writes the capacitors in another order on every
run, and the order of a circuit's elements moves ngspice's figures by up to 0.2 ps, so the kit
stage sorts the capacitors by their two nets and numbers them again.

The extracted netlist of a cell has the same nets and transistors as the kit's, with device
areas and perimeters and the capacitors of the layout. A transient costs about the same on
either netlist: the release at revision 774981d, rebuilt from the committed indices, took
6,957 transients for dfxtp_4 and 18,352 for dfrtp_1 extracted, against 7,164 and 18,069
plain (``reports/run_extracted_tt_025C_1v80.txt``, ``reports/run_tt_025C_1v80.txt``). Against
the kit's tables the pooled median error of delays and slews is 3.6% extracted and 19.7%
plain, and the plain pin capacitances are 17 to 47% below the kit's where the extracted ones
are 1 to 33% above (``python -m fidal.report.histogram`` at a56339a,
``reports/histogram_tt_025C_1v80.txt``).

Each circuit takes its devices (for delvto) from its own netlist, and a cell's deck holds the
subcircuit of one flavour, so the two flavours never share a cache entry. Every built path
carries the flavour: ``build/netlists/FLAVOUR``, ``build/lib/FLAVOUR/CORNER``,
``build/results/FLAVOUR/CORNER`` and the merged library of each flavour. The Liberty library of
an extracted file is named ``fidal_extracted_...``, and the first line of every file names the
flavour of its run. ``fidal.report.verify`` refuses a file whose run was of another flavour.

Stimulus and thresholds
-----------------------

Slew and delay thresholds, the slew derate, units and the driver waveform come from the header
of ``sky130_fd_sc_hd__tt_025C_1v80.lib`` and are written back unchanged. An input edge follows
the header's normalized driver waveform scaled to the index slew, placed so that its 50% point
falls on the intended time. With the kit's header that is a ramp whose full swing lasts the
slew divided by 0.6. Inputs that only set up a state switch with a 10 ps slew. The window of
each run is sized from its slews and load, and every run checks that the output settled before
the next event.

Every constraint run starts from a settled cell. A first clock pulse stores the starting level
(under the held clear in recovery and removal runs), and its falling edge opens the master.
Every input edge before the capturing clock edge (the constrained edge of a setup run, the
constrained pin's first edge in a hold run, a side input's, the release of RESET_B) starts only
once that edge has finished its ramp, plus the cell's settle time and 0.3 ns. The settle time
is 0.4 ns, plus the edge's ramp, plus three times the output's resistance into the load. Side
inputs that the first pulse needed at other levels return to the event's levels at that moment,
and the constrained pin then waits for the cell to settle again. The capturing edge is placed
late enough for this at every offset that a search can reach, and the offset itself is never
bound by it. A hold run's constrained pin takes its captured level at the usual lead before the
capture; where a more negative offset would make its leaving edge start less than 50 ps after
that first edge ends, the first edge comes earlier by the difference and the capture waits for
it, so that a slow pin may leave long before a fast clock edge (edfxtp_1 extracted holds D
falling to below -0.69 ns at 0.01 ns clock and 1.5 ns D slew, probe at 68c8bcb). The search
reaches twice the relaxed offset below zero, as a setup search does. A boundary is then a property of the cell and not of the stimulus: when a slow
edge could start as the master opened, the setup of DE falling on edfxtp_1 jumped by up to
19 ps between neighbouring clock slews (design review, P9).

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - table
     - method
   * - CLK to Q
     - One run per point and side state: a first clock edge stores 0, the data pin rises, a
       second edge gives the Q rise, the data pin falls, a third edge gives the Q fall. Delay
       from 50% of CLK to 50% of Q, slew from 20% to 80% of Q. The side states are the levels
       of the other inputs at which the next state follows the data pin (the Boolean difference
       of ``next_state`` is 1): DE = 1 on edfxtp_1; on sdfxtp_2, SCE = 0 with D toggling and
       SCE = 1 with SCD toggling, each at both levels of the idle data pin. Where there are
       two or more, each side state is its own timing group (below), and the group without
       ``when`` keeps the slowest at every entry. The same runs give the output's energy
       (below), which the group without ``when`` carries.
   * - D to Q (latch), CLK to GCLK
     - One run per point with the latch held open (GATE_N low) or the clock gate's latch high
       (GATE high): the related pin rises and then falls, and the output follows both edges.
   * - GATE_N to Q
     - The latch closes on D's level, D moves, and GATE_N falls with the point's slew, once to
       a rising Q and once to a falling one, in one run.
   * - RESET_B to Q (clear)
     - Q is stored high, CLK and D are set to one of their four states, and RESET_B falls. Each
       state is its own timing group, as below.
   * - setup, hold, recovery, removal
     - Bisection on the offset between the data and clock edges, larger offsets being more
       relaxed. A setup or hold table is searched in every state of the other inputs at which
       the next state follows its pin, and keeps the greatest. Where that difference hangs on
       the stored level (DE on edfxtp_1), both stored levels are states; elsewhere the stored
       level is the one that makes Q move (SCE is run with D and SCD apart, in both orders, so
       that either level is stored). A first clock pulse stores the state's level. Where the
       event's own levels cannot store it whatever was stored before (DE low), the pulse is
       given the fewest other levels that do, and they return to the event's levels once the
       cell has settled (above). The bracket of an index entry is seeded from the entry's own point (below),
       20 ps each way, that of a searched midpoint from its verdict runs, and either is widened
       up to eight times by doubling. Its
       relaxed end must pass and its tight end fail, else the point raises. Runs already made
       inside the bracket narrow it. The search ends when the bracket is 0.25 ps or less and
       returns its passing end. The relaxed run, whose delay sets the 10% degrade, is made once
       for every related slew and stored level of a setup or hold table, because it does not
       depend on the data slew. The relaxed delay of a recovery run moves with the slew of
       RESET_B, and the boundary moves many times more, so every recovery point makes its own.
       Recovery and removal are run after two histories of the clear, and the table keeps the
       greater: a first clock pulse under the held clear, and a first pulse that stores 1 with
       the clear released, after which the clear falls. The master of dfrtp_1 feeds back
       through a clocked NAND with RESET_B, whose inner nodes float while the clear is held
       and CLK is low, and the charge left there moves the boundaries. At 10 ps slews the
       removal is 119.5 ps after the first history and 182.0 ps after the second, and the
       recovery -73.6 ps and -94.5 ps (plain, probes at c83a9ff).
   * - latch and clock gate setup and hold
     - The same bisection against the closing edge (GATE_N or CLK rising), with the first pulse
       of the flip-flops. An open latch follows D, so its setup is judged from D's edge (Q takes
       D's level, with the delay from D within 10% of the relaxed run's, which every point
       makes for itself because it moves with D's slew), and its hold from D's leaving edge (Q
       stays where D held it). The clock gate's GCLK is low before the capture. GATE rising at
       setup and falling at hold must give a GCLK edge within 10% of the relaxed delay that
       stays high to the end of the run, and GATE falling at setup and rising at hold must leave
       GCLK low. The node between the two NMOS of the GCLK NAND, gated by the latch output and
       by CLK, floats while both are low, and GCLK's pull-down must discharge it first. The
       setup of GATE rising therefore keeps the greatest of three histories of the open phase:
       GATE high through the first pulse and falling once the latch has opened and settled,
       then rising once the cell has settled again; CLK and GATE low from the operating point
       with no first pulse; and the first pulse with GATE low. At 0.0284 ns CLK and 0.0468 ns
       GATE slew on the extracted netlist the node stands at 0.672, 0.070 and -0.330 V as GATE
       starts to rise, and the setups are 154.10, 151.76 and 148.83 ps (probes at 2db5262). The hold of
       GATE rising starts with GATE high in the open phase, which a probe at b40da56 found the
       greatest of the three at four points. A direct bench with stimulus of its own
       (``tests/sim/test_clock_gate_history.py``) holds both tables to the greatest of the three
       within 3 ps, fresh and at 10y.
   * - min_pulse_width
     - Bisection on the pulse width, 50% to 50%. A clock pulse must store either level, and the
       table keeps the wider. The low pulse of a latch's GATE_N or a clock gate's CLK (the
       open phase) must pass either level of D or GATE. The cell closes on the other level,
       which then moves while it is closed. Q must follow from GATE_N's fall. GCLK must rise with
       CLK's next edge after a 1, and after a 0 it must fall with CLK and stay low. A clear pulse must clear Q in all four states of CLK and D. Only
       the first level is searched in full; another is run once at the width found so far and
       searched only if it fails there. A pulse is never shorter than its own full-swing ramp:
       no run is made below it, and a pass there is the entry.
   * - pin capacitance
     - Charge drawn from the input's source over each 50 ps edge divided by the supply, the
       greatest over every state of the other inputs. ``capacitance`` is the mean of rise and
       fall.
   * - leakage_power
     - Power that every source gives in each state of the kit's ``when`` list: VPWR, the
       n-well supply VPB and the inputs held high. The master and slave storage nodes named in
       the cell description start from ``.ic`` at the levels the state implies (the slave at
       Q, the master at the next state while CLK is low and at Q while it is high, both low
       under clear), so each set of levels is a circuit of its own. The latch's storage node
       starts at Q, and the clock gate's at GATE while CLK is low and at GCLK while it is high.
       Every transient of the latch and the clock gate starts with the cell open (GATE_N or
       CLK low), so its operating point holds the data pin's level and needs no ``.ic``. The power is averaged over
       the second half of a 2 ns run, must agree within 1% (or 0.018 pW) at its two ends, and
       Q must keep its level. ``cell_leakage_power`` is the mean of the states. Every deck
       runs at the gmin of ``config/sim.toml``, 1e-15 S, and each state is run again at a tenth
       of it, which must agree within 1% or the state fails with both figures. ngspice's own
       gmin of 1e-12 S puts 1.8 pA across every reverse-biased junction, which gave dfxtp_4
       82.47 pW in CLK&D&!Q against 28.91 pW at 1e-15 S. A leakage run refuses a configured
       gmin above 1e-15 S, and both sign-off configurations set the same options.
   * - internal_power of an output
     - Energy from VPWR and VPB over each output event of the CLK to Q runs (from the start of
       the clock edge to the start of the next edge), less the leakage current before the edge
       over the same time, and less the load's CV² on the rising output, which the supply
       charges. The tables share the delay index and never add a point to it, and keep the
       greatest over the side states. The clear arc has a fall table.
   * - internal_power of an input
     - Energy from VPWR and VPB of a rise and then a fall of the pin, on the kit's slews, in every
       state of the kit's ``when`` list with the pin low in which neither edge moves the output.
       The table is the mean over those states, whose storage nodes start from ``.ic`` as for
       leakage, and Q must keep its level.

Pass rules
----------

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - rule
     - used for
     - pass means
   * - output edge
     - setup and hold of D, SCD and SCE, setup rise and hold fall of DE, recovery, pulse widths,
       clock gate setup with GATE rising and hold with GATE falling
     - Q reaches its new value, its delay from the clock (or clear) edge is within 10% of the
       delay at the relaxed offset, and Q stays within 10% of the new rail to the end of the run
   * - no edge
     - removal, setup fall and hold rise of DE (the flop keeps its stored level), latch hold,
       clock gate setup with GATE falling and hold with GATE rising
     - Q stays within 10% of its rail from the clock edge (the latch's D edge) to the end of
       the run
   * - transparent path
     - latch setup
     - Q takes D's new value, its delay from D's edge is within 10% of the relaxed run's, and
       Q stays within 10% of the new rail after the latch closes

A run that converges but fails its rule is a failing step of the bisection. A run that did not
start from the expected stored state raises.

The latch is written with the kit's ``latch`` group (data_in D, enable !GATE_N). The clock gate
is written as the kit writes it: ``clock_gating_integrated_cell : "latch_posedge"``, the clock
gate pin attributes, an internal pin M0 with a statetable (M0 takes GATE while CLK is low) and
``state_function : "(CLK*M0)"`` on GCLK. OpenSTA 3.1.0 and Yosys read both without a warning
(``tests/sim/test_liberty_sta.py``).

An arc with two or more side states that can be written in pins (the four CLK to Q states of
sdfxtp_2, the four clear states of dfrtp_1) gets one timing group per state, with its ``when``
and its ``sdf_cond`` in the kit's form (``CLK==1'b1 && D==1'b0``), and the states share one
index. After them comes a group without ``when`` or ``sdf_cond`` that holds the slowest state at
every entry, for tools that ignore ``when``, and it is non_unate where the states differ in
sense. OpenSTA's ``write_sdf`` then gives one COND IOPATH per state and one bare IOPATH, which
Icarus alone annotates. OpenSTA writes the bare IOPATH first only when its group follows the
states, and it reads a bare IOPATH into every group of the arc, so that order lets each group
read its own IOPATH back (``tests/sim/test_sdf.py``).

Grids
-----

Delay and slew tables start from the kit's grid of each cell, constraint tables from the kit's
3 by 3 grids and pulse widths from its three slews. Each table gains index points on either
axis until linear interpolation at every edge midpoint and every cell centre lies within 2.5%
or 1 ps (delays and slews) or 1.5 ps (constraints), and an index may hold at most 25 points.
Midpoints halve their interval, so a bend at small slews costs points: the setup of D falling
on edfxtp_1 bends most below 0.1 ns of clock slew and needed more than 13.
A bilinear centre error can be the sum of the two edge errors, so centres are checked as well.
The edge midpoints of a round are settled first, and only the centres of cells that no failing
edge splits are checked. A failing edge midpoint adds its own midpoint to its axis. At a
failing centre the four edge midpoints of its cell are measured (a verdict gives them no
value), and the axis that leaves the smaller error at the centre is split (the centre then lies
between the two edge midpoints across that axis), or both where they tie. The states of a
clear arc share one index, and the slowest state at each entry, which the unconditional group
holds, is held to the same bound. The load of constraint runs is the smallest load of the
cell's delay grid.

Delay midpoints and centres are measured. A constraint midpoint or centre is decided by its
verdict: one run at the interpolated value plus 1.5 ps must pass and one at minus 1.5 ps must
fail. A point that misses either is searched from those runs, and joins the index only when
the search lies more than 1.5 ps from the interpolation, where it is measured again as an
entry. A pulse width whose interpolated value
lies within 1.5 ps of the input ramp's floor makes no lower run, since a run below the floor
cannot be built and a pass at the floor means the floor itself, so either outcome holds. The
run's log and its result file give the transients of every table by kind (relaxed runs, grid
points, verdicts with their searches, knee tests).

Where a pulse-width table passes from the cell's own width to the floor of the input ramp,
the knee is placed in the index before any midpoint is checked. Between an entry above the
floor and a slower one on it, the slew is bisected on a lattice of 0.5 ps for the least slew
at which every stored level passes at the floor, and that slew becomes an entry. The lattice
point just below a knee already in the index is tested first, so a rebuild finds the knee
again with one test and a knee that has moved gains one entry.

The index and its seeds
-----------------------

The index of every table of a cell is committed for each flavour, as ``lib/index/CELL.json``
(plain) and ``lib/extracted/index/CELL.json``. It holds index_1 and index_2 of every table in
seconds and farads, exactly as the refinement chose them, with the revision and the command
that refined it. ``python -m fidal fresh`` writes it to ``build/index/FLAVOUR/`` and ``make
release`` copies it beside the Liberty. With ``--index lib/index/CELL.json`` a cell starts
from its committed index instead of the kit's grids. A missing, unreadable or foreign file
(another cell's or another flavour's) and a missing or malformed table stop the run with the
file and the table named. A point that refinement would add to a committed index also stops
the run, with the table and the point named, unless ``--extend-index`` asks for refinement to
go on, as a release run may.

Every figure is a function of its own point, the kit and the code, so a cell rebuilt from its
committed index reproduces the release exactly. The search of an index entry is seeded from
the kit's table interpolated at the entry, moved by the difference between the measured and
the kit's value at the table's first entry, whose own search is seeded from the kit alone. An
entry measured in an earlier round is never a seed, because a later round can place a nearer
one beside it. A midpoint's verdict runs depend only on the entries around it, and a midpoint
that is searched and joins the index is measured again from its own seed. A rebuild therefore
measures every entry and checks every midpoint and centre by verdict, as the release's last
round did, and a point that the verdicts would add fails it. ``make sample-FLAVOUR`` rebuilds
each sample cell from its committed index, which must exist, and ``python -m
fidal.liberty.compare`` then holds the rebuilt file to the committed one entry for entry, the
first line (which names the run) aside, and names the table and entry of any difference.

``python -m fidal fresh`` characterises one corner a run. The refiner can refine several
corners of one flavour on one joint index until none adds a point, with the limit of 25 points
applied to that joint index before any corner measures a new entry. Until the aged corners
exist, only the tests use the joint index.

Output limits
-------------

An output's ``max_capacitance`` is the least load at which one of its transition tables, at
any input slew of its index, reaches the largest slew of the cell's input indices (1.5 ns),
by linear interpolation along the load axis. A cell driven from that output therefore never
reads its tables past their last slew. Where no table reaches it, ``max_capacitance`` is the
largest load of the tables. ``max_transition`` is the greatest slew that the tables reach up to
that load.

Checks of the project's own
---------------------------

``python -m fidal.report.verify --flavour FLAVOUR CELL ...`` reads the setup, hold, recovery,
removal and pulse-width tables from the released Liberty of that flavour and bisects each
directly, with no cache, at points drawn with the seed of ``config/verify.toml``. Every point
lies a tenth of its interval or more from each index entry on every axis, and on a two-axis
table from its cell's centre on at least one, because the refiner has already held the table
to 1.5 ps at its edge midpoints and centres. The first point of each table lies in the last
interval of every index. A pulse-width point lies on the related slew alone. The check fails, and CI
with it, when a table is more than 3 ps from its bisection. Its report names the run that made
each file.

``python -m fidal.report.window --flavour FLAVOUR CELL ...`` bisects every released constraint
and pulse-width table afresh at the ends of its indices, seeded at the released entry, and
judges the passing and the failing end of each boundary again by the constraint's own rule with
every run 10 ns longer. It fails, naming the point, where the passing end fails or the failing
end passes in the longer window, because a late output edge would then have gone unseen. At
each of those entries it also lengthens the phase before the event by 1 ns (the clock's low
phase before a capture, the phase before a pulse): a run 1.5 ps to the relaxed side of the
released entry must pass at every stored level, and one 1.5 ps to the tight side must fail at
one, or the point fails as a low-phase miss. A tight run that would lie below a pulse's floor
is not made, and the report says so. ``--lib FOLDER`` judges the per-cell files of another
folder, such as the ones that CI rebuilds.

``python -m fidal.pending signoff/pending`` prints the pending list and fails on a row that
would excuse an accuracy check or one of signoff's proofs. It refuses, under any name,
signoff's reference and rebuilt checks; under any name but the project's own (``plan``,
``budget``, ``tests``), signoff's faults and logic checks, its liberty check except a
``CELL/CORNER/present`` or ``CORNER/present`` item written out in full (by which signoff leaves a
cell or corner out), and any arcs row that could cover a delay, slew, setup, hold, recovery,
removal or pulse width (only capacitance, leakage and energy items are allowed); and the
project's own checks at points that no table saw (``verify``) and of timed paths (``paths``).
Listed misses of the project's test cases (``tests:``), unbuilt parts (``plan:``) and budgets
stay allowed.

CI runs the unseen-point check on every released cell in both flavours, the window check on the
tables that it rebuilds (the sample's, from ``build/lib/FLAVOUR/CORNER``), and the pending
check. A release runs the window check on every cell and commits its report, and a test holds
the files that each committed report judged to the released ones. ``make histogram`` prints the error
histograms of both flavours against the kit's tables from the reference data of both sign-off
runs, and each input pin's capacitance against the kit's. ``make review`` measures the figures
that the design review cites on the plain flavour (``reports/review_tt_025C_1v80.txt``).
``make bench`` runs the plain dfxtp_4 CLK to Q table and its two setup tables afresh with 1, 2
and all workers and writes ``reports/benchmark.md``, with the whole-library figures of the run
log that ``make fresh-plain`` writes (``reports/run_tt_025C_1v80.txt``).
