import concurrent.futures
import dataclasses
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from hibit import ROOT, design as design_file, spec
from hibit.optimise import judge, store

STUB = ROOT / "tests" / "cases" / "stub_ngspice.py"
COMMAND = (sys.executable, str(STUB))
FAST_NAMES = ("op_tries,pinned,idd_ma,vocm_error_mv,ac_gain_db,ac_gbw_mhz,ac_pm_deg,noise_vn_uvrms,"
              "loop_ugf_mhz,loop_pm_deg,loop_cm_pm_deg,sat_margin_mv")
PARSERS = {"fast": FAST_NAMES, "integrator": "integrator"}
ROWS = judge.load_rows()[0]


def row(name):
    return next(each for each in ROWS if each.name == name)


def stub_judge(tmp_path, executor, rows=ROWS, **extra):
    return judge.Judge(executor, store.Store(tmp_path / "store"), rows, wiring_estimate=False, command=COMMAND,
                       parsers=PARSERS, inner_guesses=False, work=tmp_path / "work", **extra)


def worsts(judgement):
    return {name: (outcome.worst, outcome.at[0].name, outcome.at[1]) for name, outcome in judgement.outcomes.items()}


def runs_stored(folder):
    return len(list((Path(folder) / "runs").glob("*/*.json")))


@pytest.fixture(autouse=True)
def stub_environment(monkeypatch):
    for name in ("STUB_COUNT", "STUB_SLEEP", "STUB_KILL_AT", "STUB_SIGNAL_AT", "STUB_FAIL_TEMP", "STUB_NO_RAW"):
        monkeypatch.delenv(name, raising=False)


# worst over conditions

@pytest.mark.parametrize("name, values, worst", [
    ("phase_margin", (61.0, 62.0), 61.0),
    ("phase_margin", (62.0, 61.0), 61.0),
    ("input_noise", (9.0, 8.0), 9.0),
    ("input_noise", (8.0, 9.0), 9.0),
    ("servo_operating_point", (-4.9, 4.95), 4.95),
    ("servo_operating_point", (4.95, -4.9), 4.95),
    ("servo_operating_point", (-4.95, 4.9), -4.95),
])
def test_worst_in_both_orders(name, values, worst):
    chosen = row(name)
    where = chosen.conditions[:2]
    outcome = judge.worst_of(chosen, {(where[0], 0.9): values[0], (where[1], 0.9): values[1]})
    assert outcome.worst == worst
    assert outcome.at[0] == where[values.index(worst)]


@pytest.mark.parametrize("missing", [None, math.nan])
@pytest.mark.parametrize("first", [True, False])
def test_missing_figure_first_or_last_is_the_worst(missing, first):
    chosen = row("gbw")
    where = list(chosen.conditions[:3])
    figures = [200.0, 150.0, 180.0]
    figures[0 if first else 2] = missing
    outcome = judge.worst_of(chosen, {(condition, 0.9): value for condition, value in zip(where, figures)})
    assert outcome.violation == math.inf
    assert outcome.at[0] == where[0 if first else 2]
    assert math.isnan(outcome.worst)


@pytest.mark.parametrize("name", [each.name for each in ROWS])
def test_just_inside_and_just_past_each_bound(name):
    chosen = row(name)
    for bound, sense in ((chosen.low, 1), (chosen.high, -1)):
        if bound is None:
            continue
        step = 1e-6 * max(1.0, abs(bound))
        assert chosen.violation(bound + sense * step) <= 0
        assert chosen.violation(bound - sense * step) > 0


def test_binding_rows_carry_the_plans_margins():
    assert row("dc_gain").low == 69.0
    assert row("gbw").low == pytest.approx(132.0)
    assert row("phase_margin").low == 60.0
    assert row("phase_margin_icm").low == 60.0
    assert row("input_noise").high == pytest.approx(18.0)
    assert row("supply_current").high == pytest.approx(1.8)
    assert row("settling").high == pytest.approx(0.05)
    assert row("cm_phase_margin").low == 45


def test_icm_rows_run_at_both_ends_of_the_input_range():
    assert row("saturation_margin_icm").vicms == (0.6, 1.2)
    assert row("saturation_margin").vicms == (None,)
    assert len(row("settling").conditions) == 28


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(spec.SpecError):
        judge.load_rows(path)


