"""The modulator's budget around the op-amp: oversampling, kT/C, capacitors, feedback factor, load, settling."""

import dataclasses
import functools
import math
from pathlib import Path

import numpy as np
import sympy as sp

from .. import spec

BOLTZMANN = 1.380649e-23
FS_HZ = 32e6
BAND_HZ = 500e3
REFERENCE_VPP = 1.4  # differential, after "A 12 mW ADC Delta-Sigma Modulator ..." section "Experimental Results"
FULL_SCALE_V = REFERENCE_VPP / 2  # peak of a differential sine
LEVELS = 17
A1 = 0.5
STEP_IN_V = 1.0
SETTLE_NS = 12.0  # of the 15.6 ns half period, as the settling row's bench reads it
SLEW_SHARE = 0.5

# shares of the in-band noise power at full scale
# the last 15 % is kept back for distortion, the second integrator and the reference
SHARES = {"ktc": 0.50, "opamp": 0.25, "quantisation": 0.10}

CS_MARGIN = 2.0  # 3 dB on the kT/C share
MIM_STEP_PF = 0.05  # unit of the capacitor arrays, a 5 um square of cap_mim_m3_1 at about 2 fF/um2
COMPARATOR_PF = 0.1  # 16 flash comparators at about 6 fF each, wiring included
LEAST_LOAD_PF = 0.5  # the integrator bench never loads a side with less


def external_load(cs_pf, comparator_pf=COMPARATOR_PF):
    """pF on each output of the first integrator: the second integrator's sampling capacitor (half the first's)
    and the comparators' inputs, never less than the bench's least load."""
    next_pf = cs_pf / 2
    return {"next_pf": next_pf, "comparator_pf": comparator_pf, "least_pf": LEAST_LOAD_PF,
            "pf": max(next_pf + comparator_pf, LEAST_LOAD_PF)}


# symbols
f_s, f_b, osr = sp.symbols("f_s f_B OSR", positive=True)
k_b, temp = sp.symbols("k T", positive=True)
v_fs, dr, share, branches, levels = sp.symbols("V_FS DR share branches levels", positive=True)
c_s, c_f, c_in, c_dac, c_ext = sp.symbols("C_s C_f C_in C_dac C_ext", nonnegative=True)
eps, t_lin, t_slew, v_in, v_side = sp.symbols("epsilon t_lin t_slew V_in V_side", positive=True)
w = sp.symbols("omega", positive=True)

# oversampling and the noise allowed at full scale
OSR = f_s / (2 * f_b)
SIGNAL = v_fs**2 / 2
NOISE = SIGNAL * 10 ** (-dr / 10)

# kT/C
# each side of a fully differential stray-insensitive branch samples kT/Cs in both phases, so one branch adds
# 4 k T / Cs differentially, flat to fs/2, of which 1/OSR falls in band. The 17-level DAC is taken as a second
# branch of the same value (branches = 2), because the DAC of "A 12 mW ADC Delta-Sigma Modulator ..." (section
# "Delta-Sigma Modulator Topology", Fig. 2b) is its own set of 16 SC elements. A DAC drawn into Cs itself
# (branches = 1) would have half the noise, so this is the safe side.
KTC = 4 * k_b * temp * branches / (c_s * osr)
CS_LEAST = sp.solve(sp.Eq(KTC, share * NOISE), c_s)[0]

# quantisation of an ideal NTF (1 - z^-1)^2
LSB = 2 * v_fs / (levels - 1)
NTF_POWER = (2 * sp.sin(w / 2)) ** 4
QUANTISATION_EXACT = LSB**2 / 12 * sp.integrate(NTF_POWER, (w, 0, sp.pi / osr)) / sp.pi
NTF_SMALL_ANGLE = sp.series(NTF_POWER, w, 0, 6).removeO()
QUANTISATION = sp.simplify(LSB**2 / 12 * sp.integrate(NTF_SMALL_ANGLE, (w, 0, sp.pi / osr)) / sp.pi)

# op-amp noise referred to the modulator input
# band noise at the summing node is integrated through Cs + Cdac against the signal's Cs. Cin and Cf see only
# its first difference, which is small in band.
OPAMP_GAIN = (c_s + c_dac) / c_s

