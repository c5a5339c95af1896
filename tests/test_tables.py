import dataclasses
import math

import numpy as np
import pytest

from hibit import conditions, runner, spec
from hibit.equations import devices

TT = conditions.Condition("tt", "tt", "typ", 3.3, 27.0)
SMALL = devices.Grid(w=(4.0, 5.0, 8.0), l=(0.8, 1.0, 1.5, 2.0), vsb=(0.0, 0.3, 1.5))
THERMAL_VOLTAGE = devices.BOLTZMANN * 300.15 / 1.602176634e-19
OMEGA = 2 * math.pi * 1e6


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    devices.build([TT], folder, grid=SMALL, workers=1, report=lambda line: None)
    return folder


@pytest.fixture(scope="module")
def tables(folder):
    return devices.load(TT, folder)


def direct(tmp_path, name, body):
    """Values printed by a one-off deck at tt 27 C, run through the project's runner."""
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}")
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    return runner.run(deck, tmp_path / name, netlist, TT)


def instance(kind):
    return f"@m.x1.msky130_fd_pr__{kind}_g5v0d10v5"


def test_every_corner_at_every_temperature():
    chosen = devices.chosen_conditions()
    corners = [corner["name"] for corner in spec.load()["corner"]]
    assert sorted({condition.corner for condition in chosen}) == sorted(corners)
    assert sorted({condition.temp for condition in chosen}) == [-40.0, 27.0, 85.0]
    assert len(chosen) == 3 * len(corners)


@pytest.mark.parametrize("kind", devices.KINDS)
@pytest.mark.parametrize("axis", devices.AXES)
def test_axis_just_inside_and_outside(tables, kind, axis):
    mos = tables.mos(kind)
    at = {name: float(mos.axes[name][1]) for name in devices.AXES}
    low, high = mos.axes[axis][0], mos.axes[axis][-1]
    step = 1e-3 * (high - low)
    for inside in (low + step, high - step, low, high):
        assert math.isfinite(mos.lookup("gm", **(at | {axis: inside})))
    for outside in (low - step, high + step):
        with pytest.raises(devices.TableError, match=f"{axis} = "):
            mos.lookup("gm", **(at | {axis: outside}))


@pytest.mark.parametrize("kind", devices.KINDS)
def test_noise_range(tables, kind):
    mos = tables.mos(kind)
    with np.load(tables.path) as loaded:
        row = loaded[f"{kind}_noise_gm_id"][list(SMALL.l).index(1.0)].astype(float)
    low, high = row.min(), row.max()
    assert mos.noise(l=1.0, gm_id=low + 1e-3)["gamma"] > 0
    assert mos.noise(l=1.0, gm_id=high - 1e-3)["kf"] > 0
    for outside in (low - 1e-2, high + 1e-2):
        with pytest.raises(devices.TableError, match="gm_id = "):
            mos.noise(l=1.0, gm_id=outside)
    with pytest.raises(devices.TableError, match="l = "):
        mos.noise(l=0.79, gm_id=10)


def test_passive_ranges(tables):
    assert tables.resistor(2.85, 1.0) > 0 and tables.resistor(2.85, 32.0) > 0
    with pytest.raises(devices.TableError, match="w = 2 um is not one of"):
        tables.resistor(2.0, 4.0)
    with pytest.raises(devices.TableError, match="l = 33 um is outside"):
        tables.resistor(2.85, 33.0)
    assert tables.mim(5.0, 30.0) > 0
    with pytest.raises(devices.TableError, match="w = 4 um is outside"):
        tables.mim(4.0, 10.0)


def test_unknown_names_fail(tables):
    with pytest.raises(devices.TableError, match="no transistor kind"):
        tables.mos("nmos")
    with pytest.raises(devices.TableError, match="no quantity"):
        tables.mos("nfet").lookup("beta", w=5, l=1, vgs=1, vds=1, vsb=0)


@pytest.mark.parametrize("condition", [dataclasses.replace(TT, temp=50.0), dataclasses.replace(TT, corner="tx")])
def test_missing_file_fails(folder, condition):
    with pytest.raises(devices.TableError, match="is missing"):
        devices.load(condition, folder)


def garble(contents, how):
    contents = dict(contents)
    if how == "key":
        del contents["pfet_cgd"]
    elif how == "shape":
        contents["nfet_gm"] = contents["nfet_gm"][:, :, :, :, :-1]
    elif how == "nan":
        contents["nfet_cgg"] = contents["nfet_cgg"].copy()
        contents["nfet_cgg"][0, 1, 0, 3, 7] = np.nan
    elif how == "noise":
        contents["pfet_noise_kf"] = contents["pfet_noise_kf"][:-1]
    return contents


