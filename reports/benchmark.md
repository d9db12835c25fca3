# Benchmark

Run: `python -m fidal.report.bench` on vm (Intel(R) Xeon(R) Processor @ 2.00GHz, 8 cores), 2026-12-19 23:02 UTC.

| figure | value |
|---|---|
| model load with the dfxtp_4 deck | 8.70 s |
| one delay point (both edges in one transient) | 0.439 s |
| one bisection step | 0.272 s |

| cell | transients |
|---|---|
| dfxtp_4 | 9031 |
| dfrtp_1 | 14110 |

Whole library runs of dfxtp_4 and dfrtp_1 (`make all`) with an empty cache and an empty HOME, each in a clean clone; the wall time is that of the characterisation:

| workers | wall time | transients | run |
|---|---|---|---|
| 1 | 105.5 min | 23141 | revision 63028a7 under taskset -c 2, while other runs used cores 0, 1 and 3 to 7 |
| 2 | 56.6 min | 23141 | revision 72e1c0f under taskset -c 3,4, while other runs used cores 0 to 2 |
| 8 | 15.8 min | 23141 | revision 8848aee on all cores, with one review helper's runs beside it |
