import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hibit import conditions, design as design_file, netlist, runner, saturation

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "saturation"
EXTRACTED = CASES / "extracted.spice"

# vds and vdsat of every device of the extracted fixture, as the ac bench shows them at tt
OPERATING_POINT = {
    "x0": (1.0204, 0.305194), "x1": (1.2932, 0.132282), "x2": (1.2932, 0.132282), "x3": (0.985106, 0.330268),
    "x4": (0.985106, 0.330268), "x5": (1.49833, 0.149341), "x6": (1.49833, 0.149341), "x7": (1.8005, 0.305189),
    "x8": (1.8005, 0.305189), "x9": (4.44089e-16, 0.0412588), "x10": (0.00103731, 0.0460273),
    "x11": (-0.00103731, 0.0461889), "x12": (1.36819, 0.305191), "x13": (1.2395, 0.339598),
}


def shown(instance, kind="pfet"):
    """The device name of a show table, cut to 20 characters as ngspice prints it."""
    return f"m.xdut.{instance}.msky130_fd_pr__{kind}_g5v0d10v5"[:20]


def show_log(rows):
    """An ngspice log holding `show m : vds vdsat` tables of (instance, vds, vdsat) rows, three to a table."""
    lines = ["Circuit: * miller_opamp open-loop differential ac, 2 pf per side", "", "idd_ma = 8.39e-01"]
    for start in range(0, len(rows), 3):
        group = rows[start:start + 3]
        lines += [" BSIM4v5: Berkeley Short Channel IGFET Model-4",
                  "     device " + " ".join(f"{shown(name):>21}" for name, _, _ in group),
                  "      model " + " ".join(f"{'xdut.' + name + ':phv_model.1':>21}" for name, _, _ in group),
                  "        vds " + " ".join(f"{vds:>21.6g}" for _, vds, _ in group),
                  "      vdsat " + " ".join(f"{vdsat:>21.6g}" for _, _, vdsat in group), ""]
    lines += ["gain_db             =  7.618866e+01", ""]
    return "\n".join(lines)


def rows_with(first=(), **margins_mv):
    """Every fixture device at its operating point, with some margins set in mV and some devices listed first."""
    points = dict(OPERATING_POINT)
    for name, margin in margins_mv.items():
        vdsat = points[name][1]
        points[name] = (vdsat + margin / 1000, vdsat)
    order = [*first, *(name for name in points if name not in first)]
    return [(name, *points[name]) for name in order]


def margins_of(rows, netlist_text=None):
    return saturation.signal_path(show_log(rows), netlist_text or EXTRACTED.read_text())


def cli(tmp_path, log_text, *arguments, netlist_path=EXTRACTED):
    log = tmp_path / "run.log"
    log.write_text(log_text)
    return run_cli("--log", str(log), "--netlist", str(netlist_path), *arguments)


def run_cli(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "hibit.saturation", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=(environment or os.environ) | {"PYTHONPATH": str(ROOT / "src")})


# reading the fixture

def test_fixture_log_gives_least_margin_of_signal_path():
    margins = saturation.from_files(CASES / "ac_extracted.out", EXTRACTED)

    assert sorted(record.device.name for record in margins) == [f"x{n}" for n in range(9)]
    worst = saturation.least(margins)
    assert worst.device.name in ("x3", "x4")
    assert worst.mv == pytest.approx(1000 * (0.985106 - 0.330268), abs=1e-6)


def test_default_paths_come_from_signoff(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "ac_extracted.out").read_text())
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(EXTRACTED)}

    done = run_cli(environment=environment)

    assert done.returncode == 0, done.stderr
    assert done.stdout == "sat_margin_mv = 654.8\n"
    assert "d x2, g vctl, s vss, b vss" in done.stderr or "d x1, g vctl, s vss, b vss" in done.stderr


# limit

