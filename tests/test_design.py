import copy
import subprocess
import sys
import json

import pytest

from hibit import conditions, design, netlist, spec


def test_committed_design_loads():
    loaded = design.load()
    assert loaded["ports"] == "vdd vss inp inn outp outn vcm ph1 ph2 cmfb".split()
    assert 0.6 <= loaded["vicm"] <= 1.2


def test_missing_design_fails(tmp_path):
    with pytest.raises(design.DesignError):
        design.load(tmp_path / "none.json")


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "miller_opamp", "devices": {')
    with pytest.raises(design.DesignError):
        design.load(path)


@pytest.mark.parametrize("field, value", [("w", 0.41), ("l", 0.49), ("w", "wide"), ("nf", 0)])
def test_size_below_the_kit_fails(field, value):
    broken = copy.deepcopy(design.load())
    broken["devices"]["ms3"][field] = value
    with pytest.raises(design.DesignError):
        design.check(broken)


@pytest.mark.parametrize("vicm, ok", [(0.59, False), (0.6, True), (1.2, True), (1.21, False)])
def test_vicm_range(vicm, ok):
    changed = copy.deepcopy(design.load()) | {"vicm": vicm}
    if ok:
        design.check(changed)
    else:
        with pytest.raises(design.DesignError):
            design.check(changed)


def test_netlist_carries_port_table_and_every_device():
    loaded = design.load()
    text = netlist.render_netlist(loaded)
    assert netlist.ports_of(text) == loaded["ports"]
    for name in loaded["devices"]:
        assert f"\nx{name} " in text
    assert " m=" not in text


def test_benches_use_vicm_and_vdd():
    loaded = design.load()
    for name in ("ac", "loop", "noise"):
        text = netlist.render_bench(name, loaded)
        assert f"vicm={loaded['vicm']}" in text and "{vdd}" in text


def test_spec_gives_28_conditions():
    chosen = conditions.binding()
    assert len(chosen) == 28
    assert {(c.vdd, c.temp) for c in chosen} == {(3.0, -40.0), (3.0, 85.0), (3.6, -40.0), (3.6, 85.0)}


def test_garbled_spec_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("kind = 'analog'\n[[corner]\n")
    with pytest.raises(spec.SpecError):
        spec.load(path)


def test_spec_without_rows_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("kind = 'analog'\n")
    with pytest.raises(spec.SpecError):
        spec.load(path)


def test_first_sizing_reproduces_the_committed_design(tmp_path):
    from hibit import first_sizing
    out = tmp_path / "design.json"
    first_sizing.main([str(out)])
    assert json.loads(out.read_text()) == json.loads(design.PATH.read_text())


def write_edited(tmp_path, edit):
    edited = copy.deepcopy(design.load())
    edit(edited)
    path = tmp_path / "miller_opamp.json"
    path.write_text(json.dumps(edited))
    return path


def cut_ports(edited):
    edited["ports"] = ["vdd", "vss", "inp"]


def drop_m6(edited):
    del edited["devices"]["m6"]


def off_grid_m1(edited):
    edited["devices"]["m1"] |= {"w": 240, "nf": 7}


@pytest.mark.parametrize("edit, message", [
    (cut_ports, "ports vdd vss inp must be the ten pins .* \\(inn, outp, outn, vcm, ph1, ph2, cmfb missing\\)"),
    (drop_m6, "devices lack m6, which the netlist template draws"),
    (off_grid_m1, "device m1 has a finger width of 34.2857 um \\(w 240 / nf 7\\), off the kit's 5 nm grid"),
])
def test_edited_design_fails_before_the_netlist(tmp_path, edit, message):
    path = write_edited(tmp_path, edit)
    with pytest.raises(design.DesignError, match=message) as raised:
        design.load(path)
    assert str(raised.value).startswith(str(path)) and "\n" not in str(raised.value)


@pytest.mark.parametrize("ports, message", [
    ("vdd vss inp inn outp outn vcm ph1 ph2 cmfb vdd", "vdd twice"),
    ("vdd vss inp inn outp outn vcm ph1 ph2 cmfb bias", "bias not a pin"),
    ("vdd vss inp inn outp outn vcm ph1 ph2 ph2", "cmfb missing; ph2 twice"),
])
def test_ports_each_once(ports, message):
    broken = copy.deepcopy(design.load()) | {"ports": ports.split()}
    with pytest.raises(design.DesignError, match=message):
        design.check(broken)


def test_ports_in_any_order_pass():
    shuffled = copy.deepcopy(design.load())
    shuffled["ports"] = list(reversed(shuffled["ports"]))
    design.check(shuffled)
    assert netlist.ports_of(netlist.render_netlist(shuffled)) == shuffled["ports"]


def test_device_not_in_template_fails():
    broken = copy.deepcopy(design.load())
    broken["devices"]["m66"] = dict(broken["devices"]["m6"])
    with pytest.raises(design.DesignError, match="m66 are not drawn by the netlist template"):
        design.check(broken)


@pytest.mark.parametrize("name, like, drawn", [("rb", "m6", "res_xhigh_po"), ("mz1", "rb", "nfet or pfet")])
def test_wrong_kind_for_the_template_fails(name, like, drawn):
    broken = copy.deepcopy(design.load())
    broken["devices"][name] = dict(broken["devices"][like])
    kind = broken["devices"][like]["kind"]
    with pytest.raises(design.DesignError, match=f"{name} has kind '{kind}', the template draws it as {drawn}"):
        design.check(broken)


@pytest.mark.parametrize("width, fingers, ok", [(240.0, 24, True), (240.005, 1, True), (240.0025, 1, False),
                                                (10.01, 2, True), (10.005, 2, False)])
def test_finger_width_grid(width, fingers, ok):
    changed = copy.deepcopy(design.load())
    changed["devices"]["m1"] |= {"w": width, "nf": fingers}
    if ok:
        design.check(changed)
    else:
        with pytest.raises(design.DesignError, match="off the kit's 5 nm grid"):
            design.check(changed)


def test_length_off_grid_fails():
    broken = copy.deepcopy(design.load())
    broken["devices"]["m6"]["l"] = 0.6025
    with pytest.raises(design.DesignError, match="m6 has l 0.6025 um, off the kit's 5 nm grid"):
        design.check(broken)


def test_cli_netlist_writes_nothing_for_a_garbled_design(tmp_path):
    path = write_edited(tmp_path, drop_m6)
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, "-m", "hibit.cli", "--design", str(path), "netlist", "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and not out.exists()
    assert "devices lack m6" in result.stderr and "Traceback" not in result.stderr
