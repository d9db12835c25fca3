# Runs behind the design review

This report holds the runs and probes behind the rows of the design review, each under its row.
No run was made again for it. Each run is named by its revision and, where one was committed, by its report.

## R1

`tests/unit/test_cells.py` checks the side states of edfxtp_1 and sdfxtp_2, and those of the latch and clock-gate functions of the kit's Verilog models of dlxtn_1 and dlclkp_1, with every other state shown to leave the output still. It also shows that the dfrtp_1 clear arc reaches Q in every state of CLK and D, one timing group a state. The runs of edfxtp_1 at 33ca9ab measured every state of its tables and stopped on one table past its point limit (P8).

The release runs of sdfxtp_2 at 158d859 and 20ebf4b ran its four CLK to Q states at every entry and both side states of every setup and hold table. signoff's arcs check, run on each flavour's file alone before the release, passed 67 of 67 items, and `python -m fidal.report.verify` found 42 of 42 points within 3 ps in each flavour.

## R8

`.ci/run` ran on a clean clone of e1f4168 under `taskset -c 0-3`, with an empty cache and an empty HOME, and passed in 1,556 s, 25.9 minutes (`reports/ci_stages_4cores.txt`), with the aged sample of dlclkp_1, whose setup of GATE rising meets three open-phase histories. A timed rebuild of dlclkp_1 took cores 4 to 7 for 203 s of it. Before that, a run on a clean clone of ec7f21d, made the same way, passed in 1,646 s, 27.4 minutes (`reports/ci_stages_4cores.txt` as committed at 3cec89c), with the six cells released, the stress of every cell, the cross-check and the guideline estimate. A run on a clean clone of 7785453, with four flip-flops, passed in 1,507 s, and one of c5bad22, with three, in 1,509 s. Before that, a run on a clean clone of 158d859, made the same way, passed in 1,347 s. Both samples were rebuilt from their committed indices with no point added, and each rebuilt file equalled the committed one entry for entry. Characterisations with four workers ran on cores 4 to 7 beside both runs (I4). Before that, a run on a clean clone of b42fbe3, made the same way with the one-worker probe on core 7 beside it, passed in 1,186 s.

## C7

The dfxtp_4 pulse tables hold the full-swing ramp from 0.13 ns slew. At 0.5 ns slew the released CLK rise table and the full-swing ramp both give 833.33 ps, and a triangle clock pulse 70% of the ramp wide stores both 1 and 0. The figures at 0.5 ns come from `python -m fidal.report.review` at ea1d47e with uncommitted changes (`reports/review_tt_025C_1v80.txt`).

## G2

The release at 52107f6 took 5,879 transients for plain dfxtp_4. The release at ada2453, whose entries are searched from their own points (I3), took 9,174, as `reports/benchmark.md` reads from the run log of that release. The architecture's budget is 5,500 (`budget:transients:plain:dfxtp_4`).

## U1

The first form of the check drew a centre point where the refiner had already held the table to 1.5 ps, and it refused "anywhere" draws only within 1e-9 of an entry, so seed 130 drew a point beside the 1.0 ns entry of dfxtp_4 setup rise. Recovery and removal had no such check.

The check now draws every point a tenth of an interval clear of each entry on both axes and of the cell centre on one axis, with one point in the last interval of both axes, and it checks recovery and removal as it does setup and hold.

`tests/unit/test_verify.py` places each clearance just inside and just outside on both axes, and a point at the exact centre. `python -m fidal.report.verify` in each flavour at aa94ad3 on the releases of dfxtp_4 and dfrtp_1 at 774981d, of sdfxtp_2 at 20ebf4b, of edfxtp_1 at a208986 and of dlxtn_1 and dlclkp_1 at e9a80bc, pulse widths included, found 147 of 147 points within 3 ps in each flavour, the worst 1.33 ps plain and 1.45 ps extracted. Each flavour's pulse-width points are among them (V2) (`reports/constraints_tt_025C_1v80.txt`, `reports/constraints_extracted_tt_025C_1v80.txt`). The reports of both flavours were made again at a56339a, after dlclkp_1 was released again at 2db5262, with the same counts and worst errors.

## U3

