Hot-carrier stress
==================

Every transistor of a cell is stressed under a stated workload on the extracted netlist, its
bond-breaking current is averaged over one workload period, and the interface-trap density and
threshold shift it causes are integrated over an interval T1. The shifts are applied and the
cell is simulated again, k times, up to the last named age. This is the repeated procedure of
"VLSI Design for Reliability - Hot Electron" (Section IV), with the bond-breaking current and
the rate equation of its Section II.B (Eqs. 3 and 4). ``python -m fidal stress CELL ...``
(``make stress``) writes the trajectory of every device to ``build/ageing/CELL.json`` and a
short report to ``build/ageing/CELL.txt``. No aged Liberty is written yet.

Coefficients and workload
-------------------------

``config/ageing.toml`` holds every coefficient, with its unit and a one-line reason. The kit
supplies none of them, and each is a stated assumption. NMOS and PMOS have separate sets. A
missing, extra or garbled entry, a wrong unit, a value that is not a positive number (B may be
zero) or a side input left without its level fails the read, and every report prints the
whole set.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - entry
     - unit
     - use
   * - C1, Phi_it, lambda
     - 1, eV, m
     - I_BB = C1 (I_D / W) exp(-Phi_it / (q lambda E_m))
   * - length
     - m
     - E_m = max(\|V_DS\| - \|V_DSAT\|, 0) / l
   * - K, B
     - 1/(A m s), m2
     - dN_it/dt (1 + B N_it) = K <I_BB>
   * - oxide thickness and permittivity
     - m, 1
     - C_ox, and dVth = q N_it / C_ox
   * - T1, substeps
     - s, 1
     - the interval over which one period's stress is held, and the integrator's steps in it
   * - ages
     - s
     - the named ages (1y and 10y)
   * - workload
     - Hz, s, 1, F, level
     - clock frequency, clock and data slews, data activity, output load, side-input levels

The drain current is taken per unit channel width, because N_it is an areal density and two
devices at the same current density must age alike (design review, R13).

Workload and stress
-------------------

One period T0 holds the shortest pattern with every data transition of the stated activity:
at an activity of one half, four clock cycles in which the data pin rises once and falls once.
The cell's clock pin (CLK, or GATE_N of the latch) rises a quarter cycle in and falls three
quarters in. The data pin (D, or GATE of the clock gate) moves an eighth of a cycle before the
end of a cycle, in the clock's low phase, so the latch and the clock gate are open when it
moves and pass it for part of the pattern. The other inputs hold their stated levels (RESET_B
high, DE high, SCE and SCD low). The storage nodes start from ``.ic`` at 0, one period
settles and the next is averaged. Every storage node must sit at the same rail, within 10% of
the supply, at the start and the end of the averaged period, or the step raises (R6).

The workload's waveforms stand in the stressed circuit's deck, written a few points a line,
and a step alters only the delvto of every device. libngspice garbled an ``alter`` of a PWL
source of 33 points (1,115 characters) without a word: the source took other values, and two
fresh workers parted by 3.5e-9 in the stress figures or failed with "missing }". The engine
therefore refuses any command longer than 960 characters.

