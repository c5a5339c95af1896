Design review findings
======================

This table holds the findings of the design review of the plan, the cases of its second review, and the findings
made while the first op-amp was built. Each row gives the failing case, its severity, the fix, and the test or run
that covers it. A row marked "not built yet" has its part on ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - A fresh clone rebuilt ``build/tables/`` and, by file date, took the design file for stale, so ``make test``
       started a sizing run of about 21 hours on 2 cores. Judged at 3.3 V and 27 C only, a design drawing 1.9 mA
       would draw 2.26 mA to 2.47 mA at 85 C.
     - Sizing is its own target (``make size``). The committed design file is a source of every later step. The
       sizing reads the 28 conditions from the locked limits file.
     - ``tests/test_flow.py`` runs ``make -n test`` in a fresh clone and finds no sizing step. The supply current
       is judged at 28 conditions by sign-off (``doc/corner_report.md``). The optimiser's run count is not built
       yet.
   * - 2
     - serious
     - One Tian probe in a fully differential loop gives (T/2)/(1 + T/2), which never crosses 0 dB.
     - A probe in each feedback branch, driven in antiphase for the differential loop.
     - ``tests/test_loop_bench.py``: the loop bench on a behavioural fully differential two-pole model reads
       60.0 +/- 0.5 deg at 129.9 MHz, and a 45 deg model reads 45 deg.
   * - 3
     - serious
     - Swapping ports on the ``.subckt`` line leaves every net name as it was, so netgen still matches.
     - The ``.subckt`` line is the one port table. The layout generator wires each pin slot to the net that the
       design file names and writes the label of the ``.subckt`` line there.
     - The fault ``ports_swapped`` of ``signoff/miller_opamp.toml`` must fail lvs; the clean copy passes.
       ``tests/test_layout.py`` checks that a swapped line moves the labels.
   * - 4
     - serious
     - With the DC loop closed from output to input, the inputs sat at vcm = 1.5 V, where the tail is in triode
       at 3.0 V, ss, -40 C.
     - Every bench biases the inputs at the design's vicm. The ac bench prints the least VDS - VDSAT over the
       signal path, and sign-off holds it to 50 mV at every condition (row ``saturation_margin``).
     - ``tests/test_saturation.py`` (limit cases, garbled input, hand check of the tail, the margin printed at
       ss, 3.0 V, -40 C) and the sign-off rows ``saturation_margin`` and ``saturation_margin_icm``. At ss,
       3.0 V, -40 C the test reads 21.6 mV for the tail with the inputs at 1.5 V, under the 50 mV limit but
       not negative as the review's numbers had it, and 488 mV at vicm = 0.9 V.
   * - 5
     - serious
     - Halving the input pair width raises the noise by at most the square root of 2, and halving the tail
       current of a strongly inverted pair leaves gm1 at 0.62 to 0.71 of its value, so both faults may not trip.
     - The faults run in sign-off; one that the design cannot trip is listed as a miss with its numbers.
     - Faults ``pair_width_halved`` and ``tail_halved``. The design equations compute the faulted noise and GBW
       at their worst conditions, and ``tests/test_equations_ngspice.py`` holds each within a factor 1.25 of
       ngspice there (``doc/equations_agreement.md``: 11.01 against 11.05 uVrms, 59.6 against 66.1 MHz).
   * - 6
     - serious
     - The estimated CI load was 64 minutes on 2 cores.
     - The transient benches start from a known state, and CI prints the time of each step.
     - ``doc/ci_times.md``, from ``.ci/run`` on this machine.
   * - 7
     - moderate
     - A failed run could end a long sizing, or vanish from the worst when NaN comes first or last.
     - ``hibit.runner.worst`` raises on a missing or NaN figure in either order.
     - ``tests/test_runner.py``. The optimiser is not built yet.
   * - 8
     - moderate
     - 0.35/t_r in unity feedback is 1.39 to 1.69 times the AC crossover, so a wide window passes a GBW read
       twice too high.
     - The step bandwidth is compared with A/(1 + A) from the ac bench within 15 %.
     - Not built yet (the step bench and the cross-checks are on ``signoff/pending``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - NMOS-only CMFB switches cannot pass the high output at 3.0 V, ss, -40 C, so the common mode would sit
       near 1.9 V with the outputs 1 V apart.
     - The switches that see the outputs and vcm are thick-oxide transmission gates, with ph1b and ph2b made by
       inverters inside the block. The switches on the bias side pass about 1.2 V and stay NMOS.
     - Sign-off row ``cm_error_held`` (cmfb bench, 1 V differential held, 28 conditions).
   * - 2
     - serious
     - The common-mode loop settles at vcm plus the difference between the cmfb voltage that the inverting stage
       needs and the refresh bias, which loop gain does not remove, and no limit covered it.
     - The inverting stage is a replica: m13 copies the reference diode mb1 at the same current density, and the
       refresh caps are charged to vbn, so the needed cmfb voltage equals the refresh bias by construction. The
       project's rows hold the error, the settling from a rail and the common-mode margin at 28 conditions.
     - Sign-off rows ``cm_error``, ``cm_settling`` and ``cm_phase_margin``.
   * - 3
     - serious
     - No bench powers up the bias, so a start-up branch too weak at ss, -40 C would pass.
     - The startup bench ramps vdd from 0 V with every node discharged and the clocks running.
     - Sign-off rows ``startup_current`` and ``startup_cm_error`` at 28 conditions, and
       ``tests/test_startup_cmfb.py`` with a planted dead start-up.
   * - 4
     - serious
     - A noise bench that drives +Vin and -Vin but refers to Vin reads half the true noise, and a transient
       noise bench sized from that result agrees with it.
     - The noise bench's source is the differential input voltage itself. The trnoise sources of noise_tran will
       be sized by hand formula from device gm and flicker parameters.
     - ``templates/benches/noise.sp.j2``. The noise_tran bench is not built yet.
   * - 5
     - serious
     - The input range 0.6 V to 1.2 V was tested at 0.9 V only.
     - The ac, loop and noise rows and the saturation margin are also judged at vicm of 0.6 V and 1.2 V.
     - Sign-off rows ``*_icm`` at 28 conditions each.

Later reviews of the plan
-------------------------

The plan's revisions after each of the first three landings had a round of design review, findings 9 to 24.
Each row gives the case in short and what covers it today, and "not built yet" names its pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 9
     - serious
     - Two settling runs a condition made a fully judged candidate cost 84 runs, so a first population and one
       finite-difference gradient took about 2,600 runs before a second generation.
     - One integrator run a condition, its held phase giving the final value. Runs counted by role. SciPy
       evaluates the active worst conditions only.
     - The integrator bench (one run a condition in sign-off). ``tests/test_judge.py``: a full judgement is 84
       fast-deck runs and 28 settling runs, counted by role. ``hibit.optimise.search`` charges each run once by
       its key to its role (screening, full judgement, settling, guesses) and stops when a role's count is spent;
       ``tests/test_search.py`` checks that no role passes its count. SciPy and the study are not built yet
       (``hibit:optimiser``, ``hibit:fault:best_corner``).
   * - 10
     - serious
     - The constant-gm reference spread the supply current 4.2 times over the conditions, so no sizing met
       settling at the cold corners and 2.0 mA at the hot ones.
     - A VGS/R reference, with the nulling devices' resistance tracking 1/gm6, and the CMFB and start-up rows
       judged again.
     - Attempts A3 and A4 below and sign-off's supply_current row (1.25 to 1.84 mA extracted,
       ``doc/corner_report.md``). The reference's own choices (rb, mb5) are not in the search's vector yet:
       rb is solved for 30 uA at tt, 27 C.
   * - 11
     - serious
     - The integrator at 28 conditions with its faults would take CI past 60 minutes on 2 cores.
     - One run a condition; each bench's time per condition in ``doc/ci_times.md``; cheaper runs, never fewer
       conditions.
     - ``doc/ci_times.md``. The 2-core run of 2f3c4b6 took 53 min 31 s, that of ffd550a 60 min 5 s; the two differ
       by the machine's other load more than by their decks.
   * - 12
     - serious
     - A short sizing whose cheap settling model misses the doublet returns a design that fails anyway, so the
       best-corner fault would pass whatever its patch did.
     - Sign-off also runs the fault's command on the clean copy; the settling equations model kick, slew and
       doublet.
     - The settling model against the integrator bench in ``tests/test_equations_ngspice.py``. The fault is
       not built yet (``hibit:fault:best_corner``).
   * - 13
     - moderate
     - A screened candidate dominating a fully judged one pushed it out, then failed at the 28 conditions.
     - Every would-be survivor is judged at all 28 conditions first.
     - ``hibit.optimise.search``: survival runs again after each would-be survivor that was only screened is
       judged in full, and one that the budget cannot judge in full drops out. ``tests/test_search.py``: a
       screened offspring that dominates a feasible incumbent and misses settling at a condition outside the
       screening set leaves the incumbent in place, with the budget for its full judgement and without it, and
       the missed condition joins the screening set.
   * - 14
     - serious
     - A per-row shift from the landed layout does not follow a candidate's wiring, which weighs ten times more
       in the feedback factor at the kT/C bound of Cs.
     - The generator's placement gives each critical net's metal without Magic, and the search's netlist
       carries its R and C. Finalists calibrate it.
     - ``hibit.wiring`` and ``tests/test_wiring.py``: the landed layout's estimate against its extraction net
       by net (total capacitance 0.87 to 0.98 of the extracted on every critical net, resistance 1.36 to
       1.75 times under it). ``doc/sizing_runs.md`` for the judged figures. ``hibit.optimise.finalists``
       calibrates each critical net from a finalist's extraction and takes a shift only where two finalists of
       different pair width agree (``tests/test_finalists.py``: the factors, a missing net, agreement in both
       orders and just past a quarter, the same pair width refused).
   * - 15
     - serious
     - A settling shift in percentage points can put the schematic bound under zero or admit a failing design.
     - The shift is a ratio k of logarithms, the bound 0.0005^k; a bound without room stops the sizing.
     - ``hibit.optimise.shifts`` and ``designs/miller_opamp.shifts.toml`` (k = 1.1316 at ss, 3.0 V, 85 C, where
       the wired schematic reads 0.0755 % and the extraction 0.1742 %, so the search's bound is 0.0184 %). A shift
       only tightens; one larger than its row's margin stops the sizing, since the estimate must then carry its
       cause. ``tests/test_search.py``: shifts just past and just inside the margins of phase margin, gain, GBW
       and current, a k just past and just inside the floor, crossing bounds and loosening shifts, and the sizing
       stopped with the row's name before any run.
   * - 16
     - serious
     - The best-corner fault's short sizing returns nothing on the clean copy while no design meets every row
       after extraction.
     - The short sizing runs on the schematic with the estimated wiring, its extraction roles at zero.
     - Not built yet (``hibit:fault:best_corner``).
   * - 17
     - serious
     - A store keyed by candidate and condition hands a finalist's schematic figure to its extracted check;
       runs in flight at a kill would be stored as failures.
     - Runs keyed by a hash of the rendered deck, the netlist, the models, the condition, the input common mode
       and the simulator's version, written by a rename, stored only when they ended on their own.
     - ``hibit.optimise.store``; ``tests/test_judge.py``: stored runs are not run again, a run ended by a
       signal runs again and is not stored, a judgement killed part-way (its process group ended by SIGKILL)
       resumes with the same figures and reruns only what was missing, on a counting stub.
       ``tests/test_search.py``: a sizing on the stub killed by SIGKILL half-way through its later generations
       and started again ends with the same candidates, front and runs by role as one never stopped, since the
       search charges its budget by key and replays its screening sets from the store in generation order.
   * - 18
     - moderate
     - SciPy's default step is far below the layout grid, so every stepped deck equals the base deck.
     - Variables scaled to grid steps, a derivative-free method, each trial deck checked to differ.
     - ``hibit.optimise.refine``: each variable's step is the width of the base's grid cell found from the
       rendered deck, COBYLA runs on that lattice, and a trial deck equal to the base's stops it
       (``tests/test_refine.py``: one step of every variable changes the deck, with the stub mapper and the
       real one; a deck blind to a variable fails). No finalist has met every row yet, so the refinement has not
       run on the extracted netlist.
   * - 19
     - serious
     - Settling read at one instant 12 ns into the phase rewards a ring that crosses its final value there.
     - error_pct is the worst error from 12 ns to the end of the integrating phase.
     - R26 below, with its tests.
   * - 20
     - serious
     - A search judged at vicm 0.9 V alone pushes the tail's unit back down, losing saturation_margin_icm,
       which binds at vicm 1.2 V.
     - The constraints are every row that sign-off judges, each at its own input common modes.
     - ``hibit.optimise.judge`` reads the rows from the locked limits file and the project's rows of
       ``signoff/miller_opamp.toml`` (24 rows at 28 conditions, the icm rows at 0.6 V and 1.2 V);
       ``tests/test_judge.py`` checks the margins and input common modes. The start-up and cmfb rows run in
       each finalist's extracted judgement by sign-off (``hibit.optimise.finalists``, all 30 gating rows,
       336 runs).
   * - 21
     - serious
     - With no finalist meeting every row after extraction the sizing had no outcome.
     - ``make size`` exits non-zero naming the rows and conditions and leaves the design file untouched.
     - ``hibit.optimise.sizing``; ``tests/test_finalists.py`` runs a sizing on the stub simulator whose budget
       pays for no finalist and finds the error, the rows' lines and the design file as it was.
   * - 22
     - serious
     - A quartered Miller capacitor fell off the 10 nm grid, so the fault copy's layout stopped and the fault
       counted as not caught.
     - Faulted sizes snap down onto the grid; every patch is applied to a copy and placed in a unit test.
     - ``tests/test_faults.py``.
   * - 23
     - serious
     - A wall-clock time-out decides a run by machine load, so a resumed sizing would differ.
     - No wall clock decides a run; a guard far above the slowest deck only stops the sizing.
     - ``hibit.optimise.judge``: each deck ends by the operating-point ladder of ``op.sp.j2`` with its
       transient point cut to 1 us, and the guard sits at 3,400 s, ten times the slowest deck measured;
       ``tests/test_judge.py`` runs a stub that sleeps past a short guard and expects the error naming the
       deck. ngspice has no option that caps the number of transient time points, so the integrator's
       transient ends at its stop time or at ngspice's own "timestep too small".
   * - 24
     - serious
     - The schematic settling bound 0.0005^k can fall under what the bench resolves (0.01 %).
     - A bound under 0.01 % counts as no room; k only where the waveforms share their shape.
     - ``hibit.optimise.shape`` compares the integrator's error waveforms of the wired schematic and the
       extraction (the side of the final value at the worst instant and the crossings of it); at ss, 3.0 V,
       85 C, which sets k, both approach from under the final value without a crossing, so k is used.
       ``tests/test_shape.py`` (monotonic against overshoot, rings of different counts, missing and garbled
       raw files) and ``tests/test_search.py`` (a k whose bound falls under 0.01 % stops the sizing).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - With the feedback branches of the open-loop benches carrying vcm - vicm, a second DC solution exists in
       which the outputs sit at vdd, the inputs 0.6 V below, the pair off and the loads off. Newton found it at
       several corners.
     - The ac and noise benches close the DC loop differentially only, through an ideal source and a large
       inductor, so the inputs sit at vicm exactly. The loop bench keeps real feedback branches, each with a
       1 F capacitor that holds vcm - vicm, and takes its DC path the same way.
     - Every ac, loop and noise run of sign-off.
   * - B2
     - serious
     - In-phase Tian probes in the feedback branches do not break the switched-capacitor loop, which closes
       inside the block through cmfb, so they read the input common-mode path only (about -40 dB).
     - The common-mode margin comes from Blackman's impedance ratio at cmfb: T = Z(loop held) / Z(loop working)
       - 1, with the loop held by a clamp on the output common mode above 1 Hz.
     - Sign-off row ``cm_phase_margin``.
   * - B3
     - moderate
     - A short res_xhigh_po (w = 0.69 um, l = 0.65 um) reaches a negative resistance in the kit's voltage
       coefficient at a few volts, which gave false operating points at ff, 85 C.
     - The nulling resistors are 2.85 um wide and 2.3 um long.
     - Every ac, loop and noise run of sign-off.
   * - B4
     - serious
     - With the clocks running, the switched-capacitor loop held the output common mode 8 mV to 24 mV above vcm
       on the schematic and 126 mV to 223 mV above it on the extracted netlist. On the schematic a static
       part came from the mirrors of the steering stage, and the rest from the charge of the top-plate
       switches. On the layout the clocks coupled 5 fF to 8 fF each onto cmfb.
     - m15 is trimmed 2.5 % short, which centres the static part over the conditions. The sense and refresh
       capacitors are 10 um square and the top-plate switches take the least width. The layout keeps the
       clocks away from cmfb, t1 and t2 (under 0.2 fF each) and draws the two halves alike. The extracted
       error is now -10.8 mV to 10.7 mV over the 28 conditions (``doc/corner_report.md``'s run).
     - Sign-off rows ``cm_error``, ``cm_error_held`` and ``startup_cm_error``, and ``tests/test_startup_cmfb.py``.
   * - B5
     - moderate
     - On the schematic the reference started at every condition even without its start-up branch, so a test
       that only removes ms3 could not show that the start-up check ever fails.
     - The planted case adds a 10 Mohm leak from vbn to vss, which holds the zero-current state. With the
       start-up branch the reference starts against it at every tested condition, and without it the
       reference stays dead at ss, 3.0 V, -40 C.
     - ``tests/test_startup_cmfb.py`` (``test_start_up_overcomes_a_leak`` and ``test_planted_start_up_fault_fails``).
   * - B6
     - serious
     - The voltage coefficient of the kit's res_xhigh_po model turns negative beyond about 40 V across rb, so
       the operating point has false solutions with rb at hundreds of kilovolts and the reference near zero
       current. Gmin stepping reached one at ss_lowrc, 3.0 V, -40 C with vicm at 0.6 V, where the gain looked
       right but the GBW read 8 MHz. Plain Newton through the servo loop also overflowed the same model and
       printed an error.
     - The AC benches guess the operating point at the main nodes, rb and st included, and shunt every node to
       ground through 100 Gohm. Each AC bench prints its operating current, and the project's rows hold it to
       0.2 mA at every condition, so a false solution fails sign-off instead of passing unseen.
     - Sign-off rows ``operating_current_*`` and ``servo_operating_point*``.
   * - B7
     - moderate
     - With the outputs held at a rail for the operating point of the cmfb bench, the solver also found the
       reference at a fraction of its current, and the release from vdd then took 1.24 us at ss, 3.0 V, 85 C.
     - The cmfb bench guesses vbn and vbp. The reference's own start from zero is the startup bench's.
     - Sign-off rows ``cm_settling`` and ``startup_current``.

Found while building the design equations
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - The kit reports the intrinsic dQg/dVd of a saturated device as almost nothing, while the drain's charge
       follows the gate through the channel (dQd/dVg). A half circuit with one reciprocal gate-drain capacitor
       put the right half-plane zero of the open loop at 3.4 GHz instead of the 1.2 GHz that pz finds, and read
       the phase margin at tt 11 deg above ngspice's.
     - The tables hold cdg beside cgd, and the half circuit uses cdg for the feedforward of the pair and of m6
       and cgd for their Miller feedback.
     - ``tests/test_tables.py`` checks cdg against the drain current of an ac run; the phase margin and the zero
       agree with ngspice in ``doc/equations_agreement.md``.
   * - E2
     - serious
     - The reference's mb2 sits about 0.1 V above its body. With body-bias points at 0 and 0.3 V, mb2's current
       at ss, -40 C read 11 % low, and the reference current and the supply current 14 % low.
     - Body-bias points at 0, 0.1, 0.2, 0.35, 0.55, 0.8, 1.1, 1.5 and 2.0 V. The supply current at ss, 3.0 V,
       -40 C now reads about 6 % low, most of it from the kit's threshold shift that follows a device's total
       width, which a table of one-finger devices cannot hold.
     - The supply-current row at its worst condition in ``doc/equations_agreement.md``.
   * - E3
     - moderate
     - The noise tables reached a gm/ID of 25, and the pair of a start candidate at -40 C sat at 25.1, so the
       lookup failed. The loads of a candidate with a large tail fell below the tables' lower end of 2, and the
       pair's body bias reached 1.6 V against a table that stopped at 1.5 V.
     - The noise tables run from each device's own peak gm/ID down to 1, and the body bias up to 2.0 V. A
       candidate that still leaves the tables is judged infinitely short, never extrapolated.
     - ``python -m hibit.equations.start``, which evaluates every candidate at all 28 conditions.
   * - E4
     - moderate
     - The settling model takes the summing node's step and the pair's and m6's large-signal curves from the
       tables, but leaves out the tail node's capacitance and the common-mode loop. It reads the integrating-
       phase error 1.3 to 1.5 times the settle bench's (1.21 against 0.82 % at tt, 7.2 against 5.1 % at ss,
       3.0 V, -40 C).
     - Kept within the stated factor of 2 and listed here. The next design issue compares the kick, the slew
       and the linear part separately.
     - ``doc/equations_agreement.md``.