@pytest.mark.parametrize("margin_mv, passes", [(49.9, False), (50.1, True)])
def test_limit_just_either_side(tmp_path, margin_mv, passes):
    margins = margins_of(rows_with(x5=margin_mv))

    if passes:
        assert saturation.check(margins).device.name == "x5"
    else:
        with pytest.raises(saturation.SaturationError, match="under 50 mV"):
            saturation.check(margins)

    judged = cli(tmp_path, show_log(rows_with(x5=margin_mv)), "--limit", "50")
    assert judged.returncode == (0 if passes else 1)
    assert judged.stdout == f"sat_margin_mv = {margin_mv:g}\n"

    # as a post script it only prints the figure
    printed = cli(tmp_path, show_log(rows_with(x5=margin_mv)))
    assert printed.returncode == 0
    assert printed.stdout == f"sat_margin_mv = {margin_mv:g}\n"


@pytest.mark.parametrize("first", [("x5", "x6"), ("x6", "x5")])
def test_least_is_picked_in_either_order(first):
    margins = margins_of(rows_with(first=first, x5=120, x6=80))

    worst = saturation.least(margins)
    assert worst.device.name == "x6"
    assert worst.mv == pytest.approx(80, abs=1e-3)


# selection

def test_pieces_of_a_net_count_as_the_net():
    margins = margins_of(rows_with(x1=70, x7=60, x11=-500))

    names = {record.device.name for record in margins}
    assert {"x1", "x7"} <= names
    assert names.isdisjoint({"x9", "x10", "x11", "x12", "x13"})
    worst = saturation.least(margins)
    assert worst.device.name == "x7"
    assert worst.device.drain == "outp__m8"


def test_switches_and_dummies_never_count():
    margins = margins_of(rows_with(x9=-900, x10=-800, x11=-700))

    assert saturation.least(margins).mv > 600


def with_nulling_device(drain="x1", source="z1"):
    """The extracted fixture with a nulling device x15 added between drain and source."""
    line = f"X15 {drain} vz {source} vss sky130_fd_pr__nfet_g5v0d10v5 w=14.29 l=0.5 nf=2"
    return EXTRACTED.read_text().replace(".ends miller_opamp", line + "\n.ends miller_opamp")


@pytest.mark.parametrize("drain, source", [("x1", "z1"), ("z2", "x2"), ("x1__mz1", "z1__cc1"), ("z2__cc2", "x2__p1")])
def test_nulling_device_in_triode_is_not_judged(drain, source):
    netlist_text = with_nulling_device(drain, source)
    device = saturation.devices(netlist_text)["x15"]
    assert not device.in_signal_path()

    margins = margins_of(rows_with() + [("x15", 0.0, 0.2337)], netlist_text)

    assert "x15" not in {record.device.name for record in margins}
    assert saturation.check(margins).mv > 600


def test_signal_path_just_under_the_limit_fails_beside_a_nulling_device():
    margins = margins_of(rows_with(x5=49.9) + [("x15", 0.0, 0.2337)], with_nulling_device())

    with pytest.raises(saturation.SaturationError, match="under 50 mV at x5 "):
        saturation.check(margins)


def test_only_z1_and_z2_mark_a_nulling_device():
    for drain, source in [("x1", "z"), ("x1", "z12"), ("x2", "vz"), ("x1__z1", "vss")]:
        assert saturation.Device("x15", drain, "vz", source, "vss").in_signal_path(), (drain, source)


def test_no_signal_path_device(tmp_path):
    bias_only = "\n".join(line for line in EXTRACTED.read_text().splitlines() if not re.match(r"X[0-8] ", line))
    path = tmp_path / "bias_only.spice"
    path.write_text(bias_only)
    rows = [row for row in rows_with() if row[0] in ("x9", "x10", "x11", "x12", "x13")]

    done = cli(tmp_path, show_log(rows), netlist_path=path)

    assert done.returncode != 0
    assert done.stdout == ""
    assert "no shown device has its drain or source on" in done.stderr


