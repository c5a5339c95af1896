import collections
import functools
import json
import math

import pytest

from hibit import conditions, design as design_file
from hibit.equations import devices
from hibit.optimise import refine, vector

BOUNDS = dict(zip(vector.NAMES, vector.bounds()))
GRID = {name: (high - low) / 50 for name, (low, high) in BOUNDS.items()}
MIM_GRID = 0.01  # um of side, with cc_pf its square's area in the model, so its cells narrow as it falls
BASE = {name: low + 0.5 * (high - low) + 0.3 * GRID[name] for name, (low, high) in BOUNDS.items()}
PLACES = tuple(range(28))
CHECK = len(PLACES)
TAIL = vector.NAMES.index("tail_ua")
OPTIMUM = 0.9 * 1.26  # five tail steps down, at the current's worst condition


def rounded(name, value):
    if name == "cc_pf":
        return round(round(math.sqrt(value) / MIM_GRID) * MIM_GRID, 9)
    return round(round(value / GRID[name]) * GRID[name], 9)


class Model:
    """A behavioural judgement over made-up grids. Each place is a condition at which one run gives every row.
    The current falls by 2 % a tail step down and rises with the square of every other step, gain holds the tail
    five steps down at most, and the hidden row fails two steps down at the one condition (27) that the base's
    worst places never name."""

    def __init__(self, hidden=False, broken=None, lost=math.nan, offset=0.0, ignored=(), summed=(), clamped=None,
                 base=BASE):
        self.hidden, self.broken, self.lost, self.offset = hidden, broken, lost, offset
        self.ignored, self.summed, self.clamped = ignored, summed, clamped or {}
        self.base = self.sizes(base)
        self.runs = collections.Counter()
        self.mapped, self.checked = [], []

    def design_of(self, chosen):
        for name, (low, high) in BOUNDS.items():
            assert low <= chosen[name] <= high, f"{name} = {chosen[name]} evaluated outside its bounds"
        self.mapped.append(dict(chosen))
        return {"sizes": self.sizes(chosen)}

    def sizes(self, chosen):
        return {name: rounded(name, max(value, self.clamped.get(name, -math.inf))) for name, value in chosen.items()}

    def deck_of(self, design):
        sizes = dict(design["sizes"])
        if self.summed:
            shift = self.shifts(design)
            sizes |= {name: 0.0 for name in self.summed} | {"sum": sum(shift[name] for name in self.summed)}
        return "\n".join(f"{name} {value!r}" for name, value in sorted(sizes.items()) if name not in self.ignored)

    def shifts(self, design):
        return {name: round((value - self.base[name]) / (MIM_GRID if name == "cc_pf" else GRID[name]))
                for name, value in design["sizes"].items()}

    def at(self, shift, place):
        current = 1.0 + 0.02 * shift["tail_ua"] + 0.002 * sum(count ** 2 for name, count in shift.items()
                                                               if name != "tail_ua")
        current *= 1.0 if place == 27 else 1 + 0.01 * place
        rows = {"supply_current": current / 2.0 - 1,
                "gain": -0.1 - 0.02 * shift["tail_ua"] - 0.001 * place + self.offset}
        if self.hidden:
            rows["hidden"] = -0.2 + 0.3 * max(0, -shift["tail_ua"] - 1) if place == 27 else \
                -0.15 - 0.001 * abs(place - 5)
        return current, rows

    def judged(self, design, places, runs):
        shift = self.shifts(design)
        worst = {}
        current = -math.inf
        for place in sorted(places):
            found, rows = self.at(shift, place)
            current = max(current, found)
            for row, value in rows.items():
                if row not in worst or value > worst[row][1]:
                    worst[row] = (place, value)
        if self.broken and self.broken(shift):
            current = self.lost
            worst.pop("supply_current")
        violation = max(value for _, value in worst.values())
        return refine.Evaluation(current, violation, frozenset(place for place, _ in worst.values()), runs)

    def evaluate(self, design, places):
        self.runs["refinement"] += len(places)
        return self.judged(design, places, len(places))

    def check_all(self, design):
        self.runs["final_check"] += CHECK
        self.checked.append(self.shifts(design))
        return self.judged(design, PLACES, CHECK)


