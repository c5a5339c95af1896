"""Settling of the integrating phase: the kick, the slew, and the linear settling with the Rz-Cc doublet.

The linear run is the half circuit over four nodes: the summing node u (the gate of m2, with Cs from the stepped
source and Cf from the output), the first-stage output x, the node z between Rz and Cc, and the output o. The
gate of m1 on the other side sits at -u.

The large-signal run takes both sides, because they do not slew alike. The falling output is pulled down by m6
with its gate driven high, while the rising one has only m8's current once m6 is cut off. The difference goes
into the output common mode, which the sensing capacitors, m13 and the diode m12 return to the gates of m3 and
m4. The pair shares the tail node, whose capacitance and the pair's gate-source capacitance carry current of
their own while the pair is steered. A nulling device whose drain runs past its knee saturates and stops
feeding Cc. In a symmetric linear circuit the common mode stays at rest, so for a small step the two runs agree.

With the device tables the pair and m6 are large-signal curves, each device's current against its own gate
drive at the operating point. Without them, each pair device follows the square law from half the tail current
down to cut-off, and m6 falls smoothly to the current of m8 (it cannot sink less than nothing).
"""

import math

import numpy as np
from scipy import integrate, linalg

from .. import netlist
from . import stages

STEP_V = 1.0
READ_NS = 12.0
END_NS = netlist.integrating_ns()
PHASE_NS = 300.0
SHARPNESS = 4.0
NODES = ("inp", "inn", "x1", "x2", "z1", "z2", "outp", "outn", "tail", "cmfb", "vctl")
# elements that only the large-signal run reads, beside the half circuit's
LOOP = ("cgs1", "gmb1", "tail_c", "tail_g", "sense", "gm3", "cgd3", "cdg3", "gm13", "cgd13", "cdg13", "cmfb_c",
        "vctl_g", "vctl_c", "knee")


def matrices(values, cs, cf):
    """Capacitance and conductance matrices over (u, x, z, o), without the two transconductances."""
    cin, cgd1, cgd6, cdg1, cdg6, cc, c1, c2, rz = (values[name] for name in
                                                  ("cin", "cgd1", "cgd6", "cdg1", "cdg6", "cc", "c1", "c2", "rz"))
    capacitance = np.array([
        [cs + cin + cf, cgd1, 0.0, -cf],
        [cdg1, c1 + cgd6 + cgd1, 0.0, -cgd6],
        [0.0, 0.0, cc, -cc],
        [-cf, -cdg6, -cc, c2 + cc + cgd6 + cf],
    ])
    conductance = np.array([
        [0.0, 0.0, 0.0, 0.0],
        [0.0, values["g1"] + 1 / rz, -1 / rz, 0.0],
        [0.0, -1 / rz, 1 / rz, 0.0],
        [0.0, 0.0, 0.0, values["g2"]],
    ])
    return capacitance, conductance


