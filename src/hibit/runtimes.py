"""The slowest run of each bench in a sign-off run's folder, and the runs that fell back on ngspice's transient
operating point."""

import argparse
import sys
from pathlib import Path

from . import ROOT

FOLDER = ROOT / "build/signoff/miller_opamp"
FALLBACK = "Transient op started"


class RunLogError(ValueError):
    pass


def runs(folder=FOLDER):
    """[(copy, bench, condition, seconds, fell_back)] of every run: copy is spec for the clean design, else the
    fault's name. A run's time is the span from its deck to the last line of its log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunLogError(f"{folder}: no sign-off run")
    found = []
    for log in sorted(folder.glob("**/run.log")):
        # a bench run's log stands in spec/BENCH/CONDITION, the clean design's or a fault copy's
        parts = log.relative_to(folder).parts
        if len(parts) < 4 or parts[-4] != "spec":
            continue
        copy = "spec" if parts[0] == "spec" else parts[1]
        deck = log.with_name("run.sp")
        if not deck.exists():
            raise RunLogError(f"{log}: no deck beside the log")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        found.append((copy, parts[-3], parts[-2], seconds, FALLBACK in log.read_text(errors="replace")))
    if not found:
        raise RunLogError(f"{folder}: no run logs")
    return found


def slowest(found):
    """{(copy, bench): (seconds, condition, count)} of the slowest run of each bench of each copy."""
    table = {}
    for copy, bench, condition, seconds, _ in found:
        key = (copy, bench)
        count = table[key][2] + 1 if key in table else 1
        if key not in table or seconds > table[key][0]:
            table[key] = (seconds, condition, count)
        else:
            table[key] = (*table[key][:2], count)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hibit.runtimes")
    parser.add_argument("folder", nargs="?", default=str(FOLDER))
    args = parser.parse_args(argv)
    try:
        found = runs(args.folder)
    except RunLogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| copy | bench | runs | slowest (s) | at |")
    print("|---|---|---|---|---|")
    for (copy, bench), (seconds, condition, count) in sorted(slowest(found).items()):
        print(f"| {copy} | {bench} | {count} | {seconds:.0f} | {condition} |")
    fell_back = [f"{copy} {bench} {condition}" for copy, bench, condition, _, back in found if back]
    print(f"transient operating points: {len(fell_back)} of {len(found)} runs")
    for name in fell_back:
        print(f"  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