# feedback factor and load of each phase, per side
# the settling bench has no DAC branch (C_dac = 0), and the *_dac figures put one on the summing node
BETA_INTEGRATING = c_f / (c_f + c_s + c_dac + c_in)
BETA_SAMPLING = c_f / (c_f + c_in)
LOAD_INTEGRATING = c_ext + c_f * (c_s + c_dac + c_in) / (c_f + c_s + c_dac + c_in)
LOAD_SAMPLING = c_ext + c_f * c_in / (c_f + c_in)

# settling of the integrating phase
STEP_OUT = v_in * c_s / c_f
TIME_CONSTANTS = sp.log(1 / eps)
BETA_GBW = TIME_CONSTANTS / (2 * sp.pi * t_lin)
SLEW = v_side / t_slew


@dataclasses.dataclass(frozen=True)
class Budget:
    fs_mhz: float
    band_khz: float
    osr: float
    sndr_db_asked: float
    kelvin: float
    reference_vpp: float
    full_scale_v: float
    signal_v2: float
    noise_v2: float
    dac_branch: bool
    ktc_share: float
    opamp_share: float
    quantisation_share: float
    ktc_allowed_v2: float
    quantisation_v2: float
    quantisation_allowed_v2: float
    quantisation_fits: bool
    sqnr_db: float
    opamp_gain: float
    opamp_row_uvrms: float
    opamp_v2: float
    opamp_allowed_v2: float
    opamp_allowed_uvrms: float
    opamp_fits: bool
    cs_min_pf: float
    cs_margin: float
    cs_pf: float
    cf_pf: float
    a1: float
    dac_pf: float
    ktc_v2: float
    snr_db_at_cs: float
    cin_pf: float
    next_sampling_pf: float
    comparator_pf: float
    external_load_pf: float
    beta_sampling: float
    beta_integrating: float
    beta_integrating_dac: float
    load_sampling_pf: float
    load_integrating_pf: float
    load_integrating_dac_pf: float
    step_in_v: float
    step_out_v: float
    step_side_v: float
    settle_ns: float
    error_allowed: float
    time_constants: float
    beta_gbw_min_mhz: float
    gbw_min_mhz: float
    slew_share: float
    slew_ns: float
    beta_gbw_slewing_min_mhz: float
    gbw_slewing_min_mhz: float
    slew_v_per_us: float

    def as_dict(self):
        return dataclasses.asdict(self)


@functools.cache
def _compiled(expression):
    symbols = tuple(sorted(expression.free_symbols, key=lambda symbol: symbol.name))
    return symbols, sp.lambdify(symbols, expression, "numpy")


def value(expression, values):
    """Evaluates one of the expressions above with numpy, from a dict of symbol to float."""
    symbols, function = _compiled(expression)
    return float(function(*(np.float64(values[symbol]) for symbol in symbols)))


def _number(name, number):
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise ValueError(f"{name} must be a finite number, not {number!r}")
    return float(number)


def _positive(name, number):
    if _number(name, number) <= 0:
        raise ValueError(f"{name} must be above zero, not {number!r}")
    return float(number)


def _not_negative(name, number):
    if _number(name, number) < 0:
        raise ValueError(f"{name} must not be negative, not {number!r}")
    return float(number)


def _bound(entry, key):
    number = entry.get(key)
    if isinstance(number, bool) or not isinstance(number, (int, float)):
        raise spec.SpecError(f"row {entry.get('name', '?')} needs a numeric {key}")
    return float(number)


def row_kelvin(table, entry):
    """Hottest temperature that a row is judged at, in kelvin."""
    temperatures = entry.get("at", {}).get("temp")
    if not temperatures:
        names = entry.get("corners") or [corner["name"] for corner in table["corner"]]
        temperatures = [corner["temp"] for corner in table["corner"] if corner["name"] in names]
    if not temperatures:
        raise spec.SpecError(f"row {entry.get('name', '?')} names no corner of the limits file")
    return max(float(temperature) for temperature in temperatures) + 273.15


def round_up(capacitance_pf, step_pf=MIM_STEP_PF):
    return round(math.ceil(capacitance_pf / step_pf - 1e-9) * step_pf, 6)


