"""Input-referred noise of the first stage and its loads, with the second stage referred through the first.

Each device's gate-referred noise is 4 k T gamma / gm plus kf / (W L f^af) scaled to 1 kHz, with gamma, kf and af
looked up at the device's length and gm/ID. Both halves add, so the differential input sees twice one side.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e3, 500e3)


def gate_density(bias, kelvin, frequencies):
    """Gate-referred noise density of one device (V^2/Hz) at the given frequencies."""
    coefficients = bias.mos.noise(l=bias.l, gm_id=bias.get("gm_id"))
    gm = bias.get("gm")
    area = bias.w * bias.nf * bias.l
    thermal = 4 * BOLTZMANN * kelvin * coefficients["gamma"] / gm
    flicker = coefficients["kf"] / area / 1e3 * (np.asarray(frequencies) / 1e3) ** (-coefficients["af"])
    return thermal + flicker


def density(point, kelvin, frequencies):
    """Input-referred differential noise density (V^2/Hz)."""
    m1, m3, m6, m8 = (point[name] for name in ("m1", "m3", "m6", "m8"))
    ratio3 = (m3.get("gm") / m1.get("gm")) ** 2
    first = gate_density(m1, kelvin, frequencies) + ratio3 * gate_density(m3, kelvin, frequencies)
    first_gain = m1.get("gm") / (m1.get("gds") + m3.get("gds"))
    ratio8 = (m8.get("gm") / m6.get("gm")) ** 2
    second = (gate_density(m6, kelvin, frequencies) + ratio8 * gate_density(m8, kelvin, frequencies)) / first_gain ** 2
    return 2 * (first + second)


def figures(point, kelvin, band=BAND_HZ, points=400):
    frequencies = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    spectrum = density(point, kelvin, frequencies)
    total = np.trapezoid(spectrum, frequencies)
    at = density(point, kelvin, np.array([1e3, 1e5]))
    share = (point["m3"].get("gm") / point["m1"].get("gm")) ** 2
    return {"vn_uvrms": 1e6 * math.sqrt(total), "psd_1k_nv_rthz": 1e9 * math.sqrt(at[0]),
            "psd_100k_nv_rthz": 1e9 * math.sqrt(at[1]), "load_share": share}