For every device the deck saves ``[id]``, ``[vds]`` and ``[vdsat]``. The physical drain is the
terminal at the higher potential for NMOS and the lower for PMOS, so the magnitudes of V_DS,
V_DSAT and I_D serve either way round (the kit's netlists do not list the drain first). I_BB is
zero where E_m is zero, and <I_BB> is its trapezoidal average over the averaged period on the
simulator's own time points.

Integration and the repeated procedure
--------------------------------------

The integrator steps dN_it/dt = K <I_BB> / (1 + B N_it) by classical Runge-Kutta, 64 substeps
in each interval T1, with <I_BB> held. Against the closed form N + (B/2) N^2 = K <I_BB> t it
is exact at B = 0 and within 0.003% at B N_it = 10 in one interval, and eight substeps would
miss by 1.6%. A step ends at every multiple of T1 and at every named age, so an age between
multiples is reached by a shorter step with its share of the substeps. After each step the
shift is applied by ``alter`` of delvto, the kit's value plus the shift, positive on NMOS and
negative on PMOS, on every device of every run (R5).

The run at 944e66e (``reports/ageing/``) gives the largest shifts below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - cell
     - 1y (mV)
     - 10y (mV)
   * - dfxtp_4
     - 3.804
     - 29.360
   * - dfrtp_1
     - 4.446
     - 33.443
   * - edfxtp_1
     - 6.048
     - 43.138
   * - sdfxtp_2
     - 4.053
     - 30.942
   * - dlxtn_1
     - 3.368
     - 26.607
   * - dlclkp_1
     - 2.233
     - 18.669

Cross-check of delvto
---------------------

``python -m fidal.ageing.crosscheck`` (``make crosscheck``) runs one NMOS (nfet_01v8) and one
PMOS (pfet_01v8_hvt) device at W = 0.42 um and L = 0.15 um at the largest shift of the
trajectories. It compares the drain current with the shift set by delvto against the current
with an equal DC source in series with the gate, at full and half gate drive, each linear
(\|V_DS\| = 0.1 V) and saturated (1.8 V). The two methods part because BSIM4 mobility depends on
Vth, and the hvt PMOS bin has a negative ua, so its half-drive current falls less under delvto.
At the largest shift the specification's 1% misses, and the miss stands on the pending list
with its values (``tests:ageing:delvto_cross_check``).

Guideline estimate
------------------

``python -m fidal.ageing.guideline CELL ...`` (``make guideline``) gives a second, quick
estimate from the design rules of "Hot-carrier-reliability design guidelines for CMOS logic
circuits" (Abstract). The NMOS lifetime factor is F_n = 4 / (f t_rise) and the PMOS one
F_p = 10 / (f t_fall), with f the workload's clock frequency and t_rise and t_fall the 0 to
100% times of the related pin's edges (the clock slew on a clock pin, the data slew elsewhere).
The delay change of an arc at an age is

    1/4 D_n(age / F_n) + 1/2 D_p(age / F_p)

where D_n and D_p are the fractional losses of saturation current (\|V_GS\| = \|V_DS\| = 1.8 V)
of the reference devices of ``config/ageing.toml`` under their DC stress bias. A loss is found
by FIDAL's own model: <I_BB> at the DC bias, N_it by the integrator above, the shift set by
delvto, and the current measured again. The report, ``reports/guideline_tt_025C_1v80.txt``,
lists every arc of the six cells at every named age, and recomputes the paper's time factors at
100 MHz and a 0.35 ns edge (114.3 and 285.7, against the paper's 120 and 300, 4.8% lower
each), which are compared only and never used as a pass mark. Two planted faults guard it:
the rise time taken for the fall time in the PMOS factor, and the two speed factors exchanged.
Each fails a named test of dfxtp_4 CLK to Q in signoff's faults check.

Aged netlists
-------------

For every named age the stress stage writes ``build/aged/CORNER/CELL.sp``, where the corner
is the fresh one with the age appended (``tt_025C_1v80_10y``). Each device of the extracted
netlist goes through an aged copy of the kit's device subcircuit, renamed with ``__aged``,
whose delvto expression gains a parameter dvt, and each instance passes its own shift as dvt
(positive on NMOS, negative on PMOS). The copies of every model the cells use, about 5,400
lines for pfet_01v8_hvt, are written once per corner to ``build/aged/CORNER/aged_devices.sp``,
which every deck of the corner includes, and are never committed. A device without a delvto
line (special_nfet_01v8) gets one of dvt alone. No node of an aged netlist is named with '#',
which becomes ``_h``. The aged netlist and ``alter`` of delvto on the extracted netlist give
the same delvto and drain current to 0.1%, and a zero age gives the fresh figures.

Aged corners
------------

An aged corner is characterised by the fresh code on its aged netlists (``python -m fidal fresh
--flavour extracted --age 1y --age 10y``), refined together with the fresh extracted corner on
the cell's one extracted index, so that a point that any corner adds is measured in all, and
every aged constraint search is seeded from the fresh value at its point, 3 ps each way. The
released files are ``lib/extracted/tt_025C_1v80_AGE/CELL.lib``, and ``signoff/fidal_aged.toml``
judges them on the aged netlists, marked unlike the kit. dlclkp_1 is released at both ages by
the run at 2db5262 (``reports/run_extracted_aged_tt_025C_1v80_dlclkp_1.txt``), which took
7,988, 6,459 and 6,628 transients at the fresh corner, 1y and 10y. Its index holds the CLK
pulse knee that 10y adds at 0.1915 ns. ``python -m fidal.report.verify --corner
tt_025C_1v80_AGE`` at a56339a found 15 of 15 unseen points within 3 ps at each age (worst
1.10 ps at 1y and 1.04 ps at 10y), and ``python -m fidal.report.aged`` lists every table's
least and greatest change against the fresh corner (``reports/aged_tt_025C_1v80_AGE.txt``).
Its CLK to GCLK rise is up to 0.23 ps faster at 10y, and its setup of GATE rising from 1.13 ps
faster to 0.38 ps slower. CI rebuilds dlclkp_1 at the fresh corner and at 10y from the
committed index.
