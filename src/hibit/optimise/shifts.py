"""What the wiring estimate leaves between the search's netlist and the extracted one, as a shift of each row.

A shift only tightens a row. An absolute row moves its bounds inward by an offset in the figure's unit, a relative
row divides its bounds apart by a factor, and settling carries the ratio k of the logarithms of the errors, so that
its bound on the search's netlist is the aim after extraction raised to the power k (design review finding 15).

    python -m hibit.optimise.shifts --values VALUES.csv --run "the sign-off run" [--wired JUDGEMENT.json]
"""

import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

from .. import ROOT, design as design_file, runner
from ..equations import start
from . import compare, store

TABLE = ROOT / "designs" / "miller_opamp.shifts.toml"
SETTLING = "settling"
# the bench cannot rank designs below the drift that the integrator_final row allows in its final value
FLOOR_ROW = "integrator_final"
KINDS = ("offset", "factor", "k")


class ShiftError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Shift:
    row: str
    kind: str
    value: float
    used: bool
    note: str


def kind_of(row):
    if row.name == SETTLING:
        return "k"
    return "factor" if row.relative else "offset"


def _scale(row):
    low, high = row.limits
    if low is not None and high is not None:
        return (high - low) / 2
    return abs(low if high is None else high) or 1.0


def _margin(row):
    """The row's margin in its violation's units, or None for a row that the plan gives no margin."""
    margin = start.MARGINS.get(row.name.removesuffix("_icm"))
    if margin is None:
        return None
    low, high = row.limits
    if row.relative:
        return math.log(1 + margin) if low is not None else -math.log(1 - margin)
    return margin / _scale(row)


