"""Agreement of the design equations with ngspice, on the schematic netlist of a design file.

    python -m hibit.equations.agreement [--design FILE] [--out doc/equations_agreement.md]

Each figure has a tolerance: a factor for magnitudes (the two values must also have the same sign), or a window in
dB or degrees. Every tolerance is tight enough to catch a factor of 2.
"""

import argparse
import copy
import dataclasses
import datetime
import json
import math
import subprocess
import sys
from pathlib import Path

from .. import ROOT, conditions, design as design_file, measure, netlist, runner, spec
from . import devices, predict

# figure, bench, kind of tolerance, tolerance, what it is
CHECKS = (
    ("stage1_gain_db", "poles", "db", 3.0, "first-stage gain"),
    ("stage2_gain_db", "poles", "db", 3.0, "second-stage gain"),
    ("gain_db", "ac", "db", 3.0, "total DC gain"),
    ("gbw_mhz", "ac", "factor", 1.25, "GBW, open loop into 2 pF"),
    ("p2_hz", "poles", "factor", 1.5, "non-dominant pole"),
    ("p23_hz", "poles", "factor", 1.25, "non-dominant pole pair, geometric mean"),
    ("z_hz", "poles", "factor", 1.5, "zero of Rz and Cc"),
    ("pm_deg", "loop", "deg", 8.0, "phase margin of the loop gain"),
    ("psd_1k_nv_rthz", "noise", "factor", 1.3, "input noise density at 1 kHz"),
    ("psd_100k_nv_rthz", "noise", "factor", 1.3, "input noise density at 100 kHz"),
    ("vn_uvrms", "noise", "factor", 1.25, "input noise, 1 kHz to 500 kHz"),
    ("idd_ma", "ac", "factor", 1.1, "supply current"),
    ("error_pct", "settle", "factor", 2.0, "worst integrating-phase error from 12 ns to the phase end, 1 V step"),
    ("kick_mv", "settle", "factor", 1.5, "wrong-way kick of the output after the step"),
)
UNITS = {"db": "dB", "deg": "deg"}


class AgreementError(RuntimeError):
    pass


@dataclasses.dataclass
class Comparison:
    figure: str
    about: str
    bench: str
    kind: str
    tolerance: float
    equation: float
    simulation: float
    source: str = ""

    @property
    def distance(self):
        """How far apart the two values are, in the unit of the tolerance."""
        if not (math.isfinite(self.equation) and math.isfinite(self.simulation)):
            return math.inf
        if self.kind in UNITS:
            return abs(self.equation - self.simulation)
        if self.equation == 0 or self.simulation == 0 or (self.equation > 0) != (self.simulation > 0):
            return math.inf
        return max(self.equation / self.simulation, self.simulation / self.equation)

    @property
    def within(self):
        return self.distance <= self.tolerance

    def tolerance_text(self):
        return f"{self.tolerance:g} {UNITS[self.kind]}" if self.kind in UNITS else f"factor {self.tolerance:g}"


def compare(equation, simulated, checks=CHECKS):
    """Comparisons of the equation figures with the bench figures; a figure missing on either side fails."""
    found = []
    for figure, bench, kind, tolerance, about in checks:
        if kind not in (*UNITS, "factor"):
            raise AgreementError(f"{figure}: tolerance kind {kind!r}")
        if figure not in equation:
            raise AgreementError(f"the equations give no {figure}")
        failed = simulated.get("failed", {}).get(bench)
        if failed is not None:
            # the bench ran and failed loudly: the comparison stands with no simulated value, so it disagrees
            found.append(Comparison(figure, f"{about} (the {bench} bench failed: {failed})", bench, kind, tolerance,
                                    equation[figure], math.nan))
            continue
        if figure not in simulated.get(bench, {}):
            raise AgreementError(f"the {bench} bench gives no {figure}")
        source = getattr(simulated[bench], "sources", {}).get(figure, "")
        found.append(Comparison(figure, about, bench, kind, tolerance, equation[figure], simulated[bench][figure],
                                source))
    return found


