# FIDAL

FIDAL (Flop Input Derates for Ageing Liberty) characterises the sequential cells of
sky130_fd_sc_hd at tt, 1.8 V and 25 C from its own ngspice runs on the kit's transistor
netlists, and writes Liberty that OpenSTA and Yosys read. The released cells are the flip-flops
dfxtp_4, dfrtp_1 (with clear), sdfxtp_2 (with scan) and edfxtp_1 (with data enable), the
latch dlxtn_1 and the clock gate dlclkp_1, each with its timing tables, pin capacitances,
leakage per state and internal energy tables. The hot-carrier stress of every cell under the
workload of `config/ageing.toml` gives each transistor's threshold shift at the named ages
(`doc/ageing.rst`), and aged netlists carry them. The clock gate dlclkp_1 is released at 1 and
10 years (`lib/extracted/tt_025C_1v80_1y/`, `lib/extracted/tt_025C_1v80_10y/`, judged by
`signoff/fidal_aged.toml`); the other cells' aged corners, derates, SDF, Verilog specify blocks
and datasheets are planned, and what is not built yet stands in `signoff/pending`.

Every cell is characterised on two netlists by the same code:

| flavour | netlist | released Liberty | sign-off | kit median bound |
|---|---|---|---|---|
| extracted | Magic's capacitance-only extraction of the kit's layout | `lib/extracted/tt_025C_1v80/` | `signoff/fidal_extracted.toml` | 10% |
| plain | the kit's SPICE netlist | `lib/tt_025C_1v80/` | `signoff/fidal.toml` | 25% |

Take the extracted library for timing sign-off. The plain netlists lack every junction and
wiring capacitance, so their library is fast and serves only as the specification's acceptance
of the method. `reports/histogram_tt_025C_1v80.txt` gives both flavours against the kit's
tables and pin capacitances, from the sign-off runs that it names.

## Commands

On a fresh machine with the tools below, two commands are all that is needed:

    make all     # sets up .venv, writes both netlists, characterises and merges both fresh tt libraries
    make test    # sets up .venv and passes the tests

`make all` first writes the netlists of every cell (`python -m fidal kit`) to
`build/netlists/plain/` and `build/netlists/extracted/`. It then writes one whole library per
cell and flavour to `build/lib/FLAVOUR/tt_025C_1v80/`, the merged libraries
`fidal_tt_025C_1v80.lib` (plain) and `fidal_extracted_tt_025C_1v80.lib` beside them, and the
runs' logs, `reports/run_tt_025C_1v80.txt` and `reports/run_extracted_tt_025C_1v80.txt`, with
the transients of every table, and the index of every table of each cell in
`build/index/FLAVOUR/`. `make release` copies the per-cell files to `lib/tt_025C_1v80/` and
`lib/extracted/tt_025C_1v80/`, and the indices to `lib/index/` and `lib/extracted/index/`,
where they are committed. The released files of dfxtp_4 and dfrtp_1 were rebuilt from their
committed indices, by the runs whose logs are `reports/run_tt_025C_1v80.txt` and
`reports/run_extracted_tt_025C_1v80.txt`. sdfxtp_2 was refined from the kit's grids by runs at
158d859, stopped at the old point limit of 17, and finished from their cache at 20ebf4b
(`reports/run_tt_025C_1v80_sdfxtp_2.txt`, `reports/run_extracted_tt_025C_1v80_sdfxtp_2.txt`).
edfxtp_1 was refined from the kit's grids by runs at 158d859 and 20ebf4b and finished at
a208986, whose plain run took every transient from their cache
(`reports/run_tt_025C_1v80_edfxtp_1.txt`, `reports/run_extracted_tt_025C_1v80_edfxtp_1.txt`).
dlxtn_1 and dlclkp_1 were refined from the kit's grids by runs at 6350c12 and finished at
e9a80bc, which took their other transients from that cache
(`reports/run_tt_025C_1v80_latches.txt`, `reports/run_extracted_tt_025C_1v80_latches.txt`).
The released files of dlclkp_1 were refined again from its committed indices at 2db5262, the
plain flavour alone and the extracted one with its aged corners
(`reports/run_tt_025C_1v80_dlclkp_1.txt`, `reports/run_extracted_aged_tt_025C_1v80_dlclkp_1.txt`). A run given a committed index (`--index`) fails where
refinement would add a point, unless `--extend-index` lets it grow the index. Each flavour
has its own targets (`make fresh-extracted`, `make release-plain` and so on). CI (`.ci/run`)
runs `make test`, reruns the stress of every cell (`make stress`, which prints each cell's
largest shift) and the cross-check (`make crosscheck`), rebuilds the sample of `config/sample.toml` (dfxtp_4 plain, dlclkp_1
extracted fresh and at 10 years) from its committed indices and holds each rebuilt file to the committed one entry for entry,
runs the three sign-off configurations (plain, extracted and aged), `python -m fidal.report.verify` on the released files of
both flavours and `python -m fidal.report.window` on the rebuilt sample, prints the error
histograms of `make histogram`, checks and prints the pending list with `python -m
fidal.pending`, and gives the time of every stage, which it also writes to
`build/ci_stages.txt`.

