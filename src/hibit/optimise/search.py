"""NSGA-II over the design vector on the schematic with its wiring estimated: the worst-condition supply current
against the worst-condition input noise, every row that the judgement holds as a constraint with its margin and
its shift.

An offspring is first judged at the screening set, the conditions where each row was worst so far. A screened
figure is a bound that the full judgement can only make worse, so every candidate that would survive is judged at
all of its rows' conditions before survival is settled, and the population and the front hold fully judged designs
alone. The budget is a count of runs by role, charged when the search first needs a run whether or not the store
holds it, so that a resumed search takes the same path as one that was never stopped.

    python -m hibit.optimise.search [--seed N] [--budget screening=N,full=N,settling=N,guesses=N] [--workers N]
"""

import argparse
import collections
import dataclasses
import hashlib
import itertools
import json
import math
import sys
import time
from pathlib import Path

import numpy as np
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.core.duplicate import DuplicateElimination
from pymoo.core.population import Population
from pymoo.core.problem import Problem
from pymoo.util.nds.non_dominated_sorting import NonDominatedSorting
from scipy.stats import qmc

from .. import ROOT, conditions, design as design_file, runner
from . import judge as judge_module, shifts as shifts_module, store as store_module, vector

OUT = store_module.FOLDER / "search"
PARETO = ROOT / "doc" / "pareto.csv"
START = ROOT / "designs" / "miller_opamp.start.json"
ROLES = ("screening", "full", "settling", "guesses")
BUDGET = {"screening": 450, "full": 950, "settling": 480, "guesses": 120}
GUESS_RUNS = 3
SCREEN_LEAST = 4
# stands in for an infinite violation or objective, which pymoo's sorting cannot rank
UNRANKED = 1e9


class SearchError(RuntimeError):
    pass


@dataclasses.dataclass
class Candidate:
    index: int
    generation: int
    origin: str
    x: np.ndarray
    design: dict | None
    error: str | None = None
    prepared: object = None
    stage: str = "new"  # screened or full
    judgement: object = None

    @property
    def name(self):
        return f"candidate {self.index}"

    def objectives(self):
        if self.judgement is None:
            return (UNRANKED, UNRANKED)
        return tuple(min(value, UNRANKED) if math.isfinite(value) else UNRANKED
                     for value in self.judgement.objectives())

    def violations(self):
        if self.judgement is None:
            return None
        return [min(value, UNRANKED) for value in self.judgement.violations().values()]

    @property
    def feasible(self):
        return self.stage == "full" and self.judgement is not None and self.judgement.feasible

    def total_violation(self):
        return sum(max(0.0, value) for value in self.violations())


class Budget:
    """Runs by role: each run is charged once, by its key, when the search first needs it."""

    def __init__(self, limits):
        unknown = set(limits) - set(ROLES)
        if unknown or any(not isinstance(count, int) or count < 0 for count in limits.values()):
            raise SearchError(f"a budget is a count of runs for each of {', '.join(ROLES)}: {limits}")
        self.limits = {role: limits.get(role, 0) for role in ROLES}
        self.used = collections.Counter()
        self.charged = set()

    def cost(self, runs):
        """The runs of {key: role} that are not charged yet, counted by role."""
        return collections.Counter(role for key, role in runs.items() if key not in self.charged)

    def fits(self, runs):
        return all(self.used[role] + count <= self.limits[role] for role, count in self.cost(runs).items())

    def charge(self, runs):
        if not self.fits(runs):
            raise SearchError("a charge past the budget")
        for key, role in runs.items():
            if key not in self.charged:
                self.charged.add(key)
                self.used[role] += 1

    def line(self):
        return ", ".join(f"{role} {self.used[role]}/{self.limits[role]}" for role in ROLES)