def network(values, cs, cf):
    """Capacitance and conductance matrices of both sides and the common-mode loop over NODES, without the
    pair, m6, m7 and the nulling devices. Node voltages are changes from the operating point."""
    missing = [name for name in LOOP if name not in values]
    if missing:
        raise ValueError(f"the large-signal settling run needs {', '.join(missing)}")
    garbled = [name for name in LOOP
               if not (isinstance(values[name], (int, float)) and math.isfinite(values[name]) and values[name] >= 0)]
    if garbled or not values["knee"] > 0:
        raise ValueError(f"the large-signal settling run has unusable {', '.join(garbled) or 'knee'}")
    # cgs1 is part of cin and the sensing capacitor part of c2; the rest of each goes to ground
    if values["cgs1"] > values["cin"] or values["sense"] > values["c2"]:
        raise ValueError("cgs1 exceeds cin or the sensing capacitor exceeds c2")
    at = {name: index for index, name in enumerate(NODES)}
    capacitance, conductance = np.zeros((len(NODES), len(NODES))), np.zeros((len(NODES), len(NODES)))

    def between(first, second, farad):
        for one, other in ((first, second), (second, first)):
            capacitance[at[one], at[one]] += farad
            capacitance[at[one], at[other]] -= farad

    def coupled(gate, drain, cgd, cdg):
        # the gate's charge follows the drain through cgd, the drain's follows the gate through cdg
        capacitance[at[gate], at[drain]] -= cgd
        capacitance[at[drain], at[gate]] -= cdg

    sense = values["sense"]
    for u, x, z, o, across in (("inp", "x1", "z1", "outp", "outn"), ("inn", "x2", "z2", "outn", "outp")):
        capacitance[at[u], at[u]] += cs + values["cin"] - values["cgs1"]
        between(u, "tail", values["cgs1"])
        between(u, across, cf)
        coupled(u, x, values["cgd1"], values["cdg1"])
        capacitance[at[x], at[x]] += values["c1"] + values["cgd6"] + values["cgd1"]
        coupled(x, o, values["cgd6"], values["cdg6"])
        between(z, o, values["cc"])
        capacitance[at[o], at[o]] += values["c2"] - sense + values["cgd6"]
        between(o, "cmfb", sense)
        coupled("vctl", x, values["cgd3"], values["cdg3"])
        conductance[at[x], at[x]] += values["g1"]
        conductance[at[x], at["vctl"]] += values["gm3"]
        conductance[at[o], at[o]] += values["g2"]
    capacitance[at["tail"], at["tail"]] += values["tail_c"]
    conductance[at["tail"], at["tail"]] += values["tail_g"]
    capacitance[at["cmfb"], at["cmfb"]] += values["cmfb_c"]
    coupled("cmfb", "vctl", values["cgd13"], values["cdg13"])
    capacitance[at["vctl"], at["vctl"]] += values["vctl_c"]
    conductance[at["vctl"], at["vctl"]] += values["vctl_g"]
    conductance[at["vctl"], at["cmfb"]] += values["gm13"]
    return capacitance, conductance


def loop_elements(point, design, tables):
    """The elements of LOOP at an operating point. The cmfb node floats between the sensing capacitors and
    m13's gate, since the refresh capacitors are off it in the integrating phase."""
    found = point | stages.common_mode(design, tables, point)
    m1, m3, m5, m12, m13, m15 = (found[name] for name in ("m1", "m3", "m5", "m12", "m13", "m15"))
    parts = design["devices"]
    diode = m12.get("cgg") + m12.get("cdd") - m12.get("cgd") - m12.get("cdg")
    # the tables hold no source junction, so each pair device's is taken as its drain's
    junction = m1.get("cdd") - m1.get("cgd")
    return {
        "cgs1": m1.get("cgs"), "gmb1": m1.get("gmbs"), "tail_c": m5.get("cdd") + 2 * junction, "tail_g": m5.get("gds"),
        "sense": tables.mim(parts["cs1"]["w"], parts["cs1"]["l"]),
        "gm3": m3.get("gm"), "cgd3": m3.get("cgd"), "cdg3": m3.get("cdg"),
        "gm13": m13.get("gm"), "cgd13": m13.get("cgd"), "cdg13": m13.get("cdg"), "cmfb_c": m13.get("cgg"),
        "vctl_g": m12.get("gm") + m12.get("gds") + m13.get("gds") + m15.get("gds"),
        "vctl_c": 2 * m3.get("cgg") + diode + m13.get("cdd") + m15.get("cdd"),
        "knee": point["knee_v"],
    }


def nulling_current(drain, source, conductance, knee):
    """Current from x to z through a nulling device, with its slopes against the two voltages, for changes of
    x and z from the operating point. Symmetric square law: whichever end is lower acts as the source, and the
    current saturates at conductance * knee / 2 when the other end is a knee above it."""
    if not knee > 0:
        raise ValueError(f"a nulling device needs a positive knee, not {knee}")
    high, low = max(knee - source, 0.0), max(knee - drain, 0.0)
    scale = conductance / (2 * knee)
    return scale * (high ** 2 - low ** 2), 2 * scale * low, -2 * scale * high


