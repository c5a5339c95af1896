"""Our modulator figures beside those of the reference papers, for comparison only."""

import argparse
import dataclasses
import functools
import sys

import numpy as np
import sympy as sp

from .. import spec
from . import modulator

GRILO = "A 12 mW ADC Delta-Sigma Modulator with 80dB of Dynamic Range Integrated in A Single-Chip Bluetooth Transceiver"
FARSI = "Design and Simulation of High Precision Second-Order Sigma-Delta Modulator for Bluetooth Applications"

# figures as the papers state them
GRILO_FIGURES = {
    "fs_mhz": 32.0,  # Table 1
    "band_khz": 500.0,  # Table 1
    "osr": 32,  # section "The Bluetooth Receiver Architecture"
    "dynamic_range_db": 80.0,  # Table 1
    "peak_sinad_db": 77.0,  # Table 1
    "reference_vpp": 1.4,  # differential, section "Experimental Results"
    "levels": 17,  # section "Delta-Sigma Modulator Topology"
    "peak_input_v": 1.36,  # peak differential, section "Experimental Results"
}
FARSI_COEFFICIENTS = {"a1": 0.25, "a2": 0.25, "a3": 8.0, "a4": 8.0}  # section 2
FARSI_OSR = 128  # abstract and Table 2
FARSI_BAND_MHZ = 1.0
FARSI_FS_MHZ = {"section 2": 128.0, "section 4 and Table 2": 256.0}

a1, a2, a3, a4 = sp.symbols("a1 a2 a3 a4", positive=True)
x, y, e, d = sp.symbols("X Y E d")  # d stands for z^-1

# Eq. (3) with I(z) = z^-1 / (1 - z^-1)
INTEGRATOR = d / (1 - d)
EQUATION_3 = sp.Eq(y, (x * a1 * INTEGRATOR - y * a1 * INTEGRATOR) * (a2 * a3 * INTEGRATOR + a4) + x + e)


@functools.cache
def transfer_functions():
    """STF and NTF solved from Eq. (3), each as a rational function of d = z^-1."""
    output = sp.solve(EQUATION_3, y)[0]
    stf = sp.simplify(sp.diff(output, x))
    ntf = sp.factor(sp.simplify(sp.diff(output, e)))
    return stf, ntf


def ntf_denominator():
    """Denominator of Eq. (4) in d = z^-1, with the NTF written as (1 - d)^2 over it."""
    _, ntf = transfer_functions()
    return sp.expand(sp.cancel((1 - d) ** 2 / ntf))


def conditions():
    """Eq. (5) from Eq. (4): the products that make the denominator 1, so that NTF = (1 - z^-1)^2."""
    p, q = sp.symbols("p q", positive=True)
    denominator = sp.Poly(ntf_denominator().subs({a4: p / a1, a3: q / (a1 * a2)}), d)
    solved = sp.solve(denominator.all_coeffs()[:-1], [p, q], dict=True)[0]
    return {"a1 a4": (a1 * a4, solved[p]), "a1 a2 a3": (a1 * a2 * a3, solved[q])}


@dataclasses.dataclass(frozen=True)
class Check:
    coefficients: dict
    products: dict
    broken: list
    denominator: list
    poles: list
    stf_is_one: bool
    inband_db: float
    gain_half_fs: float


def check(coefficients, tolerance=1e-9):
    """Checks a coefficient set against Eq. (5) and gives the NTF that it makes instead."""
    for name in ("a1", "a2", "a3", "a4"):
        number = coefficients.get(name)
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not number > 0:
            raise ValueError(f"coefficient {name} must be a number above zero, not {number!r}")
    values = {a1: coefficients["a1"], a2: coefficients["a2"], a3: coefficients["a3"], a4: coefficients["a4"]}
    products, broken = {}, []
    for name, (product, wanted) in conditions().items():
        products[name] = float(product.subs(values))
        if abs(products[name] - float(wanted)) > tolerance * max(1.0, abs(float(wanted))):
            broken.append(name)

    expanded = sp.expand(ntf_denominator().subs(values))
    denominator = [float(expanded.coeff(d, power)) for power in range(3)]
    # 1 + c1 z^-1 + c2 z^-2 has the poles of z^2 + c1 z + c2
    poles = sorted(np.roots(denominator).tolist(), key=lambda pole: (-pole.real, pole.imag))
    stf, _ = transfer_functions()
    at_dc = np.polyval(denominator[::-1], 1.0)
    at_half = np.polyval(denominator[::-1], -1.0)
    return Check(
        coefficients=dict(coefficients),
        products=products,
        broken=broken,
        denominator=denominator,
        poles=poles,
        stf_is_one=sp.simplify(stf.subs(values) - 1) == 0,
        inband_db=float(-20 * np.log10(abs(at_dc))) if at_dc else float("inf"),
        gain_half_fs=float(4 / abs(at_half)) if at_half else float("inf"),
    )