class Screening:
    """The places where each row was worst for a fully judged design so far. Settling, whose worst conditions no
    small-signal figure predicts, starts from the four worst of the first judged design, and each deck keeps at
    least four places."""

    def __init__(self, rows, vicm):
        self.rows = rows
        self.vicm = vicm
        self.places = {row.name: [] for row in rows}
        self.learned = 0

    def learn(self, judgement):
        for row in self.rows:
            outcome = judgement.outcomes[row.name]
            chosen = self.places[row.name]
            if outcome.at[0] is not None and outcome.at not in chosen:
                chosen.append(outcome.at)
            if self.learned == 0 and row.name == shifts_module.SETTLING:
                self._more(row, outcome, SCREEN_LEAST)
        if self.learned == 0:
            for deck in sorted({row.deck for row in self.rows}):
                on_deck = [row for row in self.rows if row.deck == deck]
                for row in itertools.cycle(on_deck):
                    if len({where for where in self.only() if where[0] == deck}) >= SCREEN_LEAST or \
                            all(len(self.places[each.name]) >= len(judgement.outcomes[each.name].values)
                                for each in on_deck):
                        break
                    self._more(row, judgement.outcomes[row.name], len(self.places[row.name]) + 1)
        self.learned += 1

    def _more(self, row, outcome, count):
        """Adds the row's next worst places of the judgement until it holds count."""
        chosen = self.places[row.name]
        for where, _ in sorted(outcome.values.items(), key=lambda item: -row.violation(item[1])):
            if len(chosen) >= count:
                break
            if where not in chosen:
                chosen.append(where)

    def only(self):
        found = set()
        for row in self.rows:
            for condition, vicm in self.places[row.name]:
                found.add((row.deck, condition, vicm))
        return found

    def size(self):
        return len(self.only())


class DesignDuplicates(DuplicateElimination):
    """Offspring whose sizes equal those of another offspring, a parent or any candidate before. Vectors that differ
    can map to the same device sizes on the layout grid, so a comparison of the vectors alone lets the population
    fill with one design."""

    def __init__(self, key_of, seen):
        super().__init__()
        self.key_of = key_of
        self.seen = seen

    def _do(self, pop, other, is_duplicate):
        keys = set(self.seen)
        if other is not None:
            keys |= {self.key_of(individual.X) for individual in other}
        for index, individual in enumerate(pop):
            key = self.key_of(individual.X)
            if key in keys:
                is_duplicate[index] = True
            else:
                keys.add(key)
        return is_duplicate


