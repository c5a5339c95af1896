import collections
import json
import math
import os
import re
import signal
import subprocess
import sys

import numpy as np
import pytest
from pymoo.algorithms.moo.nsga2 import NSGA2

from hibit import ROOT, design as design_file
from hibit.optimise import judge, search, shifts, vector

ROWS = judge.load_rows()[0]
STUB = ROOT / "tests" / "cases" / "stub_ngspice.py"
FAST_NAMES = ("op_tries,pinned,idd_ma,vocm_error_mv,ac_gain_db,ac_gbw_mhz,ac_pm_deg,noise_vn_uvrms,"
              "loop_ugf_mhz,loop_pm_deg,loop_cm_pm_deg,sat_margin_mv")
TAIL = vector.NAMES.index("tail_ua")


def good(row):
    """A figure inside the row's aim."""
    if row.low is not None and row.high is not None:
        return (row.low + row.high) / 2
    if row.low is not None:
        return row.low * 1.2 if row.low > 0 else row.low + 1.0
    return row.high * 0.5


class FakeJudge:
    """The judgement's interface over a behavioural model: figures(design, row, condition, vicm)."""

    def __init__(self, figures, rows=ROWS):
        self.rows = rows
        self.figures = figures
        self.runs = collections.Counter()

    def guesses_key(self, design):
        return None

    def prepare_many(self, chosen):
        found = []
        for design, name in chosen:
            jobs = {}
            for row in self.rows:
                for condition, vicm in row.places(design["vicm"]):
                    jobs[row.deck, condition, vicm] = {"key": f"{design['x']}:{row.deck}:{condition.name}:{vicm}"}
            found.append(judge.Prepared(name, design, jobs, None))
        return found

    def evaluate_many(self, chosen):
        judgements = []
        for prepared, only in chosen:
            places = {where for where in prepared.jobs if only is None or where in only}
            self.runs.update(where[0] for where in places)
            outcomes = {}
            for row in self.rows:
                values = {}
                for condition, vicm in row.places(prepared.design["vicm"]):
                    if (row.deck, condition, vicm) in places:
                        values[condition, vicm] = self.figures(prepared.design, row, condition, vicm)
                outcomes[row.name] = judge.worst_of(row, values)
            judgements.append(judge.Judgement(prepared.name, outcomes, collections.Counter(), collections.Counter(),
                                              [], 0.0))
        return judgements


class FakeMapper:
    def design(self, chosen):
        return {"vicm": 0.9, "x": tuple(round(chosen[name], 9) for name in vector.NAMES)}


def traded(design, row, condition, vicm):
    """Current grows and noise falls with the tail; every other row sits inside its aim."""
    tail = design["x"][TAIL]
    if row.name == "supply_current":
        return 1.0 + tail / 1000
    if row.name == "input_noise":
        return 12.0 - tail / 100
    return good(row)


def middle():
    return np.array([(low + high) / 2 for low, high in vector.bounds()])


def fixed_design(tail):
    x = middle()
    x[TAIL] = tail
    return {"vicm": 0.9, "x": tuple(x)}, x


def made_search(figures, budget=None, population=4, offspring=4, initial=6, fixed=None):
    if fixed is None:
        start, x_start = fixed_design(420.0)
        landed, x_landed = fixed_design(300.0)
        fixed = (("start point", start, x_start), ("landed design", landed, x_landed))
    limits = budget or {"screening": 2000, "full": 5000, "settling": 2000, "guesses": 0}
    return search.Search(FakeJudge(figures), FakeMapper(), search.Budget(limits), 7, population, offspring, initial,
                         fixed)


# the budget

def test_budget_charges_each_run_once_and_holds_its_count():
    budget = search.Budget({"screening": 2, "full": 1, "settling": 0, "guesses": 0})
    budget.charge({"a": "screening", "b": "screening"})
    assert budget.fits({"a": "screening"})
    assert not budget.fits({"c": "screening"})
    budget.charge({"a": "screening", "d": "full"})
    assert budget.used == {"screening": 2, "full": 1}
    with pytest.raises(search.SearchError):
        budget.charge({"e": "full"})


