# hibit-integrator-sizer

This tool sizes, lays out and signs off the loop-filter op-amp of a second-order switched-capacitor delta-sigma
modulator that samples at 32 MHz with a 500 kHz signal band and a 3.3 V supply. The op-amp is a fully differential
two-stage Miller amplifier on SKY130 thick-oxide devices, with a VGS/R reference, nulling transistors whose
resistance tracks 1/gm of the second stage, and a switched-capacitor common-mode feedback. Every device is drawn and simulated from the sky130A PDK under `PDK_ROOT`.

## Commands

On a fresh machine these two commands do all the set-up (a virtual environment in `.venv` with the Python packages
of `pyproject.toml`):

| command | what it does |
|---|---|
| `make size` | the main job: builds the device tables, writes the equations' start point (`designs/miller_opamp.start.json`), runs the sizing (`hibit.optimise.sizing`: the NSGA-II search into `build/size/sizing/search/`, `doc/pareto.csv` and `doc/pareto.png`, then its finalists laid out, extracted and judged by sign-off; `SEED=` and `BUDGET=` set its seed and its runs by role), and, where a finalist meets every row after extraction, writes `designs/miller_opamp.json` with its provenance and runs sign-off on it; otherwise it exits non-zero naming the rows and conditions that bind and leaves the design file as it is |
| `make test` | the netlist, benches, layout and LEF from the committed design file, then sign-off beside the device tables and the unit tests; prints the time of each step |

`.ci/run` calls `make test` and prints `signoff/pending`. After sign-off, `make test` runs `python -m hibit.runtimes`,
which prints the slowest run of each bench of the clean design and of each fault copy, and counts the runs that
reached ngspice's transient operating point (every ac and loop deck solves with KLU, the noise deck with a raised
pivot threshold, so none should). The design equations have targets of their own:

| command | what it does |
|---|---|
| `make tables` | sweeps both thick-oxide transistors, the xhigh_po resistor and the MIM capacitor in ngspice at the seven corners and at -40, 27 and 85 C into `build/tables/*.npz` (about 21 files, a few minutes on 2 cores) |
| `make start` | rewrites `designs/miller_opamp.start.json` from the equations; it is a source like the design file, so no other target rewrites it |
| `make agreement` | compares every equation figure with ngspice at tt on the schematic, and the faulted figures at their worst conditions, and rewrites `doc/equations_agreement.md` |
| `make papers` | prints the oversampling ratio and kT/C budget beside the figures of the reference papers, and checks the second paper's coefficient conditions |
| `make shifts VALUES=... RUN="..."` | measures the per-row shifts of `designs/miller_opamp.shifts.toml` between the judgement of `make judge` and a sign-off run's `values.csv`, with the settling waveforms of both netlists at the condition that sets that row |
| `make first_sizing` | rewrites `designs/miller_opamp.json` from the hand first sizing (`hibit.first_sizing`), the design file's source until a sizing writes it |
| `make judge` | judges the design file (or `JUDGED=path`) at every condition on the schematic with its wiring estimated and prints each row's worst figure and where it is, every row at every condition, the runs by role and the time; `JUDGE_FLAGS=--no-wiring` leaves the wiring out, `SCHEDULER=tcp://host:port` sends the runs to a dask.distributed cluster |

## Tools