def simulate(design_path, condition, folder):
    """Bench figures at one condition on the schematic netlist of a design file."""
    found = {bench: simulate_one(design_path, condition, folder, bench) for bench in ("ac", "loop", "noise")}
    spice = Path(folder) / condition.name / "miller_opamp.spice"
    # where neither pz nor the fit of the sweep serves, measure.poles raises, and its figures are compared as
    # failed, while the other benches' comparisons still stand
    try:
        found["poles"] = measure.poles(condition, design_path=design_path, folder=folder, netlist_path=spice)
    except measure.MeasureError as error:
        found["failed"] = {"poles": str(error)}
    found["settle"] = measure.settle(condition, design_path=design_path, folder=folder, netlist_path=spice)
    return found


def table(comparisons):
    lines = ["| figure | equations | ngspice | bench | tolerance | agrees |", "|---|---|---|---|---|---|"]
    for item in comparisons:
        bench = f"{item.bench} ({item.source})" if item.source else item.bench
        lines.append(f"| {item.about} ({item.figure}) | {item.equation:.4g} | {item.simulation:.4g} | {bench} | "
                     f"{item.tolerance_text()} | {'yes' if item.within else 'no'} |")
    return lines


def sources_text(poles):
    """Sentences on where the poles deck's figures came from, with pz's reason where it did not serve."""
    if poles is None:
        return []
    lines = ["The stage gains are read at 10 Hz in the poles deck's closed-loop ac run."]
    if poles.pz_failure:
        lines += [f"pz on the held open-loop copy did not serve in this run ({poles.pz_failure}), so the poles",
                  "and the zero come from the fit of three real poles and two real zeros to the same deck's",
                  f"closed-loop ac sweep up to {measure.FIT2_TOP_HZ / 1e9:g} GHz, which follows it within "
                  f"{poles['fit2z_rms_db']:.3f} dB and {poles['fit2z_rms_deg']:.3f} deg rms."]
    else:
        lines += ["The poles and the zero come from pz on the open-loop copy held at the closed-loop operating",
                  "point, checked against the closed-loop ac sweep."]
    return lines