@pytest.mark.parametrize("text", ["screening=ten", "time=600", "screening", "full=-1"])
def test_a_garbled_budget_fails(text):
    with pytest.raises(search.SearchError):
        search.parse_budget(text)


# screening

def judged(rows, values_of):
    outcomes = {row.name: judge.worst_of(row, values_of(row)) for row in rows}
    return judge.Judgement("x", outcomes, collections.Counter(), collections.Counter(), [], 0.0)


def test_screening_takes_each_rows_worst_and_settlings_four_worst_and_each_later_worst():
    margin = next(each for each in ROWS if each.name == "phase_margin")
    gain = next(each for each in ROWS if each.name == "dc_gain")
    settling = next(each for each in ROWS if each.name == "settling")
    conditions = margin.conditions
    set_of = search.Screening([margin, gain, settling], 0.9)
    rising = {(condition, 0.9): 70.0 + index for index, condition in enumerate(conditions)}
    falling = {(condition, 0.9): 0.1 - 0.001 * index for index, condition in enumerate(conditions)}
    set_of.learn(judged([margin, gain, settling], lambda row: {settling: falling}.get(row, rising)))
    # phase margin and gain are worst at the first condition, and the fast deck is filled to four places
    assert set_of.places["phase_margin"][0] == set_of.places["dc_gain"][0] == (conditions[0], 0.9)
    assert len({where for where in set_of.only() if where[0] == "fast"}) == 4
    assert set_of.places["settling"] == [(condition, 0.9) for condition in conditions[:4]]
    # a later design worst at the last condition brings it in, whichever order its figures come in
    later = {(condition, 0.9): 80.0 for condition in conditions}
    later[conditions[-1], 0.9] = 61.0
    for values in (later, dict(reversed(list(later.items())))):
        again = search.Screening([margin], 0.9)
        again.learn(judged([margin], lambda row: rising))
        again.learn(judged([margin], lambda row: values))
        assert again.places["phase_margin"][-1] == (conditions[-1], 0.9)


# survival

def dominating_until_judged(bad_condition):
    def figures(design, row, condition, vicm):
        if design["x"][0] == -1.0:  # the offspring B
            if row.name == "supply_current":
                return 1.5
            if row.name == "input_noise":
                return 7.0
            if row.name == "settling" and condition == bad_condition:
                return 0.09
        if row.name == "supply_current":
            return 1.7
        if row.name == "input_noise":
            return 8.0
        return good(row)
    return figures


@pytest.mark.parametrize("limited", [False, True])
def test_a_screened_candidate_that_dominates_a_fully_judged_one_does_not_displace_it(limited):
    settling = next(each for each in ROWS if each.name == "settling")
    bad = settling.conditions[-1]
    # limited: the incumbent's full judgement and the offspring's screening use up the budget
    budget = {"screening": 5000, "full": 84 if limited else 5000, "settling": 32 if limited else 5000, "guesses": 0}
    found = made_search(dominating_until_judged(bad), budget, population=2, fixed=())
    found.screening = search.Screening(found.rows, 0.9)
    incumbent = found._new(middle(), "landed design", {"vicm": 0.9, "x": (0.0,)})
    found._judge([incumbent], "full")
    assert incumbent.feasible and bad not in [where for where, _ in found.screening.places["settling"]]
    offspring = found._new(middle() * 0.99, "offspring", {"vicm": 0.9, "x": (-1.0,)})
    found._judge([offspring], "screening")
    assert offspring.stage == "screened" and offspring.judgement.feasible
    assert offspring.objectives() < incumbent.objectives()

    algorithm = NSGA2(pop_size=1)
    algorithm.setup(found.problem, seed=3)
    survivors, _ = found.survive([incumbent, offspring], algorithm, count=1)
    assert survivors == [incumbent]
    if not limited:
        assert offspring.stage == "full" and not offspring.feasible
        assert (bad, 0.9) in found.screening.places["settling"]
    else:
        assert offspring.stage == "screened"
    assert all(member.stage == "full" for member in found.front())


