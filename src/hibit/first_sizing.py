"""First sizing of the op-amp from hand equations; writes designs/miller_opamp.json.

The choices below (currents as multiples of the reference current, lengths, the Miller capacitor and the nulling
resistor) were set by iterating with ngspice over the 28 conditions of the specification. The equations turn them
into device sizes and print the figures that they predict at tt, 3.3 V, 27 C and at ss, 3.0 V, -40 C. The full
equations module with gm/ID tables replaces this script.
"""

import json
import math
import sys
from pathlib import Path

from . import design as design_file

PORTS = "vdd vss inp inn outp outn vcm ph1 ph2 cmfb".split()
BOLTZMANN = 1.380649e-23

# kit figures used by the hand equations
SHEET_XHIGH = 2000.0  # ohm/sq of res_xhigh_po at tt
XHIGH_TC1 = -1.47e-3 - 5e-7 * SHEET_XHIGH  # 1/K, from the kit's model card
MIM_AREA = 2.0e-15  # F/um2
MIM_EDGE = 0.38e-15  # F/um, fringe along the perimeter (fitted to ngspice at tt)
KN_TT = 160e-6  # A/V2, mu Cox of nfet_g5v0d10v5 at tt, 27 C (fitted to the reference current in ngspice)
COX = 3.0e-15  # F/um2 of the thick gate oxide
VTP_TT = 1.05  # V, |VT| of pfet_g5v0d10v5 at tt, 27 C; the pair sits about 0.15 V above it

# choices
CHOICES = {
    "reference_ua": 20.0,  # tt, 27 C
    "multiplier": 4,  # mb2 / mb1
    "unit_nmos_w": 4.0,  # um of nmos for one reference current, l = 2
    "unit_pmos_w": 16.0,  # um of pmos for one reference current, l = 2
    "tail_units": 8,
    "load_units": 4,  # m3, m4 each
    "load_l": 2.5,
    "second_units": 16,  # m8, m9 each
    "steer_units": 4,  # m15; m13 takes half back at balance, and m12 keeps half
    "sink_units": 2,  # m13 and m12 each, which sets the pole at vctl of the common-mode loop
    # m15 is trimmed 2.5 % short, which centres the offset of the switched-capacitor loop over the conditions
    "steer_trim": 0.975,
    "pair_gm_over_id": 12.0,  # 1/V at tt, from ngspice
    "second_gm_over_id": 10.0,
    "pair_finger_w": 10.0, "pair_fingers": 24, "pair_l": 1.0,
    "second_finger_w": 10.0, "second_fingers": 6, "second_l": 0.6,
    "miller_side_um": 24.0,
    "nulling_w": 2.85, "nulling_l": 2.3,
    "sense_side_um": 10.0,
    "load_pf": 2.0,
    "vicm": 0.9, "vcm": 1.5,
    "integrator_cs_pf": 1.0, "integrator_cf_pf": 2.0,
}


def xhigh_ohms(width, length, kelvin=300.15, corner=1.0):
    """Body and heads of res_xhigh_po, after the kit's model card, with its first-order temperature coefficient."""
    effective_l, effective_w = length - 0.0592, width - 0.056
    body = SHEET_XHIGH * corner * effective_l / effective_w * (1 + XHIGH_TC1 * (kelvin - 298.15))
    heads = 2 * 188.2 / (effective_w + 1.41)
    return body + heads


def mim_farads(side, corner=1.0):
    return corner * (MIM_AREA * side * side + MIM_EDGE * 4 * side)


def reference_current(ohms, kn, multiplier, width, length):
    """Beta multiplier in strong inversion: I = 2 / (kn W/L R^2) (1 - 1/sqrt(K))^2."""
    return 2.0 / (kn * width / length * ohms ** 2) * (1 - 1 / math.sqrt(multiplier)) ** 2


def bias_resistor_length(choices):
    """Length of rb (w = 1.41 um) that gives the chosen reference current at tt, 27 C."""
    target = choices["reference_ua"] * 1e-6
    width, length = choices["unit_nmos_w"], 2.0
    ohms = math.sqrt(2.0 / (KN_TT * width / length * target) * (1 - 1 / math.sqrt(choices["multiplier"])) ** 2)
    low, high = 1.0, 40.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if xhigh_ohms(1.41, middle) < ohms else (low, middle)
    return round(middle * 2) / 2


def predict(choices, rb_length, kelvin, vdd, r_corner, c_corner, kn):
    ohms = xhigh_ohms(1.41, rb_length, kelvin, r_corner)
    reference = reference_current(ohms, kn, choices["multiplier"], choices["unit_nmos_w"], 2.0)
    thermal = kelvin / 300.15
    tail = choices["tail_units"] * reference
    second = choices["second_units"] * reference
    gm1 = tail / 2 * choices["pair_gm_over_id"] / thermal
    gm6 = second * choices["second_gm_over_id"] / thermal
    miller = mim_farads(choices["miller_side_um"], c_corner)
    load = choices["load_pf"] * 1e-12 + miller + 2 * mim_farads(choices["sense_side_um"], c_corner)
    nulling = xhigh_ohms(choices["nulling_w"], choices["nulling_l"], kelvin, r_corner)
    second_pole = gm6 / (2 * math.pi * load)
    zero = 1 / (2 * math.pi * miller * (nulling - 1 / gm6))
    gate = 2 / 3 * choices["second_finger_w"] * choices["second_fingers"] * choices["second_l"] * COX
    third_pole = 1 / (2 * math.pi * nulling * gate)

    def gain(frequency):
        return gm1 / (2 * math.pi * frequency * miller) * math.hypot(1, frequency / zero) / math.hypot(1, frequency / second_pole)

    low, high = 1e6, 1e10
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    gbw = middle
    margin = 90 - sum(math.degrees(math.atan(gbw / pole)) for pole in (second_pole, third_pole)) + math.degrees(math.atan(gbw / zero))
    idd = reference * (2 + choices["tail_units"] + 2 * choices["second_units"] + choices["steer_units"]) + 2e-6
    thermal_noise = 2 * 4 * BOLTZMANN * kelvin * (2 / 3) / gm1 * (1 + choices["load_units"] / choices["tail_units"])
    headroom = vdd - choices["vicm"] - VTP_TT - 0.15
    return {"reference_ua": reference * 1e6, "gbw_mhz": gbw / 1e6, "second_pole_mhz": second_pole / 1e6,
            "zero_mhz": zero / 1e6, "third_pole_mhz": third_pole / 1e6, "pm_deg": margin, "idd_ma": idd * 1e3,
            "thermal_uvrms": math.sqrt(thermal_noise * 500e3) * 1e6, "tail_vsd_v": headroom}