class Curve:
    """A current against a voltage, with its slope, from samples; flat beyond the ends."""

    def __init__(self, volts, amperes):
        self.volts = np.asarray(volts, dtype=float)
        self.amperes = np.asarray(amperes, dtype=float)
        if self.volts.ndim != 1 or self.volts.shape != self.amperes.shape or np.any(np.diff(self.volts) <= 0):
            raise ValueError("a curve needs rising volts and one current for each")
        self.slopes = np.gradient(self.amperes, self.volts)

    def __call__(self, volts):
        if not self.volts[0] <= volts <= self.volts[-1]:
            return float(np.interp(volts, self.volts, self.amperes)), 0.0
        return float(np.interp(volts, self.volts, self.amperes)), float(np.interp(volts, self.volts, self.slopes))


def times_of(phase_ns):
    end = phase_ns * 1e-9
    return np.concatenate([np.linspace(0, 30e-9, 1201), np.linspace(30e-9, end, 271)[1:]])


def linear_response(values, cs, cf, step_v=STEP_V, phase_ns=PHASE_NS):
    """Times and differential output of the linear half circuit, from its modes; one of them is the floating
    summing node at zero rate."""
    capacitance, conductance = matrices(values, cs, cf)
    conductance = conductance.copy()
    conductance[1, 0] += -values["gm1"]
    conductance[3, 1] += values["gm6"]
    start = linalg.solve(capacitance, np.array([cs * step_v / 2, 0.0, 0.0, 0.0]))
    rates, modes = linalg.eig(-linalg.solve(capacitance, conductance))
    weights = linalg.solve(modes, start)
    times = times_of(phase_ns)
    states = (modes @ (weights[:, None] * np.exp(np.outer(rates, times)))).real
    return times, 2 * states[3]


def large_signal(values, cs, cf, tail_a, second_a, step_v=STEP_V, phase_ns=PHASE_NS, pair=None, second_stage=None):
    """Times, node voltages over NODES and the pair's steering (half the difference of its two currents) after
    the step, both sides in full."""
    capacitance, conductance = network(values, cs, cf)
    inverse = linalg.inv(capacitance)
    at = {name: index for index, name in enumerate(NODES)}
    inp, inn, x1, x2, z1, z2, outp, outn, tail = (at[name] for name in NODES[:9])
    gm1, gm6, rz, knee = values["gm1"], values["gm6"], values["rz"], values["knee"]
    body = 1 + values["gmb1"] / gm1

    def sourcing(v):
        if pair is not None:
            return pair(v)
        # square law from the tail's half share down to cut-off
        if v <= -tail_a / gm1:
            return -tail_a / 2, 0.0
        return gm1 * v + gm1 ** 2 * v ** 2 / (2 * tail_a), gm1 + gm1 ** 2 * v / tail_a

    def sinking(x):
        if second_stage is not None:
            return second_stage(x)
        scaled = SHARPNESS * (gm6 * x / second_a + 1)
        softplus = scaled if scaled > 30 else math.log1p(math.exp(scaled))
        logistic = 1.0 if scaled > 30 else 1 / (1 + math.exp(-scaled))
        return second_a / SHARPNESS * (softplus - math.log1p(math.exp(SHARPNESS))), gm6 * logistic

    def currents(state):
        """Currents leaving each node through the pair, m6, m7 and the nulling devices, and their slopes."""
        leaving, slopes = np.zeros(len(NODES)), np.zeros((len(NODES), len(NODES)))
        for gate, x, z, o in ((inp, x1, z1, outp), (inn, x2, z2, outn)):
            # each pmos of the pair takes current from the common source into x. The body effect of a moving
            # source enters as a shift of the gate drive, so that a device that is cut off stays off.
            fed, fed_slope = sourcing(body * state[tail] - state[gate])
            leaving[x] -= fed
            leaving[tail] += fed
            for node, change in ((tail, body * fed_slope), (gate, -fed_slope)):
                slopes[x, node] -= change
                slopes[tail, node] += change
            sunk, sunk_slope = sinking(state[x])
            leaving[o] += sunk
            slopes[o, x] += sunk_slope
            through, by_drain, by_source = nulling_current(state[x], state[z], 1 / rz, knee)
            leaving[x] += through
            leaving[z] -= through
            slopes[x, x] += by_drain
            slopes[x, z] += by_source
            slopes[z, x] -= by_drain
            slopes[z, z] -= by_source
        return leaving, slopes

    def slope(_, state):
        return -inverse @ (conductance @ state + currents(state)[0])

    def jacobian(_, state):
        return -inverse @ (conductance + currents(state)[1])

    # the step moves Cs times half the differential step onto each summing node at once
    charge = np.zeros(len(NODES))
    charge[inp], charge[inn] = cs * step_v / 2, -cs * step_v / 2
    times = times_of(phase_ns)
    solved = integrate.solve_ivp(slope, (0, times[-1]), inverse @ charge, method="Radau", t_eval=times,
                                 jac=jacobian, rtol=1e-7, atol=1e-10, first_step=1e-13)
    if not solved.success:
        raise RuntimeError(f"the settling model did not solve: {solved.message}")
    sides = [np.array([sourcing(v)[0] for v in body * solved.y[tail] - solved.y[gate]]) for gate in (inp, inn)]
    return times, solved.y, (sides[1] - sides[0]) / 2


