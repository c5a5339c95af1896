"""The corner report: the figures of the binding rows at every condition, from sign-off's values.csv."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from . import ROOT, conditions, spec

ROWS = ("dc_gain", "gbw", "phase_margin", "input_noise", "supply_current")
VALUES = ROOT / "build/signoff/miller_opamp/spec/values.csv"


class ReportError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no values file; run signoff first")
    with open(path, newline="") as stream:
        lines = list(csv.DictReader(stream))
    if not lines or not {"row", "where", "value", "unit", "netlist"} <= lines[0].keys():
        raise ReportError(f"{path}: not sign-off's values.csv")
    table = {}
    for line in lines:
        match = re.fullmatch(r"(\S+) temp=(\S+) vdd=(\S+)", line["where"])
        if not match:
            continue
        try:
            value = float(line["value"])
        except ValueError:
            raise ReportError(f"{path}: {line['row']} at {line['where']} is not a number") from None
        key = (match[1], float(match[3]), float(match[2]))
        table.setdefault(line["row"], {})[key] = (value, line["unit"], line["netlist"])
    return table


def render(table, run, limits=None):
    limits = limits or spec.load()
    chosen = conditions.binding(limits)
    lines = [f"Figures of the binding rows at every condition, from {run}.", ""]
    head = ["corner", "vdd (V)", "temp (C)"]
    units, bounds, worst = [], [], []
    for name in ROWS:
        if name not in table:
            raise ReportError(f"the values hold no row {name}")
        row = spec.row(limits, name)
        sense = "min" if "min" in row else "max"
        unit = row.get("unit", "")
        head.append(f"{name} ({unit})")
        bounds.append((sense, row[sense]))
        found = []
        for condition in chosen:
            key = (condition.corner, condition.vdd, condition.temp)
            if key not in table[name]:
                raise ReportError(f"{name} has no value at {condition.name}")
            value = table[name][key][0]
            if not math.isfinite(value):
                raise ReportError(f"{name} is not finite at {condition.name}")
            found.append((value, condition))
        worst.append((min if sense == "min" else max)(found, key=lambda pair: pair[0]))
        if {table[name][key][2] for key in table[name]} != {"layout"}:
            raise ReportError(f"{name} was not measured on the extracted netlist")
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for condition in chosen:
        key = (condition.corner, condition.vdd, condition.temp)
        cells = [condition.corner, f"{condition.vdd:g}", f"{condition.temp:g}"]
        cells += [f"{table[name][key][0]:.4g}" for name in ROWS]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "| row | limit | worst | at | status |", "|---|---|---|---|---|"]
    for name, (sense, bound), (value, condition) in zip(ROWS, bounds, worst):
        met = value >= bound if sense == "min" else value <= bound
        word = "at least" if sense == "min" else "at most"
        lines.append(f"| {name} | {word} {bound:g} | {value:.4g} | {condition.name} | {'met' if met else 'missed'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hibit.report")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--run", required=True, help="the run that made the values, named in the report")
    parser.add_argument("--out", default=str(ROOT / "doc/corner_report.md"))
    args = parser.parse_args(argv)
    try:
        text = render(read(args.values), args.run)
    except (ReportError, spec.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text("# Corner report\n\n" + text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