| target | does |
|---|---|
| `make netlists` | the plain and extracted netlists of every cell |
| `make sample` | rebuilds each flavour's CI sample from its committed indices, which must exist, and compares each rebuilt file with the committed one entry for entry (`python -m fidal.liberty.compare`) |
| `make merge` | merges a corner's per-cell files of each flavour |
| `make signoff` | `signoff run` on `signoff/fidal.toml` and `signoff/fidal_extracted.toml` |
| `make verify-extracted` | setup, hold, recovery, removal and pulse widths of the released extracted tables against direct bisections at points that no table saw, in `reports/constraints_extracted_tt_025C_1v80.txt` |
| `make window-extracted` | every released extracted constraint and pulse boundary judged again with runs 10 ns longer, and each released entry 1.5 ps either side with the clock's low phase 1 ns longer, in `reports/window_extracted_tt_025C_1v80.txt` |
| `make stress` | hot-carrier stress of every cell on the extracted netlists: each device's bond-breaking current, trap density and threshold shift at every step, in `build/ageing/CELL.json`, and a report ranking the devices, in `build/ageing/CELL.txt` |
| `make crosscheck` | delvto against a gate-series source on one NMOS and one PMOS device at the largest shift, in `build/ageing/crosscheck.txt`; `make release-ageing` copies the reports to `reports/ageing/` |
| `make guideline` | the guideline paper's estimate of every arc's delay change at the named ages, from lifetime and speed-degradation factors and the DC loss curves of two reference devices, in `reports/guideline_tt_025C_1v80.txt` |
| `make verify-aged` | the unseen-point check on every aged corner that `lib/extracted/` holds, in `reports/constraints_extracted_tt_025C_1v80_AGE.txt` |
| `make aged-report` | every aged table's least and greatest change against the fresh one, and the delays that ageing makes faster, in `reports/aged_tt_025C_1v80_AGE.txt` |
| `make histogram` | error histograms and pin capacitances of both flavours against the kit's tables, from signoff's reports |
| `make review` | figures of the design review, in `reports/review_tt_025C_1v80.txt` |
| `make bench` | the plain dfxtp_4 CLK to Q and setup tables afresh with 1, 2 and all workers, and the figures of the run log, in `reports/benchmark.md`; `python -m fidal.report.bench --flavour plain --probe-only` runs only the one-worker probe, for the speed of the day beside a timed run |

## Tools

| tool | use |
|---|---|
| Python 3.11 | FIDAL itself, in `.venv` from `requirements.txt` |
| libngspice (ngspice 45) | every simulation, loaded through ctypes in each worker process |
| ngspice 45 | the second simulations of the tests |
| Magic 8.3 | the extracted netlists, from the kit's layouts in `libs.ref/sky130_fd_sc_hd/mag` |
| $PDK_ROOT with sky130A | device models, cell netlists and layouts, Magic's set-up, the shipped tt Liberty header and grids, LEF sizes |
| `signoff` | the project's sign-off of the written Liberty |

libngspice reads a `.spiceinit` from its working folder, else from the home folder, and its
lines would change figures without changing the cache key. Each worker therefore writes an
empty one in its own run folder, and a `.spiceinit` in the home folder is an error.

`signoff` is a tool that the project needs: it is the project's sign-off, run as
`signoff run signoff/fidal_extracted.toml` and `signoff run signoff/fidal.toml`. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands
on `signoff/pending`, which CI prints.

## Layout

| path | contents |
|---|---|
| fidal/kit.py | kit paths, model files, cell netlists and layouts, the shipped Liberty header, pins, timing groups and index grids, LEF areas |
| fidal/netlists.py, fidal/magic/ | the kit stage: both netlist flavours, Magic's extraction and its checks against the kit's netlist |
| fidal/cells.py | cell descriptions: pins, function, arcs, constraints, storage nodes, and the side states and pass rules that follow from the next state |
| fidal/spice/ | libngspice binding, worker pool (one circuit per process), result cache, deck templates |
| fidal/measure/ | delay and slew, constraints by bisection, grid refinement, pin capacitance, leakage and internal energy |
| fidal/ageing/ | the coefficient file's reader, the workload, stress extraction, the damage integrator, the repeated procedure and the delvto cross-check |
| fidal/liberty/ | header reader, writer and merge |
| fidal/report/ | error histograms against the kit, constraints against direct bisections, the longer-window check, the design review's figures, the benchmark |
| fidal/pending.py | the check that no row of `signoff/pending` excuses an accuracy check |
| config/ | simulator options, the fixed CI sample, the seed of the verify points, and the hot-carrier coefficients and workload (`ageing.toml`) |
| signoff/ | sign-off configurations, copies of the locked limits, the pending list |
| lib/ | released Liberty, one file per cell and corner: `lib/CORNER/` plain, `lib/extracted/CORNER/` extracted; the index of each cell's tables in `lib/index/` and `lib/extracted/index/` |
| doc/ | reference manual, including the design review table |
