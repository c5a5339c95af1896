"""Start point of the sizing from the design equations: writes designs/miller_opamp.start.json.

    python -m hibit.equations.start [--out FILE]

The integrator's capacitors come from the modulator's budget, the bias resistor from the reference current asked
at tt, 27 C, and the input pair from its gm/ID at that condition, a weakly inverted pair first. For each gm/ID of
the ladder a coordinate search over the tail and second-stage currents, the Miller capacitor and the ratio of
the nulling devices (Rz = ratio / gm6) lowers the margin-weighted shortfall of the binding rows, then the worst supply current. Candidates are
judged at a screening set of conditions, the worst for each row so far, and the best is judged at all of them;
a condition that turns out worse joins the set and the search repeats.
"""

import argparse
import concurrent.futures
import json
import math
import os
import sys
import time
from pathlib import Path

from .. import ROOT, conditions as conditions_module, first_sizing, runner, spec
from . import devices, modulator, predict, stages

PATH = ROOT / "designs" / "miller_opamp.start.json"
PAIR_GM_ID = (20.0, 17.0, 15.0, 12.0, 10.0)
WEAK_INVERSION = 15.0

# margins on the binding rows
MARGINS = {"dc_gain": 3.0, "gbw": 0.10, "phase_margin": 5.0, "input_noise": 0.10, "supply_current": 0.10,
           "settling": 0.50}
RELATIVE = {"gbw", "input_noise", "supply_current", "settling"}
SATURATION_MV = 50.0

LADDERS = {
    "tail_units": (4, 6, 8, 10, 12, 14, 16, 20),
    "second_units": (8, 10, 12, 16, 20, 24, 28, 32),
    "miller_side_um": (14.0, 16.0, 18.0, 20.0, 22.0, 24.0, 26.0, 28.0),
    "nulling_ratio": (1.8, 2.2, 2.6, 3.0, 3.4, 3.8, 4.2, 4.6),
}
ROUNDS = 3
SWEEPS = 6


class StartError(RuntimeError):
    pass


def targets(table=None):
    """Each binding row's figure, its sense and the bound that the start point aims at, margin included."""
    table = table or spec.load()
    found = {}
    for row, margin in MARGINS.items():
        entry = spec.row(table, row)
        figure = entry["figure"].split(".")[-1]
        if "min" in entry:
            bound = entry["min"] * (1 + margin) if row in RELATIVE else entry["min"] + margin
            found[row] = (figure, "min", bound, entry["min"])
        else:
            bound = entry["max"] * (1 - margin) if row in RELATIVE else entry["max"] - margin
            found[row] = (figure, "max", bound, entry["max"])
    return found


def shortfall(figures, goals):
    """Sum over rows of how far each figure falls short of its aim, as the logarithm of their ratio, so that a
    settling error ten times its aim weighs as much as a GBW at a tenth of its aim."""
    total = 0.0
    for figure, sense, bound, _ in (*goals.values(), ("sat_margin_mv", "min", SATURATION_MV, None)):
        value = figures[figure]
        if not math.isfinite(value):
            return math.inf
        if value <= 0:
            total += 10.0
            continue
        total += max(0.0, math.log(bound / value) if sense == "min" else math.log(value / bound))
    return total


def vgs_at(mos, gm_id, width, length, vds, vsb, low=0.5, high=2.5):
    """The VGS at which one finger has the asked gm/ID, by bisection between low and high; None outside them."""
    def at(vgs):
        return mos.lookup("gm_id", w=width, l=length, vgs=vgs, vds=vds, vsb=vsb)

    if not at(high) < gm_id < at(low):
        return None
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if at(middle) > gm_id else (low, middle)
    return low


def pair_fingers(choices, tables, condition, gm_id):
    """Fingers of the pair (10 um each) that put it at the asked gm/ID with half the tail current at tt, and the
    gate capacitance of one side in pF."""
    mos = tables.mos("pfet")
    width, length = choices["pair_finger_w"], choices["pair_l"]
    vds, vsb = 1.3, 1.0
    low = vgs_at(mos, gm_id, width, length, vds, vsb)
    if low is None:
        raise StartError(f"gm/ID {gm_id} is outside the pair's range at {condition.name}")
    per_finger = mos.lookup("id", w=width, l=length, vgs=low, vds=vds, vsb=vsb)
    current = choices["tail_units"] * choices["reference_ua"] * 1e-6 / 2
    fingers = max(2, 2 * round(current / per_finger / 2))
    gate = mos.lookup("cgg", w=width, l=length, vgs=low, vds=vds, vsb=vsb) * fingers
    return fingers, gate * 1e12


