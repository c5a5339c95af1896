"""The wiring estimate of the search's netlist against the extraction of the landed layout."""

import json
import re
from pathlib import Path

import pytest

from hibit import design as design_file, netlist, wiring

FIXTURE = Path(__file__).parent / "fixtures" / "extracted_nets.json"
LIMIT = 2.0
# extracted over estimated, for the landed design: capacitance to vss and vdd, capacitance in all (the estimate
# lumps its coupling to vss) and resistance from the drivers to the loads
FACTORS = {
    "inp": (0.80, 1.47, 1.75),
    "inn": (0.82, 1.47, 1.74),
    "x1": (1.16, 3.37, 1.47),
    "x2": (1.21, 3.55, 1.54),
    "z1": (0.91, 10.49, 1.53),
    "z2": (1.12, 10.69, 1.54),
    "outp": (1.03, 1.72, 1.43),
    "outn": (1.02, 1.68, 1.36),
}
# Extraction adds coupling inside the kit's own cells, which the estimate leaves out: the pair's drain columns
# beside its gates and sources (about 15 fF to inp and 15 fF to tail on x1) and the MIM capacitor's metal4 over
# its bottom plate (53.5 fF from z1 to outp).
MISSES = {
    "x1": "15.2 fF to inp and 15.2 fF to tail inside the pair; 55.7 fF extracted against 16.6 fF estimated",
    "x2": "15.2 fF to inn and 15.0 fF to tail inside the pair; 55.0 fF extracted against 15.5 fF estimated",
    "z1": "53.5 fF to outp from the MIM capacitor's own metal4; 60.6 fF extracted against 5.8 fF estimated",
    "z2": "53.5 fF to outn from the MIM capacitor's own metal4; 61.0 fF extracted against 5.7 fF estimated",
}


def agree(extracted, estimated, limit=LIMIT):
    if extracted <= 0 or estimated <= 0:
        raise ValueError(f"no factor of {extracted} over {estimated}")
    factor = extracted / estimated
    return 1 / limit <= factor <= limit


@pytest.fixture(scope="module")
def design():
    return design_file.load()


@pytest.fixture(scope="module")
def wires(design):
    return wiring.estimate(design)


@pytest.fixture(scope="module")
def extracted():
    return json.loads(FIXTURE.read_text())


def factors(wires, extracted, net):
    wire, found = wires[net], extracted["nets"][net]
    return (found["c_ground_ff"] / wire.c_ground_ff, found["c_total_ff"] / wire.c_ff, found["r_ohm"] / wire.r_ohm)


def test_the_fixture_says_how_it_was_made(extracted):
    assert "python -m hibit.wiring extracted" in extracted["generated"]
    assert re.search(r"commit [0-9a-f]{7,40}", extracted["layout"])
    assert set(extracted["nets"]) == set(wiring.CRITICAL)


@pytest.mark.parametrize("net", wiring.CRITICAL)
def test_the_stated_factors_hold(wires, extracted, net):
    assert factors(wires, extracted, net) == pytest.approx(FACTORS[net], rel=0.02)


@pytest.mark.parametrize("net", wiring.CRITICAL)
def test_capacitance_to_the_supplies_agrees(wires, extracted, net):
    assert agree(extracted["nets"][net]["c_ground_ff"], wires[net].c_ground_ff)


@pytest.mark.parametrize("net", wiring.CRITICAL)
def test_resistance_agrees(wires, extracted, net):
    assert agree(extracted["nets"][net]["r_ohm"], wires[net].r_ohm)


@pytest.mark.parametrize("net", [pytest.param(net, marks=pytest.mark.xfail(reason=MISSES[net], strict=True))
                                 if net in MISSES else net for net in wiring.CRITICAL])
def test_capacitance_in_all_agrees(wires, extracted, net):
    assert agree(extracted["nets"][net]["c_total_ff"], wires[net].c_ff)


def test_the_factor_limit():
    assert agree(1.99, 1.0) and agree(1.0, 1.99)
    assert not agree(2.01, 1.0)
    assert not agree(1.0, 2.01)
    with pytest.raises(ValueError):
        agree(0.0, 1.0)


def test_every_wire_has_metal_and_a_width(wires):
    for net, wire in wires.items():
        assert wire.length_um.get("m2", 0) > 0 and wire.length_um.get("m3", 0) > 0, net
        assert 0.2 < wire.width_um("m2") < 2.0, net
        assert wire.c_ground_ff > 0 and wire.r_ohm > 0, net


# Kit values

def test_kit_values_come_from_the_tech_file():
    kit = wiring.kit_values()
    assert kit.sheet["m2"] == pytest.approx(0.125)
    assert kit.area["m2"] == pytest.approx(17.5)
    assert kit.fringe["m3"] == pytest.approx(40.99)
    assert kit.sidewall["m2"] == pytest.approx((50, 0.3))
    assert kit.overlap["m3", "m2"] == pytest.approx(86.19)
    assert kit.via["via2"] == pytest.approx(3.41)


def test_a_missing_kit_value_fails(tmp_path):
    text = wiring.tech_path().read_text()
    cut = re.sub(r"(?m)^ defaultperimeter\s+allm2 metal2 .*$", "", text, count=1)
    assert cut != text
    (tmp_path / "sky130A.tech").write_text(cut)
    with pytest.raises(wiring.WiringError, match="defaultperimeter value for allm2"):
        wiring.kit_values(tmp_path / "sky130A.tech")


