"""The finalists: the best fully judged designs of the search, laid out by the generator, extracted and judged by
sign-off on the extracted netlist at every condition of every row, the start-up and cmfb benches included.

Each finalist is built in a folder of its own that sign-off reads as a project root: the design file, its netlist,
benches and layout, and copies of the sign-off configuration and the locked limits. `signoff run --only spec` then
extracts the layout with wire resistance and runs every bench there, so the figures are sign-off's own. A finalist's
figures are stored under a hash of everything that decides them, so a resumed or repeated sizing reads them back.
"""

import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

from .. import ROOT, conditions, design as design_file, netlist, spec, wiring
from ..layout import generator, magic
from . import compare, judge as judge_module, store as store_module

FOLDER = store_module.FOLDER / "finalists"
CONFIG = ROOT / "signoff" / "miller_opamp.toml"
BENCHES = ("ac", "loop", "noise", "startup", "cmfb", "integrator")
SIGNOFF = ("signoff",)
# the modules whose code makes a finalist's figures: the layout, the benches and the saturation reader that
# sign-off runs after each ac run
SOURCES = ("layout/generator.py", "layout/geometry.py", "netlist.py", "guesses.py", "saturation.py")


class FinalistError(RuntimeError):
    pass


def load_rows(limits=None, config=CONFIG):
    """Every row that sign-off gates on, with the plan's margins on the binding rows: the stretch rows alone are
    left out."""
    rows, left = judge_module.load_rows(limits, config, benches=BENCHES)
    unknown = {name: reason for name, reason in left.items() if "stretch" not in reason}
    if unknown:
        raise FinalistError(f"rows of no bench of the finalists: {', '.join(sorted(unknown))}")
    return rows


def run_count(rows, vicm):
    """The runs of one extracted judgement: one for each bench, condition and input common mode."""
    return len({(row.bench, condition, at) for row in rows for condition, at in row.places(vicm)})


# the finalist's project folder

def _config_text(config=CONFIG):
    """The configuration with its include pointing at the copy of the limits beside it."""
    text = Path(config).read_text()
    found = tomllib.loads(text)
    include = found.get("include")
    if not include:
        raise FinalistError(f"{config}: no include of the locked limits")
    return text, Path(include).name


def build(design, folder, config=CONFIG):
    """Write the design's project folder: design file, netlist, benches, layout (GDS, LEF and .mag by Magic) and
    the configuration with its limits. Returns the folder."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    for part in ("designs", "signoff", "build/netlist", "build/benches", "build/layout"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    design_file.check(design, "finalist")
    (folder / "designs" / "miller_opamp.json").write_text(json.dumps(design, indent=1) + "\n")
    text = netlist.render_netlist(design)
    (folder / "build" / "netlist" / "miller_opamp.spice").write_text(text)
    for name in BENCHES:
        (folder / "build" / "benches" / f"{name}.sp").write_text(netlist.render_bench(name, design))
    script, _ = generator.tcl_script(design, text)
    tcl = folder / "build" / "layout" / "miller_opamp.tcl"
    tcl.write_text(script)
    magic.run(tcl, root=folder)
    config_text, limits_name = _config_text(config)
    include = tomllib.loads(config_text)["include"]
    (folder / "signoff" / Path(config).name).write_text(config_text)
    (folder / include).parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / include, folder / include)
    # the ac bench's post script runs the project's own Python from the root
    venv = folder / ".venv"
    if not venv.exists():
        venv.symlink_to(ROOT / ".venv")
    return folder


def key(design, config=CONFIG, command=SIGNOFF):
    """A hash of what decides a finalist's figures: the design, the code that draws and benches it, the
    configuration and limits, the models of every condition and the sign-off command's version."""
    package = Path(netlist.__file__).parent
    templates = sorted((ROOT / "templates").rglob("*.j2"))
    config_text, _ = _config_text(config)
    include = tomllib.loads(config_text)["include"]
    parts = {"design": design, "sources": [(package / name).read_text() for name in SOURCES],
             "templates": [path.read_text() for path in templates], "config": config_text,
             "limits": (ROOT / include).read_text(),
             "models": [store_module.models_hash(condition) for condition in conditions.binding()],
             "signoff": _version(tuple(command))}
    return "finalist_" + hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()