def bias_resistor(choices, tables, condition):
    """Length of rb (w = 1.41 um) that gives the asked reference current at tt, 27 C."""
    design = {"devices": first_sizing.devices(choices)}
    width = design["devices"]["rb"]["w"]

    def current(length):
        design["devices"]["rb"]["l"] = length
        return stages.reference(design, tables, condition.vdd)["mb4"].id

    low, high = 10.0, 32.0
    target = choices["reference_ua"] * 1e-6
    if not current(high) < target < current(low):
        raise StartError(f"no rb between {low} and {high} um gives {choices['reference_ua']} uA")
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if current(middle) > target else (low, middle)
    return round(middle * 20) / 20


def build(choices, rb_length, fingers, cin_pf):
    """The design file of a set of choices. The sampling capacitor is the modulator's, but never below the
    pair's gate capacitance, which would pull the feedback factor of the integrating phase under a half."""
    cs_pf = max(choices["integrator_cs_pf"], modulator.round_up(cin_pf))
    choices = choices | {"pair_fingers": fingers, "integrator_cs_pf": cs_pf,
                         "integrator_cf_pf": round(cs_pf / modulator.A1, 4)}
    found = first_sizing.devices(choices)
    found["rb"]["l"] = rb_length
    return {
        "cell": "miller_opamp", "ports": first_sizing.PORTS, "vicm": choices["vicm"], "vcm": choices["vcm"],
        "integrator": {"cs_pf": choices["integrator_cs_pf"], "cf_pf": choices["integrator_cf_pf"]},
        "bias_resistor": "rb", "devices": found,
    }


def _figures(job):
    design, condition, folder = job
    try:
        return predict.evaluate(design, condition, devices.load(condition, folder))
    except (stages.StageError, devices.TableError, ValueError, RuntimeError) as error:
        return {"failed": str(error)}


class Judge:
    """Equation figures of candidates over sets of conditions, in parallel processes, counted."""

    def __init__(self, goals, pool, folder=None):
        self.goals = goals
        self.pool = pool
        self.folder = folder
        self.evaluations = 0

    def over(self, design, chosen):
        self.evaluations += len(chosen)
        found = self.pool.map(_figures, [(design, condition, self.folder) for condition in chosen])
        return dict(zip(chosen, found))

    def score(self, results):
        """(shortfall, worst supply current) over the results; a failed condition scores infinite."""
        if any("failed" in found for found in results.values()):
            return math.inf, math.inf
        worst = {}
        for row, (figure, sense, _, _) in self.goals.items():
            worst[figure] = runner.worst(results, figure, sense)[0]
        worst["sat_margin_mv"] = runner.worst(results, "sat_margin_mv", "min")[0]
        return shortfall(worst, self.goals), worst["idd_ma"]


def screening(results, goals):
    """The worst condition of each row, and of the saturation margin."""
    chosen = []
    for figure, sense, _, _ in goals.values():
        chosen.append(runner.worst(results, figure, sense)[1])
    chosen.append(runner.worst(results, "sat_margin_mv", "min")[1])
    return list(dict.fromkeys(chosen))


def search(choices, judge, all_conditions, typical, tables, gm_id, rb_length, report=print):
    """Coordinate search at one pair gm/ID. Returns (design, choices, full results, score)."""
    def make(current):
        return build(current, rb_length, *pair_fingers(current, tables, typical, gm_id))

    current = dict(choices)
    # the hand choices need not stand on a ladder's rung, so each ladder takes its starting value as well
    ladders = {name: tuple(sorted(set(ladder) | {current[name]})) for name, ladder in LADDERS.items()}
    results = judge.over(make(current), all_conditions)
    if any("failed" in found for found in results.values()):
        failed = next(found["failed"] for found in results.values() if "failed" in found)
        raise StartError(f"the first candidate at gm/ID {gm_id} does not solve: {failed}")
    chosen = screening(results, judge.goals)
    best = judge.score(results)
    for round_number in range(ROUNDS):
        for _ in range(SWEEPS):
            moved = False
            for name, ladder in ladders.items():
                index = ladder.index(current[name])
                for step in (-1, 1):
                    if not 0 <= index + step < len(ladder):
                        continue
                    trial = current | {name: ladder[index + step]}
                    try:
                        design = make(trial)
                    except StartError:
                        continue
                    score = judge.score(judge.over(design, chosen))
                    if score < best:
                        best, current, moved = score, trial, True
                        break
            if not moved:
                break
        results = judge.over(make(current), all_conditions)
        best = judge.score(results)
        worse = [condition for condition in screening(results, judge.goals) if condition not in chosen]
        report(f"  gm/ID {gm_id:g}, round {round_number + 1}: shortfall {best[0]:.4f}, worst supply "
               f"{best[1]:.3f} mA, {len(chosen)} screening conditions, {judge.evaluations} evaluations")
        if not worse:
            break
        chosen += worse
    return make(current), current, results, best


