# CI step times

`.ci/run` was run on a fresh clone of commit 820213b, with a copy of shared beside it, an empty HOME and CI=true,
under `taskset -c 0,1` so that it had 2 cores, on 2026-12-23. The whole run took 20 min 1 s of wall time
(37 min of processor time), against the budget of 60 minutes. It ended in SIGNOFF OPEN and exit 0.

| step | seconds |
|---|---|
| virtual environment (pip install of the project) | 32 |
| unit tests (`make unit`, 98 tests) | 25 |
| netlist, benches, layout and LEF | 1 |
| `signoff run signoff/miller_opamp.toml` | 1143 |
| whole `make test` | 1201 |

Within sign-off the checks took:

| check | seconds |
|---|---|
| drc (KLayout and Magic) | 7 |
| lvs | 3 |
| pex | 3 |
| lef | 0 |
| spec (28 rows, each at 28 or 56 conditions) | 1028 |
| faults (4 planted copies, each rebuilt and re-judged) | 114 |

The spec check runs the ac, loop and noise benches at the 28 conditions and again with vicm at 0.6 V and 1.2 V,
and the startup and cmfb transients at the 28 conditions, all on the extracted netlist. An earlier run of
commit 0766028 took 18 min 22 s in the same way.