def _version(command):
    try:
        done = subprocess.run([*command, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise FinalistError(f"{command[0]} is not on PATH") from None
    found = (done.stdout + done.stderr).strip().splitlines()
    if done.returncode or not found:
        raise FinalistError(f"{' '.join(command)} --version printed no version")
    return found[0]


def run_signoff(folder, workers, command=SIGNOFF, config=CONFIG):
    """Run sign-off's spec check in the finalist's folder. Returns (values.csv or None, extracted netlist or None,
    runs, seconds, verdict). A verdict that failed rows is a judgement, and a run that leaves no values or no
    extracted netlist makes the finalist infeasible; a run ended by a signal is an error and is not stored."""
    folder = Path(folder)
    started = time.monotonic()
    argv = [*command, "run", f"signoff/{Path(config).name}", "--only", "spec", "-j", str(workers)]
    try:
        done = subprocess.run(argv, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise FinalistError(f"{command[0]} is not on PATH") from None
    seconds = round(time.monotonic() - started, 1)
    output = done.stdout + done.stderr
    (folder / "signoff.log").write_text(output)
    if done.returncode < 0:
        raise FinalistError(f"sign-off in {folder} was ended by signal {-done.returncode}; nothing of it is stored")
    last = output.strip().splitlines()[-1] if output.strip() else ""
    if not re.match(r"SIGNOFF (PASS|OPEN|FAIL|PARTIAL)\b", last):
        last = f"no verdict (exit {done.returncode}: {last or 'no output'})"
    out = folder / "build" / "signoff" / "miller_opamp"
    values = out / "spec" / "values.csv"
    extracted = out / "netlists" / "miller_opamp.spice"
    runs = len(list((out / "spec").glob("*/*/run.log")))
    return (values if values.is_file() else None), (extracted if extracted.is_file() else None), runs, seconds, last


# the judgement of the extracted figures

@dataclasses.dataclass
class Finalist:
    name: str
    design: dict
    outcomes: dict  # row: judge.Outcome
    runs: int
    seconds: float
    verdict: str
    nets: dict  # net: extracted figures (wiring.extracted_nets)
    error: str | None = None

    @property
    def feasible(self):
        return self.error is None and all(outcome.violation <= 0 for outcome in self.outcomes.values())

    def current(self):
        return worst_current(self.outcomes)

    def missed(self):
        """{row: [(condition name, vicm, figure)]} of every place where a row misses its aim."""
        found = {}
        for name, outcome in self.outcomes.items():
            if outcome.violation > 0:
                found[name] = [(condition.name, vicm, value) for (condition, vicm), value in outcome.values.items()
                               if outcome.row.violation(value) > 0]
        return found

    def values(self):
        return values_of(self.outcomes)


def values_of(outcomes):
    """{row: {'condition vicm=v': figure}} of outcomes, the form of sign-off's values read by compare."""
    return {name: {f"{condition.name} vicm={vicm:g}": value for (condition, vicm), value in outcome.values.items()}
            for name, outcome in outcomes.items()}


def worst_current(outcomes):
    outcome = outcomes.get("supply_current")
    return math.inf if outcome is None or outcome.violation == math.inf else outcome.worst


def judge(rows, table, design_vicm):
    """{row: Outcome} of sign-off's extracted values: each row's worst over all of its places. A place with no
    value counts as a failed run, so a missing figure never drops out."""
    return judge_at(rows, table, [(row.name, condition, vicm) for row in rows
                                  for condition, vicm in row.places(design_vicm)])


def failed(rows, design, name, error):
    outcomes = {row.name: judge_module.Outcome(row, {}, math.nan, (None, None), math.inf) for row in rows}
    return Finalist(name, design, outcomes, 0, 0.0, "none", {}, error)


class Finalists:
    """Extracted judgements of designs by sign-off, one folder each, stored like any run."""

    def __init__(self, rows, store=None, workers=None, folder=FOLDER, command=SIGNOFF, config=CONFIG):
        self.rows = rows
        self.store = store or store_module.Store()
        self.workers = workers or os.cpu_count() or 1
        self.folder = Path(folder)
        self.command = tuple(command)
        self.config = config
        self.runs = 0
        self.reused = 0

    def judge(self, design, name):
        """The Finalist of a design; a design that cannot be laid out or extracted is infeasible, never skipped."""
        name = re.sub(r"[^A-Za-z0-9_.-]+", "_", name)
        entry_key = key(design, self.config, self.command)
        entry = self.store.get(entry_key)
        if entry is None:
            entry = self._run(design, name)
            self.store.put(entry_key, entry)
            self.runs += entry.get("runs", 0)
        else:
            self.reused += entry.get("runs", 0)
        if not entry["ok"]:
            return failed(self.rows, design, name, entry["error"])
        outcomes = judge(self.rows, entry["values"], design["vicm"])
        return Finalist(name, design, outcomes, entry["runs"], entry["seconds"], entry["verdict"], entry["nets"])

    def _run(self, design, name):
        folder = self.folder / name
        try:
            build(design, folder, self.config)
        except (generator.LayoutError, design_file.DesignError) as error:
            return {"ok": False, "error": f"layout: {error}", "runs": 0}
        values, extracted, runs, seconds, verdict = run_signoff(folder, self.workers, self.command, self.config)
        if values is None:
            return {"ok": False, "error": f"sign-off wrote no values ({verdict}); see {folder}/signoff.log",
                    "runs": runs, "seconds": seconds}
        try:
            table = compare.read_values(values, design["vicm"])
        except compare.CompareError as error:
            return {"ok": False, "error": f"sign-off's values: {error}", "runs": runs, "seconds": seconds}
        if extracted is None:
            return {"ok": False, "error": "sign-off left no extracted netlist", "runs": runs, "seconds": seconds}
        try:
            nets = wiring.extracted_nets(Path(extracted).read_text())
        except wiring.WiringError as error:
            return {"ok": False, "error": f"the extracted netlist: {error}", "runs": runs, "seconds": seconds}
        return {"ok": True, "values": table, "runs": runs, "seconds": seconds, "verdict": verdict, "nets": nets,
                "folder": str(folder)}


# the wiring estimate's calibration

def calibration(design, nets):
    """{net: (c factor, r factor)} of extracted over estimated capacitance and resistance of each critical net."""
    estimated = wiring.estimate(design)
    found = {}
    for net in wiring.CRITICAL:
        if net not in nets:
            raise FinalistError(f"the extracted figures hold no net {net}")
        wire = estimated[net]
        c = nets[net]["c_total_ff"] / wire.c_ff if wire.c_ff > 0 else 1.0
        r = nets[net]["r_ohm"] / wire.r_ohm if wire.r_ohm > 0 else 1.0
        if not (math.isfinite(c) and math.isfinite(r) and c > 0 and r >= 0):
            raise FinalistError(f"net {net}: calibration c {c!r}, r {r!r} is not a positive number")
        found[net] = (round(c, 4), round(r, 4))
    return found


def mean_calibration(found):
    """The per-net geometric mean of the finalists' calibrations (resistance arithmetic, since it can be zero)."""
    if not found:
        return {}
    merged = {}
    for net in found[0]:
        cs = [each[net][0] for each in found]
        rs = [each[net][1] for each in found]
        merged[net] = (round(math.exp(sum(math.log(c) for c in cs) / len(cs)), 4), round(sum(rs) / len(rs), 4))
    return merged


# the shifts that two finalists agree on

AGREE = 0.25


def _neutral(kind):
    return 1.0 if kind in ("factor", "k") else 0.0


def agree(first, second, kind, share=AGREE):
    """Two measured shifts agree when both are neutral or each lies within share of the larger."""
    neutral = _neutral(kind)
    a, b = first - neutral, second - neutral
    if a == 0 and b == 0:
        return True
    if a * b < 0:
        return False
    return abs(a - b) <= share * max(abs(a), abs(b))


def agreed_shifts(measured, share=AGREE):
    """{row: (kind, value, used, note)} of the shifts that two finalists of different pair width agree on, the
    tighter of the two; measured is [(name, pair width, {row: (kind, value, used, note)})]. A row that no such
    pair agrees on is left out, and keeps the table's shift."""
    found = {}
    names = sorted({row for _, _, shifts in measured for row in shifts})
    for row in names:
        best = None
        for index, (name_a, width_a, shifts_a) in enumerate(measured):
            for name_b, width_b, shifts_b in measured[index + 1:]:
                if width_a == width_b or row not in shifts_a or row not in shifts_b:
                    continue
                kind, value_a, used_a, _ = shifts_a[row]
                _, value_b, used_b, _ = shifts_b[row]
                if not (used_a and used_b) or not agree(value_a, value_b, kind, share):
                    continue
                value = max(value_a, value_b)
                if best is None or value > best[1]:
                    best = (kind, value, True, f"{name_a} (pair {width_a:g} um) {value_a:g} and {name_b} "
                                               f"(pair {width_b:g} um) {value_b:g} agree within {share:.0%}")
        if best is not None:
            found[row] = best
    return found


def pair_width(design):
    device = design["devices"]["m1"]
    return round(device["w"], 3)


# the refinement's evaluations after extraction

def judge_at(rows, table, places):
    """{row: Outcome} over the given (row, condition, vicm) places alone, each missing figure a failed run."""
    outcomes = {}
    for row in rows:
        mine = [(condition, vicm) for name, condition, vicm in places if name == row.name]
        if not mine:
            continue
        found = table.get(row.name, {})
        values = {}
        for condition, vicm in mine:
            value = found.get(f"{condition.name} vicm={vicm:g}")
            values[condition, vicm] = value if value is not None and math.isfinite(value) else None
        outcomes[row.name] = judge_module.worst_of(row, values)
    return outcomes


def evaluation(outcomes, runs):
    """The refinement's Evaluation of outcomes: the worst current, the largest violation, each row's worst place."""
    from .refine import Evaluation

    violation = max((outcome.violation for outcome in outcomes.values()), default=math.inf)
    places = frozenset((name, *outcome.at) for name, outcome in outcomes.items() if outcome.at[0] is not None)
    return Evaluation(worst_current(outcomes), violation, places, runs)


class Places:
    """Sign-off's figures of a design at a few places, by `signoff sim` of each bench at each condition in the
    design's own folder, stored like the finalists' judgements."""

    def __init__(self, finalists):
        self.finalists = finalists
        self.rows = {row.name: row for row in finalists.rows}
        self.runs = 0

    def evaluate(self, design, places):
        design_key = key(design, self.finalists.config, self.finalists.command)
        folder = self.finalists.folder / f"trial_{design_key[9:21]}"
        table, runs = {}, 0
        for bench, condition in sorted({(self.rows[row].bench, condition) for row, condition, _ in places},
                                       key=lambda pair: (pair[0], pair[1].name)):
            entry_key = f"sim_{design_key}_{bench}_{condition.name}"
            entry = self.finalists.store.get(entry_key)
            if entry is None:
                entry = self._simulate(design, folder, bench, condition)
                self.finalists.store.put(entry_key, entry)
                runs += entry.get("runs", 0)
            if entry["ok"]:
                for row, values in entry["values"].items():
                    table.setdefault(row, {}).update(values)
        self.runs += runs
        return evaluation(judge_at(self.finalists.rows, table, places), runs)

    def _simulate(self, design, folder, bench, condition):
        if not (folder / "build" / "gds" / "miller_opamp.gds").is_file():
            try:
                build(design, folder, self.finalists.config)
            except (generator.LayoutError, design_file.DesignError) as error:
                return {"ok": False, "error": f"layout: {error}", "runs": 0}
        out = folder / "build" / "signoff" / f"miller_opamp.sim.{bench}"
        shutil.rmtree(out, ignore_errors=True)
        argv = [*self.finalists.command, "sim", f"signoff/{Path(self.finalists.config).name}", bench, "--corner",
                condition.corner, "--at", f"vdd={condition.vdd:g}", "--at", f"temp={condition.temp:g}"]
        try:
            done = subprocess.run(argv, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise FinalistError(f"{argv[0]} is not on PATH") from None
        if done.returncode < 0:
            raise FinalistError(f"signoff sim in {folder} was ended by signal {-done.returncode}")
        out = out / "spec"
        runs = len(list(out.glob("*/*/run.log")))
        try:
            values = compare.read_values(out / "values.csv", design["vicm"])
        except compare.CompareError as error:
            return {"ok": False, "error": f"signoff sim {bench} at {condition.name}: {error}", "runs": runs}
        return {"ok": True, "values": values, "runs": runs}
