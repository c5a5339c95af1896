"""Device tables of the thick-oxide transistors, the xhigh_po resistor and the MIM capacitor, swept in ngspice."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import os
import re
import subprocess
import sys
import time
import zipfile
from pathlib import Path

import numpy as np
from scipy import interpolate

from .. import ROOT, conditions, runner, spec

FOLDER = ROOT / "build" / "tables"
KINDS = ("nfet", "pfet")
AXES = ("w", "l", "vsb", "vds", "vgs")
EXTENSIVE = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd")
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "vth", "vdsat")
DERIVED = ("gm_id", "gm_gds", "ft", "id_w")
READ = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cgso", "cgdo", "capbd", "vth", "vdsat")
NOISE = ("vgs", "gm_id", "gamma", "kf", "af")
# these are interpolated as logarithms, and every quantity over log l, which follows the power laws in l better;
# gmbs stays linear, since it rounds to tiny negative values far below threshold
LOGARITHMIC = ("id", "gm", "gds")
UNITS = {"w": "um", "l": "um", "vsb": "V", "vds": "V", "vgs": "V", "gm_id": "1/V", "id": "A"}
FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
BOLTZMANN = 1.380649e-23
MANTISSA_BITS = 10


class TableError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Grid:
    # 7 um sits on a bin edge of the kit, so 5 to 7 and 7 to 8 each stay in one bin
    w: tuple = (4.0, 5.0, 7.0, 8.0, 10.0)
    l: tuple = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0)
    # the body effect is steep near zero, where the reference's mb2 sits
    vsb: tuple = (0.0, 0.1, 0.2, 0.35, 0.55, 0.8, 1.1, 1.5, 2.0)
    vgs: tuple = (0.2, 3.6, 0.05)
    vds: tuple = (0.05, 3.65, 0.15)
    noise_w: float = 5.0
    noise_vds: float = 1.0
    noise_gm_id: tuple = (40.0, 1.0)
    noise_current: float = 1e-9
    noise_points: int = 14
    resistor_w: tuple = (0.35, 0.69, 1.41, 2.85, 5.73)
    resistor_l: tuple = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)  # rb of the VGS/R reference is 27 um long
    resistor_v: float = 0.1
    mim: tuple = ((5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (30.0, 30.0), (10.0, 30.0))

    def axis(self, name):
        if name in ("vgs", "vds"):
            start, stop, step = getattr(self, name)
            count = int(round((stop - start) / step)) + 1
            return np.round(start + step * np.arange(count), 9)
        return np.array(getattr(self, name), dtype=float)


GRID = Grid()


def chosen_conditions(table=None):
    """One condition for every corner and temperature that a row of the limits file is judged at."""
    table = table or spec.load()
    found = {}
    for row in table["spec"]:
        for condition in conditions.binding(table, row["name"]):
            found.setdefault((condition.corner, condition.temp), condition)
    return sorted(found.values(), key=lambda condition: (condition.temp, condition.corner))


def table_path(condition, folder=None):
    return Path(folder or FOLDER) / f"{condition.corner}_{condition.temp:g}C.npz"


# ngspice runs

def run_deck(folder, text, outputs):
    """Run one deck in its own folder with one thread; every output file must be there afterwards."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    (folder / "run.sp").write_text(text)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)})
    output = done.stdout + done.stderr
    (folder / "run.out").write_text(output)
    error = runner.ERRORS.search(output)
    if done.returncode != 0 or error:
        reason = f"exit {done.returncode}"
        if error:
            reason = output[output.rfind("\n", 0, error.end() - 1) + 1:].split("\n")[0].strip()
        raise runner.RunError(f"ngspice failed in run {folder.name}: {reason}; see {folder}/run.out")
    for name in outputs:
        if not (folder / name).is_file():
            raise runner.RunError(f"run {folder.name} wrote no {name}; see {folder}/run.out")
    return time.monotonic() - start


