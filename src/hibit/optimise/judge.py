"""The judgement of one candidate: every row that sign-off judges with the fast deck and the integrator bench, at
every condition and input common mode of the row, on the schematic with its wiring estimated.

    python -m hibit.optimise.judge DESIGN [--no-wiring] [--workers N] [--scheduler tcp://host:port]
"""

import argparse
import collections
import concurrent.futures
import dataclasses
import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from .. import ROOT, conditions, design as design_file, fast, guesses, netlist, runner, saturation, spec, wiring
from ..equations import start
from ..layout import generator
from . import store as store_module

CONFIG = ROOT / "signoff" / "miller_opamp.toml"
NGSPICE = ("ngspice",)
BATCH = ("-b", "run.sp")
# The slowest deck measured, an integrator run on the extracted netlist that fell back on the transient
# operating point, took 340 s. The guard sits ten times above it and only stops the sizing, since a verdict that
# depended on machine load would make a resumed sizing differ.
GUARD_S = 3400.0
SIGNAL_RETRIES = 2
DECKS = {"ac": "fast", "loop": "fast", "noise": "fast", "integrator": "integrator"}
ROLES = {"fast": "full", "integrator": "settling"}
# sign-off's figure of a bench and the fast deck's name for it
FAST_NAMES = {("ac", "gain_db"): "ac_gain_db", ("ac", "gbw_mhz"): "ac_gbw_mhz", ("ac", "pm_deg"): "ac_pm_deg",
              ("ac", "idd_ma"): "idd_ma", ("ac", "vocm_error_mv"): "vocm_error_mv",
              ("ac", "sat_margin_mv"): "sat_margin_mv", ("loop", "pm_deg"): "loop_pm_deg",
              ("loop", "ugf_mhz"): "loop_ugf_mhz", ("loop", "cm_pm_deg"): "loop_cm_pm_deg",
              ("loop", "idd_ma"): "idd_ma", ("noise", "vn_uvrms"): "noise_vn_uvrms", ("noise", "idd_ma"): "idd_ma"}
INTEGRATOR_NAMES = ("vod_step_mv", "error_pct", "error_at_12ns_pct", "kick_mv", "drift_pct", "cm_error_mv")
OBJECTIVES = ("supply_current", "input_noise")


class JudgeError(RuntimeError):
    pass


