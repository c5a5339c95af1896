"""Operating point and DC gain of the two stages, from the gm/ID tables.

The constant-gm reference is solved first (mb1 to mb4 and rb), then every mirror is read at its own drain voltage,
so channel-length modulation of the mirrors is in the currents. The common-mode loop is taken as settled, with
both outputs at vcm and the inputs at vicm.
"""

import dataclasses
import math

import numpy as np
from scipy import optimize

from . import devices

SIGNAL_PATH = ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "m9")
NEEDED = {"mb1": "nfet", "mb2": "nfet", "mb3": "pfet", "mb4": "pfet", "rb": "res_xhigh_po", "ms1": "pfet",
          "m1": "pfet", "m3": "nfet", "m5": "pfet", "m6": "nfet", "m8": "pfet", "m15": "pfet",
          "rz1": "res_xhigh_po", "cc1": "cap_mim_m3_1", "cs1": "cap_mim_m3_1"}


class StageError(ValueError):
    pass


@dataclasses.dataclass
class Bias:
    """One device at its operating point: a finger of width w times nf fingers."""
    name: str
    kind: str
    w: float
    l: float
    nf: int
    id: float
    vgs: float
    vds: float
    vsb: float
    mos: object = dataclasses.field(repr=False)

    def get(self, name):
        value = self.mos.lookup(name, w=self.w, l=self.l, vgs=self.vgs, vds=self.vds, vsb=self.vsb)
        return value * self.nf if name in devices.EXTENSIVE else value

    @property
    def margin(self):
        return self.vds - self.get("vdsat")


def finger(device):
    return device["w"] / device["nf"], device["l"], device["nf"]


def bias_of(name, design, tables, vgs, vds, vsb=0.0):
    device = design["devices"][name]
    w, l, nf = finger(device)
    mos = tables.mos(device["kind"])
    current = mos.lookup("id", w=w, l=l, vgs=vgs, vds=vds, vsb=vsb) * nf
    return Bias(name, device["kind"], w, l, nf, current, vgs, vds, vsb, mos)


def carrying(name, design, tables, current, vds, vsb=0.0):
    """The device biased to carry a given current at a given drain voltage."""
    device = design["devices"][name]
    w, l, nf = finger(device)
    mos = tables.mos(device["kind"])
    vgs = mos.vgs_for(current / nf, w=w, l=l, vds=vds, vsb=vsb)
    return Bias(name, device["kind"], w, l, nf, current, vgs, vds, vsb, mos)


_REFERENCES = {}


def reference(design, tables, vdd):
    """Solve the beta multiplier: mb1 diode, mb2 with rb at its source, mb3 and mb4 the pmos mirror.

    The answer depends only on the reference's own devices, so it is kept for each table and supply."""
    parts = tuple(tuple(sorted(design["devices"][name].items())) for name in ("mb1", "mb2", "mb3", "mb4", "rb"))
    key = (id(tables), vdd, parts)
    if key not in _REFERENCES:
        _REFERENCES[key] = _reference(design, tables, vdd)
    return dict(_REFERENCES[key])


def _reference(design, tables, vdd):
    ohms = tables.resistor(design["devices"]["rb"]["w"], design["devices"]["rb"]["l"])

    def branches(vbn):
        mb1 = bias_of("mb1", design, tables, vbn, vbn)
        mb3 = carrying("mb3", design, tables, mb1.id, vdd - vbn)
        # mb4 is the diode with mb3's gate voltage
        mb4 = bias_of("mb4", design, tables, mb3.vgs, mb3.vgs)
        drop = mb4.id * ohms
        mb2 = bias_of("mb2", design, tables, vbn - drop, vdd - mb4.vgs - drop, drop)
        return mb1, mb2, mb3, mb4

    def mismatch(vbn):
        _, mb2, _, mb4 = branches(vbn)
        return math.log(mb2.id / mb4.id)

    # the zero-current state is a second solution, so the working one is the first fall through zero when vbn
    # rises from below the threshold
    previous, vbn = None, None
    for step in range(200):
        trial = 0.3 + 0.02 * step
        try:
            value = mismatch(trial)
        except devices.TableError as error:
            raise StageError(f"the reference leaves the tables before it finds its operating point ({error})") from None
        if previous is not None and previous[1] > 0 >= value:
            vbn = optimize.brentq(mismatch, previous[0], trial, xtol=1e-7)
            break
        previous = (trial, value)
    if vbn is None:
        raise StageError("the reference has no operating point between 0.3 V and 4.3 V")
    mb1, mb2, mb3, mb4 = branches(vbn)
    return {"mb1": mb1, "mb2": mb2, "mb3": mb3, "mb4": mb4, "rb_ohm": ohms, "vbn": vbn, "vbp": vdd - mb4.vgs}


def startup_current(design, tables, vdd):
    """An estimate of ms1's current, not a table lookup. ms1 is far longer and narrower than the tables, so its
    current per width is read at the nearest tabulated width and the longest length and scaled by 1/L. That is
    rough, but the branch draws only about 1 uA of the block's 0.5 mA to 1.9 mA."""
    device = design["devices"]["ms1"]
    mos = tables.mos("pfet")
    longest = max(mos.axes["l"])
    w = min(max(device["w"] / device["nf"], min(mos.axes["w"])), max(mos.axes["w"]))
    per_width = mos.lookup("id", w=w, l=longest, vgs=min(vdd, max(mos.axes["vgs"])), vds=1.0, vsb=0.0) / w
    return per_width * device["w"] * longest / device["l"]