# broken inputs

@pytest.mark.parametrize("damage, message", [
    (lambda text: re.sub(r"(?m)^(\s+vds .*)\s\S+$", r"\1", text, count=1), "values of vds for 3 devices"),
    (lambda text: text.replace("1.49833", "1.4983x", 1), "'1.4983x' is not a finite number"),
    (lambda text: re.sub(r"(?m)^\s+vdsat .*\n", "", text, count=1), "has no vdsat row"),
    (lambda text: text.replace("0.985106", "nan", 1), "'nan' is not a finite number"),
])
def test_garbled_table(tmp_path, damage, message):
    text = show_log(rows_with())
    garbled = damage(text)
    assert garbled != text

    with pytest.raises(saturation.SaturationError, match=re.escape(message)):
        saturation.signal_path(garbled, EXTRACTED.read_text())
    done = cli(tmp_path, garbled)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_log_without_show_table(tmp_path):
    done = cli(tmp_path, "idd_ma = 8.39e-01\ngain_db = 76.2\n")

    assert done.returncode != 0
    assert done.stdout == ""
    assert "no `show m : vds vdsat` table" in done.stderr


def test_missing_log(tmp_path):
    done = run_cli("--log", str(tmp_path / "run.log"), "--netlist", str(EXTRACTED))

    assert done.returncode != 0
    assert done.stdout == ""
    assert "does not exist" in done.stderr


def test_missing_netlist(tmp_path):
    done = cli(tmp_path, show_log(rows_with()), netlist_path=tmp_path / "cells.spice")

    assert done.returncode != 0
    assert done.stdout == ""
    assert "cells.spice does not exist" in done.stderr


def test_no_paths_given(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}

    done = run_cli(environment=environment)

    assert done.returncode != 0
    assert "give --log or set SIGNOFF_DIR" in done.stderr


def test_device_absent_from_netlist(tmp_path):
    rows = rows_with() + [("x99", 1.2, 0.2)]

    done = cli(tmp_path, show_log(rows))

    assert done.returncode != 0
    assert done.stdout == ""
    assert "m.xdut.x99.msky130_f (x99) is not in the netlist" in done.stderr


def test_log_of_another_netlist(tmp_path):
    rows = [row for row in rows_with() if row[0] != "x5"]

    done = cli(tmp_path, show_log(rows))

    assert done.returncode != 0
    assert "signal-path devices x5" in done.stderr


def test_name_cut_inside_instance():
    text = "\n".join([".subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb",
                      "xtail_source_a tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1",
                      "xinput_pair_1 x1 inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1",
                      "xinput_pair_2 x2 inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1",
                      ".ends miller_opamp"])
    known = saturation.devices(text)

    assert saturation.instance("m.xdut.xtail_source_", known) == "xtail_source_a"
    with pytest.raises(saturation.SaturationError, match="cut too short"):
        saturation.instance("m.xdut.xinput_pair_", known)


# ngspice on the schematic

def kit_missing():
    if not shutil.which("ngspice"):
        return "ngspice is not installed"
    if not conditions.library().exists():
        return f"the sky130A kit is not at {conditions.library()}"
    return ""


def test_kit_and_ngspice_present():
    # the benches below need both; a missing one fails here instead of being skipped
    assert not kit_missing(), kit_missing()


PROBES = """let hand_vdd = v(vdd)
let hand_tail = v(xdut.tail)
let hand_vdsat = @m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
print hand_vdd hand_tail hand_vdsat
"""


