import dataclasses
import json
import math
import subprocess
import sys
import textwrap

import pytest

from hibit import ROOT, design as design_file, wiring
from hibit.optimise import finalists, search, shifts, sizing, store as store_module
from test_search import FAST_NAMES, good

ROWS = finalists.load_rows()
ROW = {row.name: row for row in ROWS}
STUB = ROOT / "tests" / "cases" / "stub_ngspice.py"


def key_of(condition, vicm):
    return f"{condition.name} vicm={vicm:g}"


def table(value_of=good, rows=ROWS):
    return {row.name: {key_of(condition, vicm): value_of(row) for condition, vicm in row.places(0.9)} for row in rows}


# the judgement of sign-off's extracted values

def test_every_row_that_sign_off_gates_on_is_judged_and_one_judgement_is_336_runs():
    names = {row.name for row in ROWS}
    assert {"settling", "phase_margin", "startup_current", "cm_settling", "integrator_final"} <= names
    assert "offset_sigma" not in names and "modulator_sndr" not in names
    assert finalists.run_count(ROWS, 0.9) == 336


@pytest.mark.parametrize("row, step, feasible", [
    ("phase_margin", -0.01, False), ("phase_margin", 0.01, True),
    ("settling", 0.0001, False), ("settling", -0.0001, True),
    ("gbw", -0.01, False), ("gbw", 0.01, True)])
def test_a_finalist_just_past_a_margin_is_rejected_and_one_just_inside_accepted(row, step, feasible):
    chosen = ROW[row]
    aim = chosen.low if chosen.low is not None else chosen.high
    found = table()
    first = next(iter(found[row]))
    found[row][first] = aim + step
    outcomes = finalists.judge(ROWS, found, 0.9)
    finalist = finalists.Finalist("f", {}, outcomes, 336, 1.0, "SIGNOFF FAIL", {})
    assert finalist.feasible is feasible
    # the margin is the plan's, inside the limit
    assert chosen.limits[0 if chosen.low is not None else 1] != aim


@pytest.mark.parametrize("order", [(60.5, 58.0), (58.0, 60.5)])
def test_the_worst_extracted_figure_is_taken_over_conditions_in_both_orders(order):
    row = ROW["phase_margin"]
    found = table(rows=[row])
    places = list(found["phase_margin"])
    found["phase_margin"][places[3]], found["phase_margin"][places[17]] = order
    outcome = finalists.judge([row], found, 0.9)["phase_margin"]
    assert outcome.worst == 58.0
    assert key_of(*outcome.at) == (places[3] if order[0] == 58.0 else places[17])


def test_a_missing_or_nan_place_is_a_failed_run_and_never_drops_out():
    row = ROW["settling"]
    found = table(rows=[row])
    del found["settling"][next(iter(found["settling"]))]
    assert finalists.judge([row], found, 0.9)["settling"].violation == math.inf
    found = table(rows=[row])
    found["settling"][next(iter(found["settling"]))] = math.nan
    assert finalists.judge([row], found, 0.9)["settling"].violation == math.inf
    assert finalists.judge([row], {}, 0.9)["settling"].violation == math.inf


def test_the_current_of_a_finalist_is_its_worst_supply_current():
    found = table()
    place = list(found["supply_current"])[5]
    found["supply_current"][place] = 1.7
    finalist = finalists.Finalist("f", {}, finalists.judge(ROWS, found, 0.9), 336, 1.0, "", {})
    assert finalist.current() == 1.7
    assert finalist.missed() == {}


# a failed extraction

def stub_signoff(tmp_path, body):
    script = tmp_path / "stub_signoff.py"
    script.write_text(textwrap.dedent(f"""\
        # a stand-in for the sign-off command in tests: it writes what its body says and prints a verdict
        import pathlib, sys
        if sys.argv[1:] == ["--version"]:
            print("signoff stub 1")
            sys.exit(0)
        out = pathlib.Path("build/signoff/miller_opamp")
        (out / "spec").mkdir(parents=True, exist_ok=True)
        (out / "netlists").mkdir(parents=True, exist_ok=True)
        """) + textwrap.dedent(body))
    return (sys.executable, str(script))


def judged(tmp_path, monkeypatch, body):
    monkeypatch.setattr(finalists, "build", lambda design, folder, config=None: folder.mkdir(parents=True, exist_ok=True) or folder)
    command = stub_signoff(tmp_path, body)
    judge = finalists.Finalists(ROWS, store_module.Store(tmp_path / "store"), 1, tmp_path / "finalists", command)
    return judge, judge.judge(design_file.load(), "landed")


def test_a_failed_extraction_makes_the_finalist_infeasible_and_is_never_skipped(tmp_path, monkeypatch):
    judge, finalist = judged(tmp_path, monkeypatch, """\
        print("pex: magic failed")
        print("SIGNOFF FAIL")
        sys.exit(1)
        """)
    assert not finalist.feasible
    assert "no values" in finalist.error
    assert all(outcome.violation == math.inf for outcome in finalist.outcomes.values())
    assert sizing.binding(finalist) == [f"landed: {finalist.error}"]


