"""The design file: every size of the op-amp, and the integrator's operating values."""

import json
import math
from pathlib import Path

from . import ROOT

PATH = ROOT / "designs" / "miller_opamp.json"
KINDS = {"nfet", "pfet", "res_xhigh_po", "cap_mim_m3_1"}
# the kit's thick-oxide limits, in um
LEAST = {"nfet": (0.42, 0.5), "pfet": (0.42, 0.5), "res_xhigh_po": (0.35, 0.51), "cap_mim_m3_1": (2.0, 2.0)}


class DesignError(ValueError):
    pass


def load(path=PATH):
    path = Path(path)
    try:
        design = json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no design file") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not JSON ({error})") from None
    check(design, path)
    return design


def check(design, where="design"):
    for key in ("cell", "ports", "vicm", "vcm", "devices", "integrator"):
        if key not in design:
            raise DesignError(f"{where}: no '{key}'")
    for name, device in design["devices"].items():
        kind = device.get("kind")
        if kind not in KINDS:
            raise DesignError(f"{where}: device {name} has kind {kind!r}")
        sizes = [device.get(key) for key in ("w", "l")]
        if not all(isinstance(size, (int, float)) and math.isfinite(size) for size in sizes):
            raise DesignError(f"{where}: device {name} needs numeric w and l")
        width, length = LEAST[kind]
        fingers = device.get("nf", 1)
        if not isinstance(fingers, int) or fingers < 1:
            raise DesignError(f"{where}: device {name} has nf {fingers!r}")
        if sizes[0] / fingers < width or sizes[1] < length:
            raise DesignError(f"{where}: device {name} is below the kit's least size ({width} by {length} um a finger)")
    if not 0.6 <= design["vicm"] <= 1.2:
        raise DesignError(f"{where}: vicm {design['vicm']} V is outside the input range 0.6 V to 1.2 V")
    return design