`tests/unit/test_window.py` runs on `tests/cases/window`, where a late edge after the usual end flips the passing end. `python -m fidal.report.window` in each flavour at aa94ad3 on the same releases found no flip at any of the 174 points of either flavour (`reports/window_tt_025C_1v80.txt`, `reports/window_extracted_tt_025C_1v80.txt`). The reports of both flavours were made again at a56339a, after dlclkp_1 was released again at 2db5262, with the same counts.

## U4

The first run of U1, `python -m fidal.report.verify --flavour extracted` at d2a5c21 on the release at 7d5b2fb, found the extracted recovery table 3.14 ps off at CLK 0.2033 ns and RESET_B 0.6864 ns, with 29 of 30 points within the bound (`reports/constraints_extracted_tt_025C_1v80_7d5b2fb.txt`). Both flavours were then released again with a relaxed run for every recovery point. The tests are `tests/unit/test_relaxed.py` and `tests/sim/test_measure.py::test_recovery_relaxed_run_follows_the_clear_slew`.

## I1

The extracted dfxtp_4 CLK fall table of the release at 52107f6 had 13 entries, three of them about the knee near 0.174 ns. `tests/unit/test_index.py` places the knee exactly, shows that a knee moved 10 ps either way gains one entry within the limit and that a knee already in the index costs one floor test, and applies the limit to the joint index of two corners that fit alone. The point limit applies to the joint index before any corner measures a new entry.

The release at ada2453 placed one knee entry in each of the five pulse tables of each flavour. In the release at d5ebb27 those tables hold 4 to 7 entries, against 9 to 13 at 52107f6, and the extracted dfxtp_4 CLK fall table has 7 (`reports/run_tt_025C_1v80.txt`, `reports/run_extracted_tt_025C_1v80.txt`).

## I3

The seed of an entry is the kit's value at its point, moved by the measured-minus-kit difference at the first entry, with 20 ps each way. `tests/unit/test_index.py` shows that a seed ignores a new neighbour, that a rebuild from the index reproduces the table and that an index lacking a needed point is rebuilt with it. `tests/sim/test_rebuild.py` refines one table with 1 and 4 workers and rebuilds it from the committed index, and the three files are identical and equal to the released table.

The sample rebuilt from the committed indices in a clean worktree of 98f1aa8, on netlists extracted afresh, equals the release at ada2453 entry for entry in both flavours. So do the samples of `.ci/run` on a clean clone of d774150, whose rebuilt pairs pass. The run logs give the cost table by table against the release at 52107f6. Both cells took 24,282 transients plain and 24,528 extracted, against 15,784 and 17,207, because every entry is searched from a 40 ps bracket and a joined midpoint is searched again. The rebuild of dfxtp_4 took 7,098 transients plain and 6,896 extracted (`budget:transients:*:dfxtp_4`).

## I4

`.ci/run` ran on a clean clone of e1f4168 under `taskset -c 0-3` with an empty cache and HOME in 1,556 s. The test stage took 292 s, stress 77 s, the samples 297 s (dfxtp_4 plain) and 442 s (dlclkp_1 extracted, fresh and at 10y), signoff 23 s, 20 s and 5 s, verify 133 s and 150 s over six cells and 29 s at the two ages, and the window stages 22 s, 17 s and 18 s (`reports/ci_stages_4cores.txt`). No probe ran beside it. At the ratio of the run at b42fbe3 below it would take about 2,670 s, 44.5 minutes, an estimate that no probe of this run measured.

Before that, `.ci/run` ran on a clean clone of ec7f21d under `taskset -c 0-3` with an empty cache and HOME in 1,646 s. The test stage took 366 s, stress 106 s, the samples 451 s (dfxtp_4 plain) and 265 s (dlclkp_1 extracted), signoff 29 s and 25 s, verify 148 s and 167 s over six cells and the window stages 26 s and 17 s (`reports/ci_stages_4cores.txt` as committed at 3cec89c). The aged sample and its stages came after this run. The runs of dlxtn_1 and dlclkp_1 took cores 4 to 7, so no probe ran beside it. At the ratio of the run at b42fbe3 below it would take about 2,590 s, 43 minutes, an estimate that no probe of this run measured.

