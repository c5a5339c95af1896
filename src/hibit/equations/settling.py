"""Settling of the integrating phase: the kick, the slew, and the linear settling with the Rz-Cc doublet.

The half circuit of the integrator has four nodes: the summing node u (the gate of m2, with Cs from the stepped
source and Cf from the output), the first-stage output x, the node z between Rz and Cc, and the output o. The
gate of m1 on the other side sits at -u.

The two transconductances are large-signal curves. With the device tables they are the pair's steering current
against its differential input and m6's current against its gate, both read at the operating point. Without
them, the pair saturates as tanh at half the tail current either way, and m6 falls smoothly to the current of
m8 (it cannot sink less than nothing).
"""

import math

import numpy as np
from scipy import integrate, linalg

from .. import netlist

STEP_V = 1.0
READ_NS = 12.0
END_NS = netlist.integrating_ns()
PHASE_NS = 300.0
SHARPNESS = 4.0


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


def run(values, cs, cf, tail_a, second_a, linear=False, step_v=STEP_V, read_ns=READ_NS, end_ns=END_NS,
        phase_ns=PHASE_NS, pair=None, second_stage=None):
    """Differential output against time after the step, and the figures of the settling row.

    error_pct is the worst error from read_ns to end_ns (where a normal integrating phase ends), against the
    value at phase_ns; error_at_read_pct is the error at read_ns alone. pair is the Curve of one side's current
    change against u, second_stage that of m6 against its gate's change."""
    if not 0 < read_ns < end_ns < phase_ns:
        raise ValueError(f"the read window {read_ns:g} to {end_ns:g} ns lies outside the {phase_ns:g} ns phase")
    capacitance, conductance = matrices(values, cs, cf)
    inverse = linalg.inv(capacitance)
    gm1, gm6 = values["gm1"], values["gm6"]
    pair_limit, sink_floor = tail_a / 2, second_a

    def currents(state):
        """Transconductance currents leaving x and o, and their slopes against u and x."""
        u, x = state[0], state[1]
        if linear:
            return -gm1 * u, gm6 * x, -gm1, gm6
        if pair is not None:
            first, first_slope = pair(u)
            second, second_slope = second_stage(x)
            return -first, second, -first_slope, second_slope
        steered = math.tanh(gm1 * u / pair_limit)
        scaled = SHARPNESS * (gm6 * x / sink_floor + 1)
        softplus = scaled if scaled > 30 else math.log1p(math.exp(scaled))
        logistic = 1.0 if scaled > 30 else 1 / (1 + math.exp(-scaled))
        second = sink_floor / SHARPNESS * (softplus - math.log1p(math.exp(SHARPNESS)))
        return -pair_limit * steered, second, -gm1 * (1 - steered ** 2), gm6 * logistic

    def slope(_, state):
        first, second, _, _ = currents(state)
        return -inverse @ (conductance @ state + np.array([0.0, first, 0.0, second]))

    def jacobian(_, state):
        _, _, first_slope, second_slope = currents(state)
        local = conductance.copy()
        local[1, 0] += first_slope
        local[3, 1] += second_slope
        return -inverse @ local

    # the step moves Cs times half the differential step onto each summing node at once
    start = inverse @ np.array([cs * step_v / 2, 0.0, 0.0, 0.0])
    end = phase_ns * 1e-9
    times = np.concatenate([np.linspace(0, 30e-9, 1201), np.linspace(30e-9, end, 271)[1:]])
    if linear:
        # the linear network's modes, one of them the floating summing node at zero rate
        rates, modes = linalg.eig(jacobian(0.0, start))
        weights = linalg.solve(modes, start)
        states = (modes @ (weights[:, None] * np.exp(np.outer(rates, times)))).real
    else:
        solved = integrate.solve_ivp(slope, (0, end), start, method="Radau", t_eval=times, jac=jacobian,
                                     rtol=1e-7, atol=1e-10, first_step=1e-13)
        if not solved.success:
            raise RuntimeError(f"the settling model did not solve: {solved.message}")
        states = solved.y
    output = 2 * states[3]
    final = output[-1]
    first, last = read_ns * 1e-9, end_ns * 1e-9
    inside = (times > first) & (times < last)
    errors = np.abs(np.concatenate([np.interp([first, last], times, output), output[inside]]) - final)
    wrong_way = -np.sign(final) * output
    steering = [abs(pair(u)[0]) if pair is not None else pair_limit * abs(math.tanh(gm1 * u / pair_limit))
                for u in states[0]]
    saturated = np.array(steering) > 0.9 * pair_limit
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