class GuardError(JudgeError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    limits: tuple
    conditions: tuple
    vicms: tuple
    relative: bool

    @property
    def deck(self):
        return DECKS[self.bench]

    def places(self, design_vicm):
        """(condition, vicm) of every run of the row, the design's own vicm where the row names none."""
        for condition in self.conditions:
            for vicm in self.vicms:
                yield condition, design_vicm if vicm is None else vicm

    @property
    def key(self):
        if self.deck == "fast":
            return FAST_NAMES[self.bench, self.figure]
        return self.figure

    def violation(self, value):
        """How far a figure lies past its bound, as a share of the limit (a logarithm for the rows judged by
        ratio); zero or less is met. A missing figure is infinitely far."""
        if value is None or not math.isfinite(value):
            return math.inf
        found = []
        if self.relative:
            if self.low is not None:
                found.append(math.log(self.low / value) if value > 0 else math.inf)
            if self.high is not None:
                found.append(math.log(max(value, 1e-300) / self.high))
            return max(found)
        low, high = self.limits
        scale = (high - low) / 2 if low is not None and high is not None else abs(low if high is None else high) or 1.0
        if self.low is not None:
            found.append((self.low - value) / scale)
        if self.high is not None:
            found.append((value - self.high) / scale)
        return max(found)


def load_rows(limits=None, config=CONFIG, benches=tuple(DECKS)):
    """(rows judged here, {row: reason} of the rows left to other judgements), from the locked limits file and the
    project's own rows of the sign-off configuration, for the benches named. The binding rows carry the plan's
    margins."""
    table = spec.load(limits) if limits else spec.load()
    try:
        project = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise JudgeError(f"{config}: {error}") from None
    merged = {"corner": table["corner"], "spec": table["spec"] + project}
    rows, left = [], {}
    for entry in merged["spec"]:
        name = entry.get("name", "?")
        try:
            bench, figure = entry["figure"].split(".")
        except (KeyError, ValueError):
            raise JudgeError(f"row {name}: figure {entry.get('figure')!r} is not bench.figure") from None
        if entry.get("stretch"):
            left[name] = "a stretch row, not judged by the search"
            continue
        if bench not in benches:
            left[name] = f"the {bench} bench runs in each finalist's extracted judgement"
            continue
        if DECKS.get(bench) == "fast" and (bench, figure) not in FAST_NAMES:
            raise JudgeError(f"row {name}: the fast deck gives no {entry['figure']}")
        if DECKS.get(bench) == "integrator" and figure not in INTEGRATOR_NAMES:
            raise JudgeError(f"row {name}: the integrator bench gives no {figure}")
        low, high = entry.get("min"), entry.get("max")
        for bound in (low, high):
            if bound is not None and not (isinstance(bound, (int, float)) and math.isfinite(bound)):
                raise JudgeError(f"row {name}: bound {bound!r} is not a number")
        if low is None and high is None:
            raise JudgeError(f"row {name}: neither min nor max")
        # an icm row keeps its binding row's margin, since the wiring shifts it alike at every input common mode
        base = name.removesuffix("_icm")
        margin = start.MARGINS.get(base)
        relative = base in start.RELATIVE
        aimed_low, aimed_high = low, high
        if margin is not None:
            if low is not None:
                aimed_low = low * (1 + margin) if relative else low + margin
            if high is not None:
                aimed_high = high * (1 - margin) if relative else high - margin
        chosen = tuple(conditions.binding(merged, name))
        vicms = tuple(entry.get("at", {}).get("vicm", [None]))
        rows.append(Row(name, bench, figure, aimed_low, aimed_high, (low, high), chosen, vicms, relative))
    return rows, left


@dataclasses.dataclass
class Outcome:
    row: Row
    values: dict  # (condition, vicm): figure or None
    worst: float
    at: tuple
    violation: float


def worst_of(row, values):
    """The worst figure over a row's conditions, with where it is and its violation. A missing or NaN figure
    anywhere is the worst, with an infinite violation, so no failed condition drops out."""
    chosen = None
    for where, value in values.items():
        violation = row.violation(value)
        if chosen is None or violation > chosen[2]:
            chosen = (value, where, violation)
        if violation == math.inf:
            break
    if chosen is None:
        raise JudgeError(f"row {row.name} has no condition")
    value, where, violation = chosen
    return Outcome(row, values, math.nan if value is None else value, where, violation)


@dataclasses.dataclass
class Prepared:
    name: str
    design: dict
    jobs: dict  # (deck, condition, vicm): job
    error: str | None


@dataclasses.dataclass
class Judgement:
    name: str
    outcomes: dict
    runs: collections.Counter
    reused: collections.Counter
    failed: list
    seconds: float
    run_seconds: dict = dataclasses.field(default_factory=dict)  # role: (runs, total, longest) in s of wall time

    @property
    def feasible(self):
        return all(outcome.violation <= 0 for outcome in self.outcomes.values())

    def objectives(self):
        return tuple(self.outcomes[name].worst if self.outcomes[name].violation < math.inf else math.inf
                     for name in OBJECTIVES)

    def violations(self):
        return {name: outcome.violation for name, outcome in self.outcomes.items()}


# runs

def _parse(parser, output, netlist_text):
    if parser == "fast":
        return fast.figures(output, netlist_text)
    found = runner.values(output)
    names = INTEGRATOR_NAMES if parser == "integrator" else tuple(parser.split(","))
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise runner.RunError(f"no {', '.join(missing)}")
    return {name: found[name] for name in names}


@functools.lru_cache(maxsize=None)
def _reader(parser):
    """The parser's name with the source of the code that reads its figures, so that a changed reader runs again."""
    sources = [Path(__file__).read_text()]
    if parser == "fast":
        sources += [Path(fast.__file__).read_text(), Path(saturation.__file__).read_text()]
    return parser + ":" + hashlib.sha256("\n".join(sources).encode()).hexdigest()


def execute(job):
    """Run one deck in this worker's own folder. Returns the run's entry, or a note of a signal or the guard."""
    folder = Path(job["work"]) / f"worker_{os.getpid()}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    spice = folder / "miller_opamp.spice"
    spice.write_text(job["netlist"])
    (folder / "run.sp").write_text(runner.compose(job["deck"], spice, job["condition"]))
    started = time.monotonic()
    try:
        done = subprocess.run([*job["command"], *BATCH], cwd=folder, capture_output=True, text=True, timeout=job["guard"],
                              env=os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)})
    except subprocess.TimeoutExpired:
        return {"guard": True}
    seconds = round(time.monotonic() - started, 3)
    if done.returncode < 0:
        return {"signal": -done.returncode}
    output = done.stdout + done.stderr
    tail = "\n".join(output.splitlines()[-30:])
    error = runner.ERRORS.search(output)
    if done.returncode != 0 or error:
        # the operating-point ladder ends a deck with its own lower-case "error:" line
        own = re.search(r"^error: .*$", output, re.M)
        said = error[0].strip() if error else (own[0] if own else f"exit {done.returncode}")
        return {"ok": False, "error": said, "seconds": seconds, "log_tail": tail}
    try:
        # every raw file that the deck writes must be there and whole, as in sign-off's runs
        for name in runner.WRITE.findall(job["deck"].partition("\n")[2]):
            runner.read_raw(folder / name)
        figures = _parse(job["parser"], output, job["netlist"])
    except runner.RunError as failure:
        return {"ok": False, "error": str(failure), "seconds": seconds, "log_tail": tail}
    return {"ok": True, "figures": figures, "seconds": seconds}