@pytest.fixture(scope="module")
def grid():
    model = Model()
    return refine.steps(BASE, model.design_of, model.deck_of)


def run(model, grid, budget=None, **options):
    return refine.refine(BASE, model.design_of, model.deck_of, model.evaluate, model.check_all,
                         budget or {"refinement": 3000, "final_check": 20 * CHECK}, check_cost=CHECK, grid=grid,
                         **options)


# the grid

def test_a_step_of_one_grid_unit_changes_the_deck_of_every_variable(grid):
    model = Model()
    base = model.deck_of(model.design_of(BASE))
    for name, step in grid.items():
        if name == "cc_pf":
            # the cell of the square's side around the base, in pF
            side = round(math.sqrt(BASE[name]) / MIM_GRID) * MIM_GRID
            width = (side + MIM_GRID / 2) ** 2 - (side - MIM_GRID / 2) ** 2
        else:
            width = GRID[name]
        assert width <= step <= width * (1 + 2 * refine.RESOLUTION), name
        for sign in (1, -1):
            moved = BASE | {name: BASE[name] + sign * step}
            assert model.deck_of(model.design_of(moved)) != base, name


def test_the_step_at_a_bound_is_a_whole_cell():
    model = Model()
    low, high = BOUNDS["pair_l"]
    at_bound = BASE | {"pair_l": low, "tail_ua": BOUNDS["tail_ua"][1]}
    found = refine.steps(at_bound, model.design_of, model.deck_of)
    for name in ("pair_l", "tail_ua"):
        assert GRID[name] <= found[name] <= GRID[name] * (1 + 2 * refine.RESOLUTION), name
    base = model.deck_of(model.design_of(at_bound))
    assert model.deck_of(model.design_of(at_bound | {"pair_l": low + found["pair_l"]})) != base


def test_a_cell_that_reaches_the_bound_closes_that_direction():
    # pair_l draws no less than 0.65 um, so from 0.6 um no step down changes the deck
    low = BOUNDS["pair_l"][0]
    base = BASE | {"pair_l": 0.6}
    model = Model(clamped={"pair_l": 0.65}, base=base)
    found = refine.steps(base, model.design_of, model.deck_of)
    assert found["pair_l"] == pytest.approx(0.675 - 0.6, rel=2 * refine.RESOLUTION)
    refinement = refine.Refinement(base, model.design_of, model.deck_of, model.evaluate, model.check_all, 1000,
                                   check_cost=CHECK, grid=found)
    assert refinement.spans[vector.NAMES.index("pair_l")][0] == 0
    assert refinement.point((0, 0) + (0,) * 8).deck == refinement.point((0, -1) + (0,) * 8).deck
    assert refinement.point((0, -1) + (0,) * 8).vector["pair_l"] >= low


def test_a_deck_that_ignores_a_variable_fails_the_steps():
    model = Model(ignored=("nulling_ratio",))
    with pytest.raises(refine.RefineError, match="nulling_ratio: no change"):
        refine.steps(BASE, model.design_of, model.deck_of)


def test_a_deck_that_ignores_a_variable_fails_the_refinement(grid):
    model = Model(ignored=("second_l",))
    with pytest.raises(refine.RefineError, match="unchanged deck: no change of second_l"):
        run(model, grid)
    assert not model.runs


def test_a_step_smaller_than_the_cell_fails_the_refinement(grid):
    model = Model()
    with pytest.raises(refine.RefineError, match="unchanged deck: one step of pair_l"):
        run(model, grid | {"pair_l": GRID["pair_l"] / 10})
    assert not model.runs