def budget(table=None, cs_pf=None, cf_pf=None, cin_pf=0.0, *, a1=A1, comparator_pf=COMPARATOR_PF,
           dac_branch=True, sndr_db=None, kelvin=None, full_scale_v=FULL_SCALE_V, slew_share=SLEW_SHARE,
           margin=CS_MARGIN):
    """The modulator's budget at the locked specification; capacitances are per side, in pF.

    table is a loaded limits file or its path (the locked file when None). With cs_pf left out, Cs is the least
    kT/C capacitor times margin, rounded up to the MIM step, and Cf is Cs / a1 unless cf_pf is given. sndr_db and
    kelvin replace the modulator_sndr row's bound and temperature, for comparisons only.
    """
    if table is None or isinstance(table, (str, Path)):
        table = spec.load() if table is None else spec.load(table)
    sndr_row = spec.row(table, "modulator_sndr")
    noise_row = spec.row(table, "input_noise")
    settling_row = spec.row(table, "settling")

    sndr_db = _bound(sndr_row, "min") if sndr_db is None else _number("sndr_db", sndr_db)
    kelvin = row_kelvin(table, sndr_row) if kelvin is None else _positive("kelvin", kelvin)
    opamp_row_uvrms = _positive("input_noise max", _bound(noise_row, "max"))
    error_allowed = _positive("settling max", _bound(settling_row, "max")) / 100
    if error_allowed >= 1:
        raise spec.SpecError(f"row settling allows {error_allowed:.0%} of error, which is no bound")
    full_scale_v = _positive("full_scale_v", full_scale_v)
    a1 = _positive("a1", a1)
    if a1 > 1:
        raise ValueError(f"a1 must lie in (0, 1], not {a1:g}")
    cin_pf = _not_negative("cin_pf", cin_pf)
    comparator_pf = _not_negative("comparator_pf", comparator_pf)
    margin = _number("margin", margin)
    if margin < 1:
        raise ValueError(f"margin must be at least 1, not {margin:g}")
    slew_share = _number("slew_share", slew_share)
    if not 0 <= slew_share < 1:
        raise ValueError(f"slew_share must lie in [0, 1), not {slew_share:g}")

    # noise budget
    values = {f_s: FS_HZ, f_b: BAND_HZ, k_b: BOLTZMANN, temp: kelvin, v_fs: full_scale_v, dr: sndr_db,
              branches: 2 if dac_branch else 1, levels: LEVELS}
    values[osr] = value(OSR, values)
    signal_v2 = value(SIGNAL, values)
    noise_v2 = value(NOISE, values)
    ktc_allowed_v2 = SHARES["ktc"] * noise_v2
    quantisation_v2 = value(QUANTISATION, values)
    quantisation_allowed_v2 = SHARES["quantisation"] * noise_v2
    cs_min_pf = value(CS_LEAST, values | {share: SHARES["ktc"]}) * 1e12

    # integrator capacitors
    if cs_pf is None:
        cs_pf = round_up(cs_min_pf * margin)
    cs_pf = _positive("cs_pf", cs_pf)
    cf_pf = cs_pf / a1 if cf_pf is None else _positive("cf_pf", cf_pf)
    a1 = cs_pf / cf_pf
    if a1 > 1 + 1e-12:
        raise ValueError(f"Cs / Cf = {a1:g} puts a1 outside (0, 1]")
    dac_pf = cs_pf if dac_branch else 0.0

    values |= {c_s: cs_pf * 1e-12, c_dac: dac_pf * 1e-12}
    opamp_gain = value(OPAMP_GAIN, values)
    opamp_v2 = (opamp_gain * opamp_row_uvrms * 1e-6) ** 2
    opamp_allowed_v2 = SHARES["opamp"] * noise_v2
    ktc_v2 = value(KTC, values)

    # feedback factor and load
    # the next integrator samples in one phase only, but the bench keeps its load in both, and so does this budget
    external_load_pf = external_load(cs_pf, comparator_pf)["pf"]
    bench = {c_s: cs_pf, c_f: cf_pf, c_in: cin_pf, c_dac: 0.0, c_ext: external_load_pf}
    with_dac = bench | {c_dac: dac_pf}
    beta_integrating = value(BETA_INTEGRATING, bench)

    # settling
    step_out_v = value(STEP_OUT, {v_in: STEP_IN_V, c_s: cs_pf, c_f: cf_pf})
    slew_ns = slew_share * SETTLE_NS
    timing = {eps: error_allowed, v_side: step_out_v / 2}
    beta_gbw_min_mhz = value(BETA_GBW, timing | {t_lin: SETTLE_NS * 1e-9}) / 1e6
    beta_gbw_slewing_min_mhz = value(BETA_GBW, timing | {t_lin: (SETTLE_NS - slew_ns) * 1e-9}) / 1e6
    slew_v_per_us = value(SLEW, timing | {t_slew: slew_ns * 1e-9}) / 1e6 if slew_ns > 0 else math.inf

    return Budget(
        fs_mhz=FS_HZ / 1e6,
        band_khz=BAND_HZ / 1e3,
        osr=values[osr],
        sndr_db_asked=sndr_db,
        kelvin=kelvin,
        reference_vpp=2 * full_scale_v,
        full_scale_v=full_scale_v,
        signal_v2=signal_v2,
        noise_v2=noise_v2,
        dac_branch=bool(dac_branch),
        ktc_share=SHARES["ktc"],
        opamp_share=SHARES["opamp"],
        quantisation_share=SHARES["quantisation"],
        ktc_allowed_v2=ktc_allowed_v2,
        quantisation_v2=quantisation_v2,
        quantisation_allowed_v2=quantisation_allowed_v2,
        quantisation_fits=quantisation_v2 <= quantisation_allowed_v2,
        sqnr_db=10 * math.log10(signal_v2 / quantisation_v2),
        opamp_gain=opamp_gain,
        opamp_row_uvrms=opamp_row_uvrms,
        opamp_v2=opamp_v2,
        opamp_allowed_v2=opamp_allowed_v2,
        opamp_allowed_uvrms=math.sqrt(opamp_allowed_v2) / opamp_gain * 1e6,
        opamp_fits=opamp_v2 <= opamp_allowed_v2,
        cs_min_pf=cs_min_pf,
        cs_margin=margin,
        cs_pf=cs_pf,
        cf_pf=cf_pf,
        a1=a1,
        dac_pf=dac_pf,
        ktc_v2=ktc_v2,
        snr_db_at_cs=10 * math.log10(signal_v2 / (ktc_v2 + opamp_v2 + quantisation_v2)),
        cin_pf=cin_pf,
        next_sampling_pf=cs_pf / 2,
        comparator_pf=comparator_pf,
        external_load_pf=external_load_pf,
        beta_sampling=value(BETA_SAMPLING, bench),
        beta_integrating=beta_integrating,
        beta_integrating_dac=value(BETA_INTEGRATING, with_dac),
        load_sampling_pf=value(LOAD_SAMPLING, bench),
        load_integrating_pf=value(LOAD_INTEGRATING, bench),
        load_integrating_dac_pf=value(LOAD_INTEGRATING, with_dac),
        step_in_v=STEP_IN_V,
        step_out_v=step_out_v,
        step_side_v=step_out_v / 2,
        settle_ns=SETTLE_NS,
        error_allowed=error_allowed,
        time_constants=value(TIME_CONSTANTS, timing),
        beta_gbw_min_mhz=beta_gbw_min_mhz,
        gbw_min_mhz=beta_gbw_min_mhz / beta_integrating,
        slew_share=slew_share,
        slew_ns=slew_ns,
        beta_gbw_slewing_min_mhz=beta_gbw_slewing_min_mhz,
        gbw_slewing_min_mhz=beta_gbw_slewing_min_mhz / beta_integrating,
        slew_v_per_us=slew_v_per_us,
    )


def integrator(design, cin_pf=0.0, table=None, **options):
    """The budget for the integrator of a design file (its integrator.cs_pf and integrator.cf_pf)."""
    try:
        capacitors = design["integrator"]
        cs_pf, cf_pf = capacitors["cs_pf"], capacitors["cf_pf"]
    except (KeyError, TypeError):
        raise ValueError("the design has no integrator.cs_pf and integrator.cf_pf") from None
    return budget(table, cs_pf=cs_pf, cf_pf=cf_pf, cin_pf=cin_pf, **options)