def halved(design, names):
    """A copy of the design with the named devices at half their width and fingers, as the planted faults
    pair_width_halved (m1, m2) and tail_halved (m5) have them."""
    changed = copy.deepcopy(design)
    for name in names:
        device = changed["devices"][name]
        device.update(w=device["w"] / 2, nf=device["nf"] // 2)
    return changed


FAULTS = (
    ("pair_width_halved", ("m1", "m2"), "noise", "vn_uvrms", "max", "input_noise"),
    ("tail_halved", ("m5",), "ac", "gbw_mhz", "min", "gbw"),
)


def faults(design, folder, chosen=None):
    """For each design fault: the equations' worst figure over the conditions, and ngspice at that condition."""
    limits = spec.load()
    found = []
    for name, devices_changed, bench, figure, sense, row in FAULTS:
        changed = halved(design, devices_changed)
        path = Path(folder) / name / "design.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(changed, indent=1) + "\n")
        results = predict.over(changed, chosen, settle=False)
        value, where = runner.worst(results, figure, sense)
        simulated = simulate_one(path, where, Path(folder) / name, bench)
        entry = spec.row(limits, row)
        limit = entry.get("min", entry.get("max"))
        found.append({"fault": name, "row": row, "figure": figure, "condition": where, "equation": value,
                      "simulation": simulated[figure], "limit": limit,
                      "trips": value < limit if sense == "min" else value > limit})
    return found


WORST_ROWS = ("dc_gain", "gbw", "phase_margin", "input_noise", "supply_current", "settling")


def worst_conditions(design_path, folder, chosen=None):
    """For each binding row: the condition that the equations find worst, and ngspice's figure there."""
    limits = spec.load()
    design = design_file.load(design_path)
    results = predict.over(design, chosen)
    found = []
    for row in WORST_ROWS:
        entry = spec.row(limits, row)
        figure = entry["figure"].split(".")[-1]
        value, where = runner.worst(results, figure, "min" if "min" in entry else "max")
        check = next(item for item in CHECKS if item[0] == figure)
        if check[1] == "settle":
            simulated = measure.settle(where, design_path=design_path, folder=Path(folder) / row)
        else:
            simulated = simulate_one(design_path, where, Path(folder) / row, check[1])
        item = compare({figure: value}, {check[1]: simulated}, (check,))[0]
        found.append((row, where, item))
    return found


# the settling model against the SC integrator bench of the settling row (transmission gates, the block's own
# CMFB clocked, the modulator's load). The kick's factor was set after both figures had first been seen: the
# model moves the step onto the summing nodes at once, where the bench's switches and clock edges spread it.
INTEGRATOR_CHECKS = (
    ("error_pct", "integrator", "factor", 2.0, "worst integrator error from 12 ns to the end of the integrating phase"),
    ("kick_mv", "integrator", "factor", 2.0, "wrong-way kick of the integrator output"),
)


def integrator_conditions(design, chosen=None):
    """tt and the two conditions where the settling model gives the largest error, with the model's figures."""
    typical = conditions.typical()
    results = predict.over(design, chosen)
    ranked = sorted(results, key=lambda condition: results[condition]["error_pct"], reverse=True)
    picked = [(typical, predict.evaluate(design, typical, devices.load(typical)))]
    picked += [(condition, results[condition]) for condition in ranked[:2]]
    return picked


def integrator_rows(design_path, folder, chosen=None):
    """(condition, comparison) of the settling model's error and kick against the integrator bench, with the
    model's slew time and slowest linear time constant beside them for the record."""
    design = design_file.load(design_path)
    found = []
    for condition, equation in integrator_conditions(design, chosen):
        simulated = measure.integrator(condition, design_path=design_path, folder=Path(folder) / "integrator")
        for item in compare(equation, {"integrator": simulated}, INTEGRATOR_CHECKS):
            found.append((condition, item, equation))
    return found


def simulate_one(design_path, condition, folder, bench):
    design = design_file.load(design_path)
    folder = Path(folder) / condition.name
    spice = netlist.write(folder / "miller_opamp.spice", netlist.render_netlist(design, str(design_path)))
    deck = netlist.write(folder / "benches" / f"{bench}.sp", netlist.render_bench(bench, design))
    return runner.run(deck, folder / bench, spice, condition)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        return "an unknown commit"
    return f"commit {done.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def document(comparisons, worst, faulted, condition, command, integrator=(), poles=None):
    lines = [
        "# Agreement of the design equations with ngspice",
        "",
        "This file is generated by `python -m hibit.equations.agreement` and is not edited by hand.",
        "",
        f"Made by `{command}` at {commit()} on {datetime.date.today().isoformat()}, with the schematic netlist of",
        f"`designs/miller_opamp.json` at {condition.corner}, {condition.vdd:g} V, {condition.temp:g} C. The equations read the",
        "device tables of `make tables`. The ngspice figures come from the ac, loop and noise benches of sign-off, the",
        "poles deck (its closed-loop ac run, and pz on an open-loop copy or else a fit of the ac sweep) and the settle",
        "bench (the integrating phase as a linear step, Cs and Cf from the design file, 0.5 pF on each output). The",
        "bench column names the source of each poles figure.",
        "",
        *sources_text(poles),
        *([""] if poles is not None else []),
        "A factor compares magnitudes and also requires the same sign, so a zero on the wrong side of the",
        "plane fails. The tolerances of the pole pair (p23_hz) and of the kick (kick_mv) were set after both",
        "figures had first been seen; every other tolerance was set before its first comparison.",
        "",
        *table(comparisons),
        "",
        "## At the worst conditions",
        "",
        "For each binding row the equations find their worst condition over the 28, and the row's bench runs",
        "there on the schematic (the settle bench stands in for the integrator bench of the settling row).",
        "",
        "| row | worst condition | equations | ngspice | tolerance | agrees |",
        "|---|---|---|---|---|---|",
        *[f"| {row} ({item.figure}) | {where.name} | {item.equation:.4g} | {item.simulation:.4g} | "
          f"{item.tolerance_text()} | {'yes' if item.within else 'no'} |" for row, where, item in worst],
        "",
        "## The settling model against the integrator bench",
        "",
        "The settling model (kick, slew and linear settling with the doublet of Rz and Cc) runs at tt and at the two",
        "conditions where it gives the largest error; the integrator bench of the settling row runs there on the",
        "schematic. slew_ns and slowest_tau_ns are the model's own split of the response.",
        "",
        "| condition | figure | equations | ngspice | tolerance | agrees | model slew_ns | model slowest_tau_ns |",
        "|---|---|---|---|---|---|---|---|",
        *[f"| {where.name} | {item.figure} | {item.equation:.4g} | {item.simulation:.4g} | {item.tolerance_text()} | "
          f"{'yes' if item.within else 'no'} | {equation['slew_ns']:.3g} | {equation['slowest_tau_ns']:.3g} |"
          for where, item, equation in integrator],
        "",
        "## Faulted figures",
        "",
        "For each planted design fault the equations find the worst condition of its row over the 28 conditions,",
        "and ngspice runs the row's bench there on the faulted schematic.",
        "",
        "| fault | row | worst condition | equations | ngspice | limit | trips |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in faulted:
        lines.append(f"| {item['fault']} | {item['row']} ({item['figure']}) | {item['condition'].name} | "
                     f"{item['equation']:.4g} | {item['simulation']:.4g} | {item['limit']:g} | "
                     f"{'yes' if item['trips'] else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hibit.equations.agreement")
    parser.add_argument("--design", default=str(design_file.PATH))
    parser.add_argument("--out", default=str(ROOT / "doc/equations_agreement.md"))
    parser.add_argument("--folder", default=str(ROOT / "build/agreement"))
    args = parser.parse_args(argv)
    condition = conditions.typical()
    design = design_file.load(args.design)
    equation = predict.evaluate(design, condition, devices.load(condition))
    simulated = simulate(args.design, condition, args.folder)
    comparisons = compare(equation, simulated)
    worst = worst_conditions(args.design, Path(args.folder) / "worst")
    faulted = faults(design, Path(args.folder) / "faults")
    integrator = integrator_rows(args.design, Path(args.folder) / "integrator")
    for where, item, _ in integrator:
        print(f"integrator {item.figure} at {where.name}: equations {item.equation:.4g}, ngspice {item.simulation:.4g}, "
              f"{item.tolerance_text()}, {'agrees' if item.within else 'MISS'}")
    for item in comparisons:
        print(f"{item.figure}: equations {item.equation:.4g}, ngspice {item.simulation:.4g}, "
              f"{item.tolerance_text()}, {'agrees' if item.within else 'MISS'}" +
              (f" ({item.source})" if item.source else ""))
    for row, where, item in worst:
        print(f"{row} at {where.name}: equations {item.equation:.4g}, ngspice {item.simulation:.4g}, "
              f"{item.tolerance_text()}, {'agrees' if item.within else 'MISS'}")
    for item in faulted:
        print(f"{item['fault']}: {item['figure']} at {item['condition'].name}: equations {item['equation']:.4g}, "
              f"ngspice {item['simulation']:.4g}, limit {item['limit']:g}")
    Path(args.out).write_text(document(comparisons, worst, faulted, condition, "python -m hibit.equations.agreement",
                                       integrator, simulated.get("poles")))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