def test_a_trial_whose_deck_equals_the_base_deck_fails(grid):
    # the deck sees only the sum of the two lengths' steps, so one up and one down gives the base deck
    model = Model(summed=("pair_l", "second_l"))
    refinement = refine.Refinement(BASE, model.design_of, model.deck_of, model.evaluate, model.check_all, 1000,
                                   check_cost=CHECK, grid=grid)
    lattice = [0] * len(vector.NAMES)
    lattice[vector.NAMES.index("pair_l")], lattice[vector.NAMES.index("second_l")] = 1, -1
    with pytest.raises(refine.RefineError, match="unchanged deck: the trial at pair_l [+]1, second_l -1"):
        refinement.trial(tuple(lattice))
    assert not model.runs


@pytest.mark.parametrize("step", [0.0, -1.0, math.nan, math.inf, None])
def test_a_step_that_is_no_positive_number_fails(grid, step):
    model = Model()
    with pytest.raises(refine.RefineError, match="grid step of cs_pf"):
        run(model, grid | {"cs_pf": step})


@pytest.mark.parametrize("change, message", [({"pair_l": 0.1}, "pair_l = 0.1 is outside"),
                                             ({"pair_l": math.nan}, "not a number"),
                                             ({"pair_l": "long"}, "not a number")])
def test_a_base_outside_its_bounds_or_garbled_fails(grid, change, message):
    model = Model()
    with pytest.raises(refine.RefineError, match=message):
        refine.refine(BASE | change, model.design_of, model.deck_of, model.evaluate, model.check_all, 1000,
                      check_cost=CHECK, grid=grid)
    with pytest.raises(refine.RefineError, match="has no cc_pf"):
        refine.steps({name: value for name, value in BASE.items() if name != "cc_pf"}, model.design_of,
                     model.deck_of)


# the refinement

def test_refinement_lowers_the_current_to_the_optimum_and_stays_feasible(grid):
    model = Model()
    result = run(model, grid)
    assert result.base.current == pytest.approx(1.26)
    assert result.evaluation.current == pytest.approx(OPTIMUM)
    assert result.evaluation.feasible
    assert model.shifts(result.design) == {name: -5 if name == "tail_ua" else 0 for name in vector.NAMES}
    currents = [step.current for step in result.accepted]
    assert currents == sorted(currents, reverse=True) and currents[0] < result.base.current
    assert all(step.violation <= 0 for step in result.accepted)
    assert result.stopped.startswith("a pass found no better point")
    # every accepted step was checked at every condition, with the base's check first
    assert len(model.checked) == 1 + len(result.accepted) + len(result.rejected)
    assert result.runs == dict(model.runs) == result.simulated
    json.dumps(result.summary())


def test_a_check_that_fails_at_a_place_outside_the_active_set_adds_it(grid):
    model = Model(hidden=True)
    result = run(model, grid)
    assert 27 not in result.base.places and 27 in result.active
    assert result.rejected and 27 in result.rejected[0].added
    assert result.rejected[0].lattice[TAIL] <= -2 and result.rejected[0].violation > 0
    assert all(step.lattice[TAIL] >= -1 for step in result.accepted)
    assert model.shifts(result.design)["tail_ua"] == -1 and result.evaluation.feasible
    assert result.evaluation.current == pytest.approx(0.98 * 1.26)
    assert "27" in result.summary()["rejected"][0]["added_places"]


def test_an_infeasible_base_fails(grid):
    model = Model(offset=0.2)
    with pytest.raises(refine.RefineError, match="misses its margins"):
        run(model, grid)
    assert model.runs == {"final_check": CHECK}


@pytest.mark.parametrize("lost", [math.nan, None])
def test_a_base_without_a_current_fails(grid, lost):
    model = Model(broken=lambda shift: True, lost=lost)
    with pytest.raises(refine.RefineError, match="misses its margins"):
        run(model, grid)


@pytest.mark.parametrize("lost", [math.nan, None])
def test_a_trial_without_a_current_is_never_accepted(grid, lost):
    model = Model(broken=lambda shift: shift["tail_ua"] <= -3, lost=lost)
    result = run(model, grid)
    assert all(shift["tail_ua"] > -3 for shift in model.checked)
    assert -2 <= model.shifts(result.design)["tail_ua"] < 0
    assert result.evaluation.feasible and result.evaluation.current < result.base.current


