"""First sizing of the op-amp from hand equations; writes designs/miller_opamp.json.

The choices below (currents as multiples of the reference current, lengths, the Miller capacitor and the ratio of
the nulling devices) were set by iterating with ngspice over the 28 conditions of the specification. The equations turn them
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
VTN_TT = 0.96  # V, VT of nfet_g5v0d10v5 (mb5, l = 4) at tt, 27 C (fitted to the reference current in ngspice)
VTN_TC = -1.5e-3  # V/K, its temperature coefficient (hand value)
VTP_TT = 1.05  # V, |VT| of pfet_g5v0d10v5 at tt, 27 C; the pair sits about 0.15 V above it

# choices
CHOICES = {
    # the reference current is the gate-source voltage of mb5 over rb; rb is the length that puts the
    # largest supply current of the 28 conditions (ss_lowrc, 3.6 V, -40 C on the schematic) near 1.87 mA
    "rb_l": 27.0,
    "reference_ua": 30.0,  # what the design equations' start point (hibit.equations.start) asks at tt, 27 C
    "sensor_w": 8.0, "sensor_l": 4, "sensor_fingers": 2,  # mb5
    "follower_w": 16.0, "follower_fingers": 4,  # mb2, l = 2
    "vbn_diode_w": 12.0, "vbn_diode_fingers": 3,  # mb1, l = 2: low density, so that m13 works near weak inversion
    "unit_nmos_w": 4.0,  # um of nmos for one reference current, l = 2 (m13 is counted in units of mb1)
    # um of pmos for one reference current, l = 2; 22 um keeps the tail m5 above 50 mV of margin at vicm 1.2 V
    # after extraction (60.9 mV at ss_lowrc, 3.0 V, -40 C, where 20 um read 46.8 mV)
    "unit_pmos_w": 22.0,
    "tail_units": 10,
    "load_units": 4,  # m3, m4 each
    "load_l": 2.5,
    "second_units": 16,  # m8, m9 each
    "sink_units": 2,  # m13 (at the density of mb1) and m12 each, which sets the pole at vctl of the common-mode loop
    # m15 is trimmed 2.8 % short, which centres the offset of the switched-capacitor loop over the conditions
    "steer_trim": 0.9722,
    "pair_gm_over_id": 12.0,  # 1/V at tt, from ngspice
    "second_gm_over_id": 10.0,
    "pair_finger_w": 10.0, "pair_fingers": 24, "pair_l": 1.0,
    "second_finger_w": 10.0, "second_fingers": 6, "second_l": 0.6,
    # the least Miller capacitor that holds the extracted phase margin at ff, -40 C with the wide outputs
    "miller_side_um": 24.25,
    # the nulling devices mz1, mz2 (l = 0.5) run in triode at the overdrive of m6's density, so that
    # Rz = ratio / gm6 over process and temperature; ratio = (W/L of m6) / (W/L of mz)
    "nulling_ratio": 3.8, "nulling_l": 0.5,
    "replica_w": 4.0,  # mza and mzb, at m6's length; mbz feeds them at m6's current density
    # cs1, cs2 sense the outputs; at 6 um they divide the loop gain of the common-mode loop against the gate of
    # m13, which puts its crossover below the pole at vctl (with 10 um the extracted loop read 38 deg)
    "sense_side_um": 6.0,
    "refresh_side_um": 10.0,  # cr1, cr2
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


def reference_current(ohms, kn, vtn, width, length, share):
    """VGS/R reference: I R = VT + sqrt(2 share I / (kn W/L)), with mb5 carrying share x I; the root of that
    quadratic in sqrt(I)."""
    a = ohms
    b = -math.sqrt(2 * share / (kn * width / length))
    root = (-b + math.sqrt(b * b + 4 * a * vtn)) / (2 * a)
    return root * root


def predict(choices, rb_length, kelvin, vdd, r_corner, c_corner, kn, vtn):
    ohms = xhigh_ohms(1.41, rb_length, kelvin, r_corner)
    share = choices["follower_w"] / choices["unit_pmos_w"] / 2
    reference = reference_current(ohms, kn, vtn, choices["sensor_w"], choices["sensor_l"], share)
    thermal = kelvin / 300.15
    tail = choices["tail_units"] * reference
    second = choices["second_units"] * reference
    gm1 = tail / 2 * choices["pair_gm_over_id"] / thermal
    gm6 = second * choices["second_gm_over_id"] / thermal
    miller = mim_farads(choices["miller_side_um"], c_corner)
    load = choices["load_pf"] * 1e-12 + miller + 2 * mim_farads(choices["sense_side_um"], c_corner)
    nulling = choices["nulling_ratio"] / gm6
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
    units = 2 + share + replica_units(choices) + choices["tail_units"] + 2 * choices["second_units"] + steer_units(choices)
    idd = reference * units + 2e-6
    thermal_noise = 2 * 4 * BOLTZMANN * kelvin * (2 / 3) / gm1 * (1 + choices["load_units"] / choices["tail_units"])
    headroom = vdd - choices["vicm"] - VTP_TT - 0.15
    return {"reference_ua": reference * 1e6, "gbw_mhz": gbw / 1e6, "second_pole_mhz": second_pole / 1e6,
            "zero_mhz": zero / 1e6, "third_pole_mhz": third_pole / 1e6, "pm_deg": margin, "idd_ma": idd * 1e3,
            "thermal_uvrms": math.sqrt(thermal_noise * 500e3) * 1e6, "tail_vsd_v": headroom}


def steer_units(choices):
    """Units of m15. At balance m13 takes its sink units, and m12 the rest, which it mirrors into m3 and m4 at their
    width over its own, so that they carry half the tail: 4.5 units at the landed tail of 10 and loads of 4."""
    return choices["sink_units"] * (1 + choices["tail_units"] / (2 * choices["load_units"]))


def replica_units(choices):
    """Reference currents of mbz: the replica stack's width at the second stage's current density."""
    density = choices["second_units"] / (choices["second_finger_w"] * choices["second_fingers"])
    return choices["replica_w"] * density


def snap(um):
    """A width on the 5 nm grid."""
    return round(round(um / 0.005) * 0.005, 3)


def fingered(kind, um, length, widest=10.0):
    """A device of about um width in the fewest fingers of at most widest um, each on the 10 nm grid that the
    layout generator draws (it centres each finger on its origin)."""
    fingers = math.ceil(um / widest - 1e-9)
    return {"kind": kind, "w": round(fingers * round(um / fingers, 2), 3), "l": length, "nf": fingers}


def devices(choices):
    unit_n, unit_p = choices["unit_nmos_w"], choices["unit_pmos_w"]

    def mos(kind, width, length, fingers=1):
        return {"kind": kind, "w": width, "l": length, "nf": fingers}

    found = {
        "mb1": mos("nfet", choices["vbn_diode_w"], 2, choices["vbn_diode_fingers"]),
        "mb2": mos("nfet", choices["follower_w"], 2, choices["follower_fingers"]),
        "mb3": fingered("pfet", unit_p, 2), "mb4": fingered("pfet", unit_p, 2),
        "mb5": mos("nfet", choices["sensor_w"], choices["sensor_l"], choices["sensor_fingers"]),
        "mb6": fingered("pfet", unit_p / 2, 2),
        "rb": {"kind": "res_xhigh_po", "w": 1.41, "l": choices["rb_l"]},
        "ms1": mos("pfet", 0.5, 20), "ms2": mos("nfet", 2, 1), "ms3": mos("nfet", 1, 1),
        "m5": fingered("pfet", choices["tail_units"] * unit_p, 2),
    }
    pair = mos("pfet", choices["pair_finger_w"] * choices["pair_fingers"], choices["pair_l"], choices["pair_fingers"])
    found |= {"m1": pair, "m2": dict(pair)}
    found |= {name: mos("pfet", choices["pair_finger_w"], choices["pair_l"]) for name in ("md1", "md2", "md3", "md4")}
    # the loads and their diode m12 keep the current density of the unit at their own length
    load_unit = unit_n * choices["load_l"] / 2
    load = mos("nfet", choices["load_units"] * load_unit, choices["load_l"], choices["load_units"])
    second = mos("nfet", choices["second_finger_w"] * choices["second_fingers"], choices["second_l"], choices["second_fingers"])
    # m8 and m9 each stand in two rows, so an even number of fingers
    source = fingered("pfet", choices["second_units"] * unit_p, 2)
    if source["nf"] % 2:
        source = {**source, "nf": source["nf"] + 1, "w": round((source["nf"] + 1) * round(source["w"] / (source["nf"] + 1), 2), 3)}
    found |= {"m3": load, "m4": dict(load), "m6": second, "m7": dict(second), "m8": source, "m9": dict(source)}
    # the replica stack mza over mzb runs at m6's current density and length
    replica_w = choices["replica_w"]
    found |= {"mbz": fingered("pfet", replica_units(choices) * unit_p, 2),
              "mza": mos("nfet", replica_w, choices["second_l"]), "mzb": mos("nfet", replica_w, choices["second_l"])}
    second_ratio = choices["second_finger_w"] * choices["second_fingers"] / choices["second_l"]
    # two fingers, each on the 5 nm grid and inside the gm/ID tables' widths
    nulling = mos("nfet", 2 * snap(second_ratio / choices["nulling_ratio"] * choices["nulling_l"] / 2), choices["nulling_l"], 2)
    miller = {"kind": "cap_mim_m3_1", "w": choices["miller_side_um"], "l": choices["miller_side_um"]}
    found |= {"mz1": nulling, "mz2": dict(nulling), "cc1": miller, "cc2": dict(miller)}
    found |= {"m15": fingered("pfet", steer_units(choices) * unit_p * choices["steer_trim"], 2),
              "m13": mos("nfet", choices["sink_units"] * choices["vbn_diode_w"], 2, choices["sink_units"] * choices["vbn_diode_fingers"]),
              "m12": mos("nfet", choices["sink_units"] * load_unit, choices["load_l"], choices["sink_units"])}
    sense = {"kind": "cap_mim_m3_1", "w": choices["sense_side_um"], "l": choices["sense_side_um"]}
    refresh = {"kind": "cap_mim_m3_1", "w": choices["refresh_side_um"], "l": choices["refresh_side_um"]}
    found |= {"cs1": sense, "cs2": dict(sense), "cr1": refresh, "cr2": dict(refresh)}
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
    for name, kelvin, vdd, r_corner, c_corner, kn, vtn in (
            ("tt, 3.3 V, 27 C", 300.15, 3.3, 1.0, 1.0, KN_TT, VTN_TT),
            ("ss, 3.0 V, -40 C", 233.15, 3.0, 1.15, 1.115, KN_TT * 0.9 * (233.15 / 300.15) ** -1.5, VTN_TT + 0.05 + VTN_TC * (233.15 - 300.15))):
        figures = predict(choices, rb_length, kelvin, vdd, r_corner, c_corner, kn, vtn)
        print(f"{name}: " + ", ".join(f"{key} {value:.3g}" for key, value in figures.items()))
    path = Path(argv[0]) if argv else design_file.PATH
    path.write_text(json.dumps(design, indent=1) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