def load(path=TABLE, rows=()):
    """{row: Shift} of the table, with an entry for each of the rows named."""
    path = Path(path)
    try:
        found = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ShiftError(f"{path}: no shift table") from None
    except tomllib.TOMLDecodeError as error:
        raise ShiftError(f"{path}: {error}") from None
    if not isinstance(found.get("run"), str) or not found["run"].strip():
        raise ShiftError(f"{path}: the table does not name the run that measured it")
    table = {}
    for entry in found.get("shift", []):
        name = entry.get("row")
        if not isinstance(name, str):
            raise ShiftError(f"{path}: an entry without a row")
        kind, value, used = entry.get("kind"), entry.get("value"), entry.get("used", True)
        if kind not in KINDS:
            raise ShiftError(f"{path}: row {name}: kind {kind!r} is none of {', '.join(KINDS)}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ShiftError(f"{path}: row {name}: value {value!r} is not a number")
        if not isinstance(used, bool):
            raise ShiftError(f"{path}: row {name}: used {used!r} is not true or false")
        if name in table:
            raise ShiftError(f"{path}: row {name} twice")
        table[name] = Shift(name, kind, float(value), used, str(entry.get("note", "")))
    for row in rows:
        if row.name not in table:
            raise ShiftError(f"{path}: no shift for row {row.name}")
        if table[row.name].kind != kind_of(row):
            raise ShiftError(f"{path}: row {row.name} takes a shift of kind {kind_of(row)}, not {table[row.name].kind}")
    return table


def apply(rows, table, run="the shift table"):
    """The rows with their bounds tightened by the table. A shift larger than a row's margin, bounds that cross, or
    a settling bound under the floor leave no room and stop the sizing."""
    floor = next((row.high for row in rows if row.name == FLOOR_ROW), None)
    shifted = []
    for row in rows:
        shift = table[row.name]
        low, high = row.low, row.high
        if not shift.used:
            shifted.append(row)
            continue
        if shift.kind == "k":
            if shift.value < 1:
                raise ShiftError(f"row {row.name}: k = {shift.value:g} of {run} would loosen the row")
            if floor is None:
                raise ShiftError(f"row {row.name}: no {FLOOR_ROW} row gives the floor of the settling bound")
            high = 100 * (row.high / 100) ** shift.value
            if high < floor:
                raise ShiftError(f"row {row.name}: k = {shift.value:g} of {run} puts the bound at {high:.4g} %, "
                                 f"under the {floor:g} % that the bench resolves, so no design can be ranked")
        else:
            units = math.log(shift.value) if shift.kind == "factor" else shift.value / _scale(row)
            if units < 0 or (shift.kind == "factor" and shift.value <= 0):
                raise ShiftError(f"row {row.name}: the shift {shift.value:g} of {run} would loosen the row")
            margin = _margin(row)
            if margin is not None and units > margin + 1e-12:
                raise ShiftError(f"row {row.name}: the shift {shift.value:g} ({shift.kind}) of {run} is larger than "
                                 "the row's margin, so the wiring estimate must carry its cause")
            if shift.kind == "factor":
                low = None if low is None else low * shift.value
                high = None if high is None else high / shift.value
            else:
                low = None if low is None else low + shift.value
                high = None if high is None else high - shift.value
            if low is not None and high is not None and low >= high:
                raise ShiftError(f"row {row.name}: the shift {shift.value:g} of {run} leaves no room between "
                                 f"{low:g} and {high:g}")
        shifted.append(dataclasses.replace(row, low=low, high=high))
    return shifted


# measuring the table

def measure(rows, wired, extracted, same_shape):
    """{row: (kind, value, note)} from the wired judgement's and the extracted figures of one design.

    wired and extracted map each row to {'condition vicm=v': figure}; same_shape(where) tells whether the settling
    error waveforms of the two netlists have the same shape at the condition that sets the row after extraction."""
    found = {}
    for row in rows:
        values_wired, values_extracted = wired.get(row.name), extracted.get(row.name)
        if not values_wired or not values_extracted:
            raise ShiftError(f"row {row.name}: no figures {'on the wired netlist' if not values_wired else 'extracted'}")
        loose = dataclasses.replace(row, low=row.limits[0], high=row.limits[1])
        value_wired, at_wired = compare.worst(loose, values_wired)
        value_extracted, at_extracted = compare.worst(loose, values_extracted)
        if value_wired is None or value_extracted is None:
            raise ShiftError(f"row {row.name}: a failed figure at {at_wired if value_wired is None else at_extracted}")
        said = f"wired {value_wired:.4g} at {at_wired}, extracted {value_extracted:.4g} at {at_extracted}"
        if row.name == SETTLING:
            there = values_wired.get(at_extracted)
            if there is None or not there > 0:
                raise ShiftError(f"row {row.name}: no wired figure at {at_extracted}")
            k = max(1.0, math.log(there / 100) / math.log(value_extracted / 100))
            shape, reason = same_shape(at_extracted)
            note = f"{said}; k from {there:.4g} % wired at {at_extracted}; {reason}"
            found[row.name] = ("k", round(k, 4), shape, note)
            continue
        tighter = max(0.0, loose.violation(value_extracted) - loose.violation(value_wired))
        if row.relative:
            found[row.name] = ("factor", round(math.exp(tighter), 4), True, said)
        else:
            found[row.name] = ("offset", round(tighter * _scale(row), 4), True, said)
    return found


HEADER = ("# Generated by python -m hibit.optimise.shifts from a judgement on the wired schematic and sign-off's\n"
          "# extracted values of the same design; rerun it rather than editing it.")


def render(found, run, header=HEADER):
    lines = [header, f"run = {_quoted(run)}", ""]
    for name, (kind, value, used, note) in found.items():
        lines += ["[[shift]]", f"row = {_quoted(name)}", f"kind = {_quoted(kind)}", f"value = {value!r}",
                  f"used = {'true' if used else 'false'}", f"note = {_quoted(note)}", ""]
    return "\n".join(lines)


def _quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hibit.optimise.shifts")
    parser.add_argument("--values", required=True, help="sign-off's values.csv of the extracted design")
    parser.add_argument("--run", required=True, help="the runs that made both sets of figures, in words")
    parser.add_argument("--wired", default=str(store.FOLDER / "judge" / "miller_opamp_wired.json"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted" / "miller_opamp.spice"))
    parser.add_argument("--out", default=str(TABLE))
    args = parser.parse_args(argv)
    from . import judge, shape

    try:
        rows = judge.load_rows()[0]
        design = design_file.load()
        wired = {name: row["values"] for name, row in compare.read_judged(args.wired)["rows"].items()}
        if not compare.read_judged(args.wired)["wiring"]:
            raise ShiftError(f"{args.wired}: a judgement without the wiring estimate")
        extracted = compare.read_values(args.values, design["vicm"])

        def same_shape(where):
            _, found = shape.compare(design, where.split(" vicm=")[0], Path(args.extracted))
            same, reason = shape.same_shape(found["wired"][0], found["extracted"][0])
            return same, ("the same shape: " if same else "a different shape, so k is not used: ") + reason

        found = measure(rows, wired, extracted, same_shape)
        text = render(found, args.run)
        Path(args.out).write_text(text)
        apply(rows, load(args.out, rows), args.out)
    except (ShiftError, compare.CompareError, judge.JudgeError, design_file.DesignError, shape.ShapeError,
            runner.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
