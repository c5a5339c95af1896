"""The locked limits file: corners and rows of the specification."""

import tomllib
from pathlib import Path

from . import ROOT

PATH = ROOT / "signoff" / "miller_opamp.limits.toml"


class SpecError(ValueError):
    pass


def load(path=PATH):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})") from None
    if not table.get("corner") or not table.get("spec"):
        raise SpecError(f"{path}: needs [[corner]] and [[spec]] entries")
    for corner in table["corner"]:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise SpecError(f"{path}: corner {corner.get('name', '?')} lacks {', '.join(missing)}")
    return table


def row(table, name):
    for entry in table["spec"]:
        if entry["name"] == name:
            return entry
    raise SpecError(f"no row {name}")