def devices(choices):
    unit_n, unit_p = choices["unit_nmos_w"], choices["unit_pmos_w"]

    def mos(kind, width, length, fingers=1):
        return {"kind": kind, "w": width, "l": length, "nf": fingers}

    found = {
        "mb1": mos("nfet", unit_n, 2), "mb2": mos("nfet", choices["multiplier"] * unit_n, 2, choices["multiplier"]),
        "mb3": mos("pfet", unit_p, 2, 2), "mb4": mos("pfet", unit_p, 2, 2),
        "rb": {"kind": "res_xhigh_po", "w": 1.41, "l": bias_resistor_length(choices)},
        "ms1": mos("pfet", 0.5, 20), "ms2": mos("nfet", 2, 1), "ms3": mos("nfet", 1, 1),
        "m5": mos("pfet", choices["tail_units"] * unit_p, 2, choices["tail_units"] * 2),
    }
    pair = mos("pfet", choices["pair_finger_w"] * choices["pair_fingers"], choices["pair_l"], choices["pair_fingers"])
    found |= {"m1": pair, "m2": dict(pair)}
    found |= {name: mos("pfet", choices["pair_finger_w"], choices["pair_l"]) for name in ("md1", "md2", "md3", "md4")}
    # the loads and their diode m12 keep the current density of the unit at their own length
    load_unit = unit_n * choices["load_l"] / 2
    load = mos("nfet", choices["load_units"] * load_unit, choices["load_l"], choices["load_units"])
    second = mos("nfet", choices["second_finger_w"] * choices["second_fingers"], choices["second_l"], choices["second_fingers"])
    source = mos("pfet", choices["second_units"] * unit_p, 2, 2 * choices["second_units"])
    found |= {"m3": load, "m4": dict(load), "m6": second, "m7": dict(second), "m8": source, "m9": dict(source)}
    nulling = {"kind": "res_xhigh_po", "w": choices["nulling_w"], "l": choices["nulling_l"]}
    miller = {"kind": "cap_mim_m3_1", "w": choices["miller_side_um"], "l": choices["miller_side_um"]}
    found |= {"rz1": nulling, "rz2": dict(nulling), "cc1": miller, "cc2": dict(miller)}
    found |= {"m15": mos("pfet", round(choices["steer_units"] * unit_p * choices["steer_trim"], 2), 2, 2 * choices["steer_units"]),
              "m13": mos("nfet", choices["sink_units"] * unit_n, 2, choices["sink_units"]),
              "m12": mos("nfet", choices["sink_units"] * load_unit, choices["load_l"], choices["sink_units"])}
    sense = {"kind": "cap_mim_m3_1", "w": choices["sense_side_um"], "l": choices["sense_side_um"]}
    found |= {name: dict(sense) for name in ("cs1", "cs2", "cr1", "cr2")}
    switch_n, switch_p = mos("nfet", 1, 0.5), mos("pfet", 2, 0.5)
    for name in ("sv1n", "sv2n", "so1n", "so2n", "mi1n", "mi2n"):
        found[name] = dict(switch_n)
    # the switches on the top plates see only about 1.2 V, and the least width keeps their charge off cmfb
    for name in ("sb1", "sb2", "sc1", "sc2"):
        found[name] = mos("nfet", 0.42, 0.5)
    for name in ("sv1p", "sv2p", "so1p", "so2p", "mi1p", "mi2p"):
        found[name] = dict(switch_p)
    return found


def main(argv=None):
    choices = CHOICES
    design = {
        "generated": "by python -m hibit.first_sizing from hand equations; edit the choices there, not this file",
        "cell": "miller_opamp", "ports": PORTS, "vicm": choices["vicm"], "vcm": choices["vcm"],
        "integrator": {"cs_pf": choices["integrator_cs_pf"], "cf_pf": choices["integrator_cf_pf"]},
        "bias_resistor": "rb", "devices": devices(choices),
    }
    design_file.check(design)
    rb_length = design["devices"]["rb"]["l"]
    for name, kelvin, vdd, r_corner, c_corner, kn in (("tt, 3.3 V, 27 C", 300.15, 3.3, 1.0, 1.0, KN_TT),
                                                      ("ss, 3.0 V, -40 C", 233.15, 3.0, 1.15, 1.115, KN_TT * 0.9 * (233.15 / 300.15) ** -1.5)):
        figures = predict(choices, rb_length, kelvin, vdd, r_corner, c_corner, kn)
        print(f"{name}: " + ", ".join(f"{key} {value:.3g}" for key, value in figures.items()))
    path = Path(argv[0]) if argv else design_file.PATH
    path.write_text(json.dumps(design, indent=1) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