def run(values, cs, cf, tail_a, second_a, linear=False, step_v=STEP_V, read_ns=READ_NS, end_ns=END_NS,
        phase_ns=PHASE_NS, pair=None, second_stage=None):
    """Differential output against time after the step, and the figures of the settling row.

    error_pct is the worst error from read_ns to end_ns (where a normal integrating phase ends), against the
    value at phase_ns; error_at_read_pct is the error at read_ns alone. pair is the Curve of m1's current change
    against the change of its source-gate voltage, second_stage that of m6 against its gate's change. The
    output is outn - outp, the sense of the half circuit's 2 o."""
    if not 0 < read_ns < end_ns < phase_ns:
        raise ValueError(f"the read window {read_ns:g} to {end_ns:g} ns lies outside the {phase_ns:g} ns phase")
    if linear:
        times, output = linear_response(values, cs, cf, step_v, phase_ns)
        saturated = np.zeros(len(times), dtype=bool)
    else:
        times, states, steered = large_signal(values, cs, cf, tail_a, second_a, step_v, phase_ns, pair, second_stage)
        output = states[NODES.index("outn")] - states[NODES.index("outp")]
        saturated = np.abs(steered) > 0.9 * tail_a / 2
    final = output[-1]
    first, last = read_ns * 1e-9, end_ns * 1e-9
    inside = (times > first) & (times < last)
    errors = np.abs(np.concatenate([np.interp([first, last], times, output), output[inside]]) - final)
    wrong_way = -np.sign(final) * output
    return {
        "error_pct": 100 * float(errors.max()) / abs(final),
        "error_at_read_pct": 100 * float(errors[0]) / abs(final),
        "kick_mv": 1000 * max(0.0, float(wrong_way.max())),
        "slew_ns": 1e9 * float(times[saturated].max()) if saturated.any() else 0.0,
        "final_v": float(final),
        "ideal_final_v": -cs / cf * step_v,
    }, times, output


def time_constants(values, cs, cf):
    """Closed-loop time constants (ns) of the linear integrating phase, slowest first; the floating summing
    node gives one infinite time constant, which is dropped."""
    capacitance, conductance = matrices(values, cs, cf)
    conductance = conductance.copy()
    conductance[1, 0] += -values["gm1"]
    conductance[3, 1] += values["gm6"]
    rates = linalg.eigvals(-linalg.inv(capacitance) @ conductance)
    finite = [rate for rate in rates if abs(rate) > 1e3]
    return sorted((1e9 / -rate.real for rate in finite), reverse=True), rates


def figures(values, cs, cf, tail_a, second_a, pair=None, second_stage=None):
    full, _, _ = run(values, cs, cf, tail_a, second_a, pair=pair, second_stage=second_stage)
    small, _, _ = run(values, cs, cf, tail_a, second_a, linear=True)
    constants, _ = time_constants(values, cs, cf)
    beta = cf / (cf + cs + values["cin"])
    return {"error_pct": full["error_pct"], "error_at_12ns_pct": full["error_at_read_pct"],
            "kick_mv": full["kick_mv"], "slew_ns": full["slew_ns"],
            "linear_error_pct": small["error_pct"], "linear_kick_mv": small["kick_mv"],
            "slowest_tau_ns": constants[0] if constants else math.nan, "beta": beta,
            "final_v": full["final_v"]}