def _pick(vectors, name, run):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise runner.RunError(f"run {run} gave no vector {name}") from None


def _instance(kind, index):
    return f"@m.x{index}.msky130_fd_pr__{kind}_g5v0d10v5"


def _saves(names, per_line=8):
    return ["save " + " ".join(names[start:start + per_line]) for start in range(0, len(names), per_line)]


def sweep(kind, condition, folder, grid=GRID):
    """Every (w, l, vsb) device of one kind in one deck under one nested dc sweep of vgs and vds.

    Returns {quantity: array over (w, l, vsb, vds, vgs)} in magnitudes, capacitances as described in `Mos`."""
    sign = 1 if kind == "nfet" else -1
    vgs, vds = grid.axis("vgs"), grid.axis("vds")
    devices = list(itertools.product(range(len(grid.w)), range(len(grid.l)), range(len(grid.vsb))))
    lines = [f"* {kind} sweep at {condition.corner} {condition.temp:g} C", conditions.header(condition),
             "vg g 0 0", "vd d 0 0"]
    lines += [f"vb{index} b{index} 0 {-sign * vsb:g}" for index, vsb in enumerate(grid.vsb)]
    # no ad, as, pd or ps, the same as the design netlist, so the junction capacitances stay near zero
    # with ngbehavior=hsa, as the kit asks, each finger of a device of nf fingers carries exactly what one
    # finger does at tt; at the other corners the kit's threshold shift follows the total width, which moves
    # a finger of a 24-finger device by about 1 %
    lines += [f"x{index} d g 0 b{k} sky130_fd_pr__{kind}_g5v0d10v5 w={grid.w[i]:g} l={grid.l[j]:g} nf=1"
              for index, (i, j, k) in enumerate(devices)]
    names = [f"{_instance(kind, index)}[{name}]" for index in range(len(devices)) for name in READ]
    step = grid.vgs[2], grid.vds[2]
    lines += [".control", "set filetype=binary", "save v(g) v(d)", *_saves(names),
              f"dc vg {sign * vgs[0]:g} {sign * vgs[-1]:g} {sign * step[0]:g} "
              f"vd {sign * vds[0]:g} {sign * vds[-1]:g} {sign * step[1]:g}",
              "write sweep.raw", ".endc", ".end", ""]
    folder = Path(folder)
    seconds = run_deck(folder, "\n".join(lines), ["sweep.raw"])
    vectors = runner.read_raw(folder / "sweep.raw")[0]

    shape = (len(vds), len(vgs))
    for node, expected in (("g", np.tile(vgs, len(vds))), ("d", np.repeat(vds, len(vgs)))):
        found = sign * _pick(vectors, node, folder.name)
        if found.shape != expected.shape or np.max(np.abs(found - expected)) > 1e-6:
            raise runner.RunError(f"run {folder.name}: the sweep of v({node}) is not the grid")

    read = {name: np.empty((len(devices), *shape)) for name in READ}
    for index in range(len(devices)):
        for name in READ:
            read[name][index] = _pick(vectors, f"{_instance(kind, index)}[{name}]", folder.name).reshape(shape)
    # about 40 MB a run, so it goes once read
    (folder / "sweep.raw").unlink()

    # ngspice gives the intrinsic charge derivatives dQg/dVg, dQg/dVs, dQg/dVd and dQd/dVd; the overlap and
    # junction parts come separately, so they are added to give what the terminals see
    table = {
        "id": np.abs(read["id"]), "gm": read["gm"], "gds": read["gds"], "gmbs": read["gmbs"],
        "cgg": read["cgg"] + read["cgso"] + read["cgdo"],
        "cgs": read["cgso"] - read["cgs"],
        "cgd": read["cgdo"] - read["cgd"],
        "cdg": read["cgdo"] - read["cdg"],
        "cdd": read["cdd"] + read["cgdo"] + read["capbd"],
        "vth": np.abs(read["vth"]), "vdsat": np.abs(read["vdsat"]),
    }
    full = (len(grid.w), len(grid.l), len(grid.vsb), *shape)
    return {name: values.reshape(full) for name, values in table.items()}, seconds


