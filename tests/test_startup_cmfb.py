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

pytestmark = pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is not installed")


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


def planted_copy(source, device):
    """The netlist without one device's instance line."""
    lines = source.read_text().splitlines(keepends=True)
    kept = [line for line in lines if line.split()[:1] != [device]]
    assert len(kept) == len(lines) - 1, f"{source} has no single instance {device}"
    return netlist.write(WORK / f"miller_opamp_without_{device}.spice", "".join(kept))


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
    netlists["planted"] = planted_copy(SCHEMATIC, CASES["planted"]["device"])

    jobs = [(name, bench) for name in NETLISTS for bench in BENCHES] + [("planted", CASES["planted"]["bench"])]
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


def test_planted_start_up_fault_fails(figures):
    planted = CASES["planted"]
    bound = CASES[planted["bench"]][planted["figure"]]["min"]
    found = {condition.name: values_of(figures, ("planted", planted["bench"], condition.name))[planted["figure"]]
             for condition in CONDITIONS}
    assert min(found.values()) < bound, f"the bias started without {planted['device']} at every condition: {found}"