Before that, `.ci/run` ran on a clean clone of 158d859 under `taskset -c 0-3` with an empty cache and HOME in 1,347 s. The test stage took 217 s, the plain sample 452 s, the extracted sample 482 s and the two window stages 23 s and 30 s. A characterisation of sdfxtp_2 with four workers took cores 4 to 7, so no probe ran beside it either. The ratio used for both is that of the run at b42fbe3 below, 2,034 s scaled against 1,186 s run.

Before that, `.ci/run` ran on a clean clone of b42fbe3 under `taskset -c 0-3` with an empty cache and HOME, with the window check on the sample only, and took 1,186 s. The test stage took 181 s, the plain sample 387 s, the extracted sample 421 s and the two window stages 22 s and 21 s (`reports/ci_stages_4cores.txt` as committed at d5a24cf). Four probes on core 7 through the run gave 0.273 to 0.432 s a delay point (mean 0.337 s) and 0.165 to 0.253 s a step. Scaled by the slowest probe the run takes 1,520 s, and scaled by the benchmark's 0.578 s it takes 2,034 s, 34 minutes.

Before that, a run on a clean clone of 9199a39, made the same way with power in the sample and two of the other four cores characterising sdfxtp_2, took 1,712 s. Its test stage took 208 s, the plain sample 569 s and the extracted sample 602 s. Six probes on core 7 through the run gave 0.379 to 0.645 s a delay point (mean 0.456 s) and 0.236 to 0.312 s a step. Scaled by the slowest, 0.645 / 0.456, the run takes 2,422 s, 40 minutes.

Earlier, a run on a clean clone of a870bb3 took 1,734 s, of which the test stage took 174 s, the plain sample 596 s and the extracted sample 645 s. Seven runs of `python -m fidal.report.bench --flavour plain --probe-only` on core 7, one every 4 to 5 minutes through the run, gave 0.367 to 0.498 s a delay point (mean 0.419 s) and 0.213 to 0.341 s a bisection step (mean 0.265 s). The slowest probe of that day, that of `make bench` at 98f1aa8 after the run (0.578 s a delay point and 0.316 s a step, `reports/benchmark.md`), scales the run by 0.578 / 0.419 to 2,390 s, 40 minutes. At 5317b2f the probe gave 0.493 s and 0.308 s.

## P3

A probe of plain dfxtp_4 with `.ic` on both storage nodes at Q, CLK low and D apart from Q, still drew 1.4 nA 3 ns later and 18 pA at 200 ns, against 7.6 pA in the true state. `tests/unit/test_power.py::test_storage_levels_of_a_flop` takes both orders of D and Q. `tests/sim/test_energy.py` holds a fixture resistor against V²/R, fails a state that loses Q and keeps both levels of dfxtp_4.

## P7

In !RESET_B&!CLK&D&!Q on the extracted netlist the master started low against D, and the power drawn went from 58.0 pW to 62.7 pW between 1 ns and 2 ns, which the settle check refused. The row rests on `tests/unit/test_power.py::test_clear_empties_the_holding_latches` and on the runs of dfrtp_1 in both flavours that made the released files.

## P8

The setup of D falling on edfxtp_1 had its worst midpoint at 1.50 times the 1.5 ps bound at 10 by 10 plain and 2.25 times at 13 by 10 extracted (runs at 33ca9ab). A probe of 13 clock slews by 6 data slews at ed48b12 found the table smooth, with its bend below 0.1 ns of clock slew (about 3,600 ps/ns² near 0.05 ns). Halving the kit's 0.01 to 0.5 ns interval reaches a spacing of 0.06 ns there only after several rounds, and the limit is 17 points. Midpoints at the geometric mean of a slew interval would need fewer points, but they move the check points of every committed index. The runs of edfxtp_1 at bff0d17 were stopped before that table settled, while the four DE tables still added up to 6 points an axis (P9).

## P9

Direct bisections of the setup of DE falling at 0.5 ns DE slew, in the state that keeps 0 by the no-edge rule, gave 365.4, 369.5, 384.8 and 374.6 ps at 0.019, 0.035, 0.065 and 0.122 ns clock slew (extracted, probe at bff0d17). The clock's low phase before the capturing edge was sized from the clock and the output only, and a slow DE edge at these offsets started about as the master opened, so the boundary followed the stimulus. With that phase 0.5 ns longer the same points gave 406.1, 400.6, 391.6 and 375.4 ps, and 1.0 ns longer 406.5, 401.0, 392.0 and 375.6 ps. Probes at bff0d17 and be395c7 found the cause, with the low phase as it was, 0.5 ns and 1.0 ns longer, and with reltol at 1e-5.

