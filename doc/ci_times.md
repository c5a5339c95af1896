# CI step times

`.ci/run` was run on a fresh clone of commit 8cbb50b, with a copy of shared beside it, an empty HOME and CI=true,
under `taskset -c 0,1` so that it had 2 cores, on 2026-12-23. The whole run took 23 min 1 s of wall time
(43 min of processor time), against the budget of 60 minutes. It ended in SIGNOFF OPEN and exit 0.

| step | seconds |
|---|---|
| device tables (`make tables`, 30 sweeps and 21 files on 2 workers) | 326 |
| unit tests (`make unit`, 253 tests) | 96 |
| netlist, benches, layout and LEF | 1 |
| `signoff run signoff/miller_opamp.toml` | 934 |
| whole `make test` | 1381 |

Within sign-off the checks took:

| check | seconds |
|---|---|
| drc (KLayout and Magic) | 8 |
| lvs | 2 |
| pex | 2 |
| lef | 0 |
| spec (28 rows, each at 28 or 56 conditions) | 839 |
| faults (4 planted copies, each rebuilt and re-judged) | 94 |

The spec check runs the ac, loop and noise benches at the 28 conditions and again with vicm at 0.6 V and 1.2 V,
and the startup and cmfb transients at the 28 conditions, all on the extracted netlist. Of the unit tests, the
comparison of the equations with ngspice (tt, the worst condition of each row and the two faulted designs) and
the check of the committed start point take about 50 s together. An earlier run of commit 820213b took 20 min 1 s
without the device tables.