def _noise_vgs(table, grid):
    """Per length, the vgs values whose gm/ID spans the grid's range, from the sweep at noise_w, vsb = 0 and
    noise_vds."""
    vgs, vds = grid.axis("vgs"), grid.axis("vds")
    w = list(grid.w).index(grid.noise_w)
    upper = np.searchsorted(vds, grid.noise_vds)
    share = (grid.noise_vds - vds[upper - 1]) / (vds[upper] - vds[upper - 1])
    chosen = []
    for j in range(len(grid.l)):
        def at(name):
            below, above = table[name][w, j, 0, upper - 1], table[name][w, j, 0, upper]
            if name == "id":
                return np.exp((1 - share) * np.log(below) + share * np.log(above))
            return (1 - share) * below + share * above
        # below about a nanoampere the kit's long devices show a gm/ID above the weak-inversion limit, so the
        # span starts at the peak above that current
        current = at("id")
        gm_id = at("gm") / current
        start = int(np.argmax(current >= grid.noise_current))
        peak = start + int(np.argmax(gm_id[start:]))
        # kept falling so that np.interp can invert it
        falling = np.minimum.accumulate(gm_id[peak:])
        high = min(grid.noise_gm_id[0], falling[0])
        low = max(grid.noise_gm_id[1], 1.03 * falling[-1])
        targets = np.geomspace(high, low, grid.noise_points)
        chosen.append(np.interp(-targets, -falling, vgs[peak:]))
    return np.array(chosen)