A probe at c83a9ff bisected the four extracted DE tables at 0.5 ns DE slew and 0.019, 0.035, 0.065 and 0.122 ns clock slew in both states. The setup of DE falling in the state that keeps 0 gives 406.05, 400.78, 391.60 and 375.20 ps, a smooth table. Every point of the four tables moves by at most 0.59 ps with the low phase 1 ns longer, and the hold tables do not move. The release runs of edfxtp_1 (P12) settled the four DE tables at 19 by 23, 17 by 14, 17 by 19 and 16 by 18 plain and 18 by 16, 20 by 19, 20 by 24 and 18 by 22 extracted, in the order of `reports/run_tt_025C_1v80_edfxtp_1.txt`.

## P10

At ngspice's gmin of 1e-12 S dfxtp_4 drew 82.47 pW in CLK&D&!Q and 64.24 pW in CLK&!D&Q, against 28.91 pW and 11.06 pW at 1e-15 S. A leakage run refuses a configured gmin above 1e-15 S, and every run sets its gmin because an option persists in a loaded circuit.

The tests are `tests/unit/test_power.py` (agreement 0.99% and 1.01% apart, above and below), `tests/unit/test_run.py` (a missing, repeated or garbled gmin fails), `tests/unit/test_key.py` (the gmin is in the cache key) and `tests/sim/test_energy.py` (a diode fixture against its saturation current scaled to 25 C plus 1.8 fA, within 0.1%, and a fixture whose leakage the gmin sets, which fails). signoff at ea1d47e gives the released figures at the configured gmin and at 1e-15 S alike, 11.06 pW and 28.91 pW.

## P12

The extracted run of edfxtp_1 at 20ebf4b settled every table but the hold of D falling and stopped with 'tight end -6.953e-10 passes' at 0.01 ns clock and 1.5 ns D slew. The kit has -642 ps there. The hold stimulus takes D to its captured level at the relaxed offset before the capture, and the search could not go below the offset at which D's leaving edge would start 50 ps after that first edge ends. At 1.5 ns D slew the ramp lasts 2.5 ns, and D can leave that early and still be held. A probe at a208986, where the first edge comes earlier below that offset and the capture waits for it, passed at -700 ps and failed at -800 ps and every 100 ps below to -1,600 ps (stored 0, DE = 1, extracted). Above that offset every run is the one it was, which is why the plain run of edfxtp_1 at a208986 took all 53,681 of its transients from the cache of the runs at 158d859 and 20ebf4b and wrote the file they had written. The extracted run at a208986 took 56,865 transients from their cache and ran 2,384 for the hold of D falling, which settled at 12 by 10 (`reports/run_extracted_tt_025C_1v80_edfxtp_1.txt`).

## L1

The first runs of dlxtn_1 at abf46ba judged the latch hold by the no-edge rule from GATE_N rising. The second simulation of `tests/sim/test_measure.py` on that code, hold fall at 0.01 ns GATE_N and 0.5 ns D slew, stopped at -400 ps with 'the output did not start from the expected state', because the latch was open and Q had followed D before GATE_N rose. From 6350c12 the hold is held from D's leaving edge, and the release runs of dlxtn_1 finished every table (`reports/run_tt_025C_1v80_latches.txt`, `reports/run_extracted_tt_025C_1v80_latches.txt`).

## A1

The first stress runs of dfxtp_4 gave 23.218 mV at ten years with two workers and 23.219 mV with four. Two fresh workers running the same step gave mean bond-breaking currents 3.5e-9 apart, and identical ones when every worker had the same hash seed. A run of all six cells failed with 'alter: stderr Error: missing }'. An alter of a PWL source with 44 points (988 characters) was taken whole in a probe. One with 60 points (1,340 characters) left the source at zero, and one with 45 points (1,009 characters) did so in one process and not in another. The stress clock of eight cycles is 33 points, 1,115 characters. With the waveforms in the deck, three invocations gave identical figures with random hash seeds, and dfxtp_4 reached 29.360 mV at ten years.

