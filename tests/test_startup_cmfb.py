import concurrent.futures
import json
import shutil
import time
import tomllib
from pathlib import Path

import pytest

from hibit import ROOT, conditions, design as design_file, netlist, runner

CASES = tomllib.loads((Path(__file__).resolve().parent / "cases/startup_cmfb.toml").read_text())
WORK = ROOT / "build/tests/startup_cmfb"
SCHEMATIC = ROOT / "build/netlist/miller_opamp.spice"
EXTRACTED = ROOT / "build/extracted/miller_opamp.spice"
BENCHES = ("startup", "cmfb")
WORKERS = 2


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "these benches need ngspice"


def chosen():
    found = []
    for entry in CASES["condition"]:
        matches = [condition for condition in conditions.binding()
                   if (condition.corner, condition.vdd, condition.temp) == (entry["corner"], entry["vdd"], entry["temp"])]
        assert len(matches) == 1, f"{entry} is not exactly one condition of the binding rows"
        found.append(matches[0])
    return found


CONDITIONS = chosen()
NETLISTS = ["schematic"] + (["extracted"] if EXTRACTED.exists() else [])


def leaky_copy(source, name, leak, without=None):
    """The netlist with a leak inside the block, and without one device's instance line."""
    lines = source.read_text().splitlines(keepends=True)
    kept = [line for line in lines if without is None or line.split()[:1] != [without]]
    assert len(kept) == len(lines) - (without is not None), f"{source} has no single instance {without}"
    text = "".join(kept).replace(".ends miller_opamp", f"{leak}\n.ends miller_opamp")
    return netlist.write(WORK / f"miller_opamp_{name}.spice", text)


def timed_run(deck, folder, netlist_path, condition):
    start = time.monotonic()
    try:
        return runner.run(deck, folder, netlist_path, condition), time.monotonic() - start
    except runner.RunError as error:
        return error, time.monotonic() - start


@pytest.fixture(scope="module")
def figures():
    """{(netlist, bench, condition name): (values or the run's error, seconds)} of every run that the tests read."""
    design = design_file.load()
    if not SCHEMATIC.exists():
        netlist.write(SCHEMATIC, netlist.render_netlist(design))
    decks = {bench: netlist.write(WORK / f"{bench}.sp", netlist.render_bench(bench, design)) for bench in BENCHES}
    netlists = {"schematic": SCHEMATIC, "extracted": EXTRACTED}
    planted = CASES["planted"]
    netlists["leak"] = leaky_copy(SCHEMATIC, "leak", planted["leak"])
    netlists["planted"] = leaky_copy(SCHEMATIC, "planted", planted["leak"], planted["device"])

    jobs = [(name, bench) for name in NETLISTS for bench in BENCHES] + [(name, planted["bench"]) for name in ("leak", "planted")]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {(name, bench, condition.name): pool.submit(timed_run, decks[bench], WORK / name / bench / condition.name,
                                                               netlists[name], condition)
                   for name, bench in jobs for condition in CONDITIONS}
        found = {key: future.result() for key, future in futures.items()}

    summary = {"/".join(key): {"seconds": round(seconds, 1),
                               **({"error": str(values)} if isinstance(values, Exception) else values)}
               for key, (values, seconds) in found.items()}
    (WORK / "figures.json").write_text(json.dumps(summary, indent=1) + "\n")
    for key, entry in summary.items():
        print(key, entry)
    return found


def values_of(figures, key):
    values, _ = figures[key]
    if isinstance(values, Exception):
        pytest.fail(str(values))
    return values


CHECKS = [(name, condition, bench, figure, bound)
          for name in NETLISTS for condition in CONDITIONS for bench in BENCHES
          for figure, bound in CASES[bench].items()]


@pytest.mark.parametrize("name, condition, bench, figure, bound", CHECKS,
                         ids=[f"{check[0]}-{check[1].name}-{check[2]}.{check[3]}" for check in CHECKS])
def test_figure(figures, name, condition, bench, figure, bound):
    value = values_of(figures, (name, bench, condition.name)).get(figure)
    assert value is not None, f"{bench} printed no {figure}"
    if "min" in bound:
        assert value >= bound["min"], f"{figure} = {value:g}, below {bound['min']:g}"
    if "max" in bound:
        assert value <= bound["max"], f"{figure} = {value:g}, above {bound['max']:g}"
    if "magnitude_max" in bound:
        assert abs(value) <= bound["magnitude_max"], f"{figure} = {value:g}, beyond +/-{bound['magnitude_max']:g}"


def start_currents(figures, name):
    planted = CASES["planted"]
    return {condition.name: values_of(figures, (name, planted["bench"], condition.name))[planted["figure"]] for condition in CONDITIONS}


def test_start_up_overcomes_a_leak(figures):
    bound = CASES[CASES["planted"]["bench"]][CASES["planted"]["figure"]]["min"]
    found = start_currents(figures, "leak")
    assert min(found.values()) >= bound, f"the bias did not start against the leak: {found}"


def test_planted_start_up_fault_fails(figures):
    bound = CASES[CASES["planted"]["bench"]][CASES["planted"]["figure"]]["min"]
    found = start_currents(figures, "planted")
    assert min(found.values()) < bound, f"the bias started without {CASES['planted']['device']} at every condition: {found}"