def test_a_failed_run_holds_an_infinite_violation(grid):
    model = Model(broken=lambda shift: shift["tail_ua"] <= -3)
    refinement = refine.Refinement(BASE, model.design_of, model.deck_of, model.evaluate, model.check_all,
                                   {"refinement": 3000, "final_check": 20 * CHECK}, check_cost=CHECK, grid=grid)
    refinement.run()
    failed = [found for found in refinement.evaluations.values() if not math.isfinite(found.current)]
    assert failed and all(found.violation == math.inf for found in failed)


def test_an_evaluation_that_the_check_contradicts_fails(grid):
    # evaluate holds every trial feasible, so the check finds a trial short at places that were active
    model = Model()

    def evaluate(design, places):
        found = model.evaluate(design, places)
        return refine.Evaluation(found.current, min(found.violation, -0.01), found.places, found.runs)

    with pytest.raises(refine.RefineError, match="where evaluate held it feasible"):
        refine.refine(BASE, model.design_of, model.deck_of, evaluate, model.check_all, 3000, check_cost=CHECK,
                      grid=grid)


def test_the_same_inputs_give_the_same_result(grid):
    first, second = Model(hidden=True), Model(hidden=True)
    assert run(first, grid).summary() == run(second, grid).summary()
    assert first.mapped == second.mapped


def test_a_snapped_point_outside_the_bounds_is_never_evaluated():
    # the base sits at three bounds, and the model's design_of fails on any vector outside them
    at_bounds = BASE | {"tail_ua": BOUNDS["tail_ua"][0], "pair_l": BOUNDS["pair_l"][0],
                        "cs_pf": BOUNDS["cs_pf"][1]}
    model = Model(base=at_bounds)
    result = refine.refine(at_bounds, model.design_of, model.deck_of, model.evaluate, model.check_all,
                           {"refinement": 3000, "final_check": 20 * CHECK}, check_cost=CHECK, radius=4.0)
    assert result.vector == at_bounds and result.evaluation.feasible
    assert result.passes == 1 and len(model.mapped) > 100


# the budget

@pytest.mark.parametrize("total", [CHECK, CHECK + 1, CHECK + 5, 2 * CHECK - 1, 2 * CHECK, 2 * CHECK + 7, 150, 400])
def test_a_shared_budget_is_never_passed(grid, total):
    model = Model(hidden=True)
    result = run(model, grid, total)
    assert sum(model.runs.values()) <= total
    assert result.runs == dict(model.runs)
    assert result.evaluation.feasible


def test_a_budget_one_run_short_of_the_base_check_fails(grid):
    model = Model()
    with pytest.raises(refine.RefineError, match="cannot pay for the base's check"):
        run(model, grid, {"refinement": 1000, "final_check": CHECK - 1})
    assert not model.runs


def test_a_budget_one_run_short_of_a_check_takes_no_step(grid):
    model = Model()
    result = run(model, grid, {"refinement": 1000, "final_check": 2 * CHECK - 1})
    assert model.runs["final_check"] == CHECK and not result.accepted
    assert result.stopped == "the budget cannot pay for the check of a better point"
    assert result.vector == BASE

    model = Model()
    result = run(model, grid, {"refinement": 1000, "final_check": 2 * CHECK})
    assert model.runs["final_check"] == 2 * CHECK and len(result.accepted) == 1


@pytest.mark.parametrize("limit", [0, 1, 2, 3, 17, 60])
def test_the_refinement_runs_stay_within_their_count(grid, limit):
    model = Model()
    result = run(model, grid, {"refinement": limit, "final_check": 20 * CHECK})
    assert model.runs["refinement"] <= limit
    assert result.stopped in ("the budget cannot pay for the next evaluation",
                              "a pass found no better point and no lattice neighbour is better")