The flow needs ngspice 45, Magic 8.3, Netgen, KLayout and the sign-off command `signoff`, all on `PATH`, and the
sky130A PDK in `$PDK_ROOT`. `signoff run signoff/miller_opamp.toml` judges the design: DRC in KLayout and Magic, LVS,
parasitic extraction, the LEF, and every row of the specification on the extracted netlist at every condition. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending` with its reason. The extraction takes wire resistance as well as capacitance
(`parasitics = "rc"`), and every bench runs on that netlist.

## Integrator bench

The settling row is read in the first integrator of the modulator (`templates/benches/integrator.sp.j2`). The
op-amp drives its integrating capacitors (Cf, 2 pF a side) while the sampling capacitors (Cs, 1 pF) move their
charge, both drawn as cap_mim_m3_1 squares from the design file. The switches are transmission gates of the
kit's 5 V devices (20/0.5 um n and p), clocked at 32 MHz by non-overlapping ph1 (integrating) and ph2
(sampling) at the supply. The block's own CMFB runs on the same clocks and shares its charge with the outputs
in the sampling phase. Each output carries the second integrator's sampling capacitor and the comparators'
inputs, 0.6 pF at the typical corner, drawn as a cap_mim_m3_1 square that follows the capacitor corner: larger
at ss and ff_highrc (high capacitance), smaller at ff and ss_lowrc. The run starts from the servo's operating
point, with the CMFB held where its own loop settles, runs four clock cycles, applies a 1 V differential step
in the last sampling phase, and then holds the integrating phase for 100 ns.

| figure | meaning |
|---|---|
| `error_pct` | worst output error from 12 ns after ph1 crosses half the supply to the end of a normal integrating phase (14.625 ns), against the final value of the held phase, as a share of the step |
| `error_at_12ns_pct` | the same error at 12 ns alone, kept for the record |
| `kick_mv` | largest excursion of the differential output against the sense of the step |
| `cm_error_mv` | output common mode minus vcm, averaged over the period before the integrating phase |
| `vod_step_mv` | the differential output step, about -500 mV for Cs/Cf = 0.5 |
| `drift_pct` | change of the output over the last 50 ns of the held phase, as a share of the step |
| `op_tries` | operating-point solves needed (see the servo part of the benches) |

The runner reads the deck's raw file with spicelib, and `hibit.measure.integrator` computes the same figures
from the waveforms beside the deck's own measures.

## The circuit

- Reference: mb5's gate-source voltage stands across rb (res_xhigh_po), so the reference current is VGS/R.
  Both fall as the temperature rises, so the current stays nearly flat: in the sign-off run of
  `doc/corner_report.md` the supply current runs from 1.16 mA (ff_highrc, 3.0 V, 85 C) to 1.84 mA (ss_lowrc,
  3.6 V, -40 C), where the earlier constant-gm reference ran from 0.45 mA to 1.92 mA. What is left of the spread
  is the resistor corner and the supply.
- Nulling resistance: mz1 and mz2 work in triode between x and the Miller capacitor. mbz feeds the replica stack
  mza over mzb at the current density and length of m6, so the gate of mz1 sits one overdrive of m6 above its
  source, and Rz = (W/L of m6) / (W/L of mz1) / gm6 in square law, over process and temperature
  (`nulling_ratio` = 3.2 in `hibit.first_sizing`). A resistor of res_xhigh_po could not serve: with the flat
  current 1/gm6 rises with temperature while the resistor falls, and no length met both the phase margin at the hot,
  low-resistance corners and settling at the hot, high-resistance ones.
- Start-up: ms3 pulls vbp down until vg, the gate of mb2, rises and turns ms2 on.
- mb1, which makes vbn for the CMFB's refresh capacitors, stands in one guard ring with m13, so that the two see
  the same vss; the output common mode follows their difference (design review R15).
- The outputs' metal2 tracks and metal3 trunk are drawn 1.6 um wide, since their wiring resistance between
  the port, m6's drains and the Miller capacitors cost phase margin after extraction. With them, a pmos unit
  of 22 um and Miller capacitors of 24.25 um a side, the loop phase margin reads 55.32 deg at its worst (ff,
  3.6 V, -40 C) and settling 0.174 % (ss, 3.0 V, 85 C; two conditions over 0.1 %, on `signoff/pending`).
  The phase margin is read from Tian's loop gain, with a probe in each feedback branch driven in antiphase,
  ph1 held high and 2 pF a side. Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), reads it lower
  on this circuit: 53.84 deg at ff, 3.6 V, -40 C, under the specification's 55 deg, from the same two sweeps of
  the loop deck of `signoff sim` at a46e8be. The break carries reverse transmission, through each input's
  gate-drain capacitance and the Miller path to the opposite output, and the two methods count it differently.
  The settling figures hold with the integrator's output load drawn as MIM squares that follow the capacitor
  corner. With a fixed 0.6 pF in their place the miss at ss, 85 C is larger: 0.241 % at 3.0 V and 0.208 % at
  3.6 V, from the integrator decks of `signoff sim` at a46e8be run again with the two squares replaced.

## Design equations

The equations read device tables that ngspice sweeps from the kit, so the equations and the simulator share one
source. Each transistor kind is tabulated per finger over finger width, length, VGS, VDS and source-body bias, once
for a one-finger device and once for a finger of a device with two or more, with its current, gm, gds, gmbs,
capacitances, threshold and VDSAT, and its thermal-noise gamma and area-normalised flicker coefficient against
gm/ID. A lookup outside a table's range raises an error and never extrapolates.

| module | gives |
|---|---|
| `stages` | the reference current (solved from the VGS/R loop of mb2, mb5 and rb), the nulling resistance of the triode devices mz1, mz2 at their replica bias, every mirrored current at its own drain voltage, node voltages, stage gains, the supply current and the least VDS - VDSAT of the signal path |
| `compensation` | the open-loop response and the loop gain from the nodal equations of the half circuit (solved once in sympy), its poles and zeros, GBW and phase margin, beside the textbook approximations |
| `noise` | the input-referred density of the pair and its loads, with the second stage referred through the first, integrated from 1 kHz to 500 kHz |
| `settling` | the integrating phase after a 1 V differential step: the kick, the slew of the pair and of m6 from their large-signal curves, and the settling with the Rz-Cc doublet, as a stiff ODE of both sides with the tail node, the nulling devices' knee and the common-mode loop, beside the linear half circuit |
| `modulator` | the oversampling ratio, the kT/C-limited sampling capacitor, the integrator capacitors, the feedback factor and load of each phase and the settling budget |

Note that the gate-drain coupling of a transistor is not reciprocal. In saturation the drain's charge follows the
gate through the channel as well as the overlap (cdg), while the gate's charge follows the drain through the overlap
alone (cgd). The feedforward of the pair and of the second stage uses cdg, which puts the right half-plane zero of
the open loop near 1.2 GHz at tt, where cgd alone would put it above 3 GHz.

## Sizing

The search sizes the op-amp over a design vector of ten choices: gm/ID and length of the pair, the tail current,
gm/ID and length of m6 with the second stage's current ratio, the Miller capacitor, the nulling ratio, the width of
the pmos unit and the sampling capacitor Cs (`hibit.optimise.vector`, where each bound is given with its reason).
The device tables map a vector to a design file at tt, 27 C, as the equations' start point does, with the pair in
multiples of four fingers for its common-centroid array and every length and MIM side on the layout's 10 nm grid.
Cs runs from the modulator's least kT/C value (0.085 pF) to 2 pF, Cf is twice Cs, and the integrator bench loads
each output with half of Cs and the comparators' 0.1 pF, never less than 0.5 pF. The vector nearest the landed
design maps to its sizes exactly except rb, which the equations put at 26.6 um for the reference's 30 uA where the
hand first sizing set 27 um.

A candidate is judged (`hibit.optimise.judge`) at every row that sign-off judges with the fast deck and the
integrator bench: the binding rows with the plan's margins (3 dB of gain, 10 % of GBW, 5 deg of phase margin, 10 % of
noise, 10 % of current, half the settling error), their icm rows with the same margins, and the project's rows at
their limits. Each of the 28 conditions takes three fast decks (vicm 0.6, 0.9 and 1.2 V) and one integrator run.
The start-up and cmfb rows are left to the finalists' extracted judgement. A run that fails or misses a figure
gives its rows an infinite violation, and the worst over the conditions is taken with that check, so a failed
condition cannot drop out.

The search's netlist carries the wiring that the layout generator would draw (`hibit.wiring`): for each critical
net (inp, inn, x1, x2, z1, z2, outp, outn) its metal from the generator's placement, its capacitance to the
substrate and to each neighbour, the metal inside the kit's cells, the diffusion areas of every transistor, the gate
poly of the pair and of m6 and m7, and the supply metal in the sources of m5 to m9, all from `sky130A.tech`, without
Magic. `tests/test_wiring.py` compares it with the landed layout's extraction net by net.

Every run is stored under `build/size/runs/`, keyed by a hash of the rendered deck, the netlist, the model files,
the condition, the input common mode, the simulator's version and the code that reads its figures, and written by a
rename. Runs that ended on their own are stored, failures with their log; a run ended by a signal is run again. A
judgement started again takes every stored run from the store. No time limit decides a run: each deck ends by its
own operating-point ladder, and a guard of 3,400 s, ten times the slowest deck measured, only stops the judgement
with the deck's name. The runs go through a local process pool, one ngspice thread each, or a dask.distributed
cluster.

The search (`hibit.optimise.search`) is pymoo's NSGA-II over the worst-condition supply current and the
worst-condition input noise, with every judged row as a constraint. Its first population holds the equations'
start point and the landed design as their files stand, each with the vector nearest it, and the best of a Latin
hypercube sample. An offspring is judged first at the screening set: each row's worst place so far (condition and
input common mode) over the designs judged in full, settling's four worst of the first design, and at least four
places for each deck. A screened figure can only get worse in full, so each candidate that survival picks and
that was only screened is judged at every condition before survival is run again, and one that the budget cannot
judge in full drops out. The population and the front hold only designs judged in full. An offspring whose device
sizes equal those of any design made before is left out, since vectors that differ map onto the same sizes on the
layout grid.

The budget is a count of runs by role (screening, full judgement, settling, guesses), charged when the search
first needs a run, so that a sizing stopped and started again with the same seed takes the same path through the
store. It prints a line each generation with the runs used of each role and the best feasible current, and at the
end the runs by role, the front and, when nothing is feasible, the rows and conditions that the least violating
design misses. It writes `candidates.jsonl`, `pareto.csv`, `chosen.json`, `chosen.txt` and `summary.json` under
`build/size/search/`, and the front to `doc/pareto.csv`.

What the estimate leaves between the search's netlist and the extraction is a shift of each row, in
`designs/miller_opamp.shifts.toml` with the runs that measured it (`hibit.optimise.shifts`). A shift only
tightens: an offset in the figure's unit for an absolute row, a factor for a relative one, and for settling the
ratio k of the logarithms of the errors at the condition where the extracted error is worst, so that the bound on
the search's netlist is 0.05 % raised to the power k. k is used only where the two error waveforms have the same
shape there (`hibit.optimise.shape`: the same side of the final value at the worst instant and the same count of
crossings). A shift larger than a row's margin, bounds that cross, or a settling bound under the 0.01 % that the
bench resolves stop the sizing with the row's name before any run.

The sizing (`hibit.optimise.sizing`, which `make size` runs) goes in rounds. Each round searches with the
calibration and shifts so far and picks two finalists among the designs judged in full: the lowest current among
the feasible ones, else the least violating, the second of another pair width where one was judged, so that a
shift can be checked on two pair widths. Each finalist is built in a folder of its own under
`build/size/sizing/finalists/` that sign-off reads as a project root (design file, netlist, benches, layout by
Magic, the configuration and the locked limits), and `signoff run --only spec` extracts it with wire resistance and
runs every row there, start-up and cmfb included: 336 runs, stored under a hash of everything that decides them
(`hibit.optimise.finalists`). The finalist's verdict takes the plan's margins on the binding rows and the limits of
the others, with a missing place counted as a failed run; a finalist that cannot be laid out or extracted is
infeasible.

Each finalist calibrates the estimate per critical net, extracted over estimated capacitance and resistance, and
the next round's estimate takes the mean of the round's factors (`designs/miller_opamp.calibration.json` carries
them into the next sizing). The finalists are judged again on the schematic with the calibrated estimate, and the
shift that each still shows is measured; a shift enters the table only where two finalists of different pair
width agree on it within a quarter of the larger, and never where it would pass a row's margin. The rounds end when
a finalist meets every row after extraction, or when the extraction budget (672 runs, two finalists) cannot pay
for another. With none, the sizing prints each finalist's missed rows with their conditions and exits non-zero,
and `designs/miller_opamp.json` stays as it is (design review finding 21).

The lowest-current finalist that meets every row is refined on the layout grid (`hibit.optimise.refine`). Each
variable is scaled so that one unit is the width of the base's grid cell, the stretch of values that give the same
deck, so a step of one unit always changes the netlist or the integrator bench, and a trial whose deck equals the
base's stops the refinement. COBYLA searches that lattice with a radius of three steps at the base's active worst
places, evaluated by `signoff sim` of each bench at each condition after extraction, and tries each neighbour a
step away when a pass finds nothing better. A better point is taken only after sign-off judges it at every
condition; a place where it falls short joins the active set. The refinement's and the checks' runs come out of
their roles of the budget (400 and 1,008 runs), and the written design carries the refinement's steps, the runs by
role, the seed, the commit and the chosen finalist's worst figure of every row after extraction.

## Files

| path | contents |
|---|---|
| `designs/miller_opamp.json` | every size, the integrator's vicm, Cs and Cf, and the bias resistor; generated by `python -m hibit.first_sizing` |
| `designs/miller_opamp.start.json` | the start point of the sizing, generated by `python -m hibit.equations.start`, with the worst figure of each row over the 28 conditions as the equations give it |
| `templates/miller_opamp.spice.j2` | the op-amp netlist; its `.subckt` line is the one port table of the block |
| `templates/benches/` | the ac, loop, noise, startup, cmfb and integrator testbenches of sign-off, the settle and poles decks that the equations are compared with, and the fast deck, which gives the ac, loop and noise figures from one operating point for the sizing |
| `src/hibit/equations/` | the design equations: device tables, stages, compensation, noise, settling, the modulator's budget, the start point and the comparison with ngspice |
| `src/hibit/` | the package: design file, netlist rendering, batch ngspice, layout generator, own checks |
| `signoff/miller_opamp.limits.toml` | the locked specification, a copy of the lock |
| `signoff/miller_opamp.toml` | the sign-off configuration: cell, benches, the project's own rows and the planted faults |
| `signoff/pending` | every row, bench and fault that is not met or not built yet, with its reason |
| `signoff/met` | every row, check and fault that has passed in a sign-off run on main, with the run that first passed it; none may go back on `signoff/pending` |
| `tests/` | unit tests, cases written by the project (`tests/cases/`) and fault patches (`tests/faults/`, generated by `tests/faults/make_patches.py`, each faulted size snapped down onto the layout grid) |
| `doc/design_review.rst` | the findings of the design reviews, each with its fix and the test or run that covers it |
| `doc/equations_agreement.md` | the equation figures beside ngspice with the tolerance of each, generated by `python -m hibit.equations.agreement` |
| `doc/corner_report.md` | the binding rows at all 28 conditions on the extracted netlist, generated by `python -m hibit.report` |
| `doc/ci_times.md` | the time of each CI step in the clean-clone runs on record, with the slowest run of each bench |
| `doc/sizing_runs.md` | the judgement of the landed design on the schematic without and with the wiring estimate beside sign-off's extracted figures, row by row, and the searches on record, generated by `python -m hibit.optimise.compare` |
| `doc/pareto.csv`, `doc/pareto.png` | the front of the last search and its plot (noise against worst-condition current, the landed design and the chosen point marked), generated by `python -m hibit.optimise.sizing` |
| `designs/miller_opamp.shifts.toml` | the per-row shifts of the search, first measured by `python -m hibit.optimise.shifts` on the landed design, now generated by `python -m hibit.optimise.sizing` with the shifts that two of its finalists agreed on |
| `designs/miller_opamp.calibration.json` | each critical net's extracted over estimated capacitance and resistance, the mean over the last sizing's finalists, generated by `python -m hibit.optimise.sizing` |
| `src/hibit/optimise/` | the sizing: the design vector, the judgement of a candidate, the store of its runs, the shifts, the settling shape check, NSGA-II, the finalists, the refinement and the sizing that runs them |
| `tests/fixtures/extracted_nets.json` | the landed layout's extracted capacitance, resistance and device figures of the critical nets, generated by `python -m hibit.wiring extracted` |

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V |
| inp, inn | input | differential input, common mode between 0.6 V and 1.2 V |
| outp, outn | output | differential output |
| vcm | input | output common-mode reference, 1.5 V nominal |
| ph1, ph2 | input | non-overlapping clocks of the switched-capacitor CMFB, full swing |
| cmfb | inout | common-mode control node, left open in use |