def noise(kind, condition, folder, table, grid=GRID):
    """Drain current noise of one device for each (l, vgs) point: gamma, kf and af on the (l, point) grid."""
    sign = 1 if kind == "nfet" else -1
    chosen = _noise_vgs(table, grid)
    points = [(j, vgs) for j in range(len(grid.l)) for vgs in chosen[j]]
    lines = [f"* {kind} drain noise at {condition.corner} {condition.temp:g} C", conditions.header(condition),
             f"vdd dsup 0 {sign * grid.noise_vds:g}"]
    for index, (j, vgs) in enumerate(points):
        lines += [f"vg{index} g{index} 0 dc {sign * vgs:.6f} ac 1",
                  f"vm{index} dsup d{index} 0",
                  f"x{index} d{index} g{index} 0 0 sky130_fd_pr__{kind}_g5v0d10v5 w={grid.noise_w:g} "
                  f"l={grid.l[j]:g} nf=1",
                  f"h{index} o{index} 0 vm{index} 1"]
    operating = [f"{_instance(kind, index)}[{name}]" for index in range(len(points)) for name in ("gm", "id")]
    lines += [".control", "set filetype=binary", "set appendwrite", "op", "write op.raw " + " ".join(operating)]
    # with a summary count the noise plot holds every source's part, so the flicker part is read, not fitted.
    # The plots are destroyed after each write: a long plot list slows ngspice down several times, and the
    # next spectrum is then noise1 again.
    for index in range(len(points)):
        lines += [f"noise v(o{index}) vg{index} dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g} 1",
                  "setplot noise1",
                  f"write noise.raw onoise_spectrum onoise.{_instance(kind, index)[1:]}.1overf",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    folder = Path(folder)
    seconds = run_deck(folder, "\n".join(lines), ["op.raw", "noise.raw"])
    operating = runner.read_raw(folder / "op.raw")[0]
    spectra = runner.read_raw(folder / "noise.raw")
    if len(spectra) != len(points):
        raise runner.RunError(f"run {folder.name} gave {len(spectra)} noise spectra for {len(points)} points")

    temperature = condition.temp + 273.15
    found = {name: np.empty((len(grid.l), grid.noise_points)) for name in NOISE}
    for index, ((j, vgs), spectrum) in enumerate(zip(points, spectra)):
        frequency = _pick(spectrum, "frequency", folder.name).real
        if len(frequency) != len(FREQUENCIES) or np.max(np.abs(frequency / FREQUENCIES - 1)) > 1e-6:
            raise runner.RunError(f"run {folder.name}: the noise frequencies are not {FREQUENCIES}")
        total = _pick(spectrum, "onoise_spectrum", folder.name).real ** 2
        flicker = _pick(spectrum, f"onoise.{_instance(kind, index)[1:]}.1overf", folder.name).real ** 2
        gm = _pick(operating, f"{_instance(kind, index)}[gm]", folder.name).real[0]
        current = abs(_pick(operating, f"{_instance(kind, index)}[id]", folder.name).real[0])
        k = index % grid.noise_points
        found["vgs"][j, k] = vgs
        found["gm_id"][j, k] = gm / current
        found["gamma"][j, k] = (total[-1] - flicker[-1]) / (4 * BOLTZMANN * temperature * gm)
        found["kf"][j, k] = flicker[0] / gm ** 2 * grid.noise_w * grid.l[j] * FREQUENCIES[0]
        found["af"][j, k] = math.log10(flicker[0] / flicker[1]) / math.log10(FREQUENCIES[1] / FREQUENCIES[0])
    return found, seconds


def passives(condition, folder, grid=GRID):
    """res_xhigh_po resistance over (w, l) at a small bias, and cap_mim_m3_1 capacitance from an ac run."""
    resistors = list(itertools.product(grid.resistor_w, grid.resistor_l))
    lines = [f"* passives at {condition.corner} {condition.temp:g} C", conditions.header(condition)]
    lines += [f"vr{index} r{index} 0 {grid.resistor_v:g}\n"
              f"xr{index} r{index} 0 0 sky130_fd_pr__res_xhigh_po w={w:g} l={l:g}"
              for index, (w, l) in enumerate(resistors)]
    lines += [f"vc{index} c{index} 0 dc 0 ac 1\nxc{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"
              for index, (w, l) in enumerate(grid.mim)]
    lines += [".control", "set filetype=binary", "op",
              "write op.raw " + " ".join(f"i(vr{index})" for index in range(len(resistors))),
              "ac lin 1 1meg 1meg",
              "write ac.raw " + " ".join(f"i(vc{index})" for index in range(len(grid.mim))),
              ".endc", ".end", ""]
    folder = Path(folder)
    seconds = run_deck(folder, "\n".join(lines), ["op.raw", "ac.raw"])
    operating, ac = runner.read_raw(folder / "op.raw")[0], runner.read_raw(folder / "ac.raw")[0]
    current = np.array([_pick(operating, f"vr{index}", folder.name).real[0]
                        for index in range(len(resistors))])
    frequency = _pick(ac, "frequency", folder.name).real[0]
    charge = np.array([_pick(ac, f"vc{index}", folder.name)[0].imag for index in range(len(grid.mim))])
    return {
        "resistor_w": np.array(grid.resistor_w), "resistor_l": np.array(grid.resistor_l),
        "resistor_r": (grid.resistor_v / np.abs(current)).reshape(len(grid.resistor_w), len(grid.resistor_l)),
        "mim_w": np.array([w for w, _ in grid.mim]), "mim_l": np.array([l for _, l in grid.mim]),
        "mim_c": np.abs(charge) / (2 * math.pi * frequency),
    }, seconds


def _rounded(values):
    """float32 with the mantissa rounded to MANTISSA_BITS.

    Relative 5e-4 is well below the interpolation error of the grid and halves the compressed size."""
    bits = np.ascontiguousarray(values, dtype=np.float32).view(np.uint32)
    drop = 23 - MANTISSA_BITS
    kept = (bits + np.uint32(1 << (drop - 1))) & np.uint32((0xFFFFFFFF << drop) & 0xFFFFFFFF)
    return kept.view(np.float32)


def _build_group(group, folder, grid):
    """The sweeps of one transistor process and temperature, then the file of every corner that shares them."""
    first = group[0]
    runs = Path(folder) / "runs"
    tag = f"{first.process}_{first.temp:g}C"
    contents = {f"grid_{name}": grid.axis(name) for name in AXES}
    times = {}
    for kind in KINDS:
        table, times[kind] = sweep(kind, first, runs / f"{tag}_{kind}", grid)
        found, times[f"{kind} noise"] = noise(kind, first, runs / f"{tag}_{kind}_noise", table, grid)
        contents |= {f"{kind}_{name}": _rounded(values) for name, values in table.items()}
        contents |= {f"{kind}_noise_{name}": values.astype(np.float32) for name, values in found.items()}
        contents[f"{kind}_noise_l"] = np.array(grid.l)
    contents |= {"noise_w": np.array(grid.noise_w), "noise_vds": np.array(grid.noise_vds)}
    written = []
    for condition in group:
        tag = f"{condition.corner}_{condition.temp:g}C"
        values, times[f"{condition.corner} passives"] = passives(condition, runs / f"{tag}_passives", grid)
        path = table_path(condition, folder)
        np.savez_compressed(path, corner=np.array(condition.corner), process=np.array(condition.process),
                            rc=np.array(condition.rc), temp=np.array(condition.temp), **contents, **values)
        written.append(path)
    return written, times


def build(chosen, folder=FOLDER, grid=GRID, workers=None, report=print):
    """Sweep every chosen condition and write one file a corner and temperature; return the files.

    The transistor sweeps depend on the process and temperature only, so corners that differ in their
    passives alone share them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    groups = {}
    for condition in chosen:
        groups.setdefault((condition.process, condition.temp), []).append(condition)
    written = []
    with concurrent.futures.ProcessPoolExecutor(workers or len(os.sched_getaffinity(0))) as pool:
        futures = {pool.submit(_build_group, group, folder, grid): key for key, group in groups.items()}
        try:
            for future in concurrent.futures.as_completed(futures):
                paths, times = future.result()
                written += paths
                process, temp = futures[future]
                spent = ", ".join(f"{name} {seconds:.1f} s" for name, seconds in times.items())
                report(f"{process} {temp:g} C: {spent}")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return sorted(written)


# lookups

def _scaled(axis, values):
    """The coordinate that an axis is interpolated in: length on a log scale, the rest as they are."""
    return np.log(values) if axis == "l" else values


def _scalar_or_array(values, scalar):
    return float(values.reshape(-1)[0]) if scalar else values


class Mos:
    """One transistor kind at one corner and temperature.

    Magnitudes throughout: for the pfet vgs, vds and vth are |VGS|, |VDS| and |VTH|, vsb is the source-to-body
    reverse bias and id is positive. Extensive quantities are for one finger of width w. The capacitances are
    positive and include the overlap and the (near zero) junction parts: cgg is the total gate capacitance,
    cgs = -dQg/dVs and cgd = -dQg/dVd are the gate-source and gate-drain capacitances, cdd = dQd/dVd is the
    total drain capacitance. cdg = -dQd/dVg is the drain's response to the gate, which is not cgd: in saturation
    the channel adds to it and not to cgd, so the feedforward of a stage is cdg and its Miller feedback cgd."""

    def __init__(self, kind, source, axes, data, noise_data):
        self.kind = kind
        self.source = source
        self.axes = axes
        self._data = data
        self._noise = noise_data
        self._interpolators = {}

    def _fail(self, message):
        raise TableError(f"{self.source.name} {self.kind}: {message}")

    def _inside(self, name, value, low, high):
        value = np.asarray(value, dtype=float)
        tolerance = 1e-9 * max(1.0, abs(high - low))
        bad = ~((value >= low - tolerance) & (value <= high + tolerance))
        if bad.any():
            unit = UNITS.get(name, "")
            first = value[bad].reshape(-1)[0]
            self._fail(f"{name} = {first:g} {unit} is outside the table's {low:g} to {high:g} {unit}")
        return np.clip(value, low, high)

    def _interpolator(self, name):
        if name not in self._interpolators:
            # the linear ones stay float32, as stored, to keep the 21 tables of a process small
            values = self._data.pop(name)
            if name in LOGARITHMIC:
                values = np.log(values.astype(float))
            axes = tuple(_scaled(axis, self.axes[axis]) for axis in AXES)
            self._interpolators[name] = interpolate.RegularGridInterpolator(axes, values, method="linear",
                                                                            bounds_error=True)
        return self._interpolators[name]

    def _points(self, **at):
        values = np.broadcast_arrays(*(self._inside(axis, at[axis], self.axes[axis][0], self.axes[axis][-1])
                                       for axis in AXES))
        scalar = all(np.ndim(at[axis]) == 0 for axis in AXES)
        points = np.stack([value.reshape(-1) for value in values], axis=-1)
        points[:, AXES.index("l")] = _scaled("l", points[:, AXES.index("l")])
        return points, values[0].shape, scalar

    def _raw(self, name, points):
        found = self._interpolator(name)(points)
        return np.exp(found) if name in LOGARITHMIC else found

    def lookup(self, name, w, l, vgs, vds, vsb):
        """A tabulated or derived quantity for one finger of width w, multilinear in w, log l, vsb, vds and vgs
        (id, gm and gds on a log scale)."""
        if name not in QUANTITIES and name not in DERIVED:
            self._fail(f"no quantity {name}; there are {', '.join(QUANTITIES + DERIVED)}")
        points, shape, scalar = self._points(w=w, l=l, vgs=vgs, vds=vds, vsb=vsb)
        if name == "gm_id":
            found = self._raw("gm", points) / self._raw("id", points)
        elif name == "gm_gds":
            found = self._raw("gm", points) / self._raw("gds", points)
        elif name == "ft":
            found = self._raw("gm", points) / (2 * math.pi * self._raw("cgg", points))
        elif name == "id_w":
            found = self._raw("id", points) / points[:, AXES.index("w")]
        else:
            found = self._raw(name, points)
        return _scalar_or_array(found.reshape(shape), scalar)

    def vgs_for(self, id, w, l, vds, vsb):
        """The vgs at which one finger of width w carries id; the exact inverse of lookup('id')."""
        if not (np.ndim(id) == 0 and math.isfinite(id) and id > 0):
            self._fail(f"id = {id} A is not a positive current")
        vgs = self.axes["vgs"]
        points, _, _ = self._points(w=w, l=l, vgs=vgs, vds=vds, vsb=vsb)
        curve = self._interpolator("id")(points)
        if np.any(np.diff(curve) <= 0):
            self._fail(f"id is not monotone in vgs at w = {w:g} l = {l:g} vds = {vds:g} vsb = {vsb:g}")
        target = math.log(id)
        if not curve[0] <= target <= curve[-1]:
            self._fail(f"id = {id:g} A is outside the table's {math.exp(curve[0]):g} to {math.exp(curve[-1]):g} A "
                       f"at w = {w:g} l = {l:g} vds = {vds:g} vsb = {vsb:g}")
        return float(np.interp(target, curve, vgs))

    def noise(self, l, gm_id):
        """gamma, kf (V^2 um^2, gate-referred at 1 kHz) and af at a length and gm/ID, swept at noise_w,
        vsb = 0 and noise_vds; the gate-referred flicker density is kf / (W L 1 kHz) * (1 kHz / f) ** af."""
        lengths = self._noise["l"]
        l = float(self._inside("l", l, lengths[0], lengths[-1]))
        upper = int(np.clip(np.searchsorted(lengths, l), 1, len(lengths) - 1))
        rows = [upper] if lengths[upper] == l else [upper - 1, upper]
        low = max(self._noise["gm_id"][row].min() for row in rows)
        high = min(self._noise["gm_id"][row].max() for row in rows)
        gm_id = float(self._inside("gm_id", gm_id, low, high))
        found = {}
        for name in ("gamma", "kf", "af"):
            values = []
            for row in rows:
                order = np.argsort(self._noise["gm_id"][row])
                values.append(np.interp(gm_id, self._noise["gm_id"][row][order], self._noise[name][row][order]))
            if len(rows) == 1:
                found[name] = float(values[0])
            else:
                share = (l - lengths[rows[0]]) / (lengths[rows[1]] - lengths[rows[0]])
                found[name] = float((1 - share) * values[0] + share * values[1])
        return found


class Tables:
    """The device tables of one corner and temperature."""

    def __init__(self, path):
        self.path = Path(path)
        contents = _validated(self.path)
        self.corner = str(contents["corner"])
        self.temp = float(contents["temp"])
        self._contents = contents
        self._mos = {}
        self._resistor = [np.polyfit(contents["resistor_l"], row, 1) for row in contents["resistor_r"]]
        sides = np.stack([contents["mim_w"] * contents["mim_l"], 2 * (contents["mim_w"] + contents["mim_l"])], axis=-1)
        self._mim, *_ = np.linalg.lstsq(sides, contents["mim_c"].astype(float), rcond=None)

    def _fail(self, message):
        raise TableError(f"{self.path.name}: {message}")

    def mos(self, kind):
        if kind not in KINDS:
            self._fail(f"no transistor kind {kind}; there are {', '.join(KINDS)}")
        if kind not in self._mos:
            contents = self._contents
            axes = {name: contents[f"grid_{name}"] for name in AXES}
            data = {name: contents.pop(f"{kind}_{name}") for name in QUANTITIES}
            noise_data = {name: contents[f"{kind}_noise_{name}"].astype(float) for name in NOISE}
            noise_data["l"] = contents[f"{kind}_noise_l"]
            self._mos[kind] = Mos(kind, self.path, axes, data, noise_data)
        return self._mos[kind]

    def resistor(self, w, l):
        """Ohm of res_xhigh_po, R = a(w) l + b(w) fitted at each table width."""
        widths, lengths = self._contents["resistor_w"], self._contents["resistor_l"]
        match = np.flatnonzero(np.abs(widths - w) <= 1e-6 * max(abs(w), 1.0))
        if not match.size:
            self._fail(f"res_xhigh_po w = {w:g} um is not one of the table's widths "
                       f"({', '.join(f'{width:g}' for width in widths)} um)")
        if not lengths[0] - 1e-9 <= l <= lengths[-1] + 1e-9:
            self._fail(f"res_xhigh_po l = {l:g} um is outside the table's {lengths[0]:g} to {lengths[-1]:g} um")
        slope, offset = self._resistor[match[0]]
        return float(slope * l + offset)

    def mim(self, w, l):
        """Farad of cap_mim_m3_1, C = area w l + perimeter 2 (w + l) fitted over the table's geometries."""
        sides = np.concatenate([self._contents["mim_w"], self._contents["mim_l"]])
        low, high = sides.min(), sides.max()
        for name, value in (("w", w), ("l", l)):
            if not low - 1e-9 <= value <= high + 1e-9:
                self._fail(f"cap_mim_m3_1 {name} = {value:g} um is outside the table's {low:g} to {high:g} um")
        area, perimeter = self._mim
        return float(area * w * l + perimeter * 2 * (w + l))


def _expected_shapes(contents):
    axes = tuple(len(contents[f"grid_{name}"]) for name in AXES)
    points = contents["nfet_noise_gm_id"].shape if "nfet_noise_gm_id" in contents else None
    shapes = {f"grid_{name}": None for name in AXES}
    shapes |= {"corner": (), "process": (), "rc": (), "temp": (), "noise_w": (), "noise_vds": ()}
    for kind in KINDS:
        shapes |= {f"{kind}_{name}": axes for name in QUANTITIES}
        shapes |= {f"{kind}_noise_{name}": points for name in NOISE}
        shapes[f"{kind}_noise_l"] = (points[0],) if points else None
    shapes |= {"resistor_w": None, "resistor_l": None}
    shapes["resistor_r"] = (len(contents.get("resistor_w", ())), len(contents.get("resistor_l", ())))
    shapes |= {name: (len(contents.get("mim_c", ())),) for name in ("mim_w", "mim_l", "mim_c")}
    return shapes


def _validated(path):
    """Every array of a table file, after checking keys, shapes and values."""
    def fail(message):
        raise TableError(f"{path}: {message}")

    if path.is_file() and not zipfile.is_zipfile(path):
        fail("not a table file (not an npz archive)")
    try:
        with np.load(path, allow_pickle=False) as loaded:
            contents = {name: loaded[name] for name in loaded.files}
    except FileNotFoundError:
        fail("no such table file; run python -m hibit.equations.devices")
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        fail(f"not a table file ({error})")
    missing = [name for name in ("grid_" + axis for axis in AXES) if name not in contents]
    if missing or "nfet_noise_gm_id" not in contents:
        fail(f"lacks {', '.join(missing or ['nfet_noise_gm_id'])}")
    shapes = _expected_shapes(contents)
    missing = sorted(set(shapes) - set(contents))
    if missing:
        fail(f"lacks {', '.join(missing)}")
    for name, shape in shapes.items():
        values = contents[name]
        if shape is not None and values.shape != shape:
            fail(f"{name} has shape {values.shape}, not {shape}")
        if shape is None and (values.ndim != 1 or len(values) < 2 or np.any(np.diff(values) <= 0)):
            fail(f"{name} is not a rising axis")
        if values.dtype.kind in "fc" and not np.all(np.isfinite(values)):
            fail(f"{name} holds NaN or infinite values")
    if contents["grid_l"][0] <= 0:
        fail("grid_l is not positive")
    for kind, name in itertools.product(KINDS, LOGARITHMIC):
        if np.any(contents[f"{kind}_{name}"] <= 0):
            fail(f"{kind}_{name} holds a value that is not positive")
    for kind in KINDS:
        if np.any(np.diff(contents[f"{kind}_noise_l"]) <= 0):
            fail(f"{kind}_noise_l is not a rising axis")
    if np.any(contents["resistor_r"] <= 0) or np.any(contents["mim_c"] <= 0):
        fail("a resistance or capacitance is not positive")
    return contents


_LOADED = {}


def load(condition, folder=None):
    """The tables of a condition's corner and temperature, read once for each file."""
    path = table_path(condition, folder)
    try:
        stat = path.stat()
    except FileNotFoundError:
        raise TableError(f"no table for corner {condition.corner} at {condition.temp:g} C: {path} is missing; "
                         "run python -m hibit.equations.devices") from None
    stamp = (stat.st_mtime_ns, stat.st_size)
    key = path.resolve()
    if key not in _LOADED or _LOADED[key][0] != stamp:
        tables = Tables(path)
        if tables.corner != condition.corner or tables.temp != condition.temp:
            raise TableError(f"{path}: holds corner {tables.corner} at {tables.temp:g} C, "
                             f"not {condition.corner} at {condition.temp:g} C")
        _LOADED[key] = stamp, tables
    return _LOADED[key][1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hibit.equations.devices",
                                     description="Sweep the device tables at every corner and temperature.")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        written = build(chosen_conditions(), args.out, workers=args.workers)
    except (runner.RunError, TableError, spec.SpecError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    largest = max(path.stat().st_size for path in written)
    print(f"{len(written)} tables in {args.out}, largest {largest / 1e6:.1f} MB, {time.monotonic() - start:.0f} s "
          f"on {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
