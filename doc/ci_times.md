# CI step times

CI runs on the machine where the work is done, which has 8 cores today (AMD EPYC of the first generation at 2.0 GHz
under KVM). The whole `.ci/run` of commit 6bdd096 on a fresh clone (a copy of shared beside it, an empty HOME,
CI=true, all 8 cores, with nothing beside it, on 2026-12-26) took 24 min 37 s of wall time and ended in SIGNOFF
OPEN, exit 0, with none of its 420 runs at the transient operating point. Its code and decks are those of a46e8be
(6bdd096 changes documents only). The same steps took half the time of the run of 0d38766 below on the same
machine model, so this machine's pace varied by a factor of about two between the two days; the margin under 60
minutes to plan on is that of the slower run.

| step | seconds |
|---|---|
| netlist, benches, layout and LEF | 11 |
| device tables (8 workers, beside sign-off) | 258 |
| unit tests (961 passed, 3 listed misses; beside sign-off) | 441 |
| `signoff run signoff/miller_opamp.toml` | 1422 |
| of which spec (31 rows, 30 passed) | 873 |
| of which faults (4 planted copies; ports_swapped, miller_quarter and tail_halved caught, pair_width_halved a listed miss) | 549 |
| whole `make test` | 1476 |

The slowest run of each bench: ac 30 s, loop 34 s, noise 42 s, startup 45 s, cmfb 59 s and integrator 149 s (tt,
3.0 V, -40 C) on the clean design; 57 s for the loop bench of the miller_quarter copy.

The whole `.ci/run` of the same commit on a fresh clone under `taskset -c 0,1` (2 cores, set up as above, the other
six cores idle, started after the 8-core run ended) took 75 min 12 s of wall time and ended in SIGNOFF OPEN, exit 0,
with none of its 420 runs at the transient operating point. That is 15 minutes over the 60 minutes that CI has on the
machine that runs it; on 2 cores, sign-off's spec step alone took 59 min, and the tables and unit tests shared the
two cores with it for its first 28 minutes.

| step | seconds |
|---|---|
| netlist, benches, layout and LEF | 10 |
| device tables (2 workers, beside sign-off) | 921 |
| unit tests (961 passed, 3 listed misses; beside sign-off) | 754 |
| `signoff run signoff/miller_opamp.toml` | 4464 |
| of which spec (31 rows, 30 passed) | 3538 |
| of which faults (4 planted copies, as above) | 924 |
| whole `make test` | 4512 |

The slowest run of each bench: ac 24 s, loop 26 s, noise 43 s, startup 48 s, cmfb 77 s and integrator 195 s (tt,
3.0 V, -40 C) on the clean design; 126 s for the loop bench of the miller_quarter copy.

The whole `.ci/run` of commit 0d38766 on a fresh clone (a copy of shared beside it, an empty HOME,
CI=true, all 8 cores, with nothing beside it but commands of a few seconds, on 2026-12-25) took 46 min 34 s of wall
time and ended in SIGNOFF OPEN, exit 0, with none of its 420 runs at the transient operating point. Against 91d5072
below, the unit tests hold the finalists, the sizing, the refinement and the sizing records (961 passed, 3 listed
misses); the sign-off decks are the same. The same steps took 7 minutes less than in that run, so the machine's
pace varies by that much from run to run.

| step | seconds |
|---|---|
| netlist, benches, layout and LEF | 13 |
| device tables (8 workers, beside sign-off) | 444 |
| unit tests (961 passed, 3 listed misses; beside sign-off) | 916 |
| `signoff run signoff/miller_opamp.toml` | 2728 |
| of which spec (31 rows, 30 passed) | 1787 |
| of which faults (4 planted copies; ports_swapped, miller_quarter and tail_halved caught, pair_width_halved a listed miss) | 939 |
| whole `make test` | 2794 |

The slowest run of each bench: ac 44 s, loop 47 s, noise 52 s, startup 116 s, cmfb 134 s and integrator 257 s (ss,
3.0 V, -40 C) on the clean design; 108 s for the loop bench of the miller_quarter copy.