def test_a_bound_that_is_no_number_fails(tmp_path):
    text = (ROOT / "signoff" / "miller_opamp.limits.toml").read_text().replace("min = 66\n", 'min = "66"\n', 1)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(judge.JudgeError, match="not a number"):
        judge.load_rows(path)


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text("[[spec]\n")
    with pytest.raises(judge.JudgeError):
        judge.load_rows(config=path)


# runs through the stub

def test_a_failed_run_makes_the_candidate_infeasible(tmp_path, monkeypatch):
    monkeypatch.setenv("STUB_FAIL_TEMP", "85")
    with concurrent.futures.ProcessPoolExecutor(2) as pool:
        judgement = stub_judge(tmp_path, pool).judge(design_file.load())
    # 14 conditions at 85 C, each with three fast decks and one integrator run
    assert len(judgement.failed) == 56
    assert not judgement.feasible
    assert judgement.outcomes["settling"].violation == math.inf
    assert judgement.outcomes["settling"].at[0].temp == 85
    assert all("error: no good operating point after 3 solves" in failure for failure in judgement.failed)


def test_a_missing_figure_fails_the_run(tmp_path):
    with concurrent.futures.ProcessPoolExecutor(2) as pool:
        checker = stub_judge(tmp_path, pool)
        checker.parsers = {"fast": FAST_NAMES + ",noise_psd_1k_nv_rthz", "integrator": "integrator"}
        judgement = checker.judge(design_file.load())
    assert len(judgement.failed) == 84
    assert all("noise_psd_1k_nv_rthz" in failure for failure in judgement.failed)
    assert judgement.outcomes["dc_gain"].violation == math.inf
    assert judgement.outcomes["settling"].violation < math.inf


def test_a_missing_raw_file_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("STUB_NO_RAW", "1")
    with concurrent.futures.ProcessPoolExecutor(2) as pool:
        judgement = stub_judge(tmp_path, pool).judge(design_file.load())
    # the integrator deck writes run.raw, the fast deck nothing
    assert len(judgement.failed) == 28
    assert all("no raw file" in failure for failure in judgement.failed)
    assert judgement.outcomes["settling"].violation == math.inf
    assert judgement.outcomes["phase_margin"].violation < math.inf


def test_stored_runs_are_not_run_again(tmp_path, monkeypatch):
    count = tmp_path / "count"
    monkeypatch.setenv("STUB_COUNT", str(count))
    with concurrent.futures.ProcessPoolExecutor(2) as pool:
        first = stub_judge(tmp_path, pool).judge(design_file.load())
        assert len(count.read_text().splitlines()) == 112
        assert first.runs == {"full": 84, "settling": 28}
        again = stub_judge(tmp_path, pool).judge(design_file.load())
    assert len(count.read_text().splitlines()) == 112
    assert again.reused == {"full": 84, "settling": 28} and not again.runs
    assert worsts(again) == worsts(first)


def test_a_run_ended_by_a_signal_is_run_again_and_not_stored(tmp_path, monkeypatch):
    count = tmp_path / "count"
    monkeypatch.setenv("STUB_COUNT", str(count))
    monkeypatch.setenv("STUB_SIGNAL_AT", "5")
    with concurrent.futures.ProcessPoolExecutor(2) as pool:
        judgement = stub_judge(tmp_path, pool).judge(design_file.load())
    assert len(count.read_text().splitlines()) == 113
    assert runs_stored(tmp_path / "store") == 112
    monkeypatch.delenv("STUB_SIGNAL_AT")
    with concurrent.futures.ProcessPoolExecutor(2) as pool:
        clean = stub_judge(tmp_path / "clean", pool).judge(design_file.load())
    assert worsts(judgement) == worsts(clean)


def test_the_guard_stops_the_judgement_naming_the_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("STUB_SLEEP", "3")
    with concurrent.futures.ProcessPoolExecutor(2) as pool:
        with pytest.raises(judge.GuardError, match=r"(fast|integrator) at \S+, vicm [0-9.]+ V ran past the guard"):
            stub_judge(tmp_path, pool, guard_s=0.5).judge(design_file.load())
    assert runs_stored(tmp_path / "store") == 0


KILLED = """
import concurrent.futures, json, sys
from pathlib import Path
sys.path.insert(0, sys.argv[3])
import test_judge
from hibit import design
with concurrent.futures.ProcessPoolExecutor(2) as pool:
    found = test_judge.stub_judge(Path(sys.argv[1]), pool).judge(design.load())
Path(sys.argv[2]).write_text(json.dumps(test_judge.worsts(found)))
"""