def test_the_start_point_and_the_landed_design_are_in_the_first_population():
    found = made_search(traded)
    result = found.run()
    first = found.first
    assert [member.origin for member in first[:2]] == ["start point", "landed design"]
    assert first[0].design == found.fixed[0][1] and first[1].design == found.fixed[1][1]
    assert all(member.stage == "full" and member.generation == 0 for member in first)
    assert len(first) == found.population
    assert found.generation >= 2 and result.front
    assert all(member.stage == "full" for member in result.front)


def test_a_search_is_the_same_for_the_same_seed():
    first = made_search(traded, {"screening": 300, "full": 900, "settling": 400, "guesses": 0}).run()
    second = made_search(traded, {"screening": 300, "full": 900, "settling": 400, "guesses": 0}).run()
    assert [member.x.tolist() for member in first.front] == [member.x.tolist() for member in second.front]
    assert first.search.budget.used == second.search.budget.used


def test_the_budget_ends_the_search_and_is_never_passed():
    limits = {"screening": 120, "full": 700, "settling": 300, "guesses": 0}
    found = made_search(traded, limits)
    found.run()
    assert found.stopped
    assert all(found.budget.used[role] <= limits[role] for role in limits)


def test_the_first_population_that_the_budget_cannot_hold_stops_the_search():
    with pytest.raises(search.SearchError, match="cannot judge the first population"):
        made_search(traded, {"screening": 100, "full": 100, "settling": 100, "guesses": 0}).run()


# shifts stop the sizing

def shift_table(tmp_path, planted):
    lines = ['run = "planted in a test"']
    for row in ROWS:
        kind = shifts.kind_of(row)
        value = planted.get(row.name, 1.0 if kind in ("factor", "k") else 0.0)
        lines += ["[[shift]]", f'row = "{row.name}"', f'kind = "{kind}"', f"value = {value}"]
    path = tmp_path / "shifts.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("planted, fails", [
    ({"phase_margin": 5.01}, "phase_margin"),
    ({"phase_margin": 4.99}, None),
    ({"dc_gain": 3.01}, "dc_gain"),
    ({"supply_current": 1.1112}, "supply_current"),
    ({"supply_current": 1.111}, None),
    ({"gbw": 1.1001}, "gbw"),
    ({"settling": 1.2118}, "settling"),
    ({"settling": 1.2116}, None),
    ({"servo_operating_point": 5.0}, "servo_operating_point"),
    ({"servo_operating_point": 4.9}, None),
    ({"phase_margin": -0.1}, "phase_margin"),
    ({"settling": 0.99}, "settling"),
    ({"input_noise": 0.98}, "input_noise"),
])
def test_a_shift_with_no_room_stops_the_sizing(tmp_path, planted, fails):
    path = shift_table(tmp_path, planted)
    table = shifts.load(path, ROWS)
    if fails is None:
        rows = {row.name: row for row in shifts.apply(ROWS, table)}
        if "settling" in planted:
            assert rows["settling"].high == pytest.approx(100 * 0.0005 ** planted["settling"])
        return
    with pytest.raises(shifts.ShiftError, match=f"row {fails}:"):
        shifts.apply(ROWS, table)


def test_the_sizing_stops_on_a_shift_larger_than_its_margin_before_any_run(tmp_path, capsys):
    path = shift_table(tmp_path, {"phase_margin": 6.0})
    code = search.main(["--shifts", str(path), "--store", str(tmp_path / "store"), "--out", str(tmp_path / "out"),
                        "--pareto", ""])
    assert code == 1
    assert "row phase_margin:" in capsys.readouterr().err
    assert not (tmp_path / "store").exists()


@pytest.mark.parametrize("text, said", [
    ('run = "x"\n', "no shift for row"),
    ('[[shift]]\nrow = "dc_gain"\nkind = "offset"\nvalue = 0.1\n', "does not name the run"),
    ('run = "x"\n[[shift]]\nrow = "dc_gain"\nkind = "offset"\nvalue = "a lot"\n', "is not a number"),
    ('run = "x"\n[[shift]]\nrow = "dc_gain"\nkind = "ratio"\nvalue = 1\n', "kind"),
    ('run = "x"\n[[shift]]\nrow = "dc_gain"\nkind = "factor"\nvalue = 1\n', "takes a shift of kind offset"),
    ('run = "x"\n[[shift]\n', "shifts.toml"),
])
def test_a_missing_or_garbled_shift_table_fails(tmp_path, text, said):
    path = tmp_path / "shifts.toml"
    path.write_text(text)
    with pytest.raises(shifts.ShiftError, match=said):
        shifts.load(path, ROWS)
    with pytest.raises(shifts.ShiftError, match="no shift table"):
        shifts.load(tmp_path / "none.toml", ROWS)