def run_ac_bench(tmp_path, condition, vicm=None):
    """Margins and printed values of the ac bench on the schematic, with v(vdd), v(tail) and vdsat of m5 printed."""
    design = design_file.load()
    if vicm is not None:
        design = design | {"vicm": vicm}
    netlist_path = netlist.write(tmp_path / "miller_opamp.spice", netlist.render_netlist(design))
    deck = netlist.render_bench("ac", design)
    show = "show m : vds vdsat\n"
    assert show in deck
    deck_path = netlist.write(tmp_path / "ac.sp", deck.replace(show, show + PROBES))

    found = runner.run(deck_path, tmp_path / condition.name, netlist_path, condition)

    assert found["hand_vdd"] == pytest.approx(condition.vdd, abs=1e-9)
    return saturation.from_files(tmp_path / condition.name / "run.out", netlist_path), found


def test_tail_margin_matches_node_voltages(tmp_path, capsys, record_property):
    condition = conditions.typical()
    margins, found = run_ac_bench(tmp_path, condition)

    # vds of m5 from the node voltages and vdsat from the device itself, both outside the show table.
    # The table's vds is taken inside the drain and source resistances, about 0.5 mV below vdd - v(tail) at tt,
    # so 2 mV is allowed. A margin read twice too large or with its sign swapped is hundreds of mV away.
    tail = next(record for record in margins if record.device.name == "xm5")
    assert found["hand_vdsat"] > 0
    hand_mv = 1000 * (found["hand_vdd"] - found["hand_tail"] - found["hand_vdsat"])
    assert tail.device.nets == ("tail", "vbp", "vdd", "vdd")
    assert tail.mv == pytest.approx(hand_mv, abs=2.0)
    assert hand_mv > 100
    worst = saturation.least(margins)
    assert worst.mv <= tail.mv
    record_property("m5_margin_mv", tail.mv)
    record_property("sat_margin_mv", worst.mv)
    with capsys.disabled():
        print(f"\n{condition.name}: m5 margin {tail.mv:.1f} mV from the table and {hand_mv:.1f} mV by hand, "
              f"sat_margin_mv = {worst.mv:.4g} at {worst.describe()}")


def test_margin_at_slow_cold_low_supply(tmp_path, capsys, record_property):
    condition = next(one for one in conditions.binding() if (one.corner, one.vdd, one.temp) == ("ss", 3.0, -40))
    margins, _ = run_ac_bench(tmp_path, condition)

    worst = saturation.least(margins)
    assert math.isfinite(worst.mv)
    record_property("sat_margin_mv", worst.mv)
    with capsys.disabled():
        print(f"\n{condition.name}: sat_margin_mv = {worst.mv:.4g} at {worst.describe()}")


def test_tail_margin_fails_with_the_inputs_at_vcm(tmp_path, capsys):
    # design review finding 4: with the inputs at vcm = 1.5 V the tail loses its saturation margin at ss,
    # 3.0 V, -40 C, so the project's check fails there, and at the design's vicm it passes
    condition = next(one for one in conditions.binding() if (one.corner, one.vdd, one.temp) == ("ss", 3.0, -40))
    vicm = design_file.load()["vicm"]
    found = {}
    for level in (1.5, vicm):
        margins, _ = run_ac_bench(tmp_path / f"vicm_{level:g}", condition, level)
        found[level] = (margins, next(record for record in margins if record.device.name == "xm5").mv)
    with capsys.disabled():
        print(f"\n{condition.name}: m5 margin {found[1.5][1]:.1f} mV with the inputs at 1.5 V, "
              f"{found[vicm][1]:.1f} mV at the design's vicm of {vicm:g} V")
    assert found[1.5][1] < saturation.LIMIT_MV < found[vicm][1]
    with pytest.raises(saturation.SaturationError):
        saturation.check(found[1.5][0])
    saturation.check(found[vicm][0])


def test_reversed_device_uses_the_magnitude_of_vds():
    device = saturation.Device("x2", "vss", "x1", "outp", "vss")
    assert saturation.Margin("m.xdut.x2.msky130_fd", device, -1.5, 0.2).mv == pytest.approx(1300)
    assert saturation.Margin("m.xdut.x2.msky130_fd", device, 1.5, 0.2).mv == pytest.approx(1300)
