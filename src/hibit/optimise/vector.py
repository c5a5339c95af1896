"""The design vector of the search and its mapping to a design file.

Each variable is a choice that decides the rows. The equations turn a vector into device sizes at tt, 27 C, as
hibit.equations.start does, so that every vector in its bounds gives a design file that hibit.design accepts and
the layout generator can place. Devices that the vector leaves alone keep the landed first sizing's choices.
"""

import dataclasses
import math

from .. import conditions, design as design_file, first_sizing, netlist
from ..equations import devices as device_tables, modulator, start

REFERENCE_UA = first_sizing.CHOICES["reference_ua"]
FINGER_W = 10.0  # um, of the pair and of m6
LOAD_SHARE = first_sizing.CHOICES["load_units"] / first_sizing.CHOICES["tail_units"]
PAIR_STEP = 4  # fingers: two units of each side in each of the array's two rows
MIM_GRID = 0.01  # um, the layout generator draws MIM sides on 10 nm
LENGTH_GRID = 0.01  # um, and gate lengths too
LOAD_UNIT_W = first_sizing.CHOICES["unit_nmos_w"] * first_sizing.CHOICES["load_l"] / 2


@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    unit: str
    reason: str


def _grid(um):
    return round(round(um / LENGTH_GRID) * LENGTH_GRID, 2)


def _least_cs():
    return round(modulator.budget().cs_min_pf, 4)


VARIABLES = (
    Variable("pair_gm_id", 8.0, 18.0, "1/V",
             "gm/ID of the pair at tt, 27 C; under 8 the pair is strongly inverted and its gm per current falls, "
             "and above 18 the pair's fingers leave the device tables' range at the hot corners"),
    Variable("pair_l", 0.5, 2.0, "um",
             "length of the pair; 0.5 um is the kit's least thick-oxide length, and above 2 um the pair's gate "
             "capacitance in the integrator's feedback factor grows faster than its gain"),
    Variable("tail_ua", 120.0, 600.0, "uA",
             "tail current at tt, 27 C, over the equations' start ladder of 4 to 20 units of the 30 uA reference; "
             "at 600 uA with the least second-stage ratio the block draws about 1.8 mA at tt, the supply row's aim"),
    Variable("second_gm_id", 6.0, 16.0, "1/V",
             "gm/ID of m6 at tt, 27 C; 6 is deep strong inversion, where the second pole gains little per current, "
             "and at 16 the output devices are wide enough to load their own pole"),
    Variable("second_l", 0.5, 1.0, "um",
             "length of m6 and m7; above 1 um their gate capacitance on x1, x2 pulls the second pole down"),
    Variable("second_ratio", 0.8, 3.2, "",
             "current of one side of the second stage over the tail current; under 0.8 the outputs slew slower "
             "than the first stage, and 3.2 with the widest tail is over the supply row"),
    Variable("cc_pf", 0.5, 1.8, "pF",
             "Miller capacitor of each side at the typical corner; the hand attempts ran from 1.0 to 1.4 pF (22 to "
             "26 um a side), and the layout generator draws MIM squares of at most 30 um a side (1.82 pF)"),
    Variable("nulling_ratio", 1.8, 4.6, "",
             "Rz times gm6 of the nulling devices; under 1.8 the zero sits too far right to cancel the second "
             "pole, above 4.6 it moves into the band below the unity-gain frequency"),
    Variable("unit_pmos_w", 14.0, 30.0, "um",
             "width of pmos for one reference current at l = 2 um (the tail, the second-stage sources and the "
             "reference); a narrow unit eats the tail's saturation margin at vicm 1.2 V, a wide one loads the "
             "outputs and the tail"),
    Variable("cs_pf", None, 2.0, "pF",
             "sampling capacitor of the first integrator; its lower bound is the modulator's least kT/C value for "
             "the modulator_sndr row, and above 2 pF the integrator's load only grows"),
)
NAMES = tuple(variable.name for variable in VARIABLES)


class VectorError(ValueError):
    pass


def bounds():
    """[(low, high)] of each variable, the sampling capacitor's lower bound from the modulator's budget."""
    return [(_least_cs() if variable.low is None else variable.low, variable.high) for variable in VARIABLES]