def test_the_committed_shift_table_loads_and_leaves_room():
    table = shifts.load(shifts.TABLE, ROWS)
    shifted = {row.name: row for row in shifts.apply(ROWS, table)}
    assert shifted["settling"].high >= 0.01


# measuring the shifts, by hand

def test_shifts_measured_by_hand():
    pick = {row.name: row for row in ROWS}
    chosen = [pick[name] for name in ("dc_gain", "supply_current", "settling", "servo_operating_point")]
    wired = {"dc_gain": {"a vicm=0.9": 70.0, "b vicm=0.9": 68.0},
             "supply_current": {"a vicm=0.9": 1.6, "b vicm=0.9": 1.7},
             "settling": {"a vicm=0.9": 0.02, "b vicm=0.9": 0.05},
             "servo_operating_point": {"a vicm=0.9": -3.0, "b vicm=0.9": 2.0}}
    extracted = {"dc_gain": {"a vicm=0.9": 69.5, "b vicm=0.9": 67.5},
                 "supply_current": {"a vicm=0.9": 1.5, "b vicm=0.9": 1.87},
                 "settling": {"a vicm=0.9": 0.1, "b vicm=0.9": 0.06},
                 "servo_operating_point": {"a vicm=0.9": -3.5, "b vicm=0.9": 1.0}}
    asked = []
    found = shifts.measure(chosen, wired, extracted, lambda where: (asked.append(where), (True, "same"))[1])
    assert found["dc_gain"][:2] == ("offset", 0.5)
    assert found["supply_current"][:2] == ("factor", pytest.approx(1.1, abs=1e-4))
    # k at the condition where the extracted error is worst: ln(0.0002) / ln(0.001)
    assert found["settling"][:2] == ("k", pytest.approx(math.log(0.0002) / math.log(0.001), abs=1e-4))
    assert asked == ["a vicm=0.9"]
    assert found["servo_operating_point"][:2] == ("offset", 0.5)
    # the same figures in the other order give the same shifts
    flipped = {name: dict(reversed(list(values.items()))) for name, values in wired.items()}
    assert shifts.measure(chosen, flipped, extracted, lambda where: (True, "same")) == \
        shifts.measure(chosen, wired, extracted, lambda where: (True, "same"))
    # extraction that helps a row leaves it as it is, and a different shape leaves k unused
    better = shifts.measure(chosen, extracted, wired, lambda where: (False, "different"))
    assert better["dc_gain"][1] == 0.0 and better["supply_current"][1] == 1.0
    assert better["settling"][2] is False


def test_a_row_without_figures_fails_the_measurement():
    row = next(each for each in ROWS if each.name == "dc_gain")
    with pytest.raises(shifts.ShiftError, match="no figures"):
        shifts.measure([row], {}, {"dc_gain": {"a vicm=0.9": 68.0}}, lambda where: (True, ""))
    with pytest.raises(shifts.ShiftError, match="failed figure"):
        shifts.measure([row], {"dc_gain": {"a vicm=0.9": None}}, {"dc_gain": {"a vicm=0.9": 68.0}},
                       lambda where: (True, ""))


# a sizing killed in mid-generation and resumed

def sizing(tmp_path, store, out, extra_env=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("STUB_")}
    env |= {"PYTHONPATH": str(ROOT / "src"), "STUB_COUNT": str(tmp_path / f"count_{out}")} | (extra_env or {})
    command = [sys.executable, "-m", "hibit.optimise.search", "--seed", "5", "--population", "3", "--offspring", "2",
               "--initial", "3", "--budget", "screening=190,full=330,settling=150,guesses=0", "--workers", "2",
               "--command", f"{sys.executable} {STUB}", "--parsers", f"fast={FAST_NAMES};integrator=integrator",
               "--no-guesses", "--store", str(tmp_path / store), "--out", str(tmp_path / out), "--pareto", ""]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, start_new_session=True,
                          timeout=900)