Found at review
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The cell in the sign-off configuration had no ``parasitics`` key, so the extraction took capacitance
       only and the wire resistance of x1/x2, z1/z2 and the outputs was never simulated.
     - ``parasitics = "rc"`` on the cell; every bench now runs on the netlist with wire resistance. Worst
       figure of each binding row before (capacitance only, corner report of commit 255399f) and after
       (the sign-off run of ``doc/corner_report.md``): dc_gain 68.97 to 68.77 dB, gbw 137.5 to 127.2 MHz, phase_margin 60.02 to 58.25 deg, input_noise 8.605 to 8.585 uVrms, supply_current 1.903 to 1.845 mA, all still met. The settling row had no bench before; with R it reads 4.94 % at ss, 3.0 V, -40 C.
     - ``signoff run signoff/miller_opamp.toml``; ``doc/corner_report.md`` names the run.
   * - R2
     - serious
     - On the netlist with wire resistance the ac bench's operating point fell onto false states at two of its
       84 conditions (sf, 3.6 V, -40 C: 0.39 mA and the output common mode 1.89 V above vcm; ss_lowrc, 3.6 V,
       -40 C, vicm 0.6 V: 41 mA), which failed every ac, loop and noise row there.
     - A closer guess of the tail node (vicm + 1.55 V) lets Newton converge without gmin stepping at 72 of
       the 84 ac conditions. Where the solve still lands on a false state (output common mode more than
       50 mV from vcm, or under 0.2 mA), it is repeated with gmin at 1e-10 and then by source stepping, and
       later analyses keep the option that worked. Each bench prints ``op_tries``. The loop and noise benches
       name their plots from ``$curplot``, because an extra solve renumbers them.
     - The ``servo_operating_point`` and ``operating_current`` rows at every condition.
   * - R3
     - serious
     - The netlist with wire resistance holds some 1,100 nodes in dense meshes (6,083 resistors, 3,611 of them
       on vdd). At ss, 3.0 V, -40 C one run on one core took 78 s for the loop bench (seven solves of the
       operating point by gmin stepping, about 4 s each), 151 s for startup and 202 s for cmfb, which put
       sign-off at over two hours on 2 cores.
     - The operating-point guess of R2. The startup and cmfb transients use KLU with a 1 Tohm shunt on every
       node, the default tolerance and a larger largest time step (17 s and 27 s). Their common-mode figures
       moved by up to 0.93 mV on the schematic at four conditions, against rows of 20 mV. The integrator bench
       keeps the sparse solver and reltol 1e-4, since KLU lost the time step there.
     - ``doc/ci_times.md``.
   * - R4
     - serious
     - With wire resistance the output common-mode error grows at 85 C. The cmfb bench reads -21.63 mV
       (cm_error) and -21.44 mV (cm_error_held) at ff, 3.6 V, 85 C, the startup bench -60.12 mV at ss_lowrc,
       3.0 V, 85 C and the integrator bench -22.29 mV at ff, 3.6 V, 85 C, against 20 mV. On the schematic the
       cmfb and integrator benches read about -9 mV at ff, 3.6 V, 85 C.
     - The cause is the drop on the supply wiring between mb1 and m13 (R15), and the error's size is set by
       1/gm13 (R10); both are fixed in part, see those rows.
     - Sign-off rows ``cm_error``, ``cm_error_held``, ``startup_cm_error`` and ``integrator_cm_error``.
   * - R5
     - moderate
     - ``signoff/pending`` lacked rows for the optimiser, spicelib in the runner, the symbol, the Verilog-A
       model, the datasheet and the schematic runs of the binding rows, and no test read the list.
     - One row each (the spicelib row is gone now that the runner reads every raw file). ``hibit.pending``
       reads the list and refuses a malformed key, an empty reason or a row listed twice.
     - ``tests/test_pending.py``, with garbled rows that must fail.
   * - R6
     - moderate
     - A design file with its ports cut to three pins rendered a three-pin ``.subckt``; one without m6 failed
       with a Jinja2 traceback; m1 with w = 240 and nf = 7 (34.2857 um a finger) was accepted off the kit's
       5 nm grid.
     - ``hibit.design`` checks the design file before any netlist is written: the ten pins each once in any
       order, every device that the netlist template draws and no other, each of the kind its macro takes, and
       finger widths and lengths on the 5 nm grid. Each error is one line naming the file, the key and the
       value.
     - ``tests/test_design.py``, one case for each edit and a clean case.
   * - R7
     - serious
     - The settling row had no bench. The SC integrator bench kept outside the project read the landed design
       at 0.73 % (tt) to 5.5 % (ff_highrc, 3.0 V, -40 C) against 0.1 %.
     - ``templates/benches/integrator.sp.j2`` (see the README), judged by sign-off at 28 conditions. The
       figures of both benches are in the table below. Where they differ by more than a factor of 2 (ff and
       ss_lowrc at 3.6 V, 85 C) the difference is the switches: with ideal 50 ohm switches in place of the
       transmission gates, this bench reads within a factor of 1.6 of the other one at every condition. The
       gates' on-resistance sits in series with Cs in the feedback path and their junctions add to the
       summing node.
     - Sign-off row ``settling``; ``tests/test_integrator_bench.py``.

   * - R8
     - serious
     - The constant-gm reference held gm, not current: the supply current ran from 0.45 mA to 1.92 mA over the 28
       conditions, so the cold, high-resistance corners slewed and settled at 5 % while the hot ones sat at the
       2.0 mA row. The res_xhigh_po nulling resistor tracked 1/gm6 only while the reference was constant-gm.
     - A VGS/R reference (mb5's gate-source voltage across rb) and triode nulling devices mz1, mz2 biased by a
       replica of m6's density; the attempts are in the table below.
     - Sign-off rows ``settling``, ``supply_current``, ``phase_margin``; ``tests/test_stages.py``.
   * - R9
     - serious
     - With the VGS/R reference the start-up left the bias off for 11 us at sf, 3.0 V, -40 C (the current drifted
       99 % in the last half microsecond of the startup bench): ms2 on vbn shut the start-up branch before the
       new loop had charged vg.
     - ms2's gate moved to vg, so the branch stays on until mb2 conducts; startup_settled within 0.002 % at the
       28 conditions on the schematic.
     - Sign-off rows ``startup_current``, ``startup_settled``; ``tests/test_startup_cmfb.py``.
   * - R10
     - serious
     - The output common mode depends on m13's current balance through 1/gm13: with m13 at 8/2 um the error ran
       from -16.6 to +8 mV and, with a 1 V differential held, to -28.6 mV on the schematic (sign-off row limit
       20 mV). This is also the mechanism of R4: a small imbalance from wire resistance moves the level by
       ΔI/gm13.
     - m13 at 24/2 um with mb1 at 12/2 um, both at a low density, so gm13 is about three times larger for the
       same current; the schematic reads -10.7 to +5.7 mV held.
     - Sign-off rows ``cm_error``, ``cm_error_held``, ``integrator_cm_error``, ``startup_cm_error``.
   * - R11
     - serious
     - With the inputs at vicm 1.2 V the tail m5 kept only 26 mV of VDS - VDSAT at ss_lowrc, 3.0 V, -40 C (limit
       50 mV), since the flat reference gives the low-resistance corners more current; found by a sweep of the
       ac bench at every corner with vicm at 0.6 and 1.2 V.
     - The pmos unit of the mirrors from 16 to 20 um: 61 mV on the schematic there, 47.5 mV extracted (sign-off
       run of the 20 um layout before mb1 moved), still under the row. 22 um was tried and put back: with it
       the operating point of the extracted netlist failed Newton, gmin and source stepping at fs, 3.0 V, 85 C
       and fell back on a transient operating point of over ten minutes, which CI can't hold. With the
       operating point of R18, 22 um was run through sign-off again (2026-12-24, working tree of f2c1c75 with
       only the unit changed, layout 28198 um2, DRC and LVS clean): the margin there read 61.1 mV, but
       settling rose to 0.174 % (ff_highrc, 3.6 V, 85 C) and the phase margin fell to 53.77 deg with a third
       condition under 55 deg (ff, 3.6 V, 85 C, 54.94 deg), so the unit stays at 20 um. That run also showed
       the fault of R18's last paragraph.
     - Sign-off row ``saturation_margin_icm``, on ``signoff/pending``.
   * - R12
     - moderate
     - The saturation check judged mz1 and mz2, which sit at VDS = 0 by design, and failed every condition.
     - A device with its drain or source on z1 or z2 is the nulling device and is not judged.
     - ``tests/test_saturation.py``.
   * - R13
     - moderate
     - ngspice's pz gives up at its iteration limit on the circuit with the triode nulling devices, so the poles
       deck fails loudly and the equations' stage gains, poles and zero have no simulated figure to meet.
     - Not fixed: the comparisons stand as listed misses; the ac and loop figures still compare.
     - ``tests/test_equations_ngspice.py`` (listed misses).
   * - R14
     - moderate
     - The design check accepts finger widths on the 5 nm grid, while the layout generator centres each finger
       on its origin and can only draw 10 nm multiples (mza at 1.875 um stopped the layout).
     - ``hibit.first_sizing`` draws the devices whose widths it computes in fingers on the 10 nm grid; the design
       check itself is unchanged.
     - Not covered by a test of its own.
   * - R15
     - serious
     - The cause of R4. On the extracted netlist at ss_lowrc, 3.0 V, 85 C the operating point puts vss at the
       source of mb1 (which makes vbn) 13.3 mV above the pin and at the sources of m13 6.2 mV above it, since
       the supply tracks in the channels are 0.4 um of metal2 and the output stage's current runs in them. m13
       then sinks more than its share at vbn, and the output level falls by about 7 mV; m3 and m4 see 14.7 to
       20.4 mV. With the wire resistance of vss shorted in a copy of the netlist the cmfb bench moved from
       -18.7 to -9.3 mV, of vdd from -18.7 to -14.0 mV; wider supply trunks (3 um) gave 1 mV.
     - mb1 stands beside m13 in the sensing row, in one guard ring, so both sources see the same vss: the cmfb
       bench there reads -10.7 mV extracted against -6.3 mV on the schematic (it read -18.7 against -6.0). The
       supply tracks in the channels stay 0.4 um wide; widening them is open.
     - Sign-off rows ``cm_error``, ``cm_error_held``, ``integrator_cm_error``.
   * - R16
     - serious
     - The startup bench ran the block open loop with both inputs at vicm, so an input offset of about half a
       millivolt from the extracted layout drove the outputs 2.4 V apart (fs, 3.0 V, -40 C), and
       startup_cm_error read -61.5 mV of clipped outputs.
     - Each output feeds back to the other side's input through 100 kohm with vcm - vicm in series, as the block
       works in the modulator: -3.4 mV there.
     - Sign-off rows ``startup_cm_error``, ``startup_settled``.
   * - R17
     - serious
     - The operating-point guesses of the benches were those of the constant-gm reference (rb at 0.2 V); with
       the VGS/R reference an ac run on the extracted netlist at fs, 3.0 V, 85 C failed Newton, gmin and source
       stepping and ran a transient operating point for over ten minutes.
     - The guesses of the nodes outside the reference's loop are the schematic's operating points; rb, vg, vz
       and vzm are not guessed (guessing them failed the same way). Eight ac and loop runs at four conditions
       and vicm 1.2 V took 7 to 15 s each on one core.
     - ``doc/ci_times.md``; the ``operating_current`` rows. These guesses were replaced by the guides of R18.
   * - R18
     - serious
     - CI of the commit that brought the VGS/R reference failed: sign-off's tail_halved copy had no gbw value at
       tt, 3.0 V, 85 C after 30 minutes. With the schematic's operating points as guesses at the block's inner
       nodes, that copy (vctl 0.22 V below its guess) failed Newton, gmin and source stepping at most conditions
       of the extracted netlist and fell back on ngspice's transient operating point, which lands on a false
       point (the output common mode 0.5 to 0.7 V off), since the servo's 1 GH inductor does not move in its
       10 us. Dropping one guess or another (vctl alone; tail alone; tail, x and z) failed the same way or made
       the clean runs twice as slow; with every inner node guessed and source stepping tried before gmin
       stepping, 17 of the copy's 28 ac runs still needed the transient operating point or a second solve.
     - The inner nodes get no guess (gmin stepping finds the point, 4.6 s on one core at ss, 3.0 V, 85 C). op.sp.j2 then moves
       the guesses of the bench's own nodes (outputs, inputs, cmfb) to the point it found and solves again, so
       that the later solves of the same circuit (each analysis makes its own, the loop bench six) take a few
       Newton iterations; where that solve lands elsewhere, the first guesses come back. Pinning the inner
       nodes as well, through guide nodes linked by 1 ohm, made the solve from the answer fail on the copy at
       tt, 3.0 V, 85 C (Newton, gmin, source stepping, then a false transient point), while the bench's nodes
       alone took 8 s there. Runs of ``hibit.runner`` at six conditions, five at a time: clean ac 7 to 12 s,
       loop 12 to 15 s, noise 8 to 11 s, integrator 42 to 47 s; the copy's ac 8 to 68 s, every one at its
       true point (vocm_error -0.95 to -1.71 mV).
       A sign-off run of the 22 um pmos unit (R11) then landed on a false point at tt, 3.6 V, -40 C with vicm
       1.2 V (output common mode -791 mV off): the first solve had needed gmin raised to 1e-10, and the reset
       of the pinning dropped that option, so the solve from the answer failed and so did the solve as at
       first. gmin is now the deck parameter op_gmin, which the reset keeps, and source stepping is set
       again after each reset where the third try needed it; the ac bench so changed, on that run's extracted netlist
       at that condition, then found the true point (-1.57 mV) with two tries, pinned. The loop bench switches its probes and clamp by alter
       instead of a reset each; its figures at four conditions came out the same to the last printed digit.
     - ``doc/ci_times.md``; the ``servo_operating_point`` and ``operating_current`` rows, which fail a false
       point.
   * - R19
     - serious
     - CI of 5609b14 failed again in the faults check: the tail_halved copy's ac run at fs, 3.0 V, 85 C had not
       ended after 30 minutes (its log, on the CI machine, was not read). The same deck, rerun here with the
       sign-off's own ``.spiceinit``, ends in 95 s: its first solve finds the point by gmin stepping, the solve
       from the pinned guesses fails Newton, gmin and source stepping and falls back on ngspice's transient
       operating point (10 us in 100 ns steps), which lands on a false point, so the first guesses come back
       and the point is solved as at first. Of the 364 runs of the local clean-clone CI of 0b5c6d9 that use
       op.sp.j2, three reached the transient operating point, all on that copy (fs, 3.0 V, 85 C and sf, 3.6 V,
       -40 C through the pinned solve, tt, 3.6 V, 85 C through the first). Without that fallback a failed
       solve is an ngspice error, which voids the run: a probe of the first solve alone with it switched off
       failed the copy at tt, 3.6 V, 85 C, and with gmin 1e-10 from the start (no fallback) at five other
       conditions of the copy, so neither serves. Each check of the ladder also read a vector of an earlier
       plot where a solve had failed (found with the fallback off: the check passed a solve that had failed).
     - The transient operating point is cut to 1 us in 20 ns steps (the servo's and the feedback's 1 GH
       inductors do not move in either time; it only has to end), and each check of op.sp.j2 asks for a good
       point, so a missing vector reads as a false point. The four runs of the copy above rerun with the new
       op.sp.j2 give the same op_tries, pinned, vocm_error and gbw to the last printed digit (ends in 11 s to
       144 s on one core). A transient fallback that can be slow on another machine remains possible; the
       machine-independent cure is a first solve that needs no fallback on any design, which is open.
     - ``doc/ci_times.md`` (clean-clone run of d2ac824: SIGNOFF OPEN, exit 0, tail_halved caught, the same three
       runs of the copy reach the cut transient point); the four runs named, by ngspice on the sign-off's decks.
   * - R20
     - serious
     - ``make size`` on a fresh clone of 1643910 ended in SIGNOFF FAIL: the tail_halved copy's ac run at tt,
       3.6 V, 85 C had not ended after 30 minutes, and 10 of the copy's 14 hot ac runs had fallen back on the
       transient operating point (12 to 685 s), none of its cold ones. On the sign-off's own deck of that
       run, with its ``.spiceinit``, Newton, dynamic and true gmin stepping and source stepping all fail; the
       transient point lands at outp 1.103 V and outn 0.998 V with cmfb held at its guess (1.182 V); the second
       try (gmin 1e-10) then finds the true point, outputs 1.499 and 1.498 V, vctl 1.230 V, vbp 2.253 V, the
       start-up node st at 15 mV, 1.300 mA. That is the one state of the reference with the servo well inside
       its range, so neither a second state nor the servo's range is the cause. The same deck solves at -40 C
       and 0 C, fails at 40, 60 and 85 C and passes at 70 C, and nodesets at the true point still fail Newton
       and dynamic gmin stepping. It solves with each of: a pivot threshold of 1e-2 (985 iterations), a current
       tolerance of 1e-11 A (1025), KLU (1948), no node shunt (2093), a 1 Gohm shunt (865), 1000 Newton
       iterations (2712). The LU factors of Sparse 1.3 at its default threshold of 1e-3 are not accurate
       enough for the sub-nA branch currents of the bench's sources and inductors to meet the 1 pA tolerance.
       Over the copy's 84 ac runs, 400 iterations left 9 fallbacks and the pivot threshold alone 11; KLU none.
       After the design change of R21 the clean noise bench fell back too, at ss, 3.6 V, -40 C with vicm
       0.6 V, and ended with the new guard's error.
     - The ac, loop and poles benches solve with KLU: the copy's 84 ac runs all find the point on the first
       try by dynamic gmin stepping, and gbw catches it at 7 of 28 conditions (95.5 MHz at ff_highrc, 3.0 V,
       85 C). ngspice has no noise analysis with KLU, so the noise bench keeps Sparse with the pivot threshold
       at 1e-2 and the current tolerance at 1e-11 A (its failing run then solves on the first try and reads
       7.1326 uVrms, the same to five digits with either option alone). The transient benches keep Sparse as
       before, since one integrator run with KLU took over 20 minutes. A deck whose ladder ends without a good
       point now prints its reason and exits 1, so no figure of a false point is judged. The transient
       fallback itself cannot be switched off in ngspice 45 (an ``optran`` step longer than its span is an
       error, and a shorter span is raised to 50 steps); it stays cut to 1 us. Against the corner report of
       f2c1c75 the KLU ac and loop figures of the 28 conditions moved by at most 0.16 % (gbw 210.2 to
       210.54 MHz at ff, 3.6 V, 85 C) and the phase margin by at most 0.005 deg.
     - ``tests/test_operating_point.py``: the clean and tail_halved ac decks at tt, 3.6 V, 85 C and fs, 3.0 V,
       85 C on the schematic solve with KLU on the first try without the transient point (the schematic decks
       needed no fallback with Sparse either, so the extracted case rests on sign-off), a behavioural op-amp
       whose outputs cannot reach vcm ends with the guard's error, and a garbled patched design file fails;
       ``hibit.runtimes``, which ``make test`` runs after sign-off, prints the slowest run of each bench and
       fault copy and counts the runs that reached the transient point (none of 420 in the clean-clone
       ``.ci/run`` of 122d430); ``doc/ci_times.md``.
   * - R21
     - serious
     - Since the VGS/R reference landed (19e93d6) four rows once met stood on ``signoff/pending`` again:
       phase_margin (53.96 deg at ff, 3.6 V, -40 C), phase_margin_icm (53.86 deg), saturation_margin_icm
       (46.84 mV at ss_lowrc, 3.0 V, -40 C with vicm 1.2 V, the tail m5) and the quarter-Miller fault, which
       cannot be caught while phase_margin fails.
     - The outputs' metal2 tracks and metal3 trunk are drawn 1.6 um wide with four via2 where they meet
       (A9's wide outputs, rebuilt in the generator as ``WIDE``), the pmos unit is 22 um, which lowers the
       density of every pmos mirror and lifts the tail's margin, and the Miller capacitors are 24.25 um a side,
       the smallest of the three tried that holds the phase margin (attempt A10). Sign-off in the clean-clone
       ``.ci/run`` of 122d430 (the run of ``doc/corner_report.md``): phase margin 55.32 deg and its icm twin 55.35 deg at
       ff, 3.6 V, -40 C, the tail's margin 60.92 mV, the quarter-Miller fault caught, supply current 1.16 to
       1.84 mA. Settling pays for it: 0.174 % at ss, 3.0 V, 85 C against 0.155 % before, two conditions over.
     - The sign-off rows; ``signoff/met`` and its test (R23).
   * - R22
     - serious
     - The fault patches halved MIM sides and finger widths without regard to the layout grid (design review
       finding 22): a Miller capacitor of 24.25 um quartered to 12.125 um, off the 10 nm grid, so the patched
       copy's layout stopped with an error and the fault counted as not caught; an odd count of fingers gave
       fingers off the 5 nm grid.
     - ``tests/faults/make_patches.py`` snaps each faulted size down onto the generator's 10 nm grid, halves a
       count of fingers when it is even and the finger width otherwise, and writes the ratio reached in each
       patch's first lines (0.2498 for the quarter-Miller fault of the 24.25 um capacitors).
     - ``tests/test_faults.py``: every design patch applied to a copy passes the design check and the
       generator's placement; the 24.25 um quarter, an odd count of fingers, an even count and a size just
       on the grid.
   * - R23
     - serious
     - Nothing stopped a row that had passed from going back on ``signoff/pending``, which eases a gate.
     - ``signoff/met`` names each row, check and fault that has passed in a sign-off run on main, with the commit,
       date and run that first passed it, from the runs on record in ``doc/ci_times.md`` (820213b for the rows
       and faults of the first landing, 956f5c2 for integrator_step and integrator_final, 0b5c6d9 for
       integrator_cm_error). Settling and the pair-width fault have never passed and are not in it.
     - ``tests/test_pending.py``: no row of ``signoff/met`` stands on ``signoff/pending`` (a pending pattern
       with * counts), with a malformed key, a row without its run, a row listed twice, an empty and a missing
       list, and a clean case.
   * - R24
     - serious
     - On the extracted netlist the first operating point of every ac, loop and noise run was found by dynamic
       gmin stepping from the bench's outer guesses alone, 1,800 to 2,800 Newton iterations and most of each
       run's time. Raising itl1, noopiter or gminsteps did not shorten it and gminfactor 100 cut it by 15 %.
       That solve is what took the tail-halved copy to the transient operating point on some machines (R18 to
       R20), and it held the 2-core CI run over 60 minutes.
     - ``hibit.guesses`` solves the design's own schematic ac deck at tt, 27 C, at 3.0 and 3.6 V with the inputs
       at the design's vicm and at 3.0 V with them at the far end of the input range, and gives every inner node
       of the block a nodeset on the plane through the three, in vdd and vicm. A fault copy's benches are
       rebuilt from its patched design file, so its guesses are its own. op.sp.j2 moves the inner guesses to the
       point found, like the bench's nodes, solves from there, and where that held moves them once more and
       solves again, since from guesses this close Newton stops within the default relative tolerance after a
       step or two. A first version with a line in vdd alone left the tail 0.3 V low with the inputs at 1.2 V,
       so 22 of the 84 ac runs still needed gmin stepping; with the plane 7 do, the six of sf at -40 C and
       ss_lowrc, 3.6 V, -40 C with vicm 1.2 V, where the cold corner moves vbp and the tail 0.16 V from the
       guess. That version also solved to a relative tolerance of 1e-5, and in the sign-off run of ``make size``
       on a fresh clone of bcb79dc it sent three of the miller_quarter copy's 28 loop runs through failed gmin
       and source stepping onto the transient point, one of which had not ended after 14 minutes; that copy's
       extracted netlist fails Newton even from its own solved point, so each of its solves takes gmin stepping,
       which at 1e-5 is a matter of chance (a pivot threshold of 1e-2, 50 gmin steps or gminfactor 3 each
       flipped the outcome). The extra solve at the default tolerance gives the 1e-5 figures instead. On that
       run's extracted netlists, with the sign-off's own headers, the final decks were run for the clean design's
       252 ac, loop and noise runs and the fault copies' 84: no transient point, and every figure of the clean
       design equal to the 1e-5 run's to 1e-6 (clean runs 2.7 to 14.0 s each, eight at a time). Against the
       decks of 87b7943 at tt, 3.6 V, 85 C; ss, 3.0 V, 85 C; ff, 3.6 V, -40 C and ss_lowrc, 3.0 V, -40 C with
       vicm 1.2 V (one core each, four at a time, the machine loaded), the 1e-5 decks took 2.5 to 3.2 s against
       6.1 to 8.0 s (ac), 4.5 to 6.4 s against 9.5 to 13.6 s (loop) and 5.9 to 7.3 s against 12.1 to 14.5 s
       (noise), and the figures moved by at most 0.08 % in frequency (gbw 277.5582 to 277.3352 MHz at ff,
       3.6 V, -40 C), 0.012 deg in phase margin, 0.009 deg in the common-mode margin, 0.0013 dB in gain and
       3e-5 in noise, within the change's stated tolerances (0.1 % for frequencies, 0.02 deg for phase,
       0.002 dB for gain, 1e-4 for noise). The integrator bench keeps its deck: two clock periods before the
       step instead of four moved cm_error_mv from -6.28 to -9.98 mV at tt, so its start state matters, and the
       inner guesses made it no faster while its figures moved by up to 1 %. Its largest time step was tried
       at 200 and 50 ps against the 100 ps of the deck, on the extracted netlist of the ``make size`` run of
       1af1b07 at ss, 3.0 V, 85 C; sf, 3.0 V, -40 C; ff_highrc, 3.6 V, 85 C and tt, 3.6 V, 85 C: 200 ps cut
       the run from 45 to 98 s to 32 to 78 s but moved error_pct by up to 4.3 % (0.00713 against 0.00683 % at
       tt) and drift_pct by a factor of 7.5 (ff_highrc), so it was not taken; 50 ps read within 2.7 % of
       100 ps (0.6 % at the worst condition, 0.1751 against 0.1742 %). One deck for the operating point,
       ac, loop and noise of a condition was not built, since sign-off files each figure under its bench's name
       and the specification's rows name ac, loop and noise apart.
     - ``tests/test_guesses.py`` (the inner nodes of a netlist and a line they cannot read, the plane through
       three points in any order, the third point at the far end of the input range, bad solves, a garbled
       design and a guessed node missing from the netlist fail, the guesses of the off state give no false
       point, the plane against the schematic solved at 3.3 V with vicm 0.9 and 0.6 V, the tail's slope in
       vicm); ``hibit.runtimes`` counts the runs that reached the transient operating point in each sign-off
       run; ``doc/ci_times.md`` holds the clean-clone runs on 8 and 2 cores.
   * - R25
     - moderate
     - Six of the equations' 14 figures missed ngspice at tt. The poles bench's open-loop copy sat at 0.528 mA
       with its outputs 1.8 V from the closed-loop point, so the stage gains, poles and zero had no simulated
       figure (nan); the copy's output moves about 11 V per mV of cmfb, and cmfb was known only to Newton's
       tolerance. The settling model read 0.0763 % against the settle bench's 0.0370 % at tt and 0.795 %
       against 0.356 % at ss, 3.0 V, 85 C, outside its factor of 2: its half circuit made the two outputs
       mirror images, so the rising output got the pull that m6 gives the falling one, while in the bench the
       falling output arrives first, the rising one is held to m8's current and the common-mode loop takes up
       the difference. Giving both outputs of the new model the falling side's m6 brings back 0.0769 % and
       0.659 %.
     - The copy finds its point by bisection on cmfb and on the input difference. ngspice's pz still gives up at
       tt (R13), so p2, p23 and z come from a two-zero fit of the ac sweep (held to 0.1 dB and 1 deg rms), and
       the stage gains from the closed-loop run. At tt the equations read stage1 41.3 dB against 41.53, stage2
       32.81 against 32.82, p2 271.2 against 289.4 MHz, p23 470.4 against 458.8 MHz and z 185.6 against
       202 MHz. The fit's p2 depends on where its band stops, since the second pole pair has a Q near 0.45.
       The settling model's large-signal run now takes both sides, the tail node, the nulling devices with a
       knee fitted from the device tables, and the common-mode loop through the sensing capacitors, m13 and the
       diode m12: 0.0431 % at tt and 0.376 % at ss, 3.0 V, 85 C, and within 0.70 to 1.61 of the settle bench
       at nine other conditions (runs of 2026-12-24). The start point was written again from the new model.
     - ``tests/test_poles.py``, ``tests/test_equations.py`` (a small step on both sides matches the half circuit,
       a large step moves the common mode and the loop returns it, the nulling device saturates past its knee
       either way, missing or garbled loop elements fail) and ``tests/test_stages.py``;
       ``tests/test_equations_ngspice.py`` holds all 14 figures within their factors at tt and the settling row
       at its worst condition; ``doc/equations_agreement.md`` names each figure's source.
   * - R26
     - serious
     - ``integrator.error_pct`` was the error at one instant, 12 ns into the integrating phase, so an output
       ringing through its final value near 12 ns read low (design review finding 19).
     - error_pct is the worst absolute error from 12 ns to the end of the integrating phase of a normal clock
       period (14.625 ns), against the final value of the long held phase, on the integrator and settle
       benches; the instant figure stays as error_at_12ns_pct. In the sign-off run of ``make size`` on a fresh
       clone of 1af1b07 the two figures are equal at 14 of the 28 conditions, the two worst among them (0.174 %
       at ss, 3.0 V, 85 C and 0.152 % at ss, 3.6 V, 85 C, the tail of a monotonic approach). At the other 14 the
       window reads more, most at the cold ones where the output crosses its final value near 12 ns (sf, 3.0 V,
       -40 C: 0.0233 % against 0.0029 % at 12 ns; ss, 3.0 V, -40 C: 0.0373 % against 0.0166 %), all within
       0.1 %.
     - ``tests/test_integrator_bench.py`` and ``tests/test_settle_bench.py``: a behavioural ringing case
       (``tests/cases/settle/ringing.spice``) under 0.1 % at 12 ns and over it in the window reads over, the
       single-pole case still reads exp(-12 ns / tau), the window's ends, a run that stops inside the phase and
       missing figures and vectors fail; ``tests/test_equations.py`` for the model's window.
   * - R27
     - serious
     - The extracted miller_quarter copy's loop runs read cm_pm_deg of 344 to 354 deg at the cold conditions
       (and -6 to -14 deg at the hot ones), which the cm_phase_margin row (at least 45 deg) would pass. At tt,
       3.0 V, -40 C its common-mode loop starts at 172 deg at 100 kHz, and cph carries the phase from there to
       167.8 deg where the loop crosses 0 dB, so 180 plus that phase read 347.7 deg. The ac and loop benches'
       differential margins were taken the same way.
     - Each margin folds the phase at the crossing into (-360, 0] deg before adding 180 deg, so a loop that
       works against itself at low frequency reads a lost margin (-12.3 deg there). No figure of the clean
       design moves, since all its crossings lie between -130 and -110 deg.
     - ``tests/test_loop_bench.py``: a behavioural model with its inputs swapped reads -120.0 deg on the loop
       and ac benches (240 deg without the fold), and the two-pole model still reads 60.0 deg on both.
   * - R28
     - moderate
     - The fast deck, compared with the separate benches at four conditions, agreed within 0.13 deg and 0.8 %
       everywhere but at ss_lowrc, 3.0 V, -40 C with vicm 1.2 V, where the separate loop bench read the loop's
       unity-gain frequency 0.76 % high. Its first solve stops 1.55 uA of supply current short of the point, which
       the default tolerance allows, so the solve from the moved guesses differs from it by more than the 1 uA
       that ``op.sp.j2`` accepts, and the bench runs unpinned from the loose point with gmin stepping in each ac
       run. With reltol 1e-6 the loop bench agrees with the fast deck.
     - Not fixed: the check compares with the loose first solve, and changing it changes every sign-off bench.
     - ``tests/test_fast_bench.py`` lists the case as a miss with its figures.
   * - R29
     - serious
     - The wiring estimate with every coupling lumped to vss moved the loop's phase margin at ff, 3.6 V, -40 C
       only from 64.72 to 61.93 deg against 55.32 extracted. Removing parts of the extracted netlist showed the
       rest: x1's and x2's metal inside the pair's cells, the resistance of vss and vdd in the sources, the
       diffusion areas that the schematic never passes (the kit's model then takes none), the gate poly of the
       pair, and the Miller capacitors' own top plate over outp, which adds to Cc, so lumping it to vss was wrong.
     - The estimate carries each of them from the generator's plan and ``sky130A.tech``: couplings of 0.5 fF
       or more as capacitors between the nets, the cells' diffusion columns and MIM top plates, ad/as/pd/ps of
       every transistor, the gate poly of m1, m2, m6 and m7 and the supply metal in the sources of m5 to m9. No
       factor was fitted to the extraction.
     - ``tests/test_wiring.py`` (each element set once, the couplings, diffusion sums, gate and supply
       resistances against the extracted fingers) and ``doc/sizing_runs.md``, where the three netlists stand
       side by side. The phase margin at ff, 3.6 V, -40 C goes the whole way and 0.8 deg past it. Settling at
       the four hot conditions comes only a little nearer: at ss, 85 C it overshoots (0.075 % against 0.174 %
       extracted at 3.0 V) and at ff_highrc, 3.6 V, 85 C it does not move. Taking out one part at a time, the
       diffusion areas, the outputs' pi or the supply metal each move those four figures by two to five
       times, and the diffusion areas equal the extracted ones device by device, so what is left lies in how
       the parts are lumped (one pi from the drains to every load of the outputs, where the extraction has
       8.2 ohm joined but 231 ohm to the farthest load; supply resistance per device, where the extraction
       shares the paths) rather than in the size of one part. The estimate also reads the tail's saturation
       margin at vicm 1.2 V 17 mV above the extracted 60.9 mV, so that row needs its own shift in the search.

   * - R30
     - serious
     - The equations' start point, with 14 tail units, kept m15 at the landed 4.5 units, so m12 could not mirror
       half the tail into the loads and the switched-capacitor common-mode loop settled 129 mV under vcm in the
       integrator bench (tt, 3.0 V, 85 C: outputs at 1.371 V, cmfb 0.951 V against vbn 1.080 V). The ladder of
       ``op.sp.j2`` rightly found no good operating point at any of the 28 conditions, while the fast deck,
       whose servo holds the common mode, solved all 84 places. The equations' own ``stages.common_mode`` gave
       cmfb - vbn of -153 to -77 mV over the conditions and was compared with nothing.
     - m15 follows the tail and the loads (``first_sizing.steer_units``: the sink units of m13 plus half the
       tail over the loads' units), which gives the landed 4.5 units and leaves the landed design file byte for
       byte as it was; the design vector's loads keep the landed density, so its m15 stays at 4.5 units at any
       tail. The start point was generated again (m15 117.6 um in 12 fingers) and is judged at every condition
       without a failed run. The start point's shortfall still does not hold cmfb - vbn.
     - ``tests/test_vector.py``: m15's units at four tails and loads, and the mapped m15 and loads at the
       bounds of the tail.
   * - R31
     - moderate
     - The inner guesses of a candidate came back from the store with their nodes in another order than a
       fresh solve gives them, so the fast deck's text and its runs' keys differed, and a sizing started again
       would have run the fixed designs' 168 fast decks again.
     - The guesses are sorted by node before the deck is rendered.
     - ``tests/test_judge.py``: a design's runs keep their keys whether its guesses are solved or read from
       the store.
   * - R32
     - serious
     - The NSGA-II search on the schematic with the wiring estimate and the shifts found no feasible design.
       Its run of commit ec4ddb1 (seed 1, budget screening 450, full 950, settling 480, guesses 120) used 1,893
       runs in 237 s on 8 workers: two generations after the first population, 40 candidates, 13 judged in
       full. The least violating design is the landed one, which misses phase margin (54.51 deg at ff, 3.6 V,
       -40 C against 60 deg, short at 8 of 28 conditions), settling (0.1655 % at ff_highrc, 3.6 V, 85 C against
       the bound 0.0184 % that k = 1.1316 sets, short at 15 of 28), the supply current (1.804 mA at ss_lowrc,
       3.6 V, 85 C against 1.767 mA after its 1.9 % shift) and the gain (68.35 dB against 69.16 dB after its
       0.16 dB shift; 66.83 dB at vicm 0.6 V). A run with five times the budget (9,648 runs in 1,122 s, 15
       generations, 144 candidates, 59 judged in full) found none either. Its least violating design reads
       0.0295 % of settling with 47.3 deg and 2.53 mA; the best settling of any design it judged in full,
       0.0293 %, came with 50.2 deg and 2.58 mA, and of the three designs that held 60 deg the best settled to
       0.79 %.
     - Not fixed, and no margin or shift is eased. Settling on the search's netlist must fall about nine
       times at the hot corners while the phase margin at ff, -40 C rises 5.5 deg, the trade of the hand
       attempts below. The next lever is the one the plan names for this case, the spread of gm1/Cc over the
       conditions, a change of the circuit; part 3's finalists would also measure how far the shifts of one
       layout carry to another.
     - ``doc/sizing_runs.md`` (each run's figures beside the landed design's) and ``doc/pareto.csv``.
   * - R33
     - serious
     - The first sizing with finalists (``make size SEED=1`` at commit ca23142, default budget) found none that
       meets every row after extraction with its margin. Its search (1,893 runs, 2 generations, 13 designs
       judged in full) gave the landed design as the least violating and, as the second finalist of another
       pair width, candidate 23 (pair 160 um at 0.73 um, tail 420 uA, Cc 0.98 pF, Cs 0.5 pF). Sign-off's
       extracted judgement (336 runs each, 38 and 32 min on this machine) reads for the landed design settling
       0.174 % at ss, 3.0 V, 85 C, 55.3 deg, 68.2 dB and 1.837 mA, short of the aims of settling, phase margin,
       gain and current; candidate 23 settles to 0.024 % but reads 46.2 deg, 61.9 dB, 2.62 mA and a
       common-mode phase margin of 24.3 deg against 45 deg. The estimate followed the extraction on both pair
       widths: gain within 0.16 dB, GBW 4 to 6 % under, noise and current within 2 %, the phase margin 0.8 deg
       and 5.1 deg under. The calibration read extracted over estimated capacitance 0.79 to 0.98 and resistance
       1.23 to 2.35 on the critical nets; the two finalists agreed on a saturation-margin shift of 22 mV and
       on none for settling (k 1.110 and 1.007).
     - Not fixed. The calibration and the agreed shifts are committed for the next sizing
       (``designs/miller_opamp.calibration.json``, ``designs/miller_opamp.shifts.toml``, reproduced by a
       resumed run of edba184 from the store). The sizing stops with finding 21's error and the design file
       stays the hand first sizing's. This is the first of the three recorded sizings that the settling row
       needs before it may stand as out of reach; the lever after them is the change of circuit of R32.
     - ``doc/sizing_runs.md`` (each finalist's worst figure of every row on the schematic and after
       extraction, the calibration and the shifts) and ``doc/pareto.png``.
   * - R34
     - serious
     - The second recorded sizing (``make size SEED=2`` at commit 397371b, default budget, with R33's
       calibration and shifts) found no finalist either. Its search (1,853 runs of the budget, one generation,
       13 designs judged in full) again gave the landed design as the least violating, and candidate 21 (pair
       200 um at 1.03 um, tail 298 uA, Cs 1.05 pF) as the second. After extraction candidate 21 reads 58.2 deg
       of phase margin where the landed design reads 55.3 deg, but settles to 0.212 % at ss, 3.0 V, 85 C,
       draws 1.836 mA and holds 44.0 mV of saturation margin at vicm 1.2 V (ss_lowrc, 3.0 V, -40 C) against
       the row's 50 mV. The two finalists agreed on shifts of gain (0.16 dB), common-mode phase margin
       (3.95 deg), integrator step (0.77 mV), current (1.9 %) and saturation margin (21.8 mV), and again not on
       settling (k 1.103 and 1.219).
     - Not fixed. Its calibration and agreed shifts replace R33's for the next sizing; they were measured
       against the judgement with the new calibration, so some are smaller than R33's. Two of the three
       recorded sizings that the settling row needs are done; both show the trade of R32 between the phase
       margin at the fast corners and settling at ss, 85 C.
     - ``doc/sizing_runs.md`` and ``doc/pareto.png``.
   * - R35
     - moderate
     - Figures quoted without method and load: Middlebrook's loop gain reads 53.84 deg at ff, 3.6 V, -40 C;
       a fixed 0.6 pF integrator load, 0.241 % settling at ss, 3.0 V, 85 C.
     - The README names both.
     - ``signoff sim`` at a46e8be.

Attempts at the settling row, each judged by ``hibit.runner`` runs of the integrator, ac and loop benches on the
schematic at the 28 conditions (2026-12-23), unless the row says extracted:

.. list-table::
   :header-rows: 1

   * - attempt
     - circuit and sizes
     - worst settling
     - supply current
     - what stopped it
   * - A0 (landed)
     - constant-gm reference, rb 6 um; Rz res_xhigh_po 2.3 um; Cs 1 pF, Cf 2 pF
     - 4.93 % (ss, 3.0 V, -40 C)
     - 0.45 to 1.92 mA
     - slew and a slow Rz-Cc doublet at the cold corners
   * - A1
     - constant-gm, rb 4.0 um, Rz 1.2 um; also with Cs 0.5 pF, Cf 1 pF
     - 0.42 % (ss, 3.0 V, -40 C); 0.84 % with the smaller capacitors
     - 0.97 to 4.20 mA
     - the current spread: the hot corners pass 2.0 mA long before the cold ones settle; smaller capacitors
       settle worse, since the pair's gate capacitance weighs more in the feedback factor
   * - A2
     - constant-gm, rb 6 um, Rz 0.6 um
     - 2.63 % (ff_highrc, 3.0 V, -40 C)
     - 0.45 to 1.92 mA
     - without the zero's lift GBW reads 80.8 MHz and the phase margin 43.8 deg: the landed GBW rested on the
       nulling zero
   * - A3
     - VGS/R reference (rb 27 um, mb5 8/4 um), Rz res_xhigh_po 0.8 um
     - 0.074 % (ss, 3.0 V, -40 C)
     - 1.10 to 1.76 mA
     - GBW 117.5 MHz at ss, 3.0 V, 85 C and loop phase margin 48.2 deg at ss_lowrc, 3.6 V, 85 C; Rz of 1.1 um
       gave 57 deg but 0.31 %, 1.4 um 0.70 %: with a flat current 1/gm6 rises with temperature and the resistor
       falls
   * - A4
     - VGS/R; triode nulling devices at ratio 1.0 to 4.0; tail 10 units; m15 70 um
     - 0.061 % (ss, 3.0 V, 85 C) at ratio 3.5
     - 1.16 to 1.87 mA
     - common-mode error to -28.6 mV held (R10) and the slow start (R9)
   * - A5
     - A4 with m13 24/2 um, mb1 12/2 um, replica 4 um, ratio 3.2, pmos unit 20 um
     - 0.073 % (ss, 3.6 V, 85 C) on the schematic; extracted (sign-off run of the layout with pmos unit 16 um):
       0.49 % (ff_highrc, 3.0 V, 85 C)
     - 1.18 to 1.90 mA
     - after extraction the loop phase margin fell from 59.1 to 49.7 deg (ff, 3.6 V, -40 C) and the
       common-mode loop's from 47.9 to 38.1 deg; no single net's resistance or capacitance explains it (each
       moved the margin by 0.3 to 2.9 deg when removed; all of them together by 8 deg)
   * - A6
     - A5 with ratio 3.8, sense capacitors cs1, cs2 at 6 um, mb1 beside m13 (R15), supply trunks 3 um
     - extracted (sign-off run of ``doc/corner_report.md``): 0.155 % (ff_highrc, 3.6 V, 85 C), two of 28 over
       0.1 %; 0.336 % on the schematic at ss, 3.0 V, 85 C
     - 1.16 to 1.84 mA extracted
     - the extracted loop phase margin is 53.8 deg at ff, 3.6 V, -40 C; on a copy of the extracted netlist ratio
       4.5 gave 56.5 deg and 0.47 % at ff_highrc, 3.0 V, 85 C, ratio 3.2 gave 0.32 %. The extracted waveform
       at ff_highrc, 85 C shows a slow common-mode transient (about 30 mV, 5 ns) leaking into the differential
       output through the layout's asymmetry; the schematic, which is symmetric, settles there to 0.03 %.
       The row is not shown out of reach: the symmetry of the x, z and supply wiring is the next lever.
       (Found at A7: the 0.03 % was not reproduced; see there.)
   * - A7
     - A6 with the Miller capacitors cc1, cc2 at 24.5, 25 and 26 um a side, and the nulling ratio at 3.5 and
       4.1 (mz1, mz2 fingers 7.14 and 6.10 um), each as an edit of the extracted netlist of A6 (the wiring
       stays A6's); on the schematic, cc at 22 and 26 um and the ratio at 3.2 and 4.5
     - extracted, loop phase margin at ff, 3.6 V, -40 C and integrator error at ss, 3.0 V, 85 C and ff_highrc,
       3.6 V, 85 C: cc 24 (A6) 53.8 deg, 0.052 %, 0.155 %; cc 24.5 55.4 deg, 0.187 %, 0.083 %; cc 25 56.8 deg,
       0.350 %, 0.016 %; cc 26 59.6 deg, not run, 0.296 %; cc 25 with ratio 3.5 55.1 deg, 0.146 %, 0.123 %; ratio 3.5
       52.2 deg, 0.095 %, 0.237 %; cc 25 with ratio 4.1 58.2 deg, 0.567 %, 0.176 %. With cc 25 at all 28
       conditions: 0.350 % (ss, 3.0 V, 85 C), three over 0.1 %
     - A6's
     - no point of the two knobs meets the phase margin at the cold fast corner and settling at the hot slow
       one together. At ss, 3.0 V, 85 C the error 12 ns in is the tail of a monotonic approach (0.96 % at 8 ns,
       0.22 % at 10 ns with cc 24; 2.15 % and 0.82 % with cc 25), at ff_highrc, 85 C an overshoot (-0.28 % at
       8 to 10 ns with cc 24), so the capacitance that damps the one slows the other; a 4 % change of Cc
       moves the worst condition across the corners. Over the six conditions run on the schematic the loop's unity-gain frequency runs from 156 MHz
       (ff_highrc, 3.0 V, 85 C) to 285 MHz (ff, 3.6 V, -40 C) and its phase margin from 64 to 76 deg. On the schematic (``hibit.runner``, this design) settling fails at five of 28 conditions, worst
       0.336 % at ss, 3.0 V, 85 C, where the phase margin is 75 deg and cc 22 gives 0.039 % (but 57.3 deg at
       ff, 3.6 V, -40 C), so A6's 0.074 % and 0.03 % figures do not hold for this design. Removing from the
       extracted netlist the five wiring couplings that differ most between the halves (outn-vctl 8.0 fF against
       0.2, outp-vcm 8.6 against 0.4, inp-vbn, inn-x1, outn-tail) moved ff_highrc, 3.6 V, 85 C only from 0.155 %
       to 0.135 %. Removing x1's and x2's wiring capacitance (55 fF each, 15 fF of it to inp and 15 fF to tail) lifts the extracted margin at ff, 3.6 V, -40 C from 53.8 to 57.1 deg; z1's and z2's
       lowers it to 52.1; the outputs' 0.4 deg. On the schematic (the ac bench's operating point, five conditions) gm6/gm1 stays at 1.9 to 2.1,
       while Rz gm6 of mz1 reads 3.12 at ff, 3.6 V, -40 C, 3.17 at ff, 3.0 V, 85 C and ff_highrc, 3.0 V, 85 C,
       3.43 at ss, 3.0 V, 85 C and 3.56 at ss, 3.0 V, -40 C against the design's 3.8: lowest at the three ff
       conditions, where the two with nominal capacitors have the least margin (65.7 deg on the ac bench). The next lever is the spread of gm over the conditions (a
       reference current that rises where mobility falls, such as a sum of the VGS/R and a constant-gm
       current) and x's wiring capacitance; the row stays open.
   * - A8
     - A6 with mz1, mz2 at the length of their replica mza (0.6 um) and widths of 20 to 30 um, and with the
       Miller capacitors at 24, 24.5, 25 and 26 um a side; six conditions on the schematic (ff at 3.6 V and 3.0 V,
       -40 C; ss at 3.0 V, 85 C and -40 C; ff_highrc at 3.0 V and 3.6 V, 85 C), then the best through layout and
       extraction (``signoff sim`` of the ac, loop and integrator benches at ff, ff_highrc and ss, 3.0 and 3.6 V,
       -40 and 85 C, 2026-12-24)
     - schematic, width 27.5 um and cc 24.5 um: 0.077 % (ss, 3.0 V, -40 C), loop phase margin 65.0 deg at ff,
       3.6 V, -40 C (A6 there: 0.336 % at ss, 3.0 V, 85 C and 64.0 deg). Extracted: 0.379 % (ff_highrc, 3.0 V,
       85 C), four of 12 over; phase margin 52.1 deg (ff, 3.6 V, 85 C); GBW 133.5 MHz
     - 1.16 to 1.74 mA extracted (12 conditions)
     - the extraction, again. At the matched length, with A6's W/L (15.79/0.6 um), Rz gm6 falls with temperature
       (5.5 and 5.8 at ff, 3.6 V and ss, 3.0 V, -40 C, against 4.4 to 4.6 at 85 C), which suits the cold fast
       corner, and on the schematic the six conditions settle within 0.08 %; after extraction the
       integrating phase overshoots by 0.9 % at 9 ns and recovers with the common-mode transient (30 mV above
       its final value at 9 ns, back by 20 ns), which the schematic, being symmetric, does not turn into a
       differential error. Zeroing groups of the extracted wiring on A6's netlist, by ngspice on the sign-off's
       decks: at ff_highrc, 3.6 V, 85 C settling goes from 0.155 % to 0.053 % without the outputs' wire
       resistance, 0.081 % without their wiring capacitance, 0.071 % and 0.079 % without the resistance of vss
       and vdd, 0.046 % without any wire resistance; at ff, 3.6 V, -40 C the loop phase margin goes from 53.96
       to 55.06 deg without the outputs' resistance and to 59.15 deg without any. On A6's layout the outputs'
       devices lie 47 to 130 ohm (m6's drains) and 51 to 243 ohm (m8's) from the port, and the Miller capacitor
       30 ohm from outp's port against 49 to 60 ohm from outn's (effective resistance of the extracted
       network); a 2 um metal3 trunk with a row of vias for the outputs took only 8 ohm off (DRC, LVS and
       extraction run, no bench). The next lever is the outputs' wiring between and inside the device rows, and
       its symmetry; the row stays open.
   * - A9 (not landed; its wide outputs landed with A10)
     - A6 with the outputs' metal2 tracks and metal3 trunk 1.6 um wide and four via2 at each junction of track
       and trunk (the layout generator's WIDE; kept on the branch wide-outputs); then with the nulling ratio at
       4.0, with it and rb 25.7 um long (5 % more current), with the Miller capacitors at 24.25 um, and with the
       nulling devices of A8 (0.6 um long, 25 and 27.5 um wide); each through DRC, LVS and extraction and
       ``signoff sim`` of the ac, loop and integrator benches at ff, ff_highrc and ss, 3.0 and 3.6 V, -40 and
       85 C (12 conditions, 2026-12-24)
     - wide outputs alone: 0.131 % (ss, 3.0 V, 85 C) and 0.116 % (ss, 3.6 V, 85 C), ff_highrc at 85 C 0.075 %
       and 0.091 %; loop phase margin 54.78 deg (ff, 3.6 V, -40 C); GBW at least 158.9 MHz. Ratio 4.0:
       0.312 %, 56.25 deg; with 5 % more current 0.299 %, 55.98 deg; Miller 24.25 um: 0.200 %, 55.57 deg;
       the 0.6 um nulling devices 0.178 % to 0.336 % and 51.4 to 55.0 deg
     - 1.16 to 1.74 mA (1.84 mA with 5 % more current), 12 conditions
     - the wide outputs cut the effective resistance from the port to the Miller capacitor from 31 to 11 ohm
       (outp) and from 49 to 60 to 16 to 19 ohm (outn), to m6's and m7's drains from 47 and 72 to 30 and 35 ohm,
       and they raise both worst figures of the 12 conditions (53.96 to 54.78 deg; 0.155 % to 0.131 %), but at
       ss, 85 C the error 12 ns in is the tail of a monotonic approach, which the narrow layout's common-mode
       dip had been pulling down (0.052 % there), and every knob that lifts the phase margin at ff, 3.6 V, -40 C
       past 55 deg lengthens that tail. Not landed: a full sign-off of all 28 conditions and a CI run did not fit
       in the session's time, so main keeps A6's layout. Next: land the wide outputs through sign-off, and
       shorten the slow tail at ss, 85 C, which the wiring does not explain; A7's lever, the spread of
       gm over the conditions, is the candidate (not yet tried).
   * - A10 (this commit)
     - A9's wide outputs, rebuilt in the generator, with the pmos unit at 22 um and the Miller capacitors at
       24, 24.25 and 24.5 um a side; each through DRC, LVS and extraction and ``signoff sim`` of the loop bench
       at ff, the ac bench at ss_lowrc and ff and the integrator at ss and ff_highrc (2026-12-24), then 24.25 um
       through the whole sign-off
     - 24 um: 54.54 deg (ff, 3.6 V, -40 C), 0.112 % (ff_highrc, 3.6 V, 85 C); 24.25 um: 55.32 deg, 0.174 %
       (ss, 3.0 V, 85 C), 0.075 % at ff_highrc; 24.5 um: 56.14 deg, 0.253 % (ss, 3.0 V, 85 C). The tail's margin
       at ss_lowrc, 3.0 V, -40 C with vicm 1.2 V reads 60.9 mV with each. Whole sign-off of 24.25 um: 0.174 %
       and 0.152 % at ss, 85 C, 26 of 28 conditions within 0.1 %
     - 1.16 to 1.84 mA extracted
     - chosen, since it is the least Miller capacitance that meets the phase margin and its icm twin at every
       condition (R21); settling at ss, 85 C is the tail of a monotonic approach, which every step of Cc
       lengthens, so it stays open for the optimiser and the spread of gm1/Cc over the conditions

Settling error 12 ns into the integrating phase, in %, of the other team's bench and of this one: runs of
``hibit.runner`` on the schematic with the transmission gates and with ideal 50 ohm switches, and the sign-off
run of ``doc/corner_report.md`` on the extracted netlist (tt at 3.3 V, 27 C is no sign-off condition, so that
cell is a runner run on the same extracted netlist):

.. list-table::
   :header-rows: 1

   * - condition
     - other bench
     - this bench
     - this bench, ideal switches
     - this bench, extracted
   * - tt, 3.3 V, 27 C
     - 0.73
     - 1.02
     - 0.66
     - 1.04
   * - ss, 3.0 V, -40 C
     - 5.1
     - 4.93
     - 4.13
     - 4.94
   * - ss, 3.0 V, 85 C
     - 2.1
     - 2.40
     - 1.86
     - 2.46
   * - ff_highrc, 3.0 V, -40 C
     - 5.5
     - 5.21
     - 3.91
     - 4.79
   * - ff, 3.6 V, 85 C
     - 0.055
     - 0.160
     - 0.086
     - 0.174
   * - ss_lowrc, 3.6 V, 85 C
     - 0.058
     - 0.167
     - 0.087
     - 0.186
