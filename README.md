# FIDAL

FIDAL (Flop Input Derates for Ageing Liberty) characterises the sequential cells of
sky130_fd_sc_hd at tt, 1.8 V and 25 C from its own ngspice runs on the kit's transistor
netlists, and writes Liberty that OpenSTA and Yosys read. Hot-carrier ageing, derates, SDF,
Verilog specify blocks and datasheets are planned; what is not built yet stands in
`signoff/pending`.

## Commands

On a fresh machine with the tools below, two commands are all that is needed:

    make all     # sets up .venv, characterises and merges the fresh tt library
    make test    # sets up .venv and passes the tests

`make all` writes one whole library per cell to `build/lib/tt_025C_1v80/`, the merged
library `build/lib/tt_025C_1v80/fidal_tt_025C_1v80.lib` and the run's log,
`reports/run_tt_025C_1v80.txt`, with the transients of every table. `make release` copies the
per-cell files to `lib/tt_025C_1v80/`, where they are committed. CI (`.ci/run`) runs
`make test`, characterises the sample of `config/sample.toml` afresh, runs the sign-off and
`python -m fidal.report.verify` on the released files, prints the error histograms of
`make histogram`, checks and prints the pending list with `python -m fidal.pending`, and gives
the time of every stage.

| target | does |
|---|---|
| `make sample` | characterises the CI sample |
| `make merge` | merges a corner's per-cell files |
| `make signoff` | `signoff run signoff/fidal.toml` |
| `make histogram` | error histograms against the kit's tables, from signoff's report |
| `make review` | figures of the design review, in `reports/review_tt_025C_1v80.txt` |
| `make bench` | the dfxtp_4 CLK to Q and setup tables afresh with 1, 2 and all workers, and the figures of the run log, in `reports/benchmark.md` |

## Tools

| tool | use |
|---|---|
| Python 3.11 | FIDAL itself, in `.venv` from `requirements.txt` |
| libngspice (ngspice 45) | every simulation, loaded through ctypes in each worker process |
| ngspice 45 | the second simulations of the tests |
| Magic 8.3 | checked by CI for the extracted netlists, which are not built yet |
| $PDK_ROOT with sky130A | device models, cell netlists, the shipped tt Liberty header and grids, LEF sizes |
| `signoff` | the project's sign-off of the written Liberty |

libngspice reads a `.spiceinit` from its working folder, else from the home folder, and its
lines would change figures without changing the cache key. Each worker therefore writes an
empty one in its own run folder, and a `.spiceinit` in the home folder is an error.

The sign-off is `signoff run signoff/fidal.toml`. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`,
which CI prints.

## Layout

| path | contents |
|---|---|
| fidal/kit.py | kit paths, model files, cell netlists, the shipped Liberty header, pins, timing groups and index grids, LEF areas |
| fidal/cells.py | cell descriptions: pins, function, arcs, constraints and their pass rules |
| fidal/spice/ | libngspice binding, worker pool (one circuit per process), result cache, deck templates |
| fidal/measure/ | delay and slew, constraints by bisection, grid refinement, pin capacitance |
| fidal/liberty/ | header reader, writer and merge |
| fidal/report/ | error histograms against the kit, setup and hold against direct bisections, the benchmark |
| fidal/pending.py | the check that no row of `signoff/pending` excuses an accuracy check |
| config/ | simulator options, the fixed CI sample and the seed of the verify points |
| signoff/ | sign-off configuration, copies of the locked limits, the pending list |
| lib/ | released Liberty, one file per cell and corner |
| doc/ | reference manual, including the design review table |
