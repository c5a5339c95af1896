import json
import math
import shutil
import subprocess

import pytest

from hibit import ROOT, conditions, design as design_file, runner
from hibit.equations import agreement, devices, predict, start

# figures that the equations miss at tt, each with its reason; the test still runs and reports them
MISSES = {}


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    condition = conditions.typical()
    design = design_file.load()
    equation = predict.evaluate(design, condition, devices.load(condition))
    simulated = agreement.simulate(design_file.PATH, condition, tmp_path_factory.mktemp("agreement"))
    return {item.figure: item for item in agreement.compare(equation, simulated)}


@pytest.mark.parametrize("figure", [check[0] for check in agreement.CHECKS])
def test_equations_agree_with_ngspice_at_tt(compared, figure):
    item = compared[figure]
    if figure in MISSES and not item.within:
        pytest.xfail(f"listed miss: {MISSES[figure]} (equations {item.equation:.4g}, ngspice {item.simulation:.4g})")
    assert item.within, (f"{figure}: equations {item.equation:.4g}, ngspice {item.simulation:.4g}, "
                         f"allowed {item.tolerance_text()}")


@pytest.fixture(scope="module")
def worst(tmp_path_factory):
    return {row: (where, item) for row, where, item in
            agreement.worst_conditions(design_file.PATH, tmp_path_factory.mktemp("worst"))}


WORST_MISSES = {}


@pytest.mark.parametrize("row", agreement.WORST_ROWS)
def test_equations_agree_with_ngspice_at_the_worst_condition(worst, row):
    where, item = worst[row]
    if row in WORST_MISSES and not item.within:
        pytest.xfail(f"listed miss: {WORST_MISSES[row]} (equations {item.equation:.4g}, ngspice {item.simulation:.4g})")
    assert item.within, (f"{row} at {where.name}: equations {item.equation:.4g}, ngspice {item.simulation:.4g}, "
                         f"allowed {item.tolerance_text()}")


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    return {item["fault"]: item for item in agreement.faults(design_file.load(), tmp_path_factory.mktemp("faults"))}


@pytest.mark.parametrize("fault", [entry[0] for entry in agreement.FAULTS])
def test_faulted_figure_agrees_with_ngspice_at_its_worst_condition(faulted, fault):
    item = faulted[fault]
    ratio = item["equation"] / item["simulation"]
    assert 1 / 1.25 <= ratio <= 1.25, f"{fault}: equations {item['equation']:.4g}, ngspice {item['simulation']:.4g}"


def test_a_fault_that_cannot_trip_is_listed_as_a_miss(faulted):
    pending = (ROOT / "signoff/pending").read_text()
    for name, item in faulted.items():
        listed = f"miller_opamp:faults:{name}" in pending
        assert listed == (not item["trips"]), f"{name}: trips {item['trips']}, listed on signoff/pending {listed}"


@pytest.mark.parametrize("fault", [entry[0] for entry in agreement.FAULTS])
def test_the_equations_fault_is_the_planted_patch(tmp_path, fault):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    patch = ROOT / "tests/faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True)
    names = next(entry[1] for entry in agreement.FAULTS if entry[0] == fault)
    assert design_file.load(tmp_path / "designs/miller_opamp.json") == agreement.halved(design_file.load(), names)


def test_committed_start_point_is_what_the_equations_give():
    found = json.loads(start.PATH.read_text())
    assert found["generated"].startswith("by python -m hibit.equations.start")
    design = {key: value for key, value in found.items() if key not in ("generated", "start")}
    design_file.check(design, start.PATH)
    results = predict.over(design)
    for row, item in found["start"]["rows"].items():
        if row == "saturation_margin":
            value, where = runner.worst(results, "sat_margin_mv", "min")
        else:
            figure, sense, _, _ = start.targets()[row]
            value, where = runner.worst(results, figure, sense)
        assert value == pytest.approx(item["worst"], rel=1e-3, abs=1e-4), row
        assert where.name == item["at"], row
    # a start below weak inversion stands only where the first weakly inverted attempt failed or fell short
    first = found["start"]["attempts"][0]
    assert found["start"]["pair_gm_id_at_tt"] >= start.WEAK_INVERSION or first.get("failed") or first.get("unmet")


# the settling model against the integrator bench; a listed miss still runs and reports its figures
INTEGRATOR_MISSES = {
    ("worst", "kick_mv"): "the model's kick is about twice the bench's everywhere (381 mV against 183 mV at ss, "
                          "3.0 V, 85 C in the run of 2026-12-24, just past the factor of 2): the model moves the step "
                          "onto the summing nodes at once, where the bench's switches and clock edges spread it",
}


@pytest.fixture(scope="module")
def integrator_compared(tmp_path_factory):
    return agreement.integrator_rows(design_file.PATH, tmp_path_factory.mktemp("integrator"))


@pytest.mark.parametrize("index", range(6))
def test_settling_model_agrees_with_the_integrator_bench(integrator_compared, index):
    assert len(integrator_compared) == 6, "tt and two worst conditions, error and kick at each"
    where, item, _ = integrator_compared[index]
    place = "tt" if where == conditions.typical() else "worst"
    reason = INTEGRATOR_MISSES.get((place, item.figure))
    if reason and not item.within:
        pytest.xfail(f"listed miss: {reason} (equations {item.equation:.4g}, ngspice {item.simulation:.4g} "
                     f"at {where.name})")
    assert item.within, (f"{item.figure} at {where.name}: equations {item.equation:.4g}, ngspice "
                         f"{item.simulation:.4g}, allowed {item.tolerance_text()}")
