"""Whether the integrator's settling error has the same shape on the wired schematic and on the extracted netlist
at one condition, which the settling row's ratio of logarithms needs before it may carry one to the other.

    python -m hibit.optimise.shape CONDITION [--extracted PATH] [--out FILE]
"""

import argparse
import ast
import concurrent.futures
import dataclasses
import math
import operator
import re
import sys
from pathlib import Path

import numpy as np

from .. import ROOT, conditions, design as design_file, netlist, runner, spec, wiring
from . import store

EXTRACTED = ROOT / "build" / "extracted" / "miller_opamp.spice"
WORK = store.FOLDER / "shape"
# A crossing counts only once the error reaches this share of the step on the far side of the final value. It is
# a twentieth of the 0.1 % settling limit, so a ring that small cannot move the row, and two hundred times the
# wobble of a settled tail (under 0.00003 % of the step at ss_3V_85C on either netlist).
RESOLUTION = 5e-5
TIMES = ("period", "start", "stop", "window", "edge", "phase")
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}
SIDES = {-1: "under the final value", 1: "past the final value", 0: "within the resolution of the final value"}


class ShapeError(RuntimeError):
    pass


@dataclasses.dataclass
class Wave:
    time: np.ndarray
    error: np.ndarray  # share of the step, negative short of the final value
    window: float


@dataclasses.dataclass(frozen=True)
class Shape:
    sign: int
    crossings: int
    worst: float

    def __str__(self):
        return f"{SIDES[self.sign]} at the worst instant, {counted(self.crossings)}, worst error {100 * self.worst:.4g} %"


def counted(crossings):
    return f"{crossings} crossing{'' if crossings == 1 else 's'}"


# the deck's times

def timing(deck_text):
    """{name: s} of the deck's .csparam times, worked out from its .param lines, where a later line wins."""
    defined, wanted = {}, {}
    for line in deck_text.splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() in (".param", ".csparam"):
            found = {name.lower(): text.strip("{}") for name, text in PARAMETER.findall(words[1])}
            (defined if words[0].lower() == ".param" else wanted).update(found)
    missing = [name for name in TIMES if name not in wanted]
    if missing:
        raise ShapeError(f"the deck's .csparam gives no {', '.join(missing)}")
    return {name: evaluate(wanted[name], defined) for name in TIMES}


def evaluate(text, defined, seen=()):
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in defined or node.id in seen:
                raise ShapeError(f"the deck gives no value for {node.id} in {text!r}")
            return evaluate(defined[node.id], defined, seen + (node.id,))
        if isinstance(node, (ast.BinOp, ast.UnaryOp)) and type(node.op) in OPERATORS:
            operands = (node.left, node.right) if isinstance(node, ast.BinOp) else (node.operand,)
            return OPERATORS[type(node.op)](*map(walk, operands))
        raise ShapeError(f"cannot read {text!r}")

    plain = NUMBER.sub(lambda match: repr(float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)), text.lower())
    try:
        return walk(ast.parse(plain, mode="eval").body)
    except (SyntaxError, ZeroDivisionError) as error:
        raise ShapeError(f"cannot read {text!r} ({error})") from None


# the waveform and its shape

def error_wave(raw_path, deck_text):
    """The error over the integrating phase after the step as a share of the step, its three instants interpolated."""
    times = timing(deck_text)
    begin = times["start"] + times["edge"] / 2
    window, end = begin + times["window"], begin + times["phase"]
    plot = runner.read_raw(raw_path)[0]
    try:
        time, vod = np.abs(plot["time"]), plot["outp"] - plot["outn"]
    except KeyError as error:
        raise ShapeError(f"{raw_path}: no vector {error}") from None
    if np.any(np.diff(time) <= 0):
        raise ShapeError(f"{raw_path}: no rising time axis")
    if time[0] > begin or time[-1] < end:
        raise ShapeError(f"{raw_path}: the run does not cover {1e9 * begin:g} ns to {1e9 * end:g} ns")
    if not np.any((time >= window) & (time <= end)):
        raise ShapeError(f"{raw_path}: no sample from {1e9 * window:g} ns to {1e9 * end:g} ns")

    before, final = np.interp(begin, time, vod), vod[-1]
    if final == before:
        raise ShapeError(f"{raw_path}: the output did not step")
    grid = np.unique(np.concatenate([[begin, window, end], time[(time > begin) & (time < end)]]))
    return Wave(grid, (np.interp(grid, time, vod) - final) / (final - before), window)