class Search:
    def __init__(self, judge, mapper, budget, seed, population=8, offspring=8, initial=16, fixed=(), progress=None):
        if population < 2 or offspring < 1 or initial < population:
            raise SearchError("the population needs at least 2, the offspring 1, and the first sample the population")
        if len(fixed) >= population:
            raise SearchError("the fixed designs must leave room in the first population")
        self.judge = judge
        self.mapper = mapper
        self.budget = budget
        self.seed = seed
        self.population = population
        self.offspring = offspring
        self.initial = initial
        self.fixed = fixed  # (origin, design, vector) in the first population, each design as it is
        self.progress = progress or (lambda text, final=False: None)
        self.rows = judge.rows
        lows, highs = np.array(vector.bounds()).T
        self.problem = Problem(n_var=len(lows), n_obj=2, n_ieq_constr=len(self.rows), xl=lows, xu=highs)
        self.candidates = []
        self.seen = set()
        self.mapped = {}
        self.generation = 0
        self.screening = None
        self.stopped = None

    # candidates

    def _map(self, x):
        """(design or None, error or None, key of its sizes) of a vector, each vector mapped once."""
        x = tuple(float(value) for value in x)
        if x not in self.mapped:
            try:
                design = self.mapper.design(dict(zip(vector.NAMES, x)))
                sizes = {name: value for name, value in design.items() if name != "vector"}
                self.mapped[x] = (design, None, json.dumps(sizes, sort_keys=True))
            except vector.VectorError as error:
                self.mapped[x] = (None, str(error), f"unmapped {x}")
        return self.mapped[x]

    def _new(self, x, origin, design=None):
        candidate = Candidate(len(self.candidates), self.generation, origin, np.asarray(x, float), design)
        if design is None:
            candidate.design, candidate.error, key = self._map(x)
        else:
            key = json.dumps({name: value for name, value in design.items() if name != "vector"}, sort_keys=True)
        self.seen.add(key)
        self.candidates.append(candidate)
        return candidate

    def _places(self, candidate, only, stage):
        runs = {}
        for where, job in candidate.prepared.jobs.items():
            if only is None or where in only:
                runs[job["key"]] = "settling" if where[0] == "integrator" else stage
        return runs

    def _prepare(self, chosen):
        """Renders the runs of the candidates, solving their inner guesses, in order while the budget holds the
        guesses; returns those prepared."""
        waiting, ready = [], []
        for candidate in chosen:
            if candidate.prepared is None and candidate.design is None:
                candidate.prepared = judge_module.Prepared(candidate.name, {}, {}, f"{candidate.name}: {candidate.error}")
            if candidate.prepared is None:
                key = self.judge.guesses_key(candidate.design)
                guessed = {} if key is None else {f"{key}:{part}": "guesses" for part in range(GUESS_RUNS)}
                if not self.budget.fits(guessed):
                    break
                self.budget.charge(guessed)
                waiting.append(candidate)
            ready.append(candidate)
        for candidate, prepared in zip(waiting, self.judge.prepare_many([(each.design, each.name) for each in waiting])):
            candidate.prepared = prepared
        return ready

    def _judge(self, chosen, stage):
        """Judges the candidates that the budget holds, in order, at the screening set or in full; returns them."""
        only = self.screening.only() if stage == "screening" else None
        taken = []
        for candidate in self._prepare(chosen):
            runs = {} if candidate.prepared.error else self._places(candidate, only, stage)
            if not self.budget.fits(runs):
                break
            self.budget.charge(runs)
            taken.append(candidate)
        judgements = self.judge.evaluate_many([(candidate.prepared, only) for candidate in taken])
        for candidate, judgement in zip(taken, judgements):
            candidate.judgement = judgement
            candidate.stage = "full" if stage == "full" else "screened"
        if stage == "full":
            for candidate in sorted(taken, key=lambda each: each.index):
                self.screening.learn(candidate.judgement)
        return taken

    # survival

    def _population(self, members):
        found = Population.new("X", np.array([member.x for member in members]))
        found.set("F", np.array([member.objectives() for member in members]),
                  "G", np.array([member.violations() for member in members]), "member", np.arange(len(members)))
        return found

    def survive(self, members, algorithm, count=None):
        """The survivors of members, every one fully judged: a would-be survivor that was only screened is judged
        in full and survival runs again, and one that the budget cannot judge in full drops out."""
        members = list(members)
        while True:
            picked = algorithm.survival.do(self.problem, self._population(members),
                                           n_survive=count or self.population, algorithm=algorithm,
                                           random_state=algorithm.random_state)
            chosen = [members[index] for index in picked.get("member")]
            waiting = [member for member in chosen if member.stage != "full"]
            if not waiting:
                return chosen, picked
            judged = self._judge(waiting, "full")
            for member in waiting:
                if member not in judged:
                    members.remove(member)

    # the run

    def run(self):
        duplicates = DesignDuplicates(lambda x: self._map(x)[2], self.seen)
        algorithm = NSGA2(pop_size=self.population, n_offsprings=self.offspring, eliminate_duplicates=duplicates)
        algorithm.setup(self.problem, seed=self.seed)

        # the fixed designs first, in full, so that the screening set starts from judged conditions
        fixed = [self._new(x, origin, design) for origin, design, x in self.fixed]
        if fixed:
            self.screening = Screening(self.rows, fixed[0].design["vicm"])
        else:
            raise SearchError("the search needs at least one fixed design to start its screening set")
        if len(self._judge(fixed, "full")) < len(fixed):
            raise SearchError(f"the budget ({self.budget.line()}) cannot judge the first population's fixed designs")

        sampler = qmc.LatinHypercube(d=self.problem.n_var, seed=self.seed)
        lows, highs = self.problem.xl, self.problem.xu
        sampled = [self._new(lows + (highs - lows) * row, "sample")
                   for row in sampler.random(self.initial - len(fixed))]
        screened = self._judge(sampled, "screening")
        chosen, _ = self.survive(screened, algorithm, self.population - len(fixed))
        members = fixed + chosen
        self.first = list(members)
        self._report(members)

        while True:
            self.generation += 1
            parents = self._population(members)
            algorithm.survival.do(self.problem, parents, n_survive=len(members), algorithm=algorithm,
                                  random_state=algorithm.random_state)
            offspring = algorithm.mating.do(self.problem, parents, self.offspring, algorithm=algorithm,
                                            random_state=algorithm.random_state)
            children = [self._new(individual.X, "offspring") for individual in offspring]
            if not children:
                self.stopped = "the mating found no design that was not judged before"
                self.generation -= 1
                break
            before = sum(self.budget.used.values())
            screened = self._judge(children, "screening")
            if not screened:
                self.stopped = "the budget cannot screen another offspring"
                self.generation -= 1
                break
            if sum(self.budget.used.values()) == before:
                self.stopped = "every offspring of the generation is a design judged before"
                break
            members, _ = self.survive(members + screened, algorithm)
            self._report(members)
        self.members = members
        return self.result()

    def _report(self, members):
        best = [member.objectives()[0] for member in self.candidates if member.feasible]
        shown = f"{min(best):.4g} mA" if best else "none feasible"
        self.progress(f"generation {self.generation}: runs {self.budget.line()}; "
                      f"best feasible current {shown}; screening set {self.screening.size()} runs")

    # the result

    def judged(self):
        return [candidate for candidate in self.candidates if candidate.stage == "full"]

    def front(self):
        """The non-dominated feasible designs, or where none is feasible the least violating one."""
        judged = self.judged()
        feasible = [candidate for candidate in judged if candidate.feasible]
        if not feasible:
            return sorted(judged, key=lambda each: (each.total_violation(), each.index))[:1]
        objectives = np.array([candidate.objectives() for candidate in feasible])
        first = NonDominatedSorting().do(objectives, only_non_dominated_front=True)
        return sorted((feasible[index] for index in first), key=lambda each: (each.objectives(), each.index))

    def result(self):
        front = self.front()
        chosen = min(front, key=lambda each: (each.objectives()[0], each.index)) if front else None
        return Result(self, front, chosen)