def test_a_judgement_killed_part_way_resumes_with_the_same_figures(tmp_path):
    def judged(folder, **environment):
        out = folder / "figures.json"
        folder.mkdir(exist_ok=True)
        done = subprocess.run([sys.executable, "-c", KILLED, str(folder), str(out), str(Path(__file__).parent)],
                              env=os.environ | {"PYTHONPATH": str(ROOT / "src")} | environment,
                              start_new_session=True, capture_output=True, text=True)
        return done, out

    killed = tmp_path / "killed"
    done, out = judged(killed, STUB_COUNT=str(tmp_path / "count_killed"), STUB_KILL_AT="40")
    assert done.returncode != 0 and not out.exists()
    stored = runs_stored(killed / "store")
    assert 0 < stored < 112

    done, out = judged(killed, STUB_COUNT=str(tmp_path / "count_resumed"))
    assert done.returncode == 0, done.stderr
    assert len((tmp_path / "count_resumed").read_text().splitlines()) == 112 - stored

    whole = tmp_path / "whole"
    done, whole_out = judged(whole)
    assert done.returncode == 0, done.stderr
    assert json.loads(out.read_text()) == json.loads(whole_out.read_text())


def test_dask_and_the_process_pool_agree(tmp_path):
    from dask import distributed

    # a few conditions of two rows, so that both decks run on both executors
    rows = [dataclasses.replace(row(name), conditions=row(name).conditions[:4]) for name in ("phase_margin", "settling")]
    landed = design_file.load()
    other = json.loads(json.dumps(landed))
    other["integrator"] = {"cs_pf": 0.5, "cf_pf": 1.0}
    other["devices"]["m5"]["w"] = 176.0
    candidates = [landed, other]
    with concurrent.futures.ProcessPoolExecutor(2) as pool:
        pooled = [worsts(stub_judge(tmp_path / "pool", pool, rows).judge(each)) for each in candidates]
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        with distributed.Client(cluster) as client:
            spread = [worsts(stub_judge(tmp_path / "dask", client.get_executor(), rows).judge(each)) for each in candidates]
    assert spread == pooled
    assert pooled[0] != pooled[1]


def test_the_command_line_fails_on_a_missing_or_garbled_design(tmp_path, capsys):
    assert judge.main([str(tmp_path / "none.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "miller_opamp", "devices": {')
    assert judge.main([str(garbled)]) == 1
    assert "not JSON" in capsys.readouterr().err


def inside(chosen, past=False):
    """A figure just inside the row's aim, or just past it."""
    bound, sense = (chosen.low, 1) if chosen.low is not None else (chosen.high, -1)
    step = 1e-6 * max(1.0, abs(bound)) * (-1 if past else 1)
    return bound + sense * step


@pytest.mark.parametrize("name", [None, *(each.name for each in ROWS)])
def test_a_candidate_just_inside_every_margin_is_feasible_and_one_just_past_any_is_not(name):
    outcomes = {}
    for each in ROWS:
        value = inside(each, past=each.name == name)
        outcomes[each.name] = judge.worst_of(each, {(each.conditions[0], 0.9): value})
    judgement = judge.Judgement("case", outcomes, {}, {}, [], 0.0)
    assert judgement.feasible == (name is None)


def test_a_scheduler_that_does_not_answer_fails_clearly():
    with pytest.raises(judge.JudgeError, match="no dask scheduler answers at tcp://127.0.0.1:9"):
        judge.executor_for("tcp://127.0.0.1:9", timeout=2)


def test_a_designs_runs_keep_their_keys_when_its_guesses_come_from_the_store(tmp_path):
    # the guesses' nodes come back from the store in another order than the solve gives them
    landed = design_file.load()
    with concurrent.futures.ProcessPoolExecutor(2) as executor:
        solved = judge.Judge(executor, store.Store(tmp_path / "store"), ROWS, work=tmp_path / "work").prepare(landed)
        stored = judge.Judge(executor, store.Store(tmp_path / "store"), ROWS, work=tmp_path / "work").prepare(landed)
    assert solved.error is None and stored.error is None
    assert [job["key"] for job in solved.jobs.values()] == [job["key"] for job in stored.jobs.values()]