def summary(results, goals):
    rows = {}
    for row, (figure, sense, bound, limit) in goals.items():
        value, where = runner.worst(results, figure, sense)
        met = value >= limit if sense == "min" else value <= limit
        aimed = value >= bound if sense == "min" else value <= bound
        rows[row] = {"figure": figure, "worst": round(float(value), 5), "at": where.name, "limit": limit,
                     "aim": round(bound, 5), "meets_limit": bool(met), "meets_margin": bool(aimed)}
    value, where = runner.worst(results, "sat_margin_mv", "min")
    rows["saturation_margin"] = {"figure": "sat_margin_mv", "worst": round(float(value), 3), "at": where.name,
                                 "limit": SATURATION_MV, "aim": SATURATION_MV,
                                 "meets_limit": bool(value >= SATURATION_MV), "meets_margin": bool(value >= SATURATION_MV)}
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hibit.equations.start")
    parser.add_argument("--out", default=str(PATH))
    parser.add_argument("--tables", default=None, help="folder of the device tables (default build/tables)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    started = time.time()
    table = spec.load()
    goals = targets(table)
    all_conditions = conditions_module.binding(table)
    typical = conditions_module.typical(table)
    tables = devices.load(typical, args.tables)
    with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
        judge = Judge(goals, pool, args.tables)
        return generate(args, table, goals, all_conditions, typical, tables, judge, started)


def generate(args, table, goals, all_conditions, typical, tables, judge, started):
    budget = modulator.budget(table)
    choices = dict(first_sizing.CHOICES)
    choices.update(integrator_cs_pf=budget.cs_pf, integrator_cf_pf=budget.cf_pf)
    rb_length = bias_resistor(choices, tables, typical)
    print(f"integrator: Cs {budget.cs_pf:g} pF, Cf {budget.cf_pf:g} pF (least Cs {budget.cs_min_pf:.3g} pF); "
          f"rb {rb_length:g} um for {choices['reference_ua']:g} uA")

    attempts, chosen = [], None
    for gm_id in PAIR_GM_ID:
        try:
            design, found, results, score = search(choices, judge, all_conditions, typical, tables, gm_id, rb_length)
        except StartError as error:
            # a pair this weakly inverted at tt leaves the tables at a hot corner; the ladder goes on
            print(f"  gm/ID {gm_id:g}: {error}")
            attempts.append({"pair_gm_id": gm_id, "failed": str(error)})
            continue
        rows = summary(results, goals)
        attempts.append({"pair_gm_id": gm_id, "shortfall": round(float(score[0]), 5),
                         "worst_idd_ma": round(float(score[1]), 4),
                         "unmet": [row for row, item in rows.items() if not item["meets_margin"]]})
        if chosen is None or score < chosen[3]:
            chosen = (design, found, rows, score, gm_id)
        # a weakly inverted pair that meets every row with its margin ends the ladder
        if score[0] == 0 and gm_id >= WEAK_INVERSION:
            break

    if chosen is None:
        raise StartError("no pair gm/ID of the ladder gives a start point that solves at every condition")
    design, found, rows, score, gm_id = chosen
    unmet = [row for row, item in rows.items() if not item["meets_margin"]]
    start = {
        "generated": "by python -m hibit.equations.start from the design equations and the device tables; "
                     "edit the equations or the choices there, not this file",
        **design,
        "start": {
            "pair_gm_id_at_tt": gm_id,
            "choices": {name: found[name] for name in (*LADDERS, "reference_ua")},
            "rows": rows,
            "unmet": unmet,
            "attempts": attempts,
            "evaluations": judge.evaluations,
        },
    }
    Path(args.out).write_text(json.dumps(start, indent=1) + "\n")
    for row, item in rows.items():
        state = "met with margin" if item["meets_margin"] else ("met, margin short" if item["meets_limit"] else "UNMET")
        print(f"{row}: worst {item['worst']:g} at {item['at']} (limit {item['limit']:g}, aim {item['aim']:g}): {state}")
    print(f"pair gm/ID {gm_id:g} at tt; {judge.evaluations} equation evaluations in {time.time() - started:.0f} s")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
