"""Refinement of a sized design on the layout grid.

Each variable of the design vector is scaled so that one unit is one grid step of the device it sets, and COBYLA
moves over the integer lattice of those units. A trial is judged only at the incumbent's active places (the
conditions where its rows are worst), and the best trial that is feasible there with a lower current becomes the
incumbent only after a check at every condition. Every evaluation comes through callables, so the refinement runs
on any judgement: the schematic's, the extracted one or a behavioural model.
"""

import collections
import dataclasses
import functools
import json
import math

import numpy as np
from scipy.optimize import Bounds, minimize

from .. import netlist
from . import vector

ROLES = ("refinement", "final_check")
FLOOR = 1e-4  # of a variable's range, the first probe of the search for its grid step
RESOLUTION = 0.01  # of the step, where that search stops
PROBES = 60
# stands in for an infinite current or violation, which COBYLA's linear models cannot take
UNRANKED = 1e9


class RefineError(RuntimeError):
    pass


class _Exhausted(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Evaluation:
    current: float  # mA, the worst over the evaluated places; inf where a run failed
    violation: float  # the largest row violation over the evaluated places; <= 0 is met with margin
    places: frozenset  # where each row is worst
    runs: int

    @property
    def feasible(self):
        return math.isfinite(self.current) and self.violation <= 0


@dataclasses.dataclass(frozen=True)
class Point:
    lattice: tuple
    vector: dict
    design: object
    deck: str | None
    error: str | None


@dataclasses.dataclass
class Step:
    vector: dict
    current: float
    violation: float
    lattice: tuple
    added: frozenset  # places that the check added to the active set


def _number(value, what):
    """A figure as a float, inf where it is missing or not a number."""
    if value is None:
        return math.inf
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise RefineError(f"{what} is {value!r}, not a number")
    value = float(value)
    return math.inf if math.isnan(value) else value


def _checked(found, what, cost):
    """The callable's Evaluation with a missing or NaN current or violation made infinite; anything else fails."""
    if not isinstance(found, Evaluation):
        raise RefineError(f"{what} gave {found!r}, not an Evaluation")
    runs = found.runs
    if isinstance(runs, bool) or not isinstance(runs, (int, np.integer)) or runs < 0:
        raise RefineError(f"{what} reported {runs!r} runs")
    if runs > cost:
        raise RefineError(f"{what} reported {runs} runs where {cost} were paid for")
    try:
        places = frozenset(found.places)
    except TypeError:
        raise RefineError(f"{what} gave places {found.places!r}, not a set of hashable keys") from None
    current = _number(found.current, f"the current of {what}")
    violation = _number(found.violation, f"the violation of {what}")
    if not math.isfinite(current):
        violation = math.inf
    return Evaluation(current, violation, places, int(runs))


class Budget:
    """Runs by role ({role: count}), or one count shared by both roles."""

    def __init__(self, limits):
        if isinstance(limits, int) and not isinstance(limits, bool) and limits >= 0:
            self.total, self.limits = limits, {}
        elif isinstance(limits, dict) and set(limits) <= set(ROLES) and all(
                isinstance(count, int) and not isinstance(count, bool) and count >= 0 for count in limits.values()):
            self.total, self.limits = None, {role: limits.get(role, 0) for role in ROLES}
        else:
            raise RefineError(f"a budget is a count of runs, or a count for each of {', '.join(ROLES)}: {limits!r}")
        self.used = collections.Counter()

    def fits(self, role, runs):
        if self.total is not None:
            return sum(self.used.values()) + runs <= self.total
        return self.used[role] + runs <= self.limits[role]

    def charge(self, role, runs):
        if not self.fits(role, runs):
            raise RefineError(f"a charge of {runs} {role} runs past the budget")
        self.used[role] += runs

    def plain(self):
        return self.total if self.total is not None else dict(self.limits)


# the grid

def _frame(base_vector, names, bounds):
    """(names, [(low, high)], base) with every value a finite number inside its bounds."""
    names = tuple(names)
    base = dict(base_vector)
    if bounds is None:
        known = dict(zip(vector.NAMES, vector.bounds()))
        unknown = [name for name in names if name not in known]
        if unknown:
            raise RefineError(f"no bounds for {', '.join(unknown)}")
        bounds = [known[name] for name in names]
    limits = [tuple(float(each) for each in pair) for pair in bounds]
    if len(limits) != len(names):
        raise RefineError(f"{len(limits)} bounds for {len(names)} variables")
    for name, (low, high) in zip(names, limits):
        if name not in base:
            raise RefineError(f"the base vector has no {name}")
        value = base[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RefineError(f"{name} = {value!r} is not a number")
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise RefineError(f"{name}: bounds {low:g} to {high:g}")
        if not low <= value <= high:
            raise RefineError(f"{name} = {value:g} is outside {low:g} to {high:g}")
    return names, limits, base


def _edge(deck_at, start, limit, reference, floor):
    """The least offset past start, up to limit, whose deck differs from reference: doubled from floor, then
    bisected to RESOLUTION of the offset from start. None where the deck never changes."""
    if limit <= start:
        return None
    below, size = start, floor
    while True:
        above = min(start + size, limit)
        if deck_at(above) != reference:
            break
        if above >= limit:
            return None
        below, size = above, 2 * size
    for _ in range(PROBES):
        if above - below <= RESOLUTION * (above - start):
            break
        middle = (below + above) / 2
        if deck_at(middle) != reference:
            above = middle
        else:
            below = middle
    return above


def _mapped(design_of, deck_of, moved, what):
    try:
        return deck_of(design_of(moved))
    except vector.VectorError as error:
        raise RefineError(f"{what}: {error}") from None


def steps(base_vector, design_of, deck_of, names=vector.NAMES, bounds=None):
    """{name: one grid step in the variable's own units}.

    A step is the width of the base's cell, the interval of the variable around the base that keeps the base
    deck: the distance from the first change below to the first change above. Where the base's cell reaches a
    bound, it is the larger of the distance to the first change and the width of the next cell."""
    names, limits, base = _frame(base_vector, names, bounds)
    reference = _mapped(design_of, deck_of, base, "the base vector")
    found = {}
    for name, (low, high) in zip(names, limits):
        value = base[name]

        def deck_at(offset, sign):
            moved = min(max(value + sign * offset, low), high)
            return _mapped(design_of, deck_of, base | {name: moved}, f"{name} = {moved:g}")

        def along(sign):
            return lambda offset: deck_at(offset, sign)

        floor = FLOOR * (high - low)
        rooms = {1: high - value, -1: value - low}
        edges = {sign: _edge(along(sign), 0.0, rooms[sign], reference, floor) for sign in (1, -1)}
        if edges[1] is not None and edges[-1] is not None:
            step = edges[1] + edges[-1]
        elif edges[1] is None and edges[-1] is None:
            raise RefineError(f"{name}: no change within {low:g} to {high:g} changes the deck")
        else:
            sign = 1 if edges[1] is not None else -1
            first = edges[sign]
            second = _edge(along(sign), first, rooms[sign], deck_at(first, sign), floor)
            step = first if second is None else max(first, second - first)

        # one step must change the deck each way that it changes before the bound
        for sign in (1, -1):
            if edges[sign] is not None and step <= rooms[sign] and deck_at(step, sign) == reference:
                raise RefineError(f"{name}: one step of {step:g} leaves the deck unchanged")
        found[name] = step
    return found


def deck(design):
    """The op-amp's netlist and its integrator bench without their comment lines. The bench's comments print Cs
    and Cf unrounded, so a change of Cs that moves no drawn MIM side would otherwise count as a new deck."""
    return _rendered(json.dumps({key: value for key, value in design.items() if key != "vector"}, sort_keys=True))


@functools.lru_cache(maxsize=4096)
def _rendered(text):
    design = json.loads(text)
    lines = netlist.render_netlist(design).splitlines() + netlist.render_bench("integrator", design).splitlines()
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


# the choice of a trial

def better(trials, current):
    """The key of the feasible trial with the least current under current, the first of equal ones; None where no
    trial qualifies. trials is [(key, Evaluation)]."""
    chosen = None
    for key, found in trials:
        if not found.feasible or not found.current < current:
            continue
        if chosen is None or found.current < chosen[1].current:
            chosen = (key, found)
    return None if chosen is None else chosen[0]


# the refinement

class Refinement:
    """COBYLA on the lattice of grid steps around a base that meets every margin; run() gives the Result."""

    def __init__(self, base_vector, design_of, deck_of, evaluate, check_all, budget, *, check_cost, place_cost=1,
                 radius=3.0, final_radius=1.0, calls=200, passes=20, compass=True, grid=None, names=vector.NAMES,
                 bounds=None):
        self.names, self.limits, self.base = _frame(base_vector, names, bounds)
        self.design_of, self.deck_of = design_of, deck_of
        self.evaluate, self.check_all = evaluate, check_all
        self.budget = budget if isinstance(budget, Budget) else Budget(budget)
        for what, count in (("check_cost", check_cost), ("place_cost", place_cost), ("calls", calls),
                            ("passes", passes)):
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise RefineError(f"{what} is a count of at least 1, not {count!r}")
        if not (0 < final_radius <= radius):
            raise RefineError(f"the radius runs from {radius!r} down to {final_radius!r}")
        self.check_cost, self.place_cost = check_cost, place_cost
        self.radius, self.final_radius = float(radius), float(final_radius)
        self.calls = max(calls, len(self.names) + 2)
        self.pass_limit = passes
        self.compass = compass
        self.grid = dict(grid) if grid is not None else steps(self.base, design_of, deck_of, self.names, self.limits)
        for name in self.names:
            step = self.grid.get(name)
            if not isinstance(step, (int, float)) or not math.isfinite(step) or step <= 0:
                raise RefineError(f"the grid step of {name} is {step!r}")

        self.points = {}
        self.evaluations = {}
        self.simulated = collections.Counter()
        self.origin = (0,) * len(self.names)
        base = self.point(self.origin)
        if base.error:
            raise RefineError(f"the base vector: {base.error}")
        self.base_deck = base.deck
        self.spans = self._spans()
        self.active = frozenset()
        self.incumbent = None
        self.accepted, self.rejected = [], []
        self.passes = 0
        self.stopped = None
        self.trials = {}

    def _spans(self):
        """[(lowest, highest)] lattice count of each variable. The last count each way is clipped to the bound, and
        a direction is closed where the base's cell reaches the bound."""
        found = []
        for index, (name, (low, high)) in enumerate(zip(self.names, self.limits)):
            value, step = self.base[name], self.grid[name]
            span = [-math.ceil((value - low) / step), math.ceil((high - value) / step)]

            def along(count):
                return self.point(tuple(count if each == index else 0 for each in range(len(self.names))))

            for end, sign in ((0, -1), (1, 1)):
                if span[end] == 0:
                    continue
                moved = along(sign)
                if moved.error is None and moved.deck == self.base_deck:
                    far = along(span[end])
                    if far.error is not None or far.deck != self.base_deck:
                        raise RefineError(f"unchanged deck: one step of {name} ({step:g}) gives the base deck")
                    span[end] = 0
            if span == [0, 0]:
                raise RefineError(f"unchanged deck: no change of {name} within {low:g} to {high:g} changes the "
                                  "base deck")
            found.append(tuple(span))
        return found

    def point(self, lattice):
        """The vector, design and deck of a lattice point, each mapped once."""
        lattice = tuple(int(count) for count in lattice)
        if lattice not in self.points:
            moved = dict(self.base)
            for name, count, (low, high) in zip(self.names, lattice, self.limits):
                if count:
                    moved[name] = min(max(self.base[name] + count * self.grid[name], low), high)
            try:
                design = self.design_of(moved)
                self.points[lattice] = Point(lattice, moved, design, self.deck_of(design), None)
            except vector.VectorError as error:
                self.points[lattice] = Point(lattice, moved, None, None, str(error))
        return self.points[lattice]

    def snap(self, units):
        return tuple(min(max(int(np.rint(value)), low), high) for value, (low, high) in zip(units, self.spans))

    def trial(self, lattice):
        """The Evaluation of a lattice point at the active places, paid from the budget unless its deck was
        evaluated at them before."""
        found = self.point(lattice)
        if found.lattice != self.origin and found.deck is not None and found.deck == self.base_deck:
            moved = ", ".join(f"{name} {count:+d}" for name, count in zip(self.names, found.lattice) if count)
            raise RefineError(f"unchanged deck: the trial at {moved} steps gives the base deck")
        self.trials.setdefault(found.lattice, None)
        if found.error:
            return Evaluation(math.inf, math.inf, frozenset(), 0)
        key = (found.deck, self.active)
        if key not in self.evaluations:
            cost = self.place_cost * len(self.active)
            if not self.budget.fits("refinement", cost):
                raise _Exhausted
            self.budget.charge("refinement", cost)
            evaluated = _checked(self.evaluate(found.design, self.active), "evaluate", cost)
            self.simulated["refinement"] += evaluated.runs
            self.evaluations[key] = evaluated
        return self.evaluations[key]

    def check(self, found):
        self.budget.charge("final_check", self.check_cost)
        checked = _checked(self.check_all(found.design), "check_all", self.check_cost)
        self.simulated["final_check"] += checked.runs
        return checked

    def _pass(self):
        """One COBYLA run from the incumbent; True where the budget stopped it."""
        self.trials = {}

        def objective(units):
            return min(self.trial(self.snap(units)).current, UNRANKED)

        def constraint(units):
            return -min(self.trial(self.snap(units)).violation, UNRANKED)

        lows, highs = np.array(self.spans, float).T
        try:
            minimize(objective, np.array(self.incumbent.lattice, float), method="COBYLA",
                     constraints=[{"type": "ineq", "fun": constraint}], bounds=Bounds(lows, highs),
                     options={"rhobeg": self.radius, "tol": self.final_radius, "maxiter": self.calls})
        except _Exhausted:
            return True
        return False

    def _poll(self):
        """The incumbent's lattice neighbours, one step along each variable each way, in order; True where the
        budget stopped it."""
        self.trials = {}
        try:
            for index, (low, high) in enumerate(self.spans):
                for sign in (1, -1):
                    lattice = list(self.incumbent.lattice)
                    lattice[index] += sign
                    if low <= lattice[index] <= high:
                        self.trial(tuple(lattice))
        except _Exhausted:
            return True
        return False

    def _chosen(self):
        tried = [(lattice, self.trial_of(lattice)) for lattice in self.trials]
        return better([(lattice, found) for lattice, found in tried if found is not None], self.incumbent.current)

    def run(self):
        base = self.point(self.origin)
        if not self.budget.fits("final_check", self.check_cost):
            raise RefineError(f"the budget ({self.budget.plain()}) cannot pay for the base's check of "
                              f"{self.check_cost} runs")
        full = self.check(base)
        if not full.feasible:
            raise RefineError(f"the base misses its margins at every-condition check (current {full.current:g}, "
                              f"violation {full.violation:g}); refinement starts only from a point that meets them")
        if not full.places:
            raise RefineError("check_all named no place where the base's rows are worst")
        self.base_evaluation = self.full = full
        self.active = full.places
        self.evaluations[(base.deck, self.active)] = full
        self.incumbent = Step(dict(base.vector), full.current, full.violation, self.origin, full.places)

        while True:
            if self.passes >= self.pass_limit:
                self.stopped = f"the limit of {self.pass_limit} passes"
                break
            self.passes += 1
            exhausted = self._pass()
            chosen = self._chosen()
            if chosen is None and not exhausted and self.compass:
                exhausted = self._poll()
                chosen = self._chosen()
            if chosen is None:
                self.stopped = "the budget cannot pay for the next evaluation" if exhausted else \
                    "a pass found no better point" + (" and no lattice neighbour is better" if self.compass else "")
                break
            if not self.budget.fits("final_check", self.check_cost):
                self.stopped = "the budget cannot pay for the check of a better point"
                break
            found = self.point(chosen)
            full = self.check(found)
            added = full.places - self.active
            self.active = self.active | full.places
            step = Step(dict(found.vector), full.current, full.violation, found.lattice, added)
            if full.feasible and full.current < self.incumbent.current:
                self.accepted.append(step)
                self.incumbent, self.full = step, full
                self.evaluations[(found.deck, self.active)] = full
            else:
                if not added:
                    raise RefineError(f"check_all finds the trial at {found.lattice} short (current {full.current:g}, "
                                      f"violation {full.violation:g}) at places where evaluate held it feasible")
                self.rejected.append(step)
            if exhausted:
                self.stopped = "the budget cannot pay for the next evaluation"
                break
        return self.result()

    def trial_of(self, lattice):
        """The stored Evaluation of a lattice point at the active places, None where it has none."""
        found = self.points[lattice]
        if found.error:
            return Evaluation(math.inf, math.inf, frozenset(), 0)
        return self.evaluations.get((found.deck, self.active))

    def result(self):
        found = self.point(self.incumbent.lattice)
        return Result(vector=dict(found.vector), design=found.design, evaluation=self.full,
                      base=self.base_evaluation, grid=dict(self.grid), accepted=list(self.accepted),
                      rejected=list(self.rejected), runs=dict(self.budget.used), simulated=dict(self.simulated),
                      budget=self.budget.plain(), passes=self.passes, active=self.active, stopped=self.stopped)


def refine(base_vector, design_of, deck_of, evaluate, check_all, budget, **options):
    """The refinement of base_vector: see Refinement for the options."""
    return Refinement(base_vector, design_of, deck_of, evaluate, check_all, budget, **options).run()


def _plain(value):
    return value if value is None or math.isfinite(value) else None


def _label(place):
    if isinstance(place, tuple):
        return " ".join(_label(part) for part in place)
    if isinstance(place, float):
        return f"{place:g}"
    return getattr(place, "name", None) or str(place)


@dataclasses.dataclass
class Result:
    vector: dict
    design: object
    evaluation: Evaluation  # of the incumbent, at every condition
    base: Evaluation
    grid: dict
    accepted: list
    rejected: list
    runs: dict  # paid from the budget, by role
    simulated: dict  # reported by the callables, by role
    budget: object
    passes: int
    active: frozenset
    stopped: str

    def summary(self):
        """The refinement as plain data for the design file's provenance."""
        def step(found):
            return {"vector": found.vector, "current_ma": _plain(found.current), "violation": _plain(found.violation),
                    "lattice": list(found.lattice), "added_places": sorted(_label(place) for place in found.added)}

        return {"grid": self.grid, "base_current_ma": _plain(self.base.current),
                "base_violation": _plain(self.base.violation), "current_ma": _plain(self.evaluation.current),
                "violation": _plain(self.evaluation.violation), "vector": self.vector,
                "steps": [step(found) for found in self.accepted], "rejected": [step(found) for found in self.rejected],
                "runs": {role: self.runs.get(role, 0) for role in ROLES},
                "simulated": {role: self.simulated.get(role, 0) for role in ROLES}, "budget": self.budget,
                "passes": self.passes, "active_places": sorted(_label(place) for place in self.active),
                "stopped": self.stopped}