def check(vector):
    if set(vector) != set(NAMES):
        missing = sorted(set(NAMES) - set(vector))
        extra = sorted(set(vector) - set(NAMES))
        raise VectorError(f"a design vector holds {', '.join(NAMES)}; missing {missing}, unknown {extra}")
    for variable, (low, high) in zip(VARIABLES, bounds()):
        value = vector[variable.name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise VectorError(f"{variable.name} = {value!r} is not a number")
        if not low <= value <= high:
            if variable.name == "cs_pf" and value < low:
                raise VectorError(f"cs_pf = {value:g} pF is under the modulator's least kT/C value {low:g} pF")
            raise VectorError(f"{variable.name} = {value:g} {variable.unit} is outside {low:g} to {high:g}")
    return vector


class Mapper:
    """Device sizes of design vectors from the device tables at tt, 27 C."""

    def __init__(self, tables_folder=None, resistor=None):
        self.typical = conditions.typical()
        self.tables = device_tables.load(self.typical, tables_folder)
        self._resistor = resistor

    def choices(self, vector):
        """The first sizing's choices with the vector's, each length on the kit's 5 nm grid."""
        tail_units = vector["tail_ua"] / REFERENCE_UA
        return dict(first_sizing.CHOICES) | {
            "tail_units": tail_units,
            # the loads keep the landed current density, and m15 follows them
            "load_units": LOAD_SHARE * tail_units,
            "second_units": tail_units * vector["second_ratio"],
            "pair_finger_w": FINGER_W, "pair_l": _grid(vector["pair_l"]),
            "second_finger_w": FINGER_W, "second_l": _grid(vector["second_l"]),
            "miller_side_um": round(round(netlist.mim_side(vector["cc_pf"]) / MIM_GRID) * MIM_GRID, 2),
            "nulling_ratio": vector["nulling_ratio"],
            "unit_pmos_w": vector["unit_pmos_w"],
            "integrator_cs_pf": vector["cs_pf"],
            "integrator_cf_pf": round(vector["cs_pf"] / modulator.A1, 4),
        }

    def fingers(self, kind, gm_id, length, current, vds, vsb, what):
        """Fingers of 10 um that put a device at the asked gm/ID at tt with its current, unrounded."""
        mos = self.tables.mos(kind)
        vgs = start.vgs_at(mos, gm_id, FINGER_W, length, vds, vsb, low=0.3)
        if vgs is None:
            raise VectorError(f"{what} at gm/ID {gm_id:g} is outside the device tables")
        return current / mos.lookup("id", w=FINGER_W, l=length, vgs=vgs, vds=vds, vsb=vsb)

    def pair_fingers(self, choices, gm_id):
        """Fingers of each side of the pair at half the tail current, at its bias of the start point (|VDS| 1.3 V,
        VSB 1.0 V), in the multiples of four that the common-centroid array draws."""
        current = choices["tail_units"] * REFERENCE_UA * 1e-6 / 2
        exact = self.fingers("pfet", gm_id, choices["pair_l"], current, 1.3, 1.0, "the pair")
        return max(PAIR_STEP, PAIR_STEP * round(exact / PAIR_STEP))

    def second_fingers(self, choices, gm_id):
        """Fingers of m6 at the second stage's current, its drain at the output common mode."""
        current = choices["second_units"] * REFERENCE_UA * 1e-6
        return max(2, round(self.fingers("nfet", gm_id, choices["second_l"], current, 1.5, 0.0, "m6")))

    def resistor(self, choices):
        """rb for the reference current at tt, solved once at the first sizing's unit: over the unit's bounds
        the solve gives 26.5 um at 14 um, 26.6 um at 22 um and 26.55 um at 30 um, inside its own rounding."""
        if self._resistor is None:
            self._resistor = start.bias_resistor(dict(first_sizing.CHOICES), self.tables, self.typical)
        return self._resistor

    def design(self, vector):
        """The design file of a vector, with the vector itself under 'vector'."""
        check(vector)
        choices = self.choices(vector)
        fingers = self.pair_fingers(choices, vector["pair_gm_id"])
        choices["second_fingers"] = self.second_fingers(choices, vector["second_gm_id"])
        choices["pair_fingers"] = fingers
        found = first_sizing.devices(choices)
        found["rb"]["l"] = self.resistor(choices)

        # first_sizing puts each nulling finger on the 5 nm grid, but the layout generator draws fingers on 10 nm
        for name in ("mz1", "mz2"):
            nulling = found[name]
            nulling["w"] = round(nulling["nf"] * round(nulling["w"] / nulling["nf"], 2), 3)

        # the loads keep the landed current density, so the common-mode loop's share through m12 stays put
        width = LOAD_SHARE * choices["tail_units"] * LOAD_UNIT_W
        count = max(1, round(width / LOAD_UNIT_W))
        load = {"kind": "nfet", "w": round(count * round(width / count, 2), 3), "l": choices["load_l"], "nf": count}
        found |= {"m3": load, "m4": dict(load)}

        made = {
            "generated": "by hibit.optimise.vector from a design vector",
            "cell": "miller_opamp", "ports": list(first_sizing.PORTS), "vicm": choices["vicm"], "vcm": choices["vcm"],
            "integrator": {"cs_pf": vector["cs_pf"], "cf_pf": choices["integrator_cf_pf"]},
            "bias_resistor": "rb", "devices": found, "vector": dict(vector),
        }
        try:
            design_file.check(made, "vector design")
        except design_file.DesignError as error:
            raise VectorError(str(error)) from None
        return made


def distance(design, landed):
    """{device: largest relative difference of w and l} between two design files, and the integrator's caps."""
    found = {}
    for name, device in landed["devices"].items():
        other = design["devices"][name]
        found[name] = max(abs(other[key] - device[key]) / device[key] for key in ("w", "l"))
    for key in ("cs_pf", "cf_pf"):
        found[f"integrator {key}"] = abs(design["integrator"][key] - landed["integrator"][key]) / landed["integrator"][key]
    return found


def nearest(landed, mapper):
    """The vector whose mapped sizes lie nearest the landed design's: each gm/ID is the middle of the interval that
    gives the landed fingers, the capacitors and currents are read from the file."""
    devices = landed["devices"]
    # mb3 is drawn in fingers on the 10 nm grid, so its width is the unit to that grid
    unit = round(devices["mb3"]["w"], 1)
    tail_ua = devices["m5"]["w"] / unit * REFERENCE_UA
    second_ratio = devices["m8"]["w"] / devices["m5"]["w"]
    area, perimeter, offset = netlist.mim_coefficients()
    side = devices["cc1"]["w"] + offset
    cc_pf = round((area * side * side + 4 * perimeter * side) / 1000, 4)
    second_w_l = devices["m6"]["w"] / devices["m6"]["l"]
    nulling_w_l = devices["mz1"]["w"] / devices["mz1"]["l"]
    vector = {"pair_gm_id": 12.0, "pair_l": devices["m1"]["l"], "tail_ua": round(tail_ua, 3),
              "second_gm_id": 10.0, "second_l": devices["m6"]["l"], "second_ratio": round(second_ratio, 4),
              "cc_pf": cc_pf, "nulling_ratio": round(second_w_l / nulling_w_l, 3), "unit_pmos_w": unit,
              "cs_pf": landed["integrator"]["cs_pf"]}
    choices = mapper.choices(vector)
    for name, count, fingers_of in (
            ("pair_gm_id", devices["m1"]["nf"],
             lambda value: mapper.pair_fingers(choices, value)),
            ("second_gm_id", devices["m6"]["nf"], lambda value: mapper.second_fingers(choices, value))):
        # the fingers grow with gm/ID, so each end of the interval is found by bisection
        low, high = bounds()[NAMES.index(name)]

        def first_reaching(target):
            if fingers_of(high) < target:
                return high
            if fingers_of(low) >= target:
                return low
            below, above = low, high
            for _ in range(24):
                middle = (below + above) / 2
                below, above = (below, middle) if fingers_of(middle) >= target else (middle, above)
            return above

        start_at, end_at = first_reaching(count), first_reaching(count + 1)
        if fingers_of(start_at) != count:
            raise VectorError(f"no {name} in its bounds gives the landed {count} fingers")
        vector[name] = round((start_at + end_at) / 2, 3)
    return vector


def table(landed, mapper):
    """Markdown lines: the variables with their bounds, reasons and the vector nearest the landed design, then the
    mapped sizes that differ from the landed design's."""
    found = nearest(landed, mapper)
    lines = ["| variable | low | high | unit | nearest the landed design | reason |", "|---|---|---|---|---|---|"]
    for variable, (low, high) in zip(VARIABLES, bounds()):
        lines.append(f"| {variable.name} | {low:g} | {high:g} | {variable.unit} | {found[variable.name]:g} | "
                     f"{variable.reason} |")
    differences = {name: value for name, value in distance(mapper.design(found), landed).items() if value}
    lines += ["", "Mapped sizes that differ from the landed design's: " + (
        ", ".join(f"{name} by {100 * value:.2f} %" for name, value in sorted(differences.items())) or "none") + "."]
    return lines


def main(argv=None):
    """Print the variables' table."""
    import argparse

    parser = argparse.ArgumentParser(prog="python -m hibit.optimise.vector")
    parser.add_argument("--design", default=str(design_file.PATH))
    args = parser.parse_args(argv)
    print("\n".join(table(design_file.load(args.design), Mapper())))
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main())