@dataclasses.dataclass
class Result:
    search: Search
    front: list
    chosen: Candidate | None

    def binding(self):
        """{row: [(condition name, vicm, figure)]} of the rows the least violating designs miss, where nothing is
        feasible."""
        found = collections.defaultdict(list)
        if self.chosen is None or self.chosen.feasible:
            return found
        for name, outcome in self.chosen.judgement.outcomes.items():
            if outcome.violation > 0:
                for (condition, vicm), value in outcome.values.items():
                    if outcome.row.violation(value) > 0:
                        found[name].append((condition.name, vicm, value))
        return found


# the first population's fixed designs

def _code_hash():
    """The equations, the mapping and the kit's models at tt, on which the device tables and the vectors rest."""
    package = Path(vector.__file__).parent.parent
    sources = sorted((package / "equations").glob("*.py")) + [package / name for name in
                                                                ("first_sizing.py", "design.py", "netlist.py")]
    parts = [path.read_text() for path in sources] + [Path(vector.__file__).read_text(),
                                                      store_module.models_hash(conditions.typical())]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def fixed_designs(designs, store, tables_folder=None):
    """(mapper, [(origin, design, vector)]) for [(origin, design)], each vector the nearest to its design. The solve
    of rb and the nearest vectors are stored, keyed by the designs and the code and models they rest on."""
    key = "fixed_" + hashlib.sha256(json.dumps([designs, _code_hash()], sort_keys=True).encode()).hexdigest()
    entry = store.get(key)
    if entry is None:
        mapper = vector.Mapper(tables_folder)
        nearest = [vector.nearest(design, mapper) for _, design in designs]
        entry = {"ok": True, "resistor": mapper.resistor(mapper.choices(nearest[0])), "vectors": nearest}
        store.put(key, entry)
    else:
        mapper = vector.Mapper(tables_folder, resistor=entry["resistor"])
    return mapper, [(origin, design, [found[name] for name in vector.NAMES])
                    for (origin, design), found in zip(designs, entry["vectors"])]


# the files

def _vector_of(candidate):
    return {name: round(float(value), 6) for name, value in zip(vector.NAMES, candidate.x)}