The whole `.ci/run` of commit 91d5072 on a fresh clone, run the same way on the same day, took 53 min 35 s of wall
time and ended in SIGNOFF OPEN, exit 0, with none of its 420 runs at the transient operating point. This machine is
about three times slower than the one of the runs below: one integrator run on the extracted netlist took 108 s of
analysis on one core with six others busy, where 45 to 48 s were read before, and the device tables took 572 s
against 117 s. From this commit on, `make test` builds the netlist, benches and layout first and then runs sign-off
beside the device tables and the unit tests, which take one to eight cores while sign-off's serial steps (LVS,
extraction, the fault copies' builds) leave cores idle. The steps' own times below add up to 81 minutes, though
each ran slower for sharing the cores. The sign-off decks are the same as those of 1239142 below.

No 2-core run of 91d5072 or 0d38766 is on record. A 2-core run of 7ff6feb (`taskset -c 0,1`, the other six cores busy
with a finalist's sign-off run) took 1033 s for the device tables alone and was stopped in its unit tests, since
at that pace it would have run for more than two hours.

| step | seconds |
|---|---|
| netlist, benches, layout and LEF | 12 |
| device tables (8 workers, beside sign-off) | 572 |
| unit tests (958 passed, 3 listed misses; beside sign-off) | 1173 |
| `signoff run signoff/miller_opamp.toml` | 3131 |
| of which spec (31 rows, 30 passed) | 2154 |
| of which faults (4 planted copies; ports_swapped, miller_quarter and tail_halved caught, pair_width_halved a listed miss) | 976 |
| whole `make test` | 3195 |

The slowest run of each bench: ac 42 s, loop 56 s, noise 62 s, startup 135 s, cmfb 145 s and integrator 338 s (ss,
3.0 V, -40 C) on the clean design; 103 s for the loop bench of the miller_quarter copy.

One finalist's extracted judgement (`signoff run --only spec` in its own folder, 336 runs) took 37 min 52 s of wall
time and 199 min of processor time on 6 cores of this machine, for the landed design.

## Earlier runs on a faster machine

The whole `.ci/run` of commit 1239142 on a
fresh clone (a copy of shared beside it, an empty HOME, CI=true, all 8 cores, with nothing beside it but commands of
a few seconds, on 2026-12-25) took 26 min 16 s of wall time and ended in SIGNOFF OPEN, exit 0, with none of its 420 runs at the
transient operating point. Against 2f3c4b6 below, the unit tests hold the search, its shifts and the settling
shape check (866 passed, 3 listed misses); the test that kills a sizing on the stub in mid-generation and resumes it
runs three sizings of its own and takes about 80 s. The sign-off decks are the same byte for byte as those of
2f3c4b6, yet sign-off took 158 s longer and the device tables 35 s longer, so the machine ran about a sixth slower
than in that run; its other load was not measured.

| step | seconds |
|---|---|
| device tables (8 workers) | 117 |
| unit tests (866 passed, 3 listed misses) | 369 |
| netlist, benches, layout and LEF | 2 |
| `signoff run signoff/miller_opamp.toml` | 1053 |
| of which spec (31 rows, 30 passed) | 641 |
| of which faults (4 planted copies; ports_swapped, miller_quarter and tail_halved caught, pair_width_halved a listed miss) | 411 |
| whole `make test` | 1541 |

CI runs no sizing. The search's own runs are in `doc/sizing_runs.md`: at commit ec4ddb1 with 8 workers, its
default budget of 2,000 runs took 237 s of wall time and five times that budget 1,122 s.

The whole `.ci/run` of commit 2f3c4b6 on a fresh clone (a copy of shared beside it, an empty HOME, CI=true, all 8
cores, the rest of the machine idle, on 2026-12-25) took 20 min 41 s of wall time and ended in SIGNOFF OPEN, exit 0, with none of its 420 runs at the
transient operating point. Against ffd550a below, the unit tests hold the judgement, the design vector, the wiring
estimate, the fast deck and the sizing comparison (803 passed, 3 listed misses). CI runs no judgement on ngspice;
the judgement's tests run a stub in its place, and the fast deck is compared with the benches at four conditions.

| step | seconds |
|---|---|
| device tables (8 workers) | 82 |
| unit tests (803 passed, 3 listed misses) | 232 |
| netlist, benches, layout and LEF | 2 |
| `signoff run signoff/miller_opamp.toml` | 895 |
| of which spec (31 rows, 30 passed) | 517 |
| of which faults (4 planted copies; ports_swapped, miller_quarter and tail_halved caught, pair_width_halved a listed miss) | 377 |
| whole `make test` | 1241 |

The whole `.ci/run` of the same commit on a fresh clone under `taskset -c 0,1` (2 cores, set up as above, started
after the 8-core run had ended, with short runs of the sizing comparison on up to 4 workers, not kept off its two
cores, during its first 15 minutes) took 53 min 31 s of wall time and ended in SIGNOFF OPEN, exit 0, with none of its 420 runs at the
transient operating point, within the budget of 60 minutes on 2 cores.

| step | seconds |
|---|---|
| device tables (2 workers) | 305 |
| unit tests (803 passed, 3 listed misses) | 250 |
| netlist, benches, layout and LEF | 1 |
| `signoff run signoff/miller_opamp.toml` | 2627 |
| of which spec (31 rows, 30 passed) | 1956 |
| of which faults (4 planted copies, the same three caught) | 670 |
| whole `make test` | 3211 |

The sign-off step took 401 s less than in the 2-core run of ffd550a below, though its decks are the same byte for
byte; the slowest integrator run read 64 s against 76 s there. The two runs differ in the machine's other load,
which was not measured, so the 2-core margin of this run is not a margin to plan on.

A judgement of the landed design with `make judge` (84 fast decks and 28 integrator runs on the schematic) took
13 to 14 s of wall time on 8 workers at commit 1957816; its fast decks took 45 to 49 s one after the other, the
longest 0.9 s, and its integrator runs 45 to 48 s, the longest 2.6 s (`doc/sizing_runs.md`).

The whole `.ci/run` of commit ffd550a on a fresh clone (a copy of shared beside it, an empty HOME, CI=true, all 8
cores, the rest of the machine idle, on 2026-12-25) took 24 min 42 s of wall time and ended in SIGNOFF OPEN, exit
0. Every process pool takes the cores that the process may use (`os.sched_getaffinity`), the device tables
included.

| step | seconds |
|---|---|
| device tables (8 workers) | 106 |
| unit tests (465 passed, 1 listed miss) | 186 |
| netlist, benches, layout and LEF | 1 |
| `signoff run signoff/miller_opamp.toml` | 1158 |
| of which spec (31 rows, 30 passed) | 696 |
| of which faults (4 planted copies; ports_swapped, miller_quarter and tail_halved caught, pair_width_halved a listed miss) | 461 |
| whole `make test` | 1482 |

The slowest single run of each bench of the clean design and of each fault copy, as `python -m hibit.runtimes`
printed it at the end of that run (the span from each run's deck to the last line of its log, on one core):

| copy | bench | runs | slowest (s) | at |
|---|---|---|---|---|
| clean | ac | 84 | 16 | ss_lowrc, 3.6 V, -40 C, vicm 1.2 V |
| clean | loop | 84 | 12 | sf, 3.0 V, -40 C |
| clean | noise | 84 | 16 | ss_lowrc, 3.6 V, -40 C, vicm 1.2 V |
| clean | startup | 28 | 48 | sf, 3.6 V, -40 C |
| clean | cmfb | 28 | 55 | tt, 3.0 V, -40 C |
| clean | integrator | 28 | 76 | ss, 3.0 V, -40 C |
| miller_quarter | loop | 28 | 49 | ff, 3.0 V, -40 C |
| tail_halved | ac | 28 | 14 | sf, 3.6 V, -40 C |
| pair_width_halved | noise | 28 | 5 | ff_highrc, 3.6 V, -40 C |

None of the 420 runs reached ngspice's transient operating point (design review R20 and R24). Against the run of
122d430 below, the ac, loop and noise runs start from the inner guesses of `hibit.guesses` (the slowest loop run
42 s there, 12 s here), and the miller_quarter copy's slowest loop run fell from 92 to 49 s.

The extracted netlists of two runs of the same layout differ in the order of their elements and the numbers in
their node names, though not in their devices or in the values of their resistors. The integrator's error_pct at
ff_highrc, 3.6 V, 85 C read 0.0752 % in the sign-off run of `make size` on a fresh clone of 1af1b07 and 0.0765 %
here, and the worst condition (ss, 3.0 V, 85 C) 0.17415 % in both.

`make size` on a fresh clone of the same commit (empty HOME, all 8 cores, a copy of shared beside it, the rest of
the machine idle, on 2026-12-25) took 25 min 22 s and ended in SIGNOFF OPEN, exit 0: spec 624 s, faults 500 s
(the same three caught), none of its 420 runs at the transient operating point, and the design file and start
point it wrote equal to the committed ones. The same command on 1af1b07 ended in SIGNOFF FAIL, since the
ports_swapped copy's build made its benches and their inner guesses could not solve the port-swapped schematic;
that copy is now built without benches, as lvs alone judges it.

The whole `.ci/run` of ffd550a on a fresh clone under `taskset -c 0,1` (2 cores, set up as above, the other six
cores idle, on 2026-12-25) took 60 min 5 s of wall time (103 min of processor time) and ended in SIGNOFF OPEN,
exit 0, with none of its 420 runs at the transient operating point. That is 5 s past the budget of 60 minutes on
2 cores; the 8-core run above is the one that CI makes on this machine.

| step | seconds |
|---|---|
| device tables (2 workers) | 355 |
| unit tests (465 passed, 1 listed miss) | 191 |
| netlist, benches, layout and LEF | 1 |
| `signoff run signoff/miller_opamp.toml` | 3028 |
| of which spec (31 rows, 30 passed) | 2247 |
| of which faults (4 planted copies, the same three caught) | 780 |
| whole `make test` | 3606 |

Its slowest runs: ac 11 s, loop 8 s, noise 14 s, startup 29 s, cmfb 43 s, integrator 77 s (ss, 3.0 V, -40 C),
miller_quarter's loop 88 s, tail_halved's ac 19 s, pair_width_halved's noise 13 s. The transient benches now take
most of the spec check (84 runs of 30 to 77 s against 252 ac, loop and noise runs of 3 to 14 s), and the
miller_quarter copy's loop runs, each of whose solves needs gmin stepping (design review R24), most of the faults
check. The 2-core run of d2ac824 below took 66 min 3 s.

## Earlier runs

The whole `.ci/run` of commit 122d430 on a fresh clone, set up as above with all 8 cores, on 2026-12-24:
25 min 57 s of wall time, SIGNOFF OPEN, exit 0.

| step | seconds |
|---|---|
| device tables (8 workers) | 106 |
| unit tests (354 passed, 9 listed misses) | 139 |
| netlist, benches, layout and LEF | 2 |
| `signoff run signoff/miller_opamp.toml` | 1278 |
| of which spec (31 rows, 30 passed) | 779 |
| of which faults (4 planted copies; ports_swapped, miller_quarter and tail_halved caught, pair_width_halved a listed miss) | 498 |
| whole `make test` | 1557 |

The slowest single run of each bench of the clean design and of each fault copy, as `python -m hibit.runtimes`
printed it at the end of that run (the span from each run's deck to the last line of its log, on one core):

| copy | bench | runs | slowest (s) | at |
|---|---|---|---|---|
| clean | ac | 84 | 15 | ff, 3.0 V, -40 C, vicm 0.6 V |
| clean | loop | 84 | 42 | ff_highrc, 3.6 V, -40 C |
| clean | noise | 84 | 22 | ff_highrc, 3.6 V, -40 C |
| clean | startup | 28 | 30 | ss, 3.6 V, 85 C |
| clean | cmfb | 28 | 50 | sf, 3.0 V, 85 C |
| clean | integrator | 28 | 90 | ss_lowrc, 3.0 V, -40 C |
| miller_quarter | loop | 28 | 92 | ff, 3.0 V, -40 C |
| tail_halved | ac | 28 | 13 | sf, 3.6 V, -40 C |
| pair_width_halved | noise | 28 | 11 | tt, 3.0 V, -40 C |

None of the 420 runs reached ngspice's transient operating point (design review R20). A clean-clone run on 2 cores
(`taskset -c 0,1`) of this commit has not been made; the last one on record is the 66 min run of
d2ac824 below, before KLU and the tables' eight workers.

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

## With the first operating point solved without inner guesses

The CI run on record of the commit that brought the VGS/R reference (19e93d6) failed after 3887 s: its spec
check took 954 s, but the planted tail_halved copy's ac run at tt, 3.0 V, 85 C had not finished after 30 minutes
(design review R18). With the benches' first operating point solved without guesses at the block's inner nodes,
`signoff run signoff/miller_opamp.toml` on the working tree of commit f2c1c75 (under `taskset -c 2-7`, while
other runs took cores 0 and 1, 2026-12-24) ended in SIGNOFF OPEN:

| check | seconds | processor seconds of its ngspice runs |
|---|---|---|
| spec (31 rows) | 935 | 5442: ac 772, loop 1146, noise 786 (84 runs each), startup 684, cmfb 914, integrator 1140 (28 each) |
| faults (4 planted copies) | 671 | tail_halved's 28 ac runs 875 (8 to 120 s each), pair_width_halved's 28 noise runs 372 |

The processor seconds are the spans from each run's deck to its log. One ac run on one core spends about 1 s
reading the extracted netlist and 4.6 s on the first operating point (gmin stepping), then a second or two on the
pinned solve and the analysis.

A clean-clone `.ci/run` of f2c1c75 under `taskset -c 0,1` (empty HOME, CI=true) was stopped by mistake after
37 min 46 s, when a kill meant for a local sign-off run matched its sign-off command as well. By then the device
tables had taken 330 s and the unit tests 110 s, and the spec check had finished 206 of its 336 runs in about
30 minutes, while a sign-off run of another design took the other six cores; at that pace the whole run would
have taken some 70 minutes, past the budget of 60.

A run of cfd3ac6 was stopped on purpose after eight minutes so that the run below covers the final commit. The
whole `.ci/run` of commit 0b5c6d9 on a fresh clone (empty HOME, CI=true, `taskset -c 0,1`, a copy of shared
beside it, the rest of the machine idle) took 74 min 34 s of wall time and ended in SIGNOFF OPEN, exit 0. That is
past the budget of 60 minutes on this machine:

| step | seconds |
|---|---|
| device tables | 382 |
| unit tests (326 passed, 9 listed misses) | 126 |
| `signoff run signoff/miller_opamp.toml` | 3931 |
| of which spec (31 rows, 27 passed) | 3149 |
| of which faults (4 planted copies; tail_halved and ports_swapped caught, two open) | 782 |

The spec check's largest parts were the integrator bench (28 runs of about 47 s) and the first operating point
of every ac, loop, noise and integrator run (gmin stepping, about 4.6 s each, some 360 runs with the faults). Not
done yet: guesses that bring Newton to the first point directly for every sizing (for instance from the design
equations of the very design file that a fault patches), and a time-step study of the integrator bench.

The project's CI of 5609b14 (same code as 0b5c6d9) failed after 3866 s: the faults check waited the full 30
minutes on the tail_halved copy's ac run at fs, 3.0 V, 85 C (design review R19). Its spec check had taken 856 s
there, against 3149 s in the local run above, so that machine runs these decks about 3.7 times faster.

The whole `.ci/run` of commit d2ac824 (the transient operating point cut to 1 us) on a fresh clone, set up as
above, took 66 min 3 s of wall time and ended in SIGNOFF OPEN, exit 0; during its first 45 minutes other runs held
four to six of the other cores (a layout study), which was not measured apart:

| step | seconds |
|---|---|
| device tables | 356 |
| unit tests (326 passed, 9 listed misses) | 121 |
| `signoff run signoff/miller_opamp.toml` | 3456 |
| of which spec (31 rows, 27 passed) | 2813 |
| of which faults (4 planted copies; tail_halved and ports_swapped caught, two open) | 642 |

Three runs reached the transient operating point, the same three of the tail_halved copy as before, with the same
op_tries and pinned values; no clean run reached it.