def _pole(pole):
    if abs(pole.imag) < 1e-12:
        return f"{pole.real:+.4f}"
    return f"{pole.real:+.4f} {'+' if pole.imag > 0 else '-'} {abs(pole.imag):.4f}j"


def _polynomial(coefficients):
    terms = ["1"]
    for power, coefficient in enumerate(coefficients[1:], start=1):
        if abs(coefficient) > 1e-12:
            sign = "-" if coefficient < 0 else "+"
            terms.append(f"{sign} {abs(coefficient):g} z^-{power}")
    return " ".join(terms)


def lines(table):
    ours = modulator.budget(table)
    theirs = GRILO_FIGURES
    at_80 = modulator.budget(table, sndr_db=theirs["dynamic_range_db"])
    wide = modulator.budget(table, sndr_db=theirs["dynamic_range_db"], full_scale_v=theirs["reference_vpp"])
    out = ["For comparison only: no paper figure is a pass mark.", "", GRILO]
    rows = [
        ("figure", "ours", "paper"),
        ("sample rate", f"{ours.fs_mhz:g} MHz", f"{theirs['fs_mhz']:g} MHz (Table 1)"),
        ("signal band", f"{ours.band_khz:g} kHz", f"{theirs['band_khz']:g} kHz (Table 1)"),
        ("oversampling ratio", f"{ours.osr:g}, as fs / (2 fB)",
         f"{theirs['osr']} (section \"The Bluetooth Receiver Architecture\")"),
        ("dynamic range", f"{ours.sndr_db_asked:g} dB asked (modulator_sndr)",
         f"{theirs['dynamic_range_db']:g} dB measured (Table 1)"),
        ("peak SINAD", "not predicted here", f"{theirs['peak_sinad_db']:g} dB measured (Table 1)"),
        ("reference", f"{ours.reference_vpp:g} Vpp differential",
         f"{theirs['reference_vpp']:g} Vpp differential (section \"Experimental Results\")"),
        ("quantizer levels", f"{modulator.LEVELS}", f"{theirs['levels']} (section \"Delta-Sigma Modulator Topology\")"),
        ("least Cs, kT/C", f"{ours.cs_min_pf:.3f} pF at {ours.sndr_db_asked:g} dB", "not stated"),
        ("least Cs at 80 dB", f"{at_80.cs_min_pf:.3f} pF", "not stated"),
    ]
    width = max(len(row[0]) for row in rows) + 2
    middle = max(len(row[1]) for row in rows) + 2
    out += [f"{name:<{width}}{mine:<{middle}}{paper}".rstrip() for name, mine, paper in rows]
    out += [
        "",
        f"kT/C model: {'two branches (input and a DAC of equal value)' if ours.dac_branch else 'one branch'}, "
        f"{'8' if ours.dac_branch else '4'} k T / (Cs OSR) in band, T = {ours.kelvin:.2f} K, full scale "
        f"{ours.full_scale_v:g} V peak differential, kT/C share {ours.ktc_share:.0%} of the noise power.",
        f"Quantisation of an ideal (1 - z^-1)^2 with {modulator.LEVELS} levels at OSR {ours.osr:g}: SQNR "
        f"{ours.sqnr_db:.1f} dB, {ours.quantisation_v2 / ours.noise_v2:.1%} of the noise allowed at "
        f"{ours.sndr_db_asked:g} dB.",
        f"Op-amp: the input_noise row of {ours.opamp_row_uvrms:g} uVrms times {ours.opamp_gain:g} is "
        f"{ours.opamp_v2 / ours.noise_v2:.1%} of the noise allowed at {ours.sndr_db_asked:g} dB "
        f"(share {ours.opamp_share:.0%}, {'fits' if ours.opamp_fits else 'does not fit'}).",
        f"Chosen Cs {ours.cs_pf:g} pF and Cf {ours.cf_pf:g} pF ({ours.cs_margin:g} times the least, rounded up to "
        f"{modulator.MIM_STEP_PF:g} pF), {ours.snr_db_at_cs:.1f} dB from noise with the op-amp at its row.",
        f"At the paper's 80 dB the op-amp's share allows {at_80.opamp_allowed_uvrms:.1f} uVrms at its input, "
        f"{'more' if at_80.opamp_fits else 'less'} than the {at_80.opamp_row_uvrms:g} uVrms that our row permits.",
        f"The paper's peak-SINAD input is {theirs['peak_input_v']:g} V peak differential, about twice the "
        f"{ours.full_scale_v:g} V peak taken here as full scale from its reference. With a {wide.full_scale_v:g} V "
        f"peak full scale the least Cs at 80 dB would be {wide.cs_min_pf:.3f} pF.",
    ]

    stated = check(FARSI_COEFFICIENTS)
    stf, _ = transfer_functions()
    constant, first, second = sp.Poly(ntf_denominator(), d).all_coeffs()[::-1]
    symbolic = f"{constant} + ({first}) z^-1 + ({second}) z^-2".replace("*", " ")
    wanted = conditions()
    out += ["", FARSI]
    out.append(f"Eq. (4) from Eq. (3): NTF = (1 - z^-1)^2 / ({symbolic}), STF = {sp.simplify(stf)}")
    out.append("Eq. (5) from Eq. (4): " + ", ".join(f"{name} = {solved}" for name, (_, solved) in wanted.items())
               + ", as the paper states.")
    stated_text = ", ".join(f"{name} = {number:g}" for name, number in FARSI_COEFFICIENTS.items())
    out.append(f"Stated coefficients (section 2): {stated_text}")
    for name, (_, solved) in wanted.items():
        product = stated.products[name]
        verdict = "not " + str(solved) + ", broken" if name in stated.broken else "holds"
        out.append(f"  {name} = {product:g}, {verdict}")
    if stated.broken:
        out.append(f"The stated coefficients give NTF = (1 - z^-1)^2 / ({_polynomial(stated.denominator)}), "
                   f"poles at z = {' and '.join(_pole(pole) for pole in stated.poles)}.")
        out.append(f"Against the ideal (1 - z^-1)^2, the in-band quantisation noise "
                   f"{'rises' if stated.inband_db >= 0 else 'falls'} by {abs(stated.inband_db):.1f} dB "
                   f"and the gain at fs/2 is {stated.gain_half_fs:g} instead of 4.")
    out.append(f"STF = 1 {'still holds' if stated.stf_is_one else 'does not hold'}, because Eq. (3) reads "
               "Y (1 + L) = X (1 + L) + E with L = a1 I (a2 a3 I + a4) and I = z^-1 / (1 - z^-1), "
               "whatever the coefficients.")
    out.append(f"A consistent set keeps a1 = {FARSI_COEFFICIENTS['a1']:g} and a4 = {FARSI_COEFFICIENTS['a4']:g} "
               f"with a2 a3 = {1 / FARSI_COEFFICIENTS['a1']:g}.")
    implied = 2 * FARSI_OSR * FARSI_BAND_MHZ
    (first_place, first_mhz), (second_place, second_mhz) = FARSI_FS_MHZ.items()
    out.append(f"Sample rate: OSR {FARSI_OSR} at a {FARSI_BAND_MHZ:g} MHz band implies {implied:g} MHz. "
               f"{first_place.capitalize()} says {first_mhz:g} MHz, while {second_place} give {second_mhz:g} MHz, "
               "so the paper is inconsistent about its sample rate.")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hibit.equations.papers", description=__doc__)
    parser.add_argument("--limits", default=str(spec.PATH), help="the limits file (the locked one by default)")
    args = parser.parse_args(argv)
    try:
        table = spec.load(args.limits)
        text = lines(table)
    except spec.SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
