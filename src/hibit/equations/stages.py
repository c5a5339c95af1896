"""Operating point and DC gain of the two stages, from the gm/ID tables.

The VGS/R reference is solved first (mb1 to mb6 and rb), then every mirror is read at its own drain voltage,
so channel-length modulation of the mirrors is in the currents. The common-mode loop is taken as settled, with
both outputs at vcm and the inputs at vicm.
"""

import dataclasses
import math

import numpy as np
from scipy import optimize

from . import devices

SIGNAL_PATH = ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "m9")
NEEDED = {"mb1": "nfet", "mb2": "nfet", "mb3": "pfet", "mb4": "pfet", "mb5": "nfet", "mb6": "pfet",
          "rb": "res_xhigh_po", "ms1": "pfet", "m1": "pfet", "m3": "nfet", "m5": "pfet", "m6": "nfet", "m8": "pfet",
          "m12": "nfet", "m13": "nfet", "m15": "pfet", "mbz": "pfet", "mza": "nfet", "mzb": "nfet", "mz1": "nfet",
          "cc1": "cap_mim_m3_1", "cs1": "cap_mim_m3_1"}
# the gm/ID tables hold fingers of 4 um and wider; a narrower finger is read at 4 um with its current scaled
# by width, which leaves out the narrow-width effect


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


def _finger(device, tables):
    """(table width, length, fingers, width scale) of one finger."""
    w, l, nf = finger(device)
    least = min(tables.mos(device["kind"]).axes["w"])
    return (least, l, nf, w / least) if w < least else (w, l, nf, 1.0)


def bias_of(name, design, tables, vgs, vds, vsb=0.0):
    device = design["devices"][name]
    w, l, nf, scale = _finger(device, tables)
    mos = tables.mos(device["kind"])
    current = mos.lookup("id", w=w, l=l, vgs=vgs, vds=vds, vsb=vsb) * nf * scale
    return Bias(name, device["kind"], w, l, nf * scale, current, vgs, vds, vsb, mos)


def carrying(name, design, tables, current, vds, vsb=0.0):
    """The device biased to carry a given current at a given drain voltage."""
    device = design["devices"][name]
    w, l, nf, scale = _finger(device, tables)
    mos = tables.mos(device["kind"])
    vgs = mos.vgs_for(current / (nf * scale), w=w, l=l, vds=vds, vsb=vsb)
    return Bias(name, device["kind"], w, l, nf * scale, current, vgs, vds, vsb, mos)


def diode(name, design, tables, current, vsb=0.0):
    """A diode-connected device carrying a current: its drain voltage is its gate voltage."""
    vds = 1.0
    for _ in range(40):
        found = carrying(name, design, tables, current, vds, vsb)
        if abs(found.vgs - vds) < 1e-6:
            return found
        vds = found.vgs
    raise StageError(f"the diode {name} did not converge")


_REFERENCES = {}


def reference(design, tables, vdd):
    """Solve the VGS/R reference: mb4 the pmos diode, mb2 a follower with rb at its source, mb5 senses the
    voltage on rb at its gate and is fed by mb6, mb3 and mb1 make vbn.

    The answer depends only on the reference's own devices, so it is kept for each table and supply."""
    parts = tuple(tuple(sorted(design["devices"][name].items())) for name in ("mb1", "mb2", "mb3", "mb4", "mb5", "mb6", "rb"))
    key = (id(tables), vdd, parts)
    if key not in _REFERENCES:
        _REFERENCES[key] = _reference(design, tables, vdd)
    return dict(_REFERENCES[key])


def _reference(design, tables, vdd):
    ohms = tables.resistor(design["devices"]["rb"]["w"], design["devices"]["rb"]["l"])

    def branches(v):
        """Every branch when rb carries v / rb; v is also mb5's gate-source voltage."""
        current = v / ohms
        mb4 = diode("mb4", design, tables, current)
        mb2 = carrying("mb2", design, tables, current, vdd - mb4.vgs - v, v)
        vg = v + mb2.vgs
        mb6 = bias_of("mb6", design, tables, mb4.vgs, vdd - vg)
        mb5 = bias_of("mb5", design, tables, v, vg)
        return mb2, mb4, mb5, mb6, vg

    def mismatch(v):
        _, _, mb5, mb6, _ = branches(v)
        return math.log(mb5.id / mb6.id)

    # the zero-current state is a second solution, so the working one is the first rise through zero when the
    # voltage on rb grows from below mb5's threshold
    previous, v = None, None
    for step in range(120):
        trial = 0.3 + 0.02 * step
        try:
            value = mismatch(trial)
        except devices.TableError as error:
            raise StageError(f"the reference leaves the tables before it finds its operating point ({error})") from None
        if previous is not None and previous[1] < 0 <= value:
            v = optimize.brentq(mismatch, previous[0], trial, xtol=1e-7)
            break
        previous = (trial, value)
    if v is None:
        raise StageError("the reference has no operating point between 0.3 V and 2.7 V on rb")
    mb2, mb4, mb5, mb6, vg = branches(v)
    # mb3 mirrors mb4 into the diode mb1, whose voltage is vbn
    vbn = 1.0
    for _ in range(40):
        mb3 = bias_of("mb3", design, tables, mb4.vgs, vdd - vbn)
        mb1 = diode("mb1", design, tables, mb3.id)
        moved, vbn = mb1.vgs - vbn, mb1.vgs
        if abs(moved) < 1e-6:
            break
    else:
        raise StageError("vbn did not converge")
    return {"mb1": mb1, "mb2": mb2, "mb3": mb3, "mb4": mb4, "mb5": mb5, "mb6": mb6, "rb_ohm": ohms, "vbn": vbn,
            "vbp": vdd - mb4.vgs, "vg": vg, "vrb": v}


