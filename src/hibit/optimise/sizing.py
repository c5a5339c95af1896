"""The sizing that `make size` runs: the search on the wired schematic, the finalists extracted and judged by
sign-off, the per-net calibration and the shifts that two finalists agree on, the refinement on the layout grid,
and the design file.

Each round searches with the calibration and shifts so far, judges its finalists after extraction, and calibrates.
The rounds end when a finalist meets every row after extraction with its margin, or when the extraction budget
cannot pay for another finalist. With no such finalist the sizing stops with the rows and conditions that bind and
leaves the design file as it is (design review finding 21).

    python -m hibit.optimise.sizing [--seed N] [--budget ROLE=N,...] [--finalists K] [--workers N]
"""

import argparse
import collections
import json
import math
import os
import sys
import time
from pathlib import Path

from .. import ROOT, design as design_file, runner
from . import finalists as finalists_module, judge as judge_module, refine as refine_module, search as search_module
from . import shape
from . import shifts as shifts_module, store as store_module

OUT = store_module.FOLDER / "sizing"
CALIBRATION = ROOT / "designs" / "miller_opamp.calibration.json"
FINAL_ROLES = ("extraction", "refinement", "final_check")
# two finalists a round, of different pair widths where the search gives them, so that each round can check a
# shift on two pair widths; one extracted judgement is 336 sign-off runs
FINALISTS = 2
# the final check pays for the base's and two accepted steps' judgements at every condition
FINAL_BUDGET = {"extraction": 672, "refinement": 400, "final_check": 1008}
# a signoff sim of one bench at one condition runs the row's input common modes too
PLACE_RUNS = 3
POPULATION = 8


class SizingError(RuntimeError):
    pass


class FinalBudget:
    """Runs of the finalists' roles, charged before they run and never passed."""

    def __init__(self, limits):
        unknown = set(limits) - set(FINAL_ROLES)
        if unknown or any(not isinstance(count, int) or count < 0 for count in limits.values()):
            raise SizingError(f"a budget is a count of runs for each of {', '.join(FINAL_ROLES)}: {limits}")
        self.limits = {role: limits.get(role, 0) for role in FINAL_ROLES}
        self.used = collections.Counter()

    def fits(self, role, runs):
        return self.used[role] + runs <= self.limits[role]

    def charge(self, role, runs):
        if not self.fits(role, runs):
            raise SizingError(f"a charge of {runs} {role} runs past the budget")
        self.used[role] += runs

    def line(self):
        return ", ".join(f"{role} {self.used[role]}/{self.limits[role]}" for role in FINAL_ROLES)


def parse_budget(text):
    """(search limits, finalists' limits) of 'role=N,...'."""
    search_limits, final_limits = dict(search_module.BUDGET), dict(FINAL_BUDGET)
    for part in filter(None, (text or "").split(",")):
        role, _, count = part.partition("=")
        if not count.isdigit() or role not in (*search_module.ROLES, *FINAL_ROLES):
            raise SizingError(f"budget entry {part!r} is not ROLE=COUNT with a role of "
                              f"{', '.join((*search_module.ROLES, *FINAL_ROLES))}")
        (search_limits if role in search_module.ROLES else final_limits)[role] = int(count)
    return search_limits, final_limits


def pick(judged, count, taken=()):
    """The finalists of a round among the fully judged candidates: feasible ones by current, then the least
    violating, the second of another pair width where one is judged, none whose design was a finalist before."""
    feasible = sorted((each for each in judged if each.feasible), key=lambda each: (each.objectives()[0], each.index))
    others = sorted((each for each in judged if not each.feasible and each.design is not None),
                    key=lambda each: (each.total_violation(), each.index))
    order, seen = [], set(taken)
    for each in feasible + others:
        text = design_text(each.design)
        if text not in seen:
            seen.add(text)
            order.append(each)
    if not order or count <= 0:
        return []
    chosen = [order[0]]
    width = finalists_module.pair_width(order[0].design)
    other = next((each for each in order[1:] if finalists_module.pair_width(each.design) != width), None)
    if other is not None and count > 1:
        chosen.append(other)
    chosen += [each for each in order[1:] if each not in chosen][:count - len(chosen)]
    return chosen


def design_text(design):
    return json.dumps(design["devices"], sort_keys=True) + json.dumps(design["integrator"], sort_keys=True)


