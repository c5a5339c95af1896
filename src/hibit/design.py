"""The design file: every size of the op-amp, and the integrator's operating values."""

import json
import math
import re
from pathlib import Path

from . import ROOT

PATH = ROOT / "designs" / "miller_opamp.json"
TEMPLATE = ROOT / "templates" / "miller_opamp.spice.j2"
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ph1", "ph2", "cmfb")
# the input common-mode range in V
INPUT_RANGE = (0.6, 1.2)
KINDS = {"nfet", "pfet", "res_xhigh_po", "cap_mim_m3_1"}
MACRO_KINDS = {"mos": {"nfet", "pfet"}, "res": {"res_xhigh_po"}, "cap": {"cap_mim_m3_1"}}
GRID = 0.005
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


def template_devices(path=TEMPLATE):
    """Every device that the netlist template draws, with the kinds its macro takes."""
    drawn = {}
    for macro, name in re.findall(r"\b(mos|res|cap)\('(\w+)'", Path(path).read_text()):
        drawn[name] = MACRO_KINDS[macro]
    return drawn


def on_grid(size):
    return abs(size / GRID - round(size / GRID)) < 1e-6


def check(design, where="design"):
    for key in ("cell", "ports", "vicm", "vcm", "devices", "integrator"):
        if key not in design:
            raise DesignError(f"{where}: no '{key}'")
    check_ports(design["ports"], where)
    drawn = template_devices()
    missing = [name for name in drawn if name not in design["devices"]]
    if missing:
        raise DesignError(f"{where}: devices lack {', '.join(missing)}, which the netlist template draws")
    extra = [name for name in design["devices"] if name not in drawn]
    if extra:
        raise DesignError(f"{where}: devices {', '.join(extra)} are not drawn by the netlist template")
    for name, device in design["devices"].items():
        kind = device.get("kind")
        if kind not in KINDS:
            raise DesignError(f"{where}: device {name} has kind {kind!r}")
        if kind not in drawn[name]:
            raise DesignError(f"{where}: device {name} has kind {kind!r}, the template draws it as {' or '.join(sorted(drawn[name]))}")
        sizes = [device.get(key) for key in ("w", "l")]
        if not all(isinstance(size, (int, float)) and math.isfinite(size) for size in sizes):
            raise DesignError(f"{where}: device {name} needs numeric w and l")
        width, length = LEAST[kind]
        fingers = device.get("nf", 1)
        if not isinstance(fingers, int) or fingers < 1:
            raise DesignError(f"{where}: device {name} has nf {fingers!r}")
        if sizes[0] / fingers < width or sizes[1] < length:
            raise DesignError(f"{where}: device {name} is below the kit's least size ({width} by {length} um a finger)")
        if not on_grid(sizes[0] / fingers):
            raise DesignError(f"{where}: device {name} has a finger width of {sizes[0] / fingers:.6g} um "
                              f"(w {sizes[0]:g} / nf {fingers}), off the kit's 5 nm grid")
        if not on_grid(sizes[1]):
            raise DesignError(f"{where}: device {name} has l {sizes[1]:g} um, off the kit's 5 nm grid")
    low, high = INPUT_RANGE
    if not low <= design["vicm"] <= high:
        raise DesignError(f"{where}: vicm {design['vicm']} V is outside the input range {low:g} V to {high:g} V")
    return design


def check_ports(ports, where="design"):
    if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise DesignError(f"{where}: ports {ports!r} must be a list of pin names")
    twice = sorted({port for port in ports if ports.count(port) > 1})
    missing = [port for port in PORTS if port not in ports]
    unknown = [port for port in ports if port not in PORTS]
    if twice or missing or unknown:
        said = [f"{', '.join(missing)} missing" if missing else "", f"{', '.join(twice)} twice" if twice else "",
                f"{', '.join(unknown)} not a pin of the block" if unknown else ""]
        raise DesignError(f"{where}: ports {' '.join(ports)} must be the ten pins {' '.join(PORTS)}, each once "
                          f"({'; '.join(part for part in said if part)})")