def write(result, out, pareto, record):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    search = result.search
    with open(out / "candidates.jsonl", "w") as handle:
        for candidate in search.candidates:
            entry = {"index": candidate.index, "generation": candidate.generation, "origin": candidate.origin,
                     "stage": candidate.stage, "vector": _vector_of(candidate), "error": candidate.error}
            if candidate.judgement is not None:
                entry |= {"objectives": list(candidate.judgement.objectives()),
                          "feasible": candidate.feasible,
                          "rows": {name: [outcome.worst, outcome.at[0] and outcome.at[0].name, outcome.at[1],
                                          outcome.violation] for name, outcome in candidate.judgement.outcomes.items()},
                          "failed": candidate.judgement.failed}
            handle.write(json.dumps(entry, default=_plain) + "\n")
    lines = ["candidate,generation,origin,supply_current_ma,input_noise_uvrms,feasible,violation," +
             ",".join(vector.NAMES)]
    for candidate in result.front:
        current, noise = candidate.judgement.objectives()
        lines.append(",".join([str(candidate.index), str(candidate.generation), candidate.origin, f"{current:.6g}",
                               f"{noise:.6g}", "yes" if candidate.feasible else "no",
                               f"{candidate.total_violation():.6g}",
                               *(f"{value:g}" for value in _vector_of(candidate).values())]))
    header = [f"# Generated by python -m hibit.optimise.search: the front of the run of {record['commit']}, seed "
              f"{record['seed']}; rerun the search rather than editing it."]
    text = "\n".join(header + lines) + "\n"
    (out / "pareto.csv").write_text(text)
    if pareto:
        Path(pareto).write_text(text)
    if result.chosen is not None:
        (out / "chosen.json").write_text(json.dumps(result.chosen.design, indent=1) + "\n")
        (out / "chosen.txt").write_text(judge_module.table(result.chosen.judgement) + "\n")
    (out / "summary.json").write_text(json.dumps(record, indent=1, default=_plain) + "\n")