def binding(finalist):
    """Lines naming each row a finalist misses and the conditions where it does."""
    lines = []
    if finalist.error:
        return [f"{finalist.name}: {finalist.error}"]
    for name, places in finalist.missed().items():
        outcome = finalist.outcomes[name]
        shown = ", ".join(f"{where} vicm {vicm:g}: {judge_module._shown(value)}" for where, vicm, value in places[:6])
        more = f" and {len(places) - 6} more" if len(places) > 6 else ""
        lines.append(f"{finalist.name}: {name} aims at {judge_module._bound(outcome.row)} and misses at "
                     f"{len(places)} of {len(outcome.values)} places ({shown}{more})")
    return lines


def load_calibration(path):
    path = Path(path)
    if not path.is_file():
        return {}, None
    try:
        found = json.loads(path.read_text())
        nets = {net: (float(c), float(r)) for net, (c, r) in found["nets"].items()}
        run = found["run"]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: not a calibration table ({error})") from None
    bad = [net for net, (c, r) in nets.items() if not (math.isfinite(c) and c > 0 and math.isfinite(r) and r >= 0)]
    if bad or not isinstance(run, str) or not run:
        raise SizingError(f"{path}: nets {', '.join(bad) or 'none'} have no positive factors, or no run is named")
    return nets, run


def write_calibration(path, nets, run):
    text = json.dumps({"generated": "by python -m hibit.optimise.sizing from its finalists' extracted nets over "
                                    "their estimates; rerun the sizing rather than editing it",
                       "run": run, "nets": {net: list(value) for net, value in sorted(nets.items())}}, indent=1)
    Path(path).write_text(text + "\n")


