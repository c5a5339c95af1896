"""Renders the op-amp's netlist and the benches from their Jinja2 templates."""

import math
import os
import re
from pathlib import Path

import jinja2

from . import ROOT, design as design_file

TEMPLATES = ROOT / "templates"

# the integrator bench
SWITCH = {"n_w": 20, "p_w": 20, "l": 0.5}
TIMING = {"period_ns": 31.25, "edge_ns": 0.5, "gap_ns": 0.5, "cycles": 4, "hold_ns": 100, "window_ns": 12}
MAX_STEP = "100p"
# the benches whose first operating point starts from the schematic's inner nodes; the transient benches start
# without them, since the integrator's run took no less time with them and its figures moved by up to 1 %
GUESSED = ("ac", "loop", "noise", "fast")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render_netlist(design, source="designs/miller_opamp.json"):
    template = environment().get_template("miller_opamp.spice.j2")
    return template.render(devices=design["devices"], ports=design["ports"], source=source)


def ports_of(text, cell="miller_opamp"):
    """The port order of the .subckt line: the one port table of the block."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"no .subckt {cell} line")


def at_vicm(deck, vicm):
    """The deck with its inputs moved to vicm by a last .param, which wins over the deck's own."""
    return f"{deck.rstrip()}\n.param vicm={vicm:g}\n"


def render_bench(name, design, **extra):
    template = environment().get_template(f"benches/{name}.sp.j2")
    if name == "integrator":
        extra = integrator_context(design, extra.get("timing", TIMING)) | extra
    elif name == "settle":
        extra = {"timing": TIMING} | extra
    if name in GUESSED and "inner" not in extra:
        from . import guesses

        extra["inner"] = guesses.solve(design)
    return template.render(design=design, ports=design["ports"], **extra)


def mim_coefficients():
    """fF/um2, fF/um and the width offset in um of cap_mim_m3_1 at the kit's typical corner."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice"
    found = {}
    for path, names in ((folder / "r+c/res_typical__cap_typical__lin.spice", ("camimc", "cpmimc")),
                        (folder / "sky130_fd_pr__model__r+c.model.spice", ("m3_dw",))):
        text = path.read_text()
        for name in names:
            match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)(u?)", text)
            if not match:
                raise ValueError(f"{path}: no {name}")
            found[name] = float(match[1]) * (1e-6 if match[2] else 1.0)
    return found["camimc"] * 1e15, found["cpmimc"] * 1e15, found["m3_dw"] * 1e6


def mim_side(pf):
    """Side in um, on the 5 nm grid, of the square cap_mim_m3_1 that holds pf at the typical corner."""
    area, perimeter, offset = mim_coefficients()
    drawn = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * pf * 1000)) / (2 * area) - offset
    return round(round(drawn / 0.005) * 0.005, 3)


def clock_points(timing):
    """PWL points (ns, high or low) of ph1 and ph2: non-overlapping cycles from ph1 high at t = 0, then ph1
    held high from its last rise to the end of the run."""
    period, edge, gap = timing["period_ns"], timing["edge_ns"], timing["gap_ns"]
    high = period / 2 - 2 * edge - gap
    stop = timing["cycles"] * period + timing["hold_ns"]
    ph1, ph2 = [(0.0, 1)], [(0.0, 0)]
    for cycle in range(timing["cycles"]):
        begin = cycle * period
        ph1 += [(begin + high, 1), (begin + high + edge, 0), (begin + period - edge, 0), (begin + period, 1)]
        rise = begin + high + edge + gap
        ph2 += [(rise, 0), (rise + edge, 1), (rise + edge + high, 1), (rise + 2 * edge + high, 0)]
    ph1.append((stop, 1))
    ph2.append((stop, 0))
    return ph1, ph2


def integrating_ns(timing=TIMING):
    """Length of a normal integrating phase: from ph1's half-supply crossing on its rise to the one on its fall."""
    high = timing["period_ns"] / 2 - 2 * timing["edge_ns"] - timing["gap_ns"]
    return high + timing["edge_ns"]


def pwl(points, invert=False):
    return " ".join(f"{time:g}n {{vdd}}" if level != invert else f"{time:g}n 0" for time, level in points)


def integrator_context(design, timing=TIMING):
    from .equations import modulator

    cs_pf, cf_pf = design["integrator"]["cs_pf"], design["integrator"]["cf_pf"]
    load = modulator.external_load(cs_pf)
    ph1, ph2 = clock_points(timing)
    clocks = {"ph1": pwl(ph1), "ph2": pwl(ph2), "ph1b": pwl(ph1, True), "ph2b": pwl(ph2, True)}
    return {"clocks": clocks, "timing": timing, "switch": SWITCH, "max_step": MAX_STEP, "servo_steady": True,
            "caps": {"cs_pf": cs_pf, "cf_pf": cf_pf, "cs_side": mim_side(cs_pf), "cf_side": mim_side(cf_pf)},
            "load": load | {"side": mim_side(load["pf"])}}


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