def describe(wave, resolution=RESOLUTION):
    """The side of the final value at the window's worst instant, the crossings past the resolution, the worst error."""
    inside = wave.error[wave.time >= wave.window]
    if not inside.size:
        raise ShapeError("no sample in the window")
    value = inside[np.argmax(np.abs(inside))]
    sign = int(np.sign(value)) if abs(value) >= resolution else 0
    sides = np.sign(wave.error[np.abs(wave.error) >= resolution])
    return Shape(sign, int(np.count_nonzero(np.diff(sides))), float(abs(value)))


def same_shape(a, b):
    """(bool, reason): the same side at the worst instant and the same number of crossings."""
    differences = []
    if a.sign != b.sign:
        differences.append(f"one is {SIDES[a.sign]} at its worst instant and the other {SIDES[b.sign]}")
    if a.crossings != b.crossings:
        differences.append(f"one has {counted(a.crossings)} of the final value and the other {counted(b.crossings)}")
    if differences:
        return False, " and ".join(differences)
    return True, f"both are {SIDES[a.sign]} at the worst instant with {counted(a.crossings)}"


# the command line

def settle(deck_text, netlist_path, condition, folder):
    """(shape, the bench's own error_pct) of one integrator run."""
    deck = netlist.write(folder / "integrator.sp", deck_text)
    found = runner.run(deck, folder / "run", netlist_path, condition)
    if not math.isfinite(found.get("error_pct", math.nan)):
        raise ShapeError(f"the integrator run at {condition.name} printed no error_pct; see {folder}/run/run.out")
    return describe(error_wave(folder / "run" / "run.raw", deck_text)), found["error_pct"]


def compare(design, name, extracted):
    """(condition, {'wired' or 'extracted': (shape, the bench's error_pct)}) of the design's integrator run at the
    named condition of the settling row, on its wired schematic and on the extracted netlist."""
    named = {condition.name: condition for condition in conditions.binding(spec.load(), "settling")}
    if name not in named:
        raise ShapeError(f"{name} is not a condition of the settling row ({', '.join(named)})")
    if not Path(extracted).is_file():
        raise ShapeError(f"{extracted}: no extracted netlist")
    condition = named[name]
    folder = WORK / condition.name
    wired = netlist.write(folder / "wired" / "miller_opamp.spice", wiring.render(design, wiring.estimate(design)))
    deck_text = netlist.render_bench("integrator", design)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = {kind: pool.submit(settle, deck_text, path, condition, folder / kind)
                for kind, path in (("wired", wired), ("extracted", Path(extracted)))}
        return condition, {kind: future.result() for kind, future in runs.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hibit.optimise.shape")
    parser.add_argument("condition", help="a condition of the settling row, such as ss_3V_85C")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--out", default=None, help="write the printed lines to this file too")
    args = parser.parse_args(argv)
    try:
        condition, found = compare(design_file.load(), args.condition, Path(args.extracted))
    except (ShapeError, runner.RunError, design_file.DesignError, spec.SpecError, wiring.WiringError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    lines = [f"settling error at {condition.name}"]
    for name, (shape, bench) in found.items():
        lines.append(f"{name + ':':11}{shape} (the bench's error_pct {bench:.4g} %)")
    same, reason = same_shape(found["wired"][0], found["extracted"][0])
    lines.append(f"{'same shape' if same else 'different shape'}: {reason}")
    print("\n".join(lines))
    if args.out:
        netlist.write(args.out, "\n".join(lines) + "\n")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