class Sizing:
    def __init__(self, executor, store, rows, search_limits, final_limits, seed, count=FINALISTS, workers=None,
                 calibration=None, table=None, shifts_path=shifts_module.TABLE, out=OUT, progress=None,
                 judge_options=None, finalist_judge=None, same_shape=None, search_options=None):
        self.executor = executor
        self.store = store
        self.rows = rows  # the search's rows before shifts
        self.search_limits = search_limits
        self.final = FinalBudget(final_limits)
        self.seed = seed
        self.count = count
        self.workers = workers or runner.cores()
        self.calibration = dict(calibration or {})
        self.table = table if table is not None else shifts_module.load(shifts_path, rows)
        self.shifts_path = shifts_path
        self.out = Path(out)
        self.progress = progress or (lambda text, final=False: None)
        self.judge_options = judge_options or {}
        self.search_options = {"population": POPULATION, "offspring": 8, "initial": 16} | (search_options or {})
        self.finalist_rows = finalists_module.load_rows()
        self.finalists = finalist_judge or finalists_module.Finalists(self.finalist_rows, store, self.workers,
                                                                      folder=self.out / "finalists")
        self.same_shape = same_shape
        self.rounds = []
        self.judged = []  # every Finalist, in order
        self.taken = set()
        self.searches = []
        self.candidate_of = {}
        self.refinement = None

    def _judge(self, rows):
        return judge_module.Judge(self.executor, self.store, rows, calibration=self.calibration, **self.judge_options)

    def run(self, fixed_designs):
        per_finalist = finalists_module.run_count(self.finalist_rows, fixed_designs[0][1]["vicm"])
        while True:
            index = len(self.rounds) + 1
            if self.rounds and not self.final.fits("extraction", per_finalist):
                stopped = "the extraction budget cannot pay for another finalist"
                break
            rows = shifts_module.apply(self.rows, self.table, f"the shifts of round {index}")
            judge = self._judge(rows)
            budget = search_module.Budget(dict(self.search_limits))
            mapper, fixed = search_module.fixed_designs(fixed_designs, self.store)
            search = search_module.Search(judge, mapper, budget, self.seed, fixed=fixed, progress=self.progress,
                                          **self.search_options)
            result = search.run()
            self.searches.append((search, result, budget, judge))
            room = self.final.limits["extraction"] - self.final.used["extraction"]
            chosen = pick(search.judged(), min(self.count, room // per_finalist), self.taken)
            if not chosen:
                stopped = ("the extraction budget cannot pay for a finalist" if room < per_finalist else
                           "the search judged no design in full that was not a finalist before")
                break
            found = []
            for candidate in chosen:
                self.final.charge("extraction", per_finalist)
                name = f"round{index}_candidate{candidate.index}"
                self.progress(f"round {index}: extracting and judging {name} ({candidate.origin}) by sign-off", True)
                finalist = self.finalists.judge(candidate.design, name)
                self.candidate_of[finalist.name] = (candidate, search.mapper)
                self.taken.add(design_text(candidate.design))
                found.append((candidate, finalist))
                self.judged.append(finalist)
                state = "meets every row" if finalist.feasible else f"misses {', '.join(finalist.missed()) or finalist.error}"
                self.progress(f"round {index}: {name} {state}; extraction {self.final.line()}", True)
            record = self._calibrate(index, found, rows)
            self.rounds.append(record)
            if any(finalist.feasible for _, finalist in found):
                stopped = f"a finalist of round {index} meets every row after extraction"
                break
            # the next round starts from the start point, the landed design and this round's finalists
            fixed_designs = (fixed_designs[:2] + [(f"round {index} {candidate.name}", candidate.design)
                                                  for candidate, _ in found])[:self.search_options["population"] - 1]
        self.stopped = stopped
        return self.chosen()

    def _calibrate(self, index, found, rows):
        """The round's calibration per net and the shifts that two of its finalists of different pair width agree on;
        both carry into the next round."""
        good = [(candidate, finalist) for candidate, finalist in found if finalist.error is None]
        measured = [finalists_module.calibration(finalist.design, finalist.nets) for _, finalist in good]
        record = {"round": index, "finalists": [finalist.name for _, finalist in found],
                  "calibration": {finalist.name: each for (_, finalist), each in zip(good, measured)}}
        if not measured:
            return record
        self.calibration = finalists_module.mean_calibration(measured)
        record["next_calibration"] = dict(self.calibration)
        shifted = []
        for candidate, finalist in good:
            judgement = candidate.judgement
            if self.calibration:
                # the shift is what the calibrated estimate still leaves, so the finalist is judged again with it
                judge = self._judge(self.rows)
                judgement = judge.judge(candidate.design, f"{finalist.name} recalibrated")
                record.setdefault("recalibrated_runs", {})[finalist.name] = dict(judge.runs)
            try:
                measured_shifts = shifts_module.measure(self.rows, finalists_module.values_of(judgement.outcomes),
                                                        finalist.values(),
                                                        self._shape(finalist))
            except shifts_module.ShiftError as error:
                record.setdefault("not_measured", {})[finalist.name] = str(error)
                continue
            shifted.append((finalist.name, finalists_module.pair_width(finalist.design), measured_shifts))
        agreed = finalists_module.agreed_shifts(shifted)
        record["measured_shifts"] = {name: {row: list(value) for row, value in found.items()} for name, _, found in shifted}
        record["agreed_shifts"] = {row: list(value) for row, value in agreed.items()}
        table = dict(self.table)
        for row, (kind, value, used, note) in agreed.items():
            candidate_table = table | {row: shifts_module.Shift(row, kind, value, used, note)}
            try:
                shifts_module.apply(self.rows, candidate_table, f"the agreed shift of {row}")
            except shifts_module.ShiftError as error:
                record.setdefault("refused_shifts", {})[row] = str(error)
                continue
            table = candidate_table
        self.table = table
        return record

    def _shape(self, finalist):
        if self.same_shape is not None:
            return lambda where: self.same_shape(finalist, where)
        extracted = Path(self.finalists.folder) / finalist.name / "build" / "signoff" / "miller_opamp" / "netlists" / \
            "miller_opamp.spice"

        def same(where):
            try:
                _, found = shape.compare(finalist.design, where.split(" vicm=")[0], extracted)
            except (shape.ShapeError, runner.RunError) as error:
                return False, f"no shape compare ({error}), so k is not used"
            same_shape, reason = shape.same_shape(found["wired"][0], found["extracted"][0])
            return same_shape, ("the same shape: " if same_shape else "a different shape, so k is not used: ") + reason
        return same

    def refine(self, chosen):
        """(design, Finalist) of the refinement of the chosen finalist on the layout grid, judged after extraction
        at every condition; the chosen finalist itself where no step is taken or the refinement cannot run."""
        candidate, mapper = self.candidate_of[chosen.name]
        places = finalists_module.Places(self.finalists)
        checked = {}

        def check_all(design):
            finalist = self.finalists.judge(design, f"{chosen.name}_refined_{len(checked)}")
            checked[refine_module.deck(design)] = finalist
            return finalists_module.evaluation(finalist.outcomes, finalist.runs)

        limits = {role: self.final.limits[role] - self.final.used[role] for role in refine_module.ROLES}
        per_check = finalists_module.run_count(self.finalist_rows, chosen.design["vicm"])
        base = {name: float(value) for name, value in zip(search_module.vector.NAMES, candidate.x)}
        try:
            result = refine_module.refine(base, mapper.design, refine_module.deck, places.evaluate, check_all, limits,
                                          check_cost=per_check, place_cost=PLACE_RUNS)
        except refine_module.RefineError as error:
            self.refinement = {"error": str(error)}
            return chosen.design, chosen
        for role, count in result.runs.items():
            self.final.used[role] += count
        self.refinement = result.summary()
        finalist = checked.get(refine_module.deck(result.design), chosen)
        return (result.design if finalist is not chosen else chosen.design), finalist

    def runs_used(self):
        """Runs used by role over every round's search and the finalists' roles."""
        found = collections.Counter()
        for _, _, budget, _ in self.searches:
            found.update(budget.used)
        found.update(self.final.used)
        return found

    def chosen(self):
        feasible = [each for each in self.judged if each.feasible]
        return min(feasible, key=lambda each: (each.current(), self.judged.index(each))) if feasible else None


def provenance(sizing, chosen, seed, commit, seconds, workers):
    front = sum(len(result.front) for _, result, _, _ in sizing.searches)
    return {"seed": seed, "commit": commit, "budget": {"search per round": sizing.search_limits,
                                                       "finalists": sizing.final.limits},
            "runs": dict(sizing.runs_used()), "rounds": len(sizing.rounds), "front": front,
            "seconds": seconds, "workers": workers, "finalist": chosen.name, "refinement": sizing.refinement,
            "extracted": {name: [outcome.worst, outcome.at[0].name, outcome.at[1]]
                          for name, outcome in chosen.outcomes.items()}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hibit.optimise.sizing")
    search_module.add_arguments(parser, OUT)
    parser.add_argument("--budget", default="", help="runs by role, e.g. screening=450,full=950,extraction=672")
    parser.add_argument("--finalists", type=int, default=FINALISTS, help="finalists a round")
    parser.add_argument("--calibration", default=str(CALIBRATION))
    parser.add_argument("--design-out", default=str(design_file.PATH))
    args = parser.parse_args(argv)
    started = time.monotonic()
    progress = search_module.progress_line()

    try:
        search_limits, final_limits = parse_budget(args.budget)
        rows, _ = judge_module.load_rows()
        calibration, calibration_run = load_calibration(args.calibration)
        landed = design_file.load()
        start_point = design_file.load(search_module.START)
        executor, client = judge_module.executor_for(None, args.workers)
    except (SizingError, judge_module.JudgeError, design_file.DesignError, shifts_module.ShiftError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        with executor:
            sizing = Sizing(executor, store_module.Store(args.store), rows, search_limits, final_limits, args.seed,
                            args.finalists, args.workers, calibration, shifts_path=args.shifts, out=out,
                            progress=progress, search_options={"population": args.population,
                                                               "offspring": args.offspring, "initial": args.initial},
                            judge_options={
                                "work": Path(args.store) / "work", "command": args.command.split(),
                                "inner_guesses": not args.no_guesses,
                                "parsers": dict(part.split("=", 1) for part in args.parsers.split(";")) if args.parsers else None})
            chosen = sizing.run([("start point", start_point), ("landed design", landed)])
    except (SizingError, search_module.SearchError, judge_module.JudgeError, store_module.StoreError,
            shifts_module.ShiftError, finalists_module.FinalistError) as error:
        print(f"\nerror: {error}", file=sys.stderr)
        return 1
    finally:
        if client is not None:
            client.close()
    seconds = round(time.monotonic() - started, 1)
    commit = judge_module._commit()
    workers = args.workers or runner.cores()
    search, result, budget, judge = sizing.searches[-1] if sizing.searches else (None, None, None, None)
    if result is not None:
        record = {"commit": commit, "seed": args.seed, "budget": search_limits, "used": dict(budget.used),
                  "generations": search.generation, "candidates": len(search.candidates),
                  "fully_judged": len(search.judged()), "front": len(result.front), "stopped": search.stopped}
        search_module.write(result, out / "search", args.pareto, record)
        search_module.plot(result, out / "search" / "pareto.png")
        if args.pareto:
            search_module.plot(result, Path(args.pareto).with_suffix(".png"))
    def rows_of(outcomes):
        return {name: [outcome.worst, outcome.at[0] and outcome.at[0].name, outcome.at[1], outcome.violation]
                for name, outcome in outcomes.items()}

    def schematic(finalist):
        candidate = sizing.candidate_of.get(finalist.name, (None, None))[0]
        if candidate is None or candidate.judgement is None:
            return {}
        return {"origin": candidate.origin, "candidate": candidate.index,
                "schematic": rows_of(candidate.judgement.outcomes)}

    summary = {"commit": commit, "seed": args.seed, "search_budget": search_limits, "final_budget": final_limits,
               "final_used": dict(sizing.final.used), "stopped": sizing.stopped, "seconds": seconds,
               "workers": workers, "calibration_in": calibration_run, "rounds": sizing.rounds,
               "search_used": [dict(each[2].used) for each in sizing.searches],
               "finalists": [{"name": each.name, "feasible": each.feasible, "error": each.error,
                              "runs": each.runs, "seconds": each.seconds, "verdict": each.verdict,
                              "current_ma": each.current(), "pair_width_um": finalists_module.pair_width(each.design),
                              "rows": rows_of(each.outcomes)} | schematic(each)
                             for each in sizing.judged],
               "search": [{"generations": each[0].generation, "candidates": len(each[0].candidates),
                           "fully_judged": len(each[0].judged()), "front": len(each[1].front),
                           "feasible": bool(each[1].chosen and each[1].chosen.feasible), "stopped": each[0].stopped,
                           "ngspice_runs": dict(each[3].runs), "taken_from_store": dict(each[3].reused),
                           "failed_runs": each[3].failed} for each in sizing.searches],
               "arguments": argv if argv is not None else sys.argv[1:]}
    (out / "summary.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    if sizing.calibration:
        write_calibration(out / "calibration.json", sizing.calibration,
                          f"the finalists of the sizing of {commit}, seed {args.seed}")
    agreed = sorted({row for record in sizing.rounds for row in record.get("agreed_shifts", {})})
    (out / "shifts.toml").write_text(shifts_module.render(
        {name: (shift.kind, shift.value, shift.used, shift.note) for name, shift in sizing.table.items()},
        f"{os.path.relpath(args.shifts, ROOT)} as the sizing of {commit}, seed {args.seed} started from it, with the shifts that two of its "
        f"finalists of different pair width agreed on ({', '.join(agreed) or 'none'})",
        "# Generated by python -m hibit.optimise.sizing: the shift table it started from, each shift that two of its\n"
        "# finalists of different pair width agreed on put in; rerun the sizing rather than editing it."))
    used = ", ".join(f"{role} {count}" for role, count in sizing.runs_used().items() if count > 0)
    print(f"runs by role: {used or 'none'}; {seconds:g} s on {workers} workers; {sizing.stopped}")
    if chosen is None:
        print("error: no finalist meets every row after extraction with its margin; the design file is left as it "
              "is. The rows and conditions that bind:", file=sys.stderr)
        for finalist in sizing.judged:
            for line in binding(finalist):
                print(f"  {line}", file=sys.stderr)
        if not sizing.judged:
            print("  no finalist was judged", file=sys.stderr)
        return 1
    try:
        refined, chosen = sizing.refine(chosen)
    except finalists_module.FinalistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    design = dict(refined)
    design["generated"] = "by python -m hibit.optimise.sizing; rerun make size rather than editing this file"
    design["provenance"] = provenance(sizing, chosen, args.seed, commit, seconds, workers)
    Path(args.design_out).write_text(json.dumps(design, indent=1) + "\n")
    print(f"wrote {args.design_out}: {chosen.name}, {chosen.current():.4g} mA after extraction")
    return 0


if __name__ == "__main__":
    sys.exit(main())