def test_a_sizing_killed_in_mid_generation_and_resumed_ends_as_one_never_stopped(tmp_path, seeded):
    seeded(tmp_path / "store_whole")
    whole = sizing(tmp_path, "store_whole", "whole")
    assert whole.returncode == 0, whole.stderr
    total = len((tmp_path / "count_whole").read_text().splitlines())
    assert "generation 1:" in whole.stderr

    # every run of the whole sizing is new, so its charged runs count the stub's runs: the kill lands half-way
    # through what comes after the first generation
    first = re.search(r"generation 0: runs (.*?);", whole.stderr)[1]
    after_first = sum(int(used) for used in re.findall(r"(\d+)/\d+", first))
    # the fixed designs' vectors are keyed by their content, so the killed sizing's store may start with them
    for entry in (tmp_path / "store_whole" / "runs").glob("*/fixed_*.json"):
        copied = tmp_path / "store_killed" / "runs" / entry.parent.name / entry.name
        copied.parent.mkdir(parents=True)
        copied.write_bytes(entry.read_bytes())
    killed = sizing(tmp_path, "store_killed", "killed", {"STUB_KILL_AT": str((after_first + total) // 2)})
    assert killed.returncode == -signal.SIGKILL
    # runs happen only inside a generation, so a kill by the run count lands in one: here after the first
    assert "generation 0:" in killed.stderr and "stopped after" not in killed.stderr
    resumed = sizing(tmp_path, "store_killed", "resumed")
    assert resumed.returncode == 0, resumed.stderr

    def result(out):
        front = (tmp_path / out / "pareto.csv").read_text().splitlines()[1:]
        return front, (tmp_path / out / "candidates.jsonl").read_text()

    assert result("resumed") == result("whole")
    summary = {out: json.loads((tmp_path / out / "summary.json").read_text()) for out in ("whole", "resumed")}
    assert summary["resumed"]["used"] == summary["whole"]["used"]
    assert sum(summary["resumed"]["taken_from_store"].values()) > 0
    first = [json.loads(line) for line in (tmp_path / "whole" / "candidates.jsonl").read_text().splitlines()[:2]]
    assert [each["origin"] for each in first] == ["start point", "landed design"]
    landed = design_file.load()
    assert first[1]["stage"] == "full"
    assert first[1]["vector"]["tail_ua"] == pytest.approx(vector.nearest(landed, vector.Mapper())["tail_ua"])


# duplicates by sizes

class SnappingMapper:
    """Maps every vector to one of a few designs, as the layout grid does on a small scale."""

    def design(self, chosen):
        return {"vicm": 0.9, "x": (round(chosen["tail_ua"], -2),), "vector": dict(chosen)}


def test_offspring_with_the_sizes_of_a_design_before_are_left_out():
    from pymoo.core.population import Population

    keys = {(1.0,): "a", (2.0,): "a", (3.0,): "b", (4.0,): "c"}
    duplicates = search.DesignDuplicates(lambda x: keys[tuple(x)], {"c"})
    offspring = Population.new("X", np.array([[1.0], [2.0], [3.0], [4.0]]))
    kept = duplicates.do(offspring)
    assert kept.get("X").ravel().tolist() == [1.0, 3.0]
    kept = duplicates.do(offspring, Population.new("X", np.array([[3.0]])))
    assert kept.get("X").ravel().tolist() == [1.0]


def test_a_search_judges_no_design_twice_where_vectors_share_their_sizes():
    start, x_start = fixed_design(420.0)
    landed, x_landed = fixed_design(300.0)
    found = search.Search(FakeJudge(lambda design, row, condition, vicm: traded({"x": [0] * TAIL + [design["x"][0]]},
                                                                               row, condition, vicm)),
                          SnappingMapper(), search.Budget({"screening": 5000, "full": 5000, "settling": 5000,
                                                           "guesses": 0}),
                          7, 3, 3, 4, (("start point", start, x_start), ("landed design", landed, x_landed)))
    found.run()
    offspring = [candidate.design["x"] for candidate in found.candidates if candidate.origin == "offspring"]
    assert len(offspring) == len(set(offspring))
    assert found.stopped