def check(design):
    """Every device and value that the equations read, with its kind; a missing one fails in one line."""
    for key in ("vcm", "vicm", "devices", "integrator"):
        if key not in design:
            raise StageError(f"the design has no '{key}'")
    for name, kind in NEEDED.items():
        device = design["devices"].get(name)
        if device is None:
            raise StageError(f"the design has no device {name}, which the equations need")
        if device.get("kind") != kind:
            raise StageError(f"device {name} is {device.get('kind')!r}, where the equations need {kind}")
        sizes = [device.get(key) for key in ("w", "l")] + ([device.get("nf")] if kind in ("nfet", "pfet") else [])
        if not all(isinstance(size, (int, float)) and not isinstance(size, bool) and size > 0 for size in sizes):
            raise StageError(f"device {name} has sizes {sizes}, which are not positive numbers")


def operating_point(design, tables, condition, vicm=None):
    """Every signal-path device at its bias, the node voltages and the supply current, at one condition."""
    check(design)
    vdd, vcm = condition.vdd, design["vcm"]
    vicm = design["vicm"] if vicm is None else vicm
    found = reference(design, tables, vdd)
    vsg = found["mb4"].vgs

    # second stage: m8 sets the current, m6 takes it at the output's vcm
    m8 = bias_of("m8", design, tables, vsg, vdd - vcm)
    m6 = carrying("m6", design, tables, m8.id, vcm)
    x = m6.vgs

    # tail and pair: the tail's source-drain voltage and the pair's body bias depend on each other
    tail = vicm + 1.2
    for _ in range(40):
        m5 = bias_of("m5", design, tables, vsg, vdd - tail)
        m1 = carrying("m1", design, tables, m5.id / 2, tail - x, vdd - tail)
        moved = vicm + m1.vgs - tail
        tail += moved
        if abs(moved) < 1e-6:
            break
    else:
        raise StageError(f"{condition.name}: the tail voltage did not converge")
    if tail >= vdd:
        raise StageError(f"{condition.name}: the tail needs {tail:.3f} V, above the supply")
    m5 = bias_of("m5", design, tables, vsg, vdd - tail)
    m1 = carrying("m1", design, tables, m5.id / 2, tail - x, vdd - tail)

    # first-stage loads take the pair's current at x; the common-mode loop sets their gate
    m3 = carrying("m3", design, tables, m5.id / 2, x)
    vctl = m3.vgs
    m15 = bias_of("m15", design, tables, vsg, vdd - vctl)

    found.update({"m1": m1, "m2": dataclasses.replace(m1, name="m2"), "m3": m3,
                  "m4": dataclasses.replace(m3, name="m4"), "m5": m5, "m6": m6,
                  "m7": dataclasses.replace(m6, name="m7"), "m8": m8, "m9": dataclasses.replace(m8, name="m9"),
                  "m15": m15, "tail": tail, "x": x, "vctl": vctl, "vicm": vicm, "vdd": vdd})
    found["startup_a"] = startup_current(design, tables, vdd)
    found["idd_a"] = (found["mb3"].id + found["mb4"].id + m5.id + 2 * m8.id + m15.id + found["startup_a"])
    return found


def gains(point):
    """DC gain of each stage and in total. The loads' gates carry no differential signal."""
    m1, m3, m6, m8 = (point[name] for name in ("m1", "m3", "m6", "m8"))
    first = m1.get("gm") / (m1.get("gds") + m3.get("gds"))
    second = m6.get("gm") / (m6.get("gds") + m8.get("gds"))
    return {"stage1_gain_db": 20 * math.log10(first), "stage2_gain_db": 20 * math.log10(second),
            "gain_db": 20 * math.log10(first * second),
            "pair_gm_id": m1.get("gm_id"), "load_gm_id": m3.get("gm_id"), "second_gm_id": m6.get("gm_id")}


def margins(point):
    """Least VDS - VDSAT over the signal path, in mV, and the device that sets it."""
    least = min((point[name] for name in SIGNAL_PATH), key=lambda bias: bias.margin)
    return {"sat_margin_mv": 1000 * least.margin, "sat_margin_device": least.name}


def pair_curve(point, points=161):
    """One side's current change against the summing node's voltage u, for the differential input 2u, at the
    pair's operating point. The common source moves so that the two sides still add up to the tail current."""
    m1 = point["m1"]
    tail = point["m5"].id
    low = min(m1.mos.axes["vgs"])
    reach = min(0.8, m1.vgs - low - 0.05)
    u = np.linspace(-reach, reach, points)

    def total(shift):
        return sum(m1.mos.lookup("id", w=m1.w, l=m1.l, vgs=np.clip(m1.vgs + shift + side * u, low, None),
                                 vds=m1.vds, vsb=m1.vsb) * m1.nf for side in (1, -1))

    # bisection on the common shift, every u at once; the shift only falls as u grows
    below, above = np.full(points, -reach - 0.1), np.full(points, 0.1)
    for _ in range(50):
        middle = (below + above) / 2
        high = total(middle) > tail
        above, below = np.where(high, middle, above), np.where(high, below, middle)
    shift = (below + above) / 2
    side = m1.mos.lookup("id", w=m1.w, l=m1.l, vgs=np.clip(m1.vgs + shift + u, low, None), vds=m1.vds,
                         vsb=m1.vsb) * m1.nf
    return u, side - tail / 2


def second_curve(point, points=161):
    """m6's current change against the change of its gate, at the output's operating voltage."""
    m6 = point["m6"]
    low, high = min(m6.mos.axes["vgs"]), max(m6.mos.axes["vgs"])
    gate = np.linspace(low, min(high, m6.vgs + 1.5), points)
    current = m6.mos.lookup("id", w=m6.w, l=m6.l, vgs=gate, vds=m6.vds, vsb=0.0) * m6.nf
    return gate - m6.vgs, current - m6.id
