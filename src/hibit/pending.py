"""The list of open items that sign-off and CI print: a key and a reason on each row."""

import re
from pathlib import Path

from . import ROOT

PATH = ROOT / "signoff" / "pending"
PART = r"[A-Za-z0-9_.*-]+"
KEY = re.compile(rf"{PART}:{PART}(:{PART})?")


class PendingError(ValueError):
    pass


def _lines(path, missing):
    """(number, key, rest) of each row of a list file; comments and blank lines are skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PendingError(f"{path}: {missing}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, rest = line.strip().partition(" ")
        if not KEY.fullmatch(key):
            raise PendingError(f"{path}:{number}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        yield number, key, rest.strip()


def read(path=PATH):
    rows = {}
    for number, key, reason in _lines(path, "no pending list"):
        if not reason:
            raise PendingError(f"{path}:{number}: row {key} gives no reason")
        if key in rows:
            raise PendingError(f"{path}:{number}: row {key} is listed twice")
        rows[key] = reason
    return rows


MET = ROOT / "signoff" / "met"
FIRST_RUN = re.compile(r"([0-9a-f]{7,40})\s+(\d{4}-\d{2}-\d{2})\s+(\S.*)")


def read_met(path=MET):
    """{key: (commit, date, run)} of every row, check and fault that has passed in a sign-off run on main."""
    rows = {}
    for number, key, rest in _lines(path, "no list of met rows"):
        if "*" in key:
            raise PendingError(f"{path}:{number}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        found = FIRST_RUN.fullmatch(rest)
        if not found:
            raise PendingError(f"{path}:{number}: row {key} does not give the commit, date and run that first met it")
        if key in rows:
            raise PendingError(f"{path}:{number}: row {key} is listed twice")
        rows[key] = found.groups()
    if not rows:
        raise PendingError(f"{path}: no rows")
    return rows


def met_but_pending(met, rows):
    """The keys of met rows that stand on the pending list again, a pending pattern's * included."""
    back = []
    for key in met:
        for open_key in rows:
            pattern = re.escape(open_key).replace(r"\*", "[^:]*")
            if re.fullmatch(pattern, key):
                back.append(key)
                break
    return back