def nulling(design, tables, point):
    """The replica stack and the nulling device: mbz feeds mzb (a diode at m6's gate voltage) under mza (a diode
    with its source there); mz1 then sits between x and z with mza's gate-source voltage, and its resistance is
    the inverse of its conductance at zero drain voltage, from a parabola through the table's two least drain
    voltages."""
    vdd, vsg = point["vdd"], point["mb4"].vgs
    vz = 2 * point["x"]
    for _ in range(40):
        mbz = bias_of("mbz", design, tables, vsg, vdd - vz)
        mzb = diode("mzb", design, tables, mbz.id)
        mza = diode("mza", design, tables, mbz.id, mzb.vgs)
        moved, vz = mzb.vgs + mza.vgs - vz, mzb.vgs + mza.vgs
        if abs(moved) < 1e-6:
            break
    else:
        raise StageError("the replica stack did not converge")
    # id = g0 vds - a vds^2 through the table's two least drain voltages gives the conductance at vds = 0
    first, second = (float(value) for value in sorted(tables.mos("nfet").axes["vds"])[:2])
    mz1 = bias_of("mz1", design, tables, vz - point["x"], first, point["x"])
    further = bias_of("mz1", design, tables, vz - point["x"], second, point["x"]).id
    conductance = (mz1.id * second ** 2 - further * first ** 2) / (first * second ** 2 - second * first ** 2)
    if not conductance > 0:
        raise StageError(f"the nulling device mz1 does not conduct (overdrive {vz - 2 * point['x']:.3f} V)")
    return {"mbz": mbz, "mza": mza, "mzb": mzb, "mz1": mz1, "vz": vz, "rz_ohm": 1 / conductance,
            "knee_v": knee(mz1, conductance)}


def knee(mz1, conductance, top=0.5):
    """Drain voltage where the nulling device saturates, for the square law id = g0 (vds - vds^2 / (2 vk)) below
    vk and g0 vk / 2 above, with g0 its conductance at zero drain voltage; fitted to the table's drain voltages
    up to 0.5 V at the device's own gate and source voltages."""
    drains = np.array([value for value in mz1.mos.axes["vds"] if 0 < value <= top], dtype=float)
    if drains.size < 3:
        raise StageError(f"the nfet table has {drains.size} drain voltages up to {top:g} V, too few to fit the "
                         f"knee of mz1")
    currents = mz1.mos.lookup("id", w=mz1.w, l=mz1.l, vgs=mz1.vgs, vds=drains, vsb=mz1.vsb) * mz1.nf

    def misfit(vk):
        law = np.where(drains < vk, conductance * (drains - drains ** 2 / (2 * vk)), conductance * vk / 2)
        return float(np.sum((law - currents) ** 2))

    low, high = 0.01, 2.0
    found = float(optimize.minimize_scalar(misfit, bounds=(low, high), method="bounded").x)
    if not low * 1.01 < found < high * 0.99:
        raise StageError(f"the knee of mz1 fits at the end of its range ({found:.3f} V)")
    return found


def common_mode(design, tables, point):
    """The devices of the common-mode loop at the operating point: m15 feeds the diode m12 and m13, whose gate
    is the cmfb node, and vctl drives the gates of m3 and m4."""
    vctl = point["vctl"]
    m12 = bias_of("m12", design, tables, vctl, vctl)
    left = point["m15"].id - m12.id
    if not left > 0:
        raise StageError(f"m12 takes {1e6 * m12.id:.1f} uA of m15's {1e6 * point['m15'].id:.1f} uA, so m13 and the "
                         f"common-mode loop carry nothing")
    m13 = carrying("m13", design, tables, left, vctl)
    return {"m12": m12, "m13": m13, "cmfb": m13.vgs}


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
    found.update(nulling(design, tables, found))
    found["startup_a"] = startup_current(design, tables, vdd)
    found["idd_a"] = (found["mb3"].id + found["mb4"].id + found["mb6"].id + found["mbz"].id + m5.id + 2 * m8.id
                      + m15.id + found["startup_a"])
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


def transfer_curve(device, reach, points=801):
    """A device's current change against the change of its gate voltage, at its operating drain and body
    voltages, from the table's cut-off to reach volts above the operating point. The current is the integral
    of the tabulated gm, because the interpolated current's own slope at the operating point strays from gm by
    a few percent, which the error at the end of the settling magnifies several times."""
    low, high = min(device.mos.axes["vgs"]), max(device.mos.axes["vgs"])
    if not (low < device.vgs < high and reach > 0):
        raise StageError(f"{device.name} at {device.vgs:.3f} V has no transfer curve in the table's {low:g} to "
                         f"{high:g} V reaching {reach:g} V above it")
    gate = np.union1d(np.linspace(low, min(high, device.vgs + reach), points), [device.vgs])
    gm = device.mos.lookup("gm", w=device.w, l=device.l, vgs=gate, vds=device.vds, vsb=device.vsb) * device.nf
    current = np.concatenate([[0.0], np.cumsum((gm[1:] + gm[:-1]) / 2 * np.diff(gate))])
    return gate - device.vgs, current - current[np.searchsorted(gate, device.vgs)]


def pair_curve(point):
    """m1's current change against the change of its source-gate voltage; the common source is a node of the
    settling model, so the curve is one device's."""
    return transfer_curve(point["m1"], 1.0)


def second_curve(point):
    """m6's current change against the change of its gate."""
    return transfer_curve(point["m6"], 1.5)