## J1

The constrained pin waits one settle time longer than the other edges before the capture. `tests/unit/test_scenario.py` places setup and hold at 0.01 and 1.5 ns clock slew with 1.5 ns pin slew at both ends of a search's reach, recovery and removal in both histories of H1, and the side inputs of edfxtp_1 and sdfxtp_2. The release at d5ebb27 moved the setup and hold entries of both cells by at most 0.94 ps plain and 3.75 ps extracted. Its run logs are `reports/run_tt_025C_1v80.txt` and `reports/run_extracted_tt_025C_1v80.txt`, which give transients and table sizes but not these moves. The one-deck second simulation of the dfxtp_4 hold fall value, a listed miss before, now passes (`tests/sim/test_measure.py`).

## J2

The failing case was extracted dfxtp_4 hold_rising fall at 0.01 ns clock and 1.5 ns data slew, released at -493.73 ps and bisected again at -494.98 ps on the same stimulus with the low phase 1 ns longer. `tests/unit/test_window.py` places a boundary 1.4 and 1.6 ps from the entry on each side, with levels in both orders, a pulse floor, missing verdicts and a missing table. The simulation test is `tests/sim/test_measure.py::test_low_phase_verdicts_at_the_extracted_hold_fall_entry`. `python -m fidal.report.window` at aa94ad3 on the releases of dfxtp_4 and dfrtp_1 at 774981d, of sdfxtp_2 at 20ebf4b, of edfxtp_1 at a208986 and of dlxtn_1 and dlclkp_1 at e9a80bc found 174 of 174 points with no flip and no miss in each flavour (`reports/window_tt_025C_1v80.txt`, `reports/window_extracted_tt_025C_1v80.txt`). The reports of both flavours were made again at a56339a, after dlclkp_1 was released again at 2db5262, with the same counts.

## H1

The master of dfrtp_1 feeds back through a clocked NAND with RESET_B, whose inner nodes float while the clear is held and CLK is low. With a first pulse under the held clear alone, the plain removal at 10 ps slews fell from 171.3 ps to 119.5 ps, and signoff's arcs check failed. At CLK 10 ps and RESET_B 1 ns the table gave 379.3 ps where the cell still failed at 398.2 ps.

With both histories, at 10 ps slews the removal is 182.0 ps after the second (a 1 stored before the clear falls) and the recovery -73.6 ps after the first (a first pulse under the held clear). Probes at c83a9ff gave the same with each history 1, 5 and 20 ns longer. The release at d5ebb27 grew the recovery index to 15 by 11 plain and 13 by 11 extracted, and the removal index to 12 by 12 and 13 by 12 (`reports/run_tt_025C_1v80.txt`, `reports/run_extracted_tt_025C_1v80.txt`). signoff's arcs check passes 69 of 69 items in each flavour at ea1d47e. Other histories were not searched.

## J3

Every per-state group carries `sdf_cond` in the kit's form (`CLK==1'b1 && D==1'b0`). The unconditional group, the slowest entry by entry, carries none and is written after its states, because OpenSTA 3.1.0 writes a bare IOPATH first only in that order and reads a bare IOPATH into every group of the arc. States that differ in sense give a non_unate unconditional group, and sdfxtp_2's CLK to Q is described in four states.

`tests/unit/test_writer.py` writes a two-state fixture and sdfxtp_2's four states, each in both orders. In `tests/sim/test_sdf.py` OpenSTA reads the written file with no warning, writes four COND IOPATHs and one bare one, and reads each back to its own group, and Icarus takes the bare 9 ns path and no COND path.

## J6

The reference manual says that a rebuild from the committed index reproduces the release exactly (Fresh characterisation, The index and its seeds). `python -m fidal fresh --index` fails, naming the table and the point, where refinement would add a point, unless `--extend-index` is given, as in a release run. The sample stage names every sample cell's index, and `python -m fidal.liberty.compare` holds each rebuilt file to the committed one entry for entry, the first line aside.

The tests are `tests/unit/test_refiner.py`, `tests/unit/test_index.py` (an index one point short), `tests/unit/test_compare.py` (an entry 0.1 ps off, garbled and missing files) and `tests/unit/test_sample_stage.py` (a missing index).
