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

## With wire resistance

After the extraction took wire resistance as well (`parasitics = "rc"`) and the integrator bench joined,
`signoff run signoff/miller_opamp.toml` alone was run under `taskset -c 0,1` on 2026-12-23, on the working
tree of the commit that made the change. It took 57 min 39 s of wall time (95 min of processor time):

| check | seconds |
|---|---|
| drc, lvs, pex, lef | 15 |
| spec (31 rows; ac, loop and noise at 84 conditions, startup, cmfb and integrator at 28) | 1913 |
| faults (5 planted copies, each rebuilt, extracted with R and C and re-judged) | 1546 |

The fifth fault, the tail-halved copy judged on the settling row, was then taken out of the configuration
(see `signoff/pending`), which saves its 28 integrator runs on the extracted netlist, about 15 min of
processor time. One integrator run on that netlist took 28 s to 33 s on one core. With the device tables
(326 s) and the unit tests (about 100 s) the whole `.ci/run` was estimated at 55 to 60 minutes on 2 cores.
A whole `.ci/run` of commit 956f5c2 on a fresh clone (empty HOME, CI=true, `taskset -c 0,1`) then took
48 min 32 s of wall time and ended in SIGNOFF OPEN, exit 0:

| step | seconds |
|---|---|
| device tables | 336 |
| unit tests (319 tests) | 102 |
| `signoff run signoff/miller_opamp.toml` | 2445 |
| of which spec (31 rows, 26 passed) | 2118 |
| of which faults (4 planted copies, 3 passed) | 325 |

## With the VGS/R reference

The sign-off run of `doc/corner_report.md` (working tree of the commit that changed the reference, under
`taskset -c 0-5` while other runs shared the machine) took 1308 s for the spec check. Eight ac and loop runs on its
extracted netlist at vicm 1.2 V took 7 to 15 s each on one core. The whole `.ci/run` of this commit on 2 cores
was started on a fresh clone after the commit; 50 minutes in it was still in the spec check, with startup, cmfb
and the four planted faults to come, so it runs past the budget of 60 minutes. In the sign-off run above, the
planted tail-halved copy's ac runs took 47 to 340 s each on one core: Newton, gmin and source stepping failed and
ngspice fell back on a transient operating point.
