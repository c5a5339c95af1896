import shutil
import subprocess

import pytest

from hibit import ROOT, conditions, design as design_file, netlist, runner

# the hot conditions where the extracted tail_halved copy fell back on the transient operating point
HOT = [("tt", 3.6, 85.0), ("fs", 3.0, 85.0)]


def condition(corner, vdd, temp):
    found = next(entry for entry in conditions.binding() if entry.corner == corner)
    return conditions.Condition(found.corner, found.process, found.rc, vdd, temp)


def design_copy(folder, fault=None):
    """The committed design file, patched by tests/faults/FAULT.patch when a fault is named."""
    shutil.copytree(ROOT / "designs", folder / "designs")
    if fault:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / f"tests/faults/{fault}.patch")],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return design_file.load(folder / "designs/miller_opamp.json")


def ac_run(folder, design, where):
    netlist.write(folder / "miller_opamp.spice", netlist.render_netlist(design))
    deck = netlist.write(folder / "ac.sp", netlist.render_bench("ac", design))
    found = runner.run(deck, folder / "run", folder / "miller_opamp.spice", where)
    return found, (folder / "run/run.out").read_text()


@pytest.mark.parametrize("fault", [None, "tail_halved"], ids=["clean", "tail_halved"])
@pytest.mark.parametrize("where", HOT, ids=lambda where: f"{where[0]}_{where[1]:g}V_{where[2]:g}C")
def test_first_point_needs_no_transient_fallback(tmp_path, fault, where):
    design = design_copy(tmp_path, fault)
    found, log = ac_run(tmp_path, design, condition(*where))
    assert "Transient op started" not in log
    assert "Using KLU" in log
    assert found["op_tries"] == 1 and found["pinned"] == 1
    assert abs(found["vocm_error_mv"]) < 5
    assert found["idd_ma"] > 0.2


def test_run_without_a_good_point_fails(tmp_path):
    # an output stage whose common mode cannot reach vcm: the servo rails and the last check must end the run
    (tmp_path / "stuck.spice").write_text("""* behavioural op-amp whose outputs sit at 0.5 V whatever cmfb does
.subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb
rload vdd vss 3k
vheldp outp 0 0.5
vheldn outn 0 0.5
.ends miller_opamp
""")
    design = design_file.load()
    deck = netlist.write(tmp_path / "ac.sp", netlist.render_bench("ac", design, inner={}))
    with pytest.raises(runner.RunError, match="exit 1"):
        runner.run(deck, tmp_path / "run", tmp_path / "stuck.spice", conditions.typical())
    assert "error: no good operating point after 3 solves" in (tmp_path / "run/run.out").read_text()


def test_garbled_patched_design_fails(tmp_path):
    design_copy(tmp_path, "tail_halved")
    path = tmp_path / "designs/miller_opamp.json"
    path.write_text(path.read_text().replace('"nf": 10', '"nf": "ten"', 1))
    with pytest.raises(design_file.DesignError):
        design_file.load(path)
