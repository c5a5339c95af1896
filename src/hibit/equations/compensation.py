"""Miller compensation with a nulling resistance (the triode device mz1, see stages.nulling): open-loop response, poles, zero, GBW and phase margin.

The half circuit has three nodes, the first-stage output x, the node z between Rz and Cc, and the output o. Its
nodal equations are solved with sympy once, and the transfer functions are evaluated with numpy.
"""

import functools
import math

import numpy as np
import sympy


s = sympy.Symbol("s")
SYMBOLS = sympy.symbols("gm1 gm6 g1 g2 c1 c2 cc rz cgd1 cgd6 cdg1 cdg6 cin", positive=True)
gm1, gm6, g1, g2, c1, c2, cc, rz, cgd1, cgd6, cdg1, cdg6, cin = SYMBOLS


class CompensationError(ValueError):
    pass


def _equations(loop):
    """Currents leaving x, z and o. Open loop, the gate of m1 is driven by the input. In the loop bench the other
    side's output drives it, so it sits at -vo, and each output carries the gate of a pair device whose drain is
    the other side's x (at -vx).

    The gate-drain coupling of a transistor is not reciprocal: the drain's charge follows the gate through cdg
    (overlap and channel), the gate's charge follows the drain through cgd (overlap alone in saturation)."""
    vx, vz, vo, vin = sympy.symbols("vx vz vo vin")
    gate = -vo if loop else vin
    at_x = ((g1 + s * c1) * vx + (vx - vz) / rz + s * cgd6 * (vx - vo) + s * (cgd1 * vx - cdg1 * gate)
            + gm1 * vin)
    at_z = (vz - vx) / rz + s * cc * (vz - vo)
    at_o = (g2 + s * c2) * vo + s * cc * (vo - vz) + s * (cgd6 * vo - cdg6 * vx) + gm6 * vx
    if loop:
        at_o += s * (cin * vo + cgd1 * vx)
    return [at_x, at_z, at_o], (vx, vz, vo), vin


@functools.cache
def transfer(loop=False):
    """vo/vin as sympy numerator and denominator polynomials in s. For the loop this is the return ratio with
    the transconductance of m1 driven by the test signal."""
    equations, unknowns, vin = _equations(loop)
    solved = sympy.solve(equations, unknowns, dict=True)[0]
    ratio = sympy.together(solved[unknowns[2]] / vin)
    numerator, denominator = sympy.fraction(ratio)
    return sympy.Poly(sympy.expand(numerator), s), sympy.Poly(sympy.expand(denominator), s)


@functools.cache
def _coefficients(loop):
    numerator, denominator = transfer(loop)
    lambdify = lambda poly: [sympy.lambdify(SYMBOLS, coefficient, "math") for coefficient in poly.all_coeffs()]
    return lambdify(numerator), lambdify(denominator)


# the designer's approximations, for the report beside the exact roots
P1 = g1 * g2 / (gm6 * cc)
P2 = gm6 * cc / (c1 * c2 + cc * (c1 + c2))
Z = 1 / (cc * (rz - 1 / gm6))
P3 = 1 / (rz * c1)


def elements(point, design, tables, load_f=2e-12):
    """Values of the half circuit's elements at an operating point. The sense capacitor of the CMFB and every
    gate whose other side is ac ground count as load."""
    m1, m3, m6, m8 = (point[name] for name in ("m1", "m3", "m6", "m8"))
    parts = design["devices"]
    sense = tables.mim(parts["cs1"]["w"], parts["cs1"]["l"])
    return {
        "gm1": m1.get("gm"), "gm6": m6.get("gm"),
        "g1": m1.get("gds") + m3.get("gds"), "g2": m6.get("gds") + m8.get("gds"),
        "c1": (m1.get("cdd") - m1.get("cgd")) + m3.get("cdd") + (m6.get("cgg") - m6.get("cgd")),
        "c2": load_f + sense + (m6.get("cdd") - m6.get("cgd")) + m8.get("cdd"),
        "cc": tables.mim(parts["cc1"]["w"], parts["cc1"]["l"]),
        "rz": point["rz_ohm"],
        "cgd1": m1.get("cgd"), "cgd6": m6.get("cgd"), "cdg1": m1.get("cdg"), "cdg6": m6.get("cdg"),
        "cin": m1.get("cgg"),
    }


def response(values, frequencies, loop=False):
    numerator, denominator = _coefficients(loop)
    arguments = [values[symbol.name] for symbol in SYMBOLS]
    top = np.array([coefficient(*arguments) for coefficient in numerator])
    bottom = np.array([coefficient(*arguments) for coefficient in denominator])
    jw = 2j * np.pi * np.asarray(frequencies)
    return np.polyval(top, jw) / np.polyval(bottom, jw), top, bottom


def crossing(values, loop=False):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop or of the loop gain."""
    grid = np.logspace(3, 11, 4001)
    gain, _, _ = response(values, grid, loop)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise CompensationError("the gain does not cross 0 dB between 1 kHz and 100 GHz")
    index = int(np.argmax(magnitude < 1))
    low, high = math.log(grid[index - 1]), math.log(grid[index])
    for _ in range(60):
        middle = (low + high) / 2
        above = abs(response(values, [math.exp(middle)], loop)[0][0]) > 1
        low, high = (middle, high) if above else (low, middle)
    frequency = math.exp((low + high) / 2)
    # phase unwrapped from dc, where the gain is positive and real
    phases = np.unwrap(np.angle(response(values, np.append(grid[:index], frequency), loop)[0]))
    return frequency, 180 + math.degrees(phases[-1])


def roots(values):
    """Poles and zeros of the open loop in Hz, exact and approximated. A root in the left half-plane is
    positive."""
    _, top, bottom = response(values, [1.0])
    poles = sorted(-np.roots(bottom) / (2 * math.pi), key=abs)
    zeros = sorted(-np.roots(top) / (2 * math.pi), key=abs)
    arguments = [values[symbol.name] for symbol in SYMBOLS]
    approximate = {}
    for name, expression in (("p1", P1), ("p2", P2), ("z", Z), ("p3", P3)):
        try:
            approximate[name] = sympy.lambdify(SYMBOLS, expression, "math")(*arguments) / (2 * math.pi)
        except ZeroDivisionError:
            approximate[name] = math.inf
    return poles, zeros, approximate


def figures(point, design, tables, load_f=2e-12):
    values = elements(point, design, tables, load_f)
    gbw, ac_margin = crossing(values)
    ugf, loop_margin = crossing(values, loop=True)
    poles, zeros, approximate = roots(values)
    real = lambda root: float(np.real(root))
    return {
        "gbw_mhz": gbw / 1e6, "ac_pm_deg": ac_margin, "pm_deg": loop_margin, "ugf_mhz": ugf / 1e6,
        "p1_hz": real(poles[0]), "p2_hz": real(poles[1]), "p3_hz": real(poles[2]) if len(poles) > 2 else math.inf,
        "p23_hz": math.sqrt(abs(poles[1] * poles[2])) if len(poles) > 2 else math.inf,
        "z_hz": real(zeros[0]) if zeros else math.inf,
        "p2_approx_hz": approximate["p2"], "z_approx_hz": approximate["z"], "p3_approx_hz": approximate["p3"],
        "cc_pf": values["cc"] * 1e12, "rz_ohm": values["rz"], "inverse_gm6_ohm": 1 / values["gm6"],
        "c1_ff": values["c1"] * 1e15, "c2_pf": values["c2"] * 1e12, "cin_ff": values["cin"] * 1e15,
    }