@pytest.mark.parametrize("budget", [-1, 1.5, True, {"screening": 10}, {"refinement": -2}, "100"])
def test_a_garbled_budget_fails(grid, budget):
    with pytest.raises(refine.RefineError, match="a budget is a count"):
        run(Model(), grid, budget)


# garbled evaluations

def garbled(model, change):
    def evaluate(design, places):
        found = model.evaluate(design, places)
        return change(found)
    return evaluate


@pytest.mark.parametrize("change, message", [
    (lambda found: {"current": found.current}, "not an Evaluation"),
    (lambda found: refine.Evaluation(found.current, found.violation, found.places, found.runs + 1), "were paid for"),
    (lambda found: refine.Evaluation("1.2", found.violation, found.places, found.runs), "not a number"),
    (lambda found: refine.Evaluation(found.current, found.violation, [[1]], found.runs), "hashable"),
    (lambda found: refine.Evaluation(found.current, found.violation, found.places, -1), "runs")])
def test_a_garbled_evaluation_fails(grid, change, message):
    model = Model()
    with pytest.raises(refine.RefineError, match=message):
        refine.refine(BASE, model.design_of, model.deck_of, garbled(model, change), model.check_all, 1000,
                      check_cost=CHECK, grid=grid)


def test_a_check_that_names_no_place_fails(grid):
    model = Model()
    with pytest.raises(refine.RefineError, match="named no place"):
        refine.refine(BASE, model.design_of, model.deck_of, model.evaluate,
                      lambda design: refine.Evaluation(1.0, -0.1, frozenset(), CHECK), 1000, check_cost=CHECK,
                      grid=grid)


# the choice of a trial

def found(current, violation=-0.1):
    return refine.Evaluation(current, violation, frozenset({0}), 1)


def test_the_least_current_wins_in_either_order():
    trials = [("a", found(1.0)), ("b", found(0.9))]
    assert refine.better(trials, 1.1) == "b"
    assert refine.better(trials[::-1], 1.1) == "b"
    assert refine.better([("a", found(0.9)), ("b", found(0.9))], 1.1) == "a"


def test_a_trial_just_past_each_limit_is_not_better():
    assert refine.better([("a", found(1.0, 0.0))], 1.1) == "a"
    assert refine.better([("a", found(1.0, 1e-12))], 1.1) is None
    assert refine.better([("a", found(1.1))], 1.1) is None
    assert refine.better([("a", found(1.1 - 1e-12))], 1.1) == "a"


def test_a_trial_without_a_current_or_violation_is_not_better():
    assert refine.better([("a", found(math.inf)), ("b", found(1.05))], 1.1) == "b"
    assert refine.better([("a", found(math.nan))], 1.1) is None
    assert refine.better([("a", found(0.5, math.inf))], 1.1) is None
    assert refine.better([("a", found(0.5, math.nan))], 1.1) is None


# the project's mapping

@pytest.fixture(scope="module")
def mapper():
    if not devices.table_path(conditions.typical()).exists():
        pytest.skip("no device tables under build/tables; make tables builds them")

    class Mapper(vector.Mapper):
        # the probes of one variable leave the other devices' fingers alone, so their solves are kept
        @functools.lru_cache(maxsize=None)
        def fingers(self, *arguments):
            return super().fingers(*arguments)

    return Mapper()


def test_one_grid_step_of_the_mapped_design_changes_its_deck(mapper):
    nearest = vector.nearest(design_file.load(), mapper)
    found = refine.steps(nearest, mapper.design, refine.deck)
    base = refine.deck(mapper.design(nearest))
    for name, (low, high) in zip(vector.NAMES, vector.bounds()):
        step = found[name]
        assert math.isfinite(step) and 0 < step < high - low, name
        for sign in (1, -1):
            moved = nearest[name] + sign * step
            if low <= moved <= high:
                assert refine.deck(mapper.design(nearest | {name: moved})) != base, name
    for name in ("pair_l", "second_l"):
        assert found[name] == pytest.approx(vector.LENGTH_GRID, rel=2 * refine.RESOLUTION)