def test_a_sign_off_run_without_a_verdict_is_infeasible(tmp_path, monkeypatch):
    _, finalist = judged(tmp_path, monkeypatch, """\
        raise SystemExit("crashed")
        """)
    assert not finalist.feasible and "no verdict" in finalist.error


def test_garbled_values_make_the_finalist_infeasible(tmp_path, monkeypatch):
    _, finalist = judged(tmp_path, monkeypatch, """\
        (out / "spec" / "values.csv").write_text("row,where\\nsettling,ss\\n")
        print("SIGNOFF FAIL")
        """)
    assert not finalist.feasible and "values" in finalist.error


def test_a_finalist_is_stored_and_read_back(tmp_path, monkeypatch):
    body = """\
        (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\\n")
        print("SIGNOFF FAIL")
        """
    judge, first = judged(tmp_path, monkeypatch, body)
    again = judge.judge(design_file.load(), "landed")
    assert judge.reused == again.runs and first.error == again.error


# the calibration of the wiring estimate

def test_the_calibration_is_extracted_over_estimated_per_net():
    design = design_file.load()
    estimated = wiring.estimate(design)
    nets = {net: {"c_total_ff": 2 * estimated[net].c_ff, "r_ohm": 0.5 * estimated[net].r_ohm}
            for net in wiring.CRITICAL}
    found = finalists.calibration(design, nets)
    assert all(found[net] == (2.0, 0.5) or estimated[net].r_ohm == 0 for net in wiring.CRITICAL)
    assert found["outp"] == (2.0, 0.5)
    del nets["x1"]
    with pytest.raises(finalists.FinalistError, match="x1"):
        finalists.calibration(design, nets)


def test_the_mean_calibration_is_geometric_in_capacitance():
    merged = finalists.mean_calibration([{"x1": (2.0, 1.0)}, {"x1": (0.5, 3.0)}])
    assert merged == {"x1": (1.0, 2.0)}
    assert finalists.mean_calibration([]) == {}


def test_a_garbled_calibration_table_fails(tmp_path):
    path = tmp_path / "calibration.json"
    path.write_text('{"run": "r", "nets": {"x1": [0, 1]}}')
    with pytest.raises(sizing.SizingError, match="x1"):
        sizing.load_calibration(path)
    path.write_text("{")
    with pytest.raises(sizing.SizingError):
        sizing.load_calibration(path)
    path.write_text('{"nets": {"x1": [1, 1]}}')
    with pytest.raises(sizing.SizingError):
        sizing.load_calibration(path)
    assert sizing.load_calibration(tmp_path / "none.json") == ({}, None)


# shifts that two finalists agree on

@pytest.mark.parametrize("a, b, kind, agreed", [
    (1.0, 1.2, "offset", True), (1.2, 1.0, "offset", True), (1.0, 1.34, "offset", False),
    (1.34, 1.0, "offset", False), (0.0, 0.0, "offset", True), (1.0, 1.0, "factor", True),
    (1.1, 1.125, "factor", True), (1.1, 1.2, "factor", False), (0.0, 0.3, "offset", False)])
def test_two_shifts_agree_within_a_quarter_of_the_larger(a, b, kind, agreed):
    assert finalists.agree(a, b, kind) is agreed


def test_a_shift_is_used_only_where_two_finalists_of_different_pair_width_agree():
    one = {"dc_gain": ("offset", 0.2, True, ""), "gbw": ("factor", 1.05, True, "")}
    two = {"dc_gain": ("offset", 0.24, True, ""), "gbw": ("factor", 1.5, True, "")}
    same_width = finalists.agreed_shifts([("a", 40.0, one), ("b", 40.0, two)])
    assert same_width == {}
    found = finalists.agreed_shifts([("a", 40.0, one), ("b", 80.0, two)])
    assert set(found) == {"dc_gain"}
    assert found["dc_gain"][1] == 0.24
    assert finalists.agreed_shifts([("b", 80.0, two), ("a", 40.0, one)])["dc_gain"][1] == 0.24


# the finalists of a round

@dataclasses.dataclass
class Picked:
    index: int
    width: float
    current: float
    violation: float

    @property
    def design(self):
        return {"devices": {"m1": {"w": self.width}, "x": self.index}, "integrator": {}}

    @property
    def feasible(self):
        return self.violation <= 0

    def objectives(self):
        return (self.current, 1.0)

    def total_violation(self):
        return max(0.0, self.violation)