class Judge:
    """Judges design files over their rows' conditions through an executor, with every run stored."""

    def __init__(self, executor, store=None, rows=None, wiring_estimate=True, command=NGSPICE, parsers=None,
                 guard_s=GUARD_S, work=None, inner_guesses=True, calibration=None):
        self.executor = executor
        self.calibration = dict(calibration or {})
        self.store = store or store_module.Store()
        self.rows = rows if rows is not None else load_rows()[0]
        self.wiring = wiring_estimate
        self.command = tuple(command)
        self.parsers = parsers or {"fast": "fast", "integrator": "integrator"}
        self.guard_s = guard_s
        self.work = Path(work or self.store.folder.parent / "work")
        self.inner_guesses = inner_guesses
        self.runs = collections.Counter()
        self.reused = collections.Counter()
        self.failed = 0

    def netlist(self, design):
        if not self.wiring:
            return netlist.render_netlist(design)
        return wiring.render(design, calibrated(wiring.estimate(design), self.calibration))

    def inner(self, design):
        """The schematic's inner-node guesses of the design, stored like any run."""
        if not self.inner_guesses:
            return {}
        name = self.guesses_key(design)
        entry = self.store.get(name)
        if entry is None:
            self.runs["guesses"] += 3
            self.work.mkdir(parents=True, exist_ok=True)
            try:
                planes = guesses.solve(design, folder=self.work)
                entry = {"ok": True, "planes": {node: list(line) for node, line in planes.items()}}
            except guesses.GuessError as error:
                entry = {"ok": False, "error": str(error)}
            self.store.put(name, entry)
        else:
            self.reused["guesses"] += 3
        if not entry["ok"]:
            raise JudgeError(f"inner guesses: {entry['error']}")
        return {node: tuple(line) for node, line in sorted(entry["planes"].items())}

    def jobs(self, design, netlist_text, inner):
        """{(deck, condition, vicm): job} of every run that the rows need."""
        found, decks = {}, {"integrator": netlist.render_bench("integrator", design)}
        fast_deck = netlist.render_bench("fast", design, inner=inner)
        for row in self.rows:
            for condition, vicm in row.places(design["vicm"]):
                where = (row.deck, condition, vicm)
                if where in found:
                    continue
                if row.deck == "fast":
                    deck = decks.setdefault(vicm, netlist.at_vicm(fast_deck, vicm))
                else:
                    deck = decks["integrator"]
                found[where] = {"deck": deck, "netlist": netlist_text, "condition": condition,
                                "command": self.command, "parser": self.parsers[row.deck], "guard": self.guard_s,
                                "work": str(self.work), "name": f"{row.deck} at {condition.name}, vicm {vicm:g} V",
                                "key": store_module.key(deck, netlist_text, condition, vicm, self.command,
                                                        _reader(self.parsers[row.deck]))}
        return found

    def run(self, jobs):
        """{where: entry} of every job, from the store where it holds the run, else run and stored."""
        entries, waiting = {}, {}
        for where, job in jobs.items():
            entry = self.store.get(job["key"])
            if entry is None:
                waiting[where] = job
            else:
                entries[where] = entry
                self.reused[ROLES[where[0]]] += 1
        tries = collections.Counter()
        while waiting:
            futures = {self.executor.submit(execute, job): where for where, job in waiting.items()}
            waiting = {}
            try:
                self._collect(futures, jobs, entries, waiting, tries)
            except JudgeError:
                for future in futures:
                    future.cancel()
                raise
        return entries

    def _collect(self, futures, jobs, entries, waiting, tries):
        for future in concurrent.futures.as_completed(futures):
            where = futures[future]
            job = jobs[where]
            try:
                entry = future.result()
            except concurrent.futures.process.BrokenProcessPool:
                raise JudgeError(f"the process pool broke while it ran {job['name']}; nothing of it is stored, "
                                 "so a new judgement runs it again") from None
            if entry.get("guard"):
                raise GuardError(f"{job['name']} ran past the guard of {self.guard_s:g} s; the sizing stops")
            if "signal" in entry:
                tries[where] += 1
                if tries[where] > SIGNAL_RETRIES:
                    raise JudgeError(f"{job['name']} ended by signal {entry['signal']} {tries[where]} times")
                waiting[where] = job
                continue
            self.store.put(job["key"], entry)
            self.runs[ROLES[where[0]]] += 1
            entries[where] = entry

    def guesses_key(self, design):
        """The store's name for the design's inner-node guesses, or None where the judgement solves none."""
        if not self.inner_guesses:
            return None
        parts = {"netlist": netlist.render_netlist(design), "guesses": Path(guesses.__file__).read_text(),
                 "models": store_module.models_hash(conditions.typical()),
                 "version": store_module.simulator_version(NGSPICE)}
        return "guesses_" + hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()

    def prepare(self, design, name="design"):
        """The design's runs, with its wired netlist and inner guesses, before any of them runs."""
        return self.prepare_many([(design, name)])[0]

    def prepare_many(self, chosen):
        """[Prepared] of [(design, name)]: the wiring estimates and inner guesses are made in the executor's
        workers, the guesses taken from the store where it holds them."""
        keys = [self.guesses_key(design) for design, _ in chosen]
        stored = [None if key is None else self.store.get(key) for key in keys]
        futures = [self.executor.submit(_prepared_parts, design, self.wiring, key is not None and entry is None,
                                        str(self.work), self.calibration)
                   for (design, _), key, entry in zip(chosen, keys, stored)]
        found = []
        for (design, name), key, entry, future in zip(chosen, keys, stored, futures):
            netlist_text, solved, error = future.result()
            inner = {}
            if key is not None:
                if entry is None:
                    entry = solved
                    self.store.put(key, entry)
                    self.runs["guesses"] += 3
                else:
                    self.reused["guesses"] += 3
                if not entry["ok"]:
                    error = error or f"inner guesses: {entry['error']}"
                else:
                    inner = {node: tuple(line) for node, line in sorted(entry["planes"].items())}
            if error:
                found.append(Prepared(name, design, {}, f"{name}: {error}"))
            else:
                found.append(Prepared(name, design, self.jobs(design, netlist_text, inner), None))
        return found

    def evaluate(self, prepared, only=None):
        """The judgement of a prepared design over every condition of its rows, or over the (deck, condition,
        vicm) places in only, where each row must keep at least one."""
        return self.evaluate_many([(prepared, only)])[0]

    def evaluate_many(self, chosen):
        """Judgements of [(prepared, only)], their runs sent to the executor together."""
        started = time.monotonic()
        before_runs, before_reused = collections.Counter(self.runs), collections.Counter(self.reused)
        jobs = {}
        for index, (prepared, only) in enumerate(chosen):
            for where, job in prepared.jobs.items():
                if only is None or where in only:
                    jobs[(*where, index)] = job
        entries = self.run(jobs)
        judgements = []
        for index, (prepared, _) in enumerate(chosen):
            name = prepared.name
            if prepared.error:
                self.failed += 1
                outcomes = {row.name: Outcome(row, {}, math.nan, (None, None), math.inf) for row in self.rows}
                judgements.append(Judgement(name, outcomes, collections.Counter(), collections.Counter(),
                                            [prepared.error], 0.0))
                continue
            mine = {where[:3]: entry for where, entry in entries.items() if where[3] == index}
            failed = [f"{jobs[(*where, index)]['name']}: {entry['error']}" for where, entry in mine.items()
                      if not entry["ok"]]
            self.failed += len(failed)
            spent = collections.defaultdict(list)
            for where, entry in mine.items():
                spent[ROLES[where[0]]].append(entry.get("seconds", math.nan))
            run_seconds = {role: (len(found), round(sum(found), 2), max(found)) for role, found in spent.items()}
            outcomes = {}
            for row in self.rows:
                values = {}
                for condition, vicm in row.places(prepared.design["vicm"]):
                    entry = mine.get((row.deck, condition, vicm))
                    if entry is not None:
                        values[condition, vicm] = entry["figures"].get(row.key) if entry["ok"] else None
                outcomes[row.name] = worst_of(row, values)
            judgements.append(Judgement(name, outcomes, collections.Counter(), collections.Counter(), failed,
                                        time.monotonic() - started, run_seconds))
        # a single judgement keeps the runs that it made itself
        if len(chosen) == 1:
            judgements[0].runs = self.runs - before_runs
            judgements[0].reused = self.reused - before_reused
        return judgements

    def judge(self, design, name="design"):
        return self.evaluate(self.prepare(design, name))


