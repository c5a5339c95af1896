import copy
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