def test_finalists_are_feasible_by_current_then_least_violating_with_a_second_pair_width():
    judged = [Picked(0, 40, 1.9, 0.5), Picked(1, 40, 1.7, 0.0), Picked(2, 40, 1.6, 0.0), Picked(3, 80, 1.95, 0.2)]
    assert [each.index for each in sizing.pick(judged, 2)] == [2, 3]
    assert [each.index for each in sizing.pick(list(reversed(judged)), 2)] == [2, 3]
    assert [each.index for each in sizing.pick(judged, 3)] == [2, 3, 1]
    assert [each.index for each in sizing.pick(judged, 1)] == [2]
    taken = {sizing.design_text(judged[2].design)}
    assert [each.index for each in sizing.pick(judged, 2, taken)] == [1, 3]
    assert sizing.pick([], 2) == [] and sizing.pick(judged, 0) == []


def test_a_garbled_sizing_budget_fails():
    with pytest.raises(sizing.SizingError):
        sizing.parse_budget("extraction=many")
    with pytest.raises(sizing.SizingError):
        sizing.parse_budget("finals=3")
    search_limits, final_limits = sizing.parse_budget("screening=10,extraction=0")
    assert search_limits["screening"] == 10 and final_limits["extraction"] == 0
    budget = sizing.FinalBudget({"extraction": 336})
    assert budget.fits("extraction", 336) and not budget.fits("extraction", 337)
    budget.charge("extraction", 336)
    with pytest.raises(sizing.SizingError):
        budget.charge("extraction", 1)


# an empty finalist set

def test_a_sizing_with_no_finalist_fails_naming_it_and_leaves_the_design_file(tmp_path, seeded):
    seeded(tmp_path / "store")
    design_out = tmp_path / "miller_opamp.json"
    design_out.write_text("left as it is\n")
    command = [sys.executable, "-m", "hibit.optimise.sizing", "--seed", "5", "--population", "3", "--offspring", "2",
               "--initial", "3", "--budget", "screening=40,full=260,settling=90,guesses=0,extraction=0",
               "--workers", "2", "--command", f"{sys.executable} {STUB}",
               "--parsers", f"fast={FAST_NAMES};integrator=integrator", "--no-guesses",
               "--store", str(tmp_path / "store"), "--out", str(tmp_path / "out"), "--pareto", "",
               "--calibration", str(tmp_path / "none.json"), "--design-out", str(design_out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT / "src"), "HOME": str(tmp_path)})
    assert done.returncode == 1, done.stderr
    assert "no finalist meets every row" in done.stderr and "no finalist was judged" in done.stderr
    assert "the extraction budget cannot pay for a finalist" in done.stdout
    assert design_out.read_text() == "left as it is\n"
    summary = json.loads((tmp_path / "out" / "summary.json").read_text())
    assert summary["finalists"] == [] and summary["final_used"] == {}
    assert (tmp_path / "out" / "search" / "pareto.png").stat().st_size > 1000


# the refinement's evaluations at a few places

SIM = """\
    import os
    if sys.argv[1] == "sim":
        bench, corner = sys.argv[3], sys.argv[5]
        vdd, temp = sys.argv[7].split("=")[1], sys.argv[9].split("=")[1]
        spec = pathlib.Path(f"build/signoff/miller_opamp.sim.{bench}/spec")
        (spec / bench / corner).mkdir(parents=True, exist_ok=True)
        (spec / bench / corner / "run.log").write_text("")
        value = os.environ.get("STUB_SETTLING", "0.04")
        (spec / "values.csv").write_text("row,where,value,unit,netlist\\n"
                                         f"settling,{corner} temp={temp} vdd={vdd},{value},%,layout\\n"
                                         f"supply_current,{corner} temp={temp} vdd={vdd},1.5,mA,layout\\n")
        print("Not a sign-off.")
    """


def places_of(condition_names, rows=("settling", "supply_current")):
    return {(name, condition, vicm) for name in rows for condition, vicm in ROW[name].places(0.9)
            if condition.name in condition_names}


@pytest.mark.parametrize("value, feasible", [("0.04", True), ("0.0501", False), ("garbled", False)])
def test_a_design_is_evaluated_at_a_few_places_by_signoff_sim(tmp_path, monkeypatch, value, feasible):
    monkeypatch.setattr(finalists, "build", lambda design, folder, config=None: folder.mkdir(parents=True, exist_ok=True) or folder)
    monkeypatch.setenv("STUB_SETTLING", value)
    command = stub_signoff(tmp_path, SIM)
    judge = finalists.Finalists(ROWS, store_module.Store(tmp_path / "store"), 1, tmp_path / "finalists", command)
    places = finalists.Places(judge)
    chosen = places_of({"ss_3V_85C", "ff_3.6V_-40C"})
    found = places.evaluate(design_file.load(), chosen)
    assert found.feasible is feasible
    # settling on the integrator bench and the current on the ac bench, each at two conditions
    assert found.runs == 4 and found.current == (math.inf if value == "garbled" else 1.5)
    assert {place[0] for place in found.places} == {"settling", "supply_current"}
    again = places.evaluate(design_file.load(), chosen)
    assert again.runs == 0 and again.violation == found.violation