def calibrated(wires, calibration):
    """The estimated wires with each calibrated net's capacitance and resistance scaled by its (c, r) factors."""
    return {net: wire.scaled(*calibration[net]) if net in calibration else wire for net, wire in wires.items()}


def _prepared_parts(design, wired, solve, work, calibration=None):
    """(netlist text, guesses entry, error) of a design, made in a worker."""
    try:
        text = (wiring.render(design, calibrated(wiring.estimate(design), calibration or {})) if wired
                else netlist.render_netlist(design))
    except (generator.LayoutError, wiring.WiringError) as error:
        return None, None, str(error)
    if not solve:
        return text, None, None
    Path(work).mkdir(parents=True, exist_ok=True)
    try:
        planes = guesses.solve(design, folder=work)
        return text, {"ok": True, "planes": {node: list(line) for node, line in planes.items()}}, None
    except guesses.GuessError as error:
        return text, {"ok": False, "error": str(error)}, None


# the command line

def executor_for(scheduler=None, workers=None, timeout=60):
    """A local process pool, or a dask.distributed cluster's executor for a scheduler address."""
    if scheduler:
        from dask.distributed import Client

        try:
            client = Client(scheduler, timeout=timeout)
        except (OSError, TimeoutError) as error:
            raise JudgeError(f"no dask scheduler answers at {scheduler} ({error})") from None
        return client.get_executor(), client
    return concurrent.futures.ProcessPoolExecutor(workers or runner.cores()), None