@pytest.mark.parametrize("how", ["text", "key", "shape", "nan", "noise"])
def test_garbled_file_fails(folder, tmp_path, how):
    path = devices.table_path(TT, tmp_path)
    if how == "text":
        path.write_text("not a table\n")
    else:
        with np.load(devices.table_path(TT, folder)) as loaded:
            np.savez(path, **garble({name: loaded[name] for name in loaded.files}, how))
    with pytest.raises(devices.TableError, match=path.name):
        devices.load(TT, tmp_path)


@pytest.mark.parametrize("kind", devices.KINDS)
def test_grid_point_equals_stored_value(folder, tables, kind):
    mos = tables.mos(kind)
    index = (1, 1, 1, 9, 20)
    at = {name: mos.axes[name][position] for name, position in zip(devices.AXES, index)}
    with np.load(devices.table_path(TT, folder)) as loaded:
        for name in devices.QUANTITIES:
            assert mos.lookup(name, **at) == pytest.approx(float(loaded[f"{kind}_{name}"][index]), rel=1e-6)
        stored = {name: float(loaded[f"{kind}_{name}"][index]) for name in ("id", "gm", "gds", "cgg")}
    assert mos.lookup("gm_id", **at) == pytest.approx(stored["gm"] / stored["id"], rel=1e-6)
    assert mos.lookup("gm_gds", **at) == pytest.approx(stored["gm"] / stored["gds"], rel=1e-6)
    assert mos.lookup("ft", **at) == pytest.approx(stored["gm"] / (2 * math.pi * stored["cgg"]), rel=1e-6)
    assert mos.lookup("id_w", **at) == pytest.approx(stored["id"] / at["w"], rel=1e-6)


@pytest.mark.parametrize("kind", devices.KINDS)
def test_weak_inversion_gm_id_below_the_bound(tables, kind):
    mos = tables.mos(kind)
    bound = 1 / THERMAL_VOLTAGE
    assert bound == pytest.approx(38.7, abs=0.1)
    vgs = np.linspace(0.2, 0.6, 9)
    for w, l, vds, vsb in [(4, 0.8, 0.5, 0), (8, 1.5, 2.0, 0.3), (5, 1.0, 3.0, 0.15)]:
        gm_id = mos.lookup("gm_id", w=w, l=l, vgs=vgs, vds=vds, vsb=vsb)
        assert np.all(gm_id > 5) and np.all(gm_id < bound)
    # the kit's nfet passes the bound below about 10 fA with a body bias of 1 V or more (its subthreshold slope
    # factor falls under 1 there), so the whole-table check starts at 0.1 pA
    with np.load(tables.path) as loaded:
        current = loaded[f"{kind}_id"]
        assert np.max((loaded[f"{kind}_gm"] / current)[current > 1e-13]) < bound


# nfet at the report point, pfet between grid points on every axis
POINTS = [("nfet", dict(w=5.0, l=1.0, vgs=1.2, vds=1.5, vsb=0.0)),
          ("pfet", dict(w=4.5, l=1.2, vgs=1.475, vds=2.0, vsb=0.2)),
          ("nfet", dict(w=4.0, l=2.0, vgs=1.17, vds=1.5, vsb=0.0, nf=4)),
          ("pfet", dict(w=8.0, l=2.0, vgs=1.4, vds=1.6, vsb=0.0, nf=16))]


@pytest.mark.parametrize("kind, at", POINTS)
def test_lookup_matches_a_direct_operating_point(tables, tmp_path, kind, at):
    sign = 1 if kind == "nfet" else -1
    at = dict(at)
    fingers = at.pop("nf", 1)
    body = f"""vg g 0 dc {sign * at['vgs']} ac 1
vd d 0 {sign * at['vds']}
vb b 0 {-sign * at['vsb']}
x1 d g 0 b sky130_fd_pr__{kind}_g5v0d10v5 w={at['w'] * fingers} l={at['l']} nf={fingers}
.control
op
let id = abs(i(vd)) / {fingers}
let gm = {instance(kind)}[gm] / {fingers}
let gds = {instance(kind)}[gds] / {fingers}
print id gm gds
ac lin 1 1meg 1meg
let cgg = imag(-i(vg)) / (2 * pi * 1e6) / {fingers}
print cgg
.endc
"""
    found = direct(tmp_path, f"{kind}_op", body)
    mos = tables.mos(kind)
    # gds moves most between the vds points of the grid
    for name, tolerance in (("id", 0.03), ("gm", 0.03), ("gds", 0.05), ("cgg", 0.03)):
        assert mos.lookup(name, **at) == pytest.approx(found[name], rel=tolerance), name


