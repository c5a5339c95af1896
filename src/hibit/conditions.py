"""The conditions that a binding row is judged at: every corner, at each supply and temperature of the row."""

import dataclasses
import itertools
import os
import re
from pathlib import Path

from . import spec


@dataclasses.dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    rc: str
    vdd: float
    temp: float

    @property
    def name(self):
        return f"{self.corner}_{self.vdd:g}V_{self.temp:g}C"


def binding(table=None, row="dc_gain"):
    """The conditions of a row, in the limits file's order of corners, supplies and temperatures."""
    table = table or spec.load()
    entry = spec.row(table, row)
    at = entry.get("at", {})
    found = []
    for corner in table["corner"]:
        rc = corner.get("res", "typ")
        if rc != corner.get("cap", "typ"):
            raise spec.SpecError(f"corner {corner['name']}: res and cap differ, which this kit does not pair")
        supplies = at.get("vdd", [corner["vdd"]])
        temperatures = at.get("temp", [corner["temp"]])
        for vdd, temp in itertools.product(supplies, temperatures):
            found.append(Condition(corner["name"], corner["process"], rc, float(vdd), float(temp)))
    return found


def typical(table=None):
    table = table or spec.load()
    corner = next(corner for corner in table["corner"] if corner["process"] == "tt")
    return Condition(corner["name"], "tt", "typ", float(corner["vdd"]), float(corner["temp"]))


def library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise FileNotFoundError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(condition, mismatch=False):
    """The model cards of a condition. The kit pairs its passive corners with typical transistors only, so the
    passive files of the section are swapped for the condition's."""
    text = "\n".join(_section(library(), condition.process + ("_mm" if mismatch else "")))
    if condition.rc != "typ":
        text = text.replace("res_nom", f"res_{condition.rc}").replace("cap_nom", f"cap_{condition.rc}")
        text = text.replace("res_typical__cap_typical", f"res_{condition.rc}__cap_{condition.rc}")
    return text


def header(condition, seed=1):
    return "\n".join([models(condition), f".option seed={seed}", f".temp {condition.temp:g}", f".param vdd={condition.vdd:g}", ""])