def plot(result, path):
    """Noise against worst-condition current of every fully judged design, the front joined, the chosen point and
    the landed design marked."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    judged = [each for each in result.search.judged() if all(math.isfinite(v) for v in each.judgement.objectives())]
    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=100)
    for feasible, colour, label in ((False, "0.7", "judged, short of a row"), (True, "tab:blue", "judged, feasible")):
        chosen = [each.judgement.objectives() for each in judged if each.feasible is feasible]
        if chosen:
            axes.scatter(*zip(*chosen), s=12, color=colour, label=label)
    front = sorted(each.judgement.objectives() for each in result.front
                   if all(math.isfinite(v) for v in each.judgement.objectives()))
    if len(front) > 1:
        axes.plot(*zip(*front), color="tab:blue", linewidth=1)
    landed = [each for each in judged if each.origin == "landed design"]
    if landed:
        axes.scatter(*landed[0].judgement.objectives(), marker="s", s=40, facecolor="none", edgecolor="k",
                     label="landed hand design")
    if result.chosen is not None and result.chosen in judged:
        axes.scatter(*result.chosen.judgement.objectives(), marker="*", s=120, color="tab:red",
                     label="chosen" if result.chosen.feasible else "least violating")
    axes.set_xlabel("worst-condition supply current (mA)")
    axes.set_ylabel("worst-condition input noise (uVrms)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def _plain(value):
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return str(value)


def parse_budget(text):
    limits = dict(BUDGET)
    for part in filter(None, (text or "").split(",")):
        role, _, count = part.partition("=")
        if role not in ROLES or not count.isdigit():
            raise SearchError(f"budget entry {part!r} is not ROLE=COUNT with a role of {', '.join(ROLES)}")
        limits[role] = int(count)
    return limits


def add_arguments(parser, out):
    """The options that the search and the sizing share."""
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--population", type=int, default=8)
    parser.add_argument("--offspring", type=int, default=8)
    parser.add_argument("--initial", type=int, default=16, help="the first sample, of which the population is chosen")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--store", default=str(store_module.FOLDER))
    parser.add_argument("--out", default=str(out))
    parser.add_argument("--pareto", default=str(PARETO), help="where the front goes too; empty for nowhere")
    parser.add_argument("--shifts", default=str(shifts_module.TABLE))
    parser.add_argument("--command", default="ngspice", help="the simulator, split on spaces")
    parser.add_argument("--parsers", default="", help="fast=NAMES;integrator=NAMES in place of the benches' readers")
    parser.add_argument("--no-guesses", action="store_true", help="leave out the inner-node guesses")


def progress_line():
    """A progress printer that rewrites one terminal line, or prints a line each time where stderr is no terminal."""
    tty = sys.stderr.isatty()

    def progress(text, final=False):
        print(("\r" if tty else "") + text + ("" if tty and not final else "\n"), end="", file=sys.stderr, flush=True)

    return progress


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hibit search")
    add_arguments(parser, OUT)
    parser.add_argument("--budget", default="", help="runs by role, e.g. screening=450,full=950,settling=480,guesses=120")
    parser.add_argument("--scheduler", default=None, help="address of a dask.distributed scheduler")
    args = parser.parse_args(argv)
    started = time.monotonic()
    progress = progress_line()

    try:
        limits = parse_budget(args.budget)
        budget = Budget(limits)
        rows, left = judge_module.load_rows()
        table = shifts_module.load(args.shifts, rows)
        rows = shifts_module.apply(rows, table, args.shifts)
        landed = design_file.load()
        start_point = design_file.load(START)
    except (SearchError, shifts_module.ShiftError, judge_module.JudgeError, design_file.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    parsers = dict(part.split("=", 1) for part in args.parsers.split(";")) if args.parsers else None
    stored_before = len(list((Path(args.store) / "runs").glob("*/*.json")))
    try:
        executor, client = judge_module.executor_for(args.scheduler, args.workers)
    except judge_module.JudgeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        with executor:
            judge = judge_module.Judge(executor, store_module.Store(args.store), rows, command=args.command.split(),
                                       parsers=parsers, inner_guesses=not args.no_guesses,
                                       work=Path(args.store) / "work")
            mapper, fixed = fixed_designs((("start point", start_point), ("landed design", landed)), judge.store)
            search = Search(judge, mapper, budget, args.seed, args.population, args.offspring, args.initial, fixed,
                            progress)
            result = search.run()
    except (SearchError, judge_module.JudgeError, store_module.StoreError) as error:
        print(f"\nerror: {error}", file=sys.stderr)
        return 1
    finally:
        if client is not None:
            client.close()
    progress(f"stopped after generation {search.generation}: {search.stopped}", final=True)
    seconds = round(time.monotonic() - started, 1)
    record = {"commit": judge_module._commit(), "seed": args.seed, "budget": limits, "used": dict(budget.used),
              "ngspice_runs": dict(judge.runs), "taken_from_store": dict(judge.reused), "failed_runs": judge.failed,
              "stored_before": stored_before,
              "seconds": seconds, "workers": args.workers or runner.cores(), "scheduler": args.scheduler,
              "population": args.population, "offspring": args.offspring, "initial": args.initial,
              "generations": search.generation, "candidates": len(search.candidates),
              "fully_judged": len(search.judged()), "front": len(result.front),
              "feasible": bool(result.chosen and result.chosen.feasible),
              "chosen": None if result.chosen is None else result.chosen.index,
              "shifts": args.shifts, "stopped": search.stopped, "arguments": argv if argv is not None else sys.argv[1:],
              "aims": {row.name: [row.low, row.high] for row in rows},
              "limits": {row.name: list(row.limits) for row in rows},
              "binding": {name: found for name, found in result.binding().items()}}
    write(result, args.out, args.pareto, record)
    print(f"runs used by role: {budget.line()}")
    print(f"ngspice runs this time: {sum(judge.runs.values())}, taken from the store: {sum(judge.reused.values())}, "
          f"failed: {judge.failed}; {seconds:g} s on {record['workers']} workers")
    print(f"{len(search.candidates)} candidates, {len(search.judged())} judged in full; front of {len(result.front)}")
    if result.chosen is None:
        print("no design was judged in full")
    elif result.chosen.feasible:
        current, noise = result.chosen.judgement.objectives()
        print(f"chosen: candidate {result.chosen.index} ({result.chosen.origin}), {current:.4g} mA, {noise:.4g} uVrms, "
              "feasible at every condition with margins and shifts")
    else:
        print(f"no design is feasible; the least violating is candidate {result.chosen.index} "
              f"({result.chosen.origin}), which misses:")
        for name, found in result.binding().items():
            outcome = result.chosen.judgement.outcomes[name]
            condition, vicm = outcome.at
            print(f"  {name}: {judge_module._shown(outcome.worst)} at {condition.name}, vicm {vicm:g} against "
                  f"{judge_module._bound(outcome.row)}, short at {len(found)} of {len(outcome.values)} conditions")
    for name, reason in left.items():
        print(f"not judged by the search: {name} ({reason})")
    print(f"wrote {args.out}" + (f" and {args.pareto}" if args.pareto else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