def test_a_missing_tech_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no Magic tech file"):
        wiring.kit_values(tmp_path / "sky130A.tech")


def test_a_missing_net_fails(design):
    with pytest.raises(wiring.WiringError, match="paints no metal for nowhere"):
        wiring.estimate(design, nets=("x1", "nowhere"))


# The extracted netlist

SMALL = """* miller_opamp, extracted by Magic
.subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb
X0 x1__a_1t0 inp__label2xt0 tail__a_2t0 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X1 outp__a_3t0 x1__a_1t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.6
X2 x1__a_1t2 vz z1__a_4t0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
Cw0 x1__a_1n0 vss 2e-15
Cw1 x1__a_1n0 inp__label2xt0 1e-15
Cw2 x1__a_1n0 x1__a_1t1 5e-15
Rw0 x1__a_1t0 x1__a_1n0 10
Rw1 x1__a_1n0 x1__a_1t1 20
Rw2 x1__a_1n0 x1__a_1t2 30
.ends miller_opamp
"""


def test_an_extracted_net_is_read():
    found = wiring.extracted_nets(SMALL, nets=("x1",))["x1"]
    assert found["c_ground_ff"] == pytest.approx(2.0)
    assert found["c_coupling_ff"] == pytest.approx(1.0)
    assert found["coupling_ff"] == {"inp": pytest.approx(1.0)}
    # 10 ohm to the node, then 20 and 30 ohm in parallel to the joined loads; the gate of m6 is nearer
    assert found["r_ohm"] == pytest.approx(10 + 12)
    assert found["r_farthest_ohm"] == pytest.approx(40)
    assert found["farthest"] == "x1__a_1t2"


def test_the_farthest_load_is_picked_in_either_order():
    swapped = SMALL.replace("Rw1 x1__a_1n0 x1__a_1t1 20", "Rw1 x1__a_1n0 x1__a_1t1 30").replace(
        "Rw2 x1__a_1n0 x1__a_1t2 30", "Rw2 x1__a_1n0 x1__a_1t2 20")
    found = wiring.extracted_nets(swapped, nets=("x1",))["x1"]
    assert found["farthest"] == "x1__a_1t1"
    assert found["r_farthest_ohm"] == pytest.approx(40)


def test_a_missing_extracted_net_fails():
    with pytest.raises(wiring.WiringError, match="no net z2"):
        wiring.extracted_nets(SMALL, nets=("x1", "z2"))


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("Cw1 x1__a_1n0 inp__label2xt0 1e-15", "Cw1 x1__a_1n0 inp__label2xt0 1e-1S"),
     "unreadable C element"),
    (lambda text: text.replace("Rw2 x1__a_1n0 x1__a_1t2 30", "Rw2 x1__a_1n0"), "unreadable R element"),
    (lambda text: text.replace(".ends miller_opamp\n", ""), "no .ends"),
    (lambda text: text.replace(".subckt miller_opamp", ".subckt other"), "no .subckt miller_opamp"),
    (lambda text: text.replace("Cw0", "Lw0"), "unknown element"),
    (lambda text: text.replace("Rw2 x1__a_1n0 x1__a_1t2 30\n", ""), "no resistive path"),
])
def test_a_garbled_extracted_netlist_fails(garble, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.extracted_nets(garble(SMALL), nets=("x1",))


# The search's netlist

def test_without_wires_the_netlist_is_unchanged(design):
    assert wiring.render(design) == netlist.render_netlist(design)
    assert wiring.render(design, {}) == netlist.render_netlist(design)


def test_the_wired_netlist_holds_one_pi_per_net(design, wires):
    text = wiring.render(design, wires)
    assert text.splitlines()[0].startswith("* miller_opamp: the search's netlist with estimated wiring, never signed off")
    elements = [line.split() for line in text.splitlines() if line[:1] in ("r", "c")]
    assert len(elements) == 3 * len(wiring.CRITICAL)
    for net in wiring.CRITICAL:
        resistors = [e for e in elements if e[0] == f"rwire_{net}"]
        capacitors = [e for e in elements if e[0].startswith(f"cwire_{net}_")]
        assert len(resistors) == 1 and len(capacitors) == 2, net
        near, far = resistors[0][1:3]
        assert {c[1] for c in capacitors} == {near, far}
        assert all(c[2] == "vss" for c in capacitors)
        assert sum(float(c[3].rstrip("f")) for c in capacitors) == pytest.approx(wires[net].c_ff, rel=1e-3)
    # the drivers sit on the far side of the resistance from the loads
    assert re.search(r"(?m)^xm6 outp_drive x1 vss vss ", text)
    assert re.search(r"(?m)^xm1 x1_drive inp_load tail vdd ", text)
    assert re.search(r"(?m)^xmz1 x1 vz z1_drive vss ", text)
    assert re.search(r"(?m)^xcc1 z1 outp ", text)
    assert netlist.ports_of(text) == design["ports"]


def test_a_net_without_drivers_fails(design, wires):
    with pytest.raises(wiring.WiringError, match="no drivers known for net vbp"):
        wiring.render(design, {"vbp": wires["x1"]})
