"""The list of open items that sign-off and CI print: a key and a reason on each row."""

import re
from pathlib import Path

from . import ROOT

PATH = ROOT / "signoff" / "pending"
PART = r"[A-Za-z0-9_.*-]+"
KEY = re.compile(rf"{PART}:{PART}(:{PART})?")


class PendingError(ValueError):
    pass


def read(path=PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PendingError(f"{path}: no pending list") from None
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reason = reason.strip()
        if not KEY.fullmatch(key):
            raise PendingError(f"{path}:{number}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        if not reason:
            raise PendingError(f"{path}:{number}: row {key} gives no reason")
        if key in rows:
            raise PendingError(f"{path}:{number}: row {key} is listed twice")
        rows[key] = reason
    return rows