@pytest.mark.parametrize("kind", devices.KINDS)
def test_capacitances_match_small_signal_currents(tables, tmp_path, kind):
    """Each stored capacitance against the imaginary terminal current of an ac run, one terminal driven at a time."""
    sign = 1 if kind == "nfet" else -1
    at = dict(w=5.0, l=1.0, vgs=1.2, vds=1.55, vsb=0.0)
    lines = []
    for name, ac in (("xg", ("ac 1", "", "")), ("xd", ("", "ac 1", "")), ("xs", ("", "", "ac 1"))):
        lines += [f"vg{name} g{name} 0 dc {sign * at['vgs']} {ac[0]}",
                  f"vd{name} d{name} 0 dc {sign * at['vds']} {ac[1]}",
                  f"vs{name} s{name} 0 dc 0 {ac[2]}",
                  f"{name} d{name} g{name} s{name} 0 sky130_fd_pr__{kind}_g5v0d10v5 w={at['w']} l={at['l']} nf=1"]
    body = "\n".join(lines) + f"""
.control
ac lin 1 1meg 1meg
let cgg = imag(-i(vgxg)) / {OMEGA}
let cgd = -imag(-i(vgxd)) / {OMEGA}
let cdd = imag(-i(vdxd)) / {OMEGA}
let cgs = -imag(-i(vgxs)) / {OMEGA}
let cdg = -imag(-i(vdxg)) / {OMEGA}
print cgg cgd cdd cgs cdg
.endc
"""
    found = direct(tmp_path, f"{kind}_caps", body)
    mos = tables.mos(kind)
    for name in ("cgg", "cgd", "cdd", "cgs", "cdg"):
        assert found[name] > 0
        assert mos.lookup(name, **at) == pytest.approx(found[name], rel=0.02), name


@pytest.mark.parametrize("kind", devices.KINDS)
def test_noise_matches_a_hand_calculation(tables, tmp_path, kind):
    sign = 1 if kind == "nfet" else -1
    mos = tables.mos(kind)
    with np.load(tables.path) as loaded:
        vgs = float(loaded[f"{kind}_noise_vgs"][list(SMALL.l).index(1.0), 5])
    body = f"""vg g 0 dc {sign * vgs} ac 1
vd dsup 0 {sign * 1.0}
vm dsup d 0
x1 d g 0 0 sky130_fd_pr__{kind}_g5v0d10v5 w=5 l=1 nf=1
h1 o 0 vm 1
.control
op
let gm = {instance(kind)}[gm]
let id = abs({instance(kind)}[id])
print gm id
noise v(o) vg dec 1 1k 100meg
setplot noise1
let s1k = onoise_spectrum[0]^2
let s10k = onoise_spectrum[1]^2
let s100meg = onoise_spectrum[5]^2
print s1k s10k s100meg
.endc
"""
    found = direct(tmp_path, f"{kind}_noise", body)
    slope = math.log10((found["s1k"] - found["s100meg"]) / (found["s10k"] - found["s100meg"]))
    white = found["s100meg"] - (found["s1k"] - found["s100meg"]) * 1e-5 ** slope
    gamma = white / (4 * devices.BOLTZMANN * 300.15 * found["gm"])
    kf = (found["s1k"] - white) / found["gm"] ** 2 * 5 * 1 * 1e3
    looked = mos.noise(l=1.0, gm_id=found["gm"] / found["id"])
    assert looked["gamma"] == pytest.approx(gamma, rel=0.03)
    assert looked["kf"] == pytest.approx(kf, rel=0.03)
    assert looked["af"] == pytest.approx(slope, abs=0.03)


def test_passive_fits_match_a_direct_run(tables, tmp_path):
    body = """vr r 0 0.1
xr r 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=2.3
vc c 0 dc 0 ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.control
op
let resistance = 0.1 / abs(i(vr))
print resistance
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vc))) / (2 * pi * 1e6)
print capacitance
.endc
"""
    found = direct(tmp_path, "passives", body)
    assert tables.resistor(2.85, 2.3) == pytest.approx(found["resistance"], rel=0.02)
    assert tables.mim(24.0, 24.0) == pytest.approx(found["capacitance"], rel=0.02)


@pytest.mark.parametrize("kind", devices.KINDS)
def test_vgs_for_inverts_lookup(tables, kind):
    mos = tables.mos(kind)
    at = dict(w=5.0, l=1.2, vds=1.5, vsb=0.1)
    for vgs in (0.35, 0.9, 1.234, 2.5, 3.55):
        current = mos.lookup("id", vgs=vgs, **at)
        assert mos.vgs_for(current, **at) == pytest.approx(vgs, abs=1e-9)
    for current in (1e-9, 2e-6, 3e-4):
        assert mos.lookup("id", vgs=mos.vgs_for(current, **at), **at) == pytest.approx(current, rel=1e-9)
    largest = mos.lookup("id", vgs=mos.axes["vgs"][-1], **at)
    with pytest.raises(devices.TableError, match="id = "):
        mos.vgs_for(1.01 * largest, **at)


def test_failed_run_names_the_run(tmp_path):
    broken = f"* broken\n{conditions.header(TT)}\nr1 a 0 {{undefined_value}}\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(runner.RunError, match="run broken"):
        devices.run_deck(tmp_path / "broken", broken, ["op.raw"])
    silent = "* silent\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(runner.RunError, match="run silent wrote no op.raw"):
        devices.run_deck(tmp_path / "silent", silent, ["op.raw"])