def _shown(value):
    return "failed" if value is None or not math.isfinite(value) else f"{value:.5g}"


def _bound(row):
    low, high = row.low, row.high
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def table(judgement):
    """The rows' worst figures, then every row at every condition, as text."""
    lines = [f"{'row':30} {'worst':>10} {'at':34} {'aim':>14} {'state'}"]
    for name, outcome in judgement.outcomes.items():
        condition, vicm = outcome.at
        at = "-" if condition is None else f"{condition.name}, vicm {vicm:g}"
        state = "met with margin" if outcome.violation <= 0 else ("FAILED RUN" if outcome.violation == math.inf else "short")
        lines.append(f"{name:30} {_shown(outcome.worst):>10} {at:34} {_bound(outcome.row):>14} {state}")
    lines += ["", "every row at every condition:"]
    for name, outcome in judgement.outcomes.items():
        lines.append(f"{name} ({outcome.row.bench}.{outcome.row.figure}):")
        for (condition, vicm), value in outcome.values.items():
            lines.append(f"  {condition.name:22} vicm {vicm:<4g} {_shown(value)}")
    return "\n".join(lines)


def summary(judgement):
    """The judgement as plain data: each row's worst figure, where, its bounds and every condition's figure."""
    rows = {}
    for name, outcome in judgement.outcomes.items():
        condition, vicm = outcome.at
        row = outcome.row
        rows[name] = {"figure": f"{row.bench}.{row.figure}", "aim": [row.low, row.high], "limits": list(row.limits),
                      "worst": None if not math.isfinite(outcome.worst) else outcome.worst,
                      "at": None if condition is None else condition.name, "vicm": vicm,
                      "violation": None if outcome.violation == math.inf else outcome.violation,
                      "values": {f"{where.name} vicm={at:g}": value for (where, at), value in outcome.values.items()}}
    return {"feasible": judgement.feasible, "runs": dict(judgement.runs), "reused": dict(judgement.reused),
            "failed": judgement.failed, "run_seconds": judgement.run_seconds, "rows": rows}


def _commit():
    """The commit of the tree, marked when it holds changes that are not committed."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hibit judge")
    parser.add_argument("design", nargs="?", default=str(design_file.PATH))
    parser.add_argument("--no-wiring", action="store_true", help="judge the schematic without the wiring estimate")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--scheduler", default=None, help="address of a dask.distributed scheduler")
    parser.add_argument("--store", default=str(store_module.FOLDER))
    parser.add_argument("--out", default=None, help="write the table to this file too (default "
                        "build/size/judge/NAME_wired.txt or NAME_schematic.txt)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        design = design_file.load(args.design)
    except design_file.DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        rows, left = load_rows()
        executor, client = executor_for(args.scheduler, args.workers)
    except JudgeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        with executor:
            judge = Judge(executor, store_module.Store(args.store), rows, wiring_estimate=not args.no_wiring)
            judgement = judge.judge(design, Path(args.design).name)
    except (JudgeError, store_module.StoreError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        if client is not None:
            client.close()
    text = table(judgement)
    print(text)
    for name, reason in left.items():
        print(f"not judged here: {name} ({reason})")
    runs = ", ".join(f"{role} {count}" for role, count in sorted(judgement.runs.items())) or "none"
    reused = ", ".join(f"{role} {count}" for role, count in sorted(judgement.reused.items())) or "none"
    print(f"runs by role: {runs}; taken from the store: {reused}; failed runs: {len(judgement.failed)}")
    for failure in judgement.failed:
        print(f"  failed: {failure}")
    print(f"wiring {'estimated' if not args.no_wiring else 'left out'}; "
          f"{'feasible' if judgement.feasible else 'infeasible'}; {time.monotonic() - started:.0f} s")
    out = Path(args.out or store_module.FOLDER / "judge" /
               f"{Path(args.design).stem}_{'schematic' if args.no_wiring else 'wired'}.txt")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    record = summary(judgement) | {"design": args.design, "commit": _commit(), "wiring": not args.no_wiring,
                                   "workers": args.workers or runner.cores(), "scheduler": args.scheduler,
                                   "seconds": round(time.monotonic() - started, 1)}
    out.with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {out} and {out.with_suffix('.json')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
