"""The wiring estimate of the search's netlist against the extraction of the landed layout."""

import json
import re
from pathlib import Path

import pytest

from hibit import design as design_file, guesses, netlist, wiring

FIXTURE = Path(__file__).parent / "fixtures" / "extracted_nets.json"
LIMIT = 2.0
# extracted over estimated, for the landed design: capacitance to vss and vdd, capacitance in all and
# resistance from the drivers to the loads
FACTORS = {
    "inp": (0.80, 0.87, 1.75),
    "inn": (0.82, 0.87, 1.74),
    "x1": (0.83, 0.91, 1.47),
    "x2": (0.87, 0.91, 1.54),
    "z1": (0.91, 0.97, 1.53),
    "z2": (1.12, 0.98, 1.54),
    "outp": (0.88, 0.97, 1.43),
    "outn": (0.88, 0.98, 1.36),
}
# the couplings compared, those of 2 fF or more in the extraction
COUPLED = 2.0
COUPLING_MISSES = {
    ("outn", "tail"): "3.1 fF extracted against 0.61 fF estimated",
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


@pytest.mark.parametrize("net", wiring.CRITICAL)
def test_capacitance_in_all_agrees(wires, extracted, net):
    assert agree(extracted["nets"][net]["c_total_ff"], wires[net].c_ff)


def estimated_couplings(wire):
    found = dict(wire.couplings)
    for (_, other), value in wire.inside.items():
        found[other] = found.get(other, 0.0) + value
    return found


def coupled_pairs():
    nets = json.loads(FIXTURE.read_text())["nets"]
    pairs = [(net, other) for net in wiring.CRITICAL for other, value in nets[net]["coupling_ff"].items()
             if value >= COUPLED]
    return [pytest.param(net, other, marks=pytest.mark.xfail(reason=COUPLING_MISSES[net, other], strict=True))
            if (net, other) in COUPLING_MISSES else (net, other) for net, other in pairs]


@pytest.mark.parametrize("net, other", coupled_pairs())
def test_each_coupling_agrees(wires, extracted, net, other):
    estimated = estimated_couplings(wires[net]).get(other, 0.0)
    assert estimated > 0 and agree(extracted["nets"][net]["coupling_ff"][other], estimated)


def test_no_estimated_coupling_is_missing_from_the_extraction(wires, extracted):
    for net in wiring.CRITICAL:
        for other, value in estimated_couplings(wires[net]).items():
            if value >= COUPLED:
                assert agree(extracted["nets"][net]["coupling_ff"].get(other, 1e-9), value), (net, other)


def test_the_couplings_are_symmetric(wires):
    for net in wiring.CRITICAL:
        for other, value in estimated_couplings(wires[net]).items():
            if other in wires and other not in wiring.SUPPLIES:
                assert estimated_couplings(wires[other])[net] == pytest.approx(value), (net, other)


# Inside the kit's cells

@pytest.mark.parametrize("device", wiring.SIGNATURES)
def test_the_diffusion_is_the_extractions(design, extracted, device):
    plan, _ = wiring.drawn(design)
    found = wiring.diffusion(plan)[device]
    nodes = plan["devices"][device][0]
    figures = extracted["devices"][device]["diffusion"]
    assert found["ad"] == pytest.approx(figures[nodes[0]]["area_um2"], rel=1e-3)
    assert found["pd"] == pytest.approx(figures[nodes[0]]["perimeter_um"], rel=1e-3)
    assert found["as"] == pytest.approx(figures[nodes[2]]["area_um2"], rel=1e-3)
    assert found["ps"] == pytest.approx(figures[nodes[2]]["perimeter_um"], rel=1e-3)


@pytest.mark.parametrize("net, device", [("inp", "m1"), ("inn", "m2"), ("x1", "m6"), ("x2", "m7")])
def test_the_gate_poly_agrees(design, wires, extracted, net, device):
    # the extraction's least resistor on a finger's gate runs from the gate strap; the estimate is every finger
    # of the device in parallel
    figures = extracted["devices"][device]
    least, most = figures["gate_finger_ohm"]
    each = wires[net].gates[device] * figures["fingers"]
    assert 0.95 * least <= each <= most
    assert set(wires[net].gates) == {device}


@pytest.mark.parametrize("supply, device", [(supply, device) for supply, devices in wiring.SOURCED.items()
                                            for device in devices])
def test_the_supply_in_the_sources_agrees(wires, extracted, supply, device):
    found = extracted["devices"][device][f"{supply}_ohm"]
    assert agree(found, wires[supply].sources[device], limit=1.25)


def test_a_finger_gate_takes_the_licon_cuts_across_its_length():
    kit = wiring.kit_values()
    # 1 um of poly holds two cuts, 0.6 um one
    assert wiring.finger_gate(kit, "pfet", 10000, 1000) == pytest.approx(48.2 * 5.32 + 152 / 2)
    assert wiring.finger_gate(kit, "nfet", 10000, 600) == pytest.approx(48.2 * 5.275 / 0.6 + 152)
    # a third cut fits from 1.01 um
    assert wiring.finger_gate(kit, "nfet", 10000, 1005) == pytest.approx(48.2 * 5.275 / 1.005 + 152 / 2)
    assert wiring.finger_gate(kit, "nfet", 10000, 1010) == pytest.approx(48.2 * 5.275 / 1.01 + 152 / 3)


def test_the_mim_top_plate_couples_to_its_bottom_plate(wires, extracted):
    found = extracted["nets"]["z1"]["coupling_ff"]["outp"]
    assert wires["z1"].inside["cc1", "outp"] == pytest.approx(found, rel=0.05)
    assert wires["outp"].inside["cc1", "z1"] == wires["z1"].inside["cc1", "outp"]


def test_the_factor_limit():
    assert agree(1.99, 1.0) and agree(1.0, 1.99)
    assert not agree(2.01, 1.0)
    assert not agree(1.0, 2.01)
    with pytest.raises(ValueError):
        agree(0.0, 1.0)


def test_every_wire_has_metal_and_a_width(wires):
    for net in wiring.CRITICAL:
        wire = wires[net]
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


def elements_of(text):
    return [line.split() for line in text.splitlines() if line[:1] in ("r", "c")]


def test_the_wired_netlist_holds_one_pi_per_net(design, wires):
    text = wiring.render(design, wires)
    assert text.splitlines()[0].startswith("* miller_opamp: the search's netlist with estimated wiring, never signed off")
    elements = elements_of(text)
    for net in wiring.CRITICAL:
        resistors = [e for e in elements if e[0] == f"rwire_{net}"]
        capacitors = [e for e in elements if e[0] in (f"cwire_{net}_drive", f"cwire_{net}_load")]
        assert len(resistors) == 1 and len(capacitors) == 2, net
        assert {c[1] for c in capacitors} == set(resistors[0][1:3])
        assert all(c[2] == "vss" for c in capacitors)
    # the drivers sit on the far side of the resistance from the loads
    assert re.search(r"(?m)^xm6 outp__drive x1__m6 vss__m6 vss ", text)
    assert re.search(r"(?m)^xm1 x1__drive inp__m1 tail vdd ", text)
    assert re.search(r"(?m)^xmz1 x1 vz z1__drive vss ", text)
    assert re.search(r"(?m)^xcc1 z1 outp ", text)
    assert netlist.ports_of(text) == design["ports"]


def pi_nodes(text):
    nodes = {}
    for e in elements_of(text):
        if e[0].startswith("rwire_"):
            nodes[e[0][len("rwire_"):]] = set(e[1:3])
    return nodes


def test_every_coupling_is_placed_once_per_net_pair(design, wires):
    text = wiring.render(design, wires)
    elements = elements_of(text)
    routing = [e for e in elements if e[0].startswith("cwire_") and e[2] != "vss"]
    pairs = [frozenset(e[0].split("_")[1:3]) for e in routing]
    assert all(pairs.count(pair) == 2 for pair in pairs)  # the drivers' half and the loads' half
    cells = [tuple(e[0].split("_")[1:]) for e in elements if e[0].startswith("ccell_")]
    assert len(cells) == len({(device, frozenset(nets)) for device, *nets in cells})
    for net, wire in wires.items():
        if net in wiring.SUPPLIES:
            continue
        for other, value in wire.couplings.items():
            placed = [e for e in routing if frozenset(e[0].split("_")[1:3]) == {net, other}]
            if value < wiring.THRESHOLD_FF:
                assert not placed, (net, other)
            else:
                assert sum(float(e[3].rstrip("f")) for e in placed) == pytest.approx(value, rel=1e-3), (net, other)
    assert ["ccell", "cc1", "z1", "outp"] in [e[0].split("_") for e in elements if e[1:3] == ["z1", "outp"]]


def test_the_wired_netlist_keeps_every_femtofarad(design, wires):
    text = wiring.render(design, wires)
    nodes = pi_nodes(text)
    for net in wiring.CRITICAL:
        total = sum(float(e[3].rstrip("f")) for e in elements_of(text) if e[0][0] == "c" and nodes[net] & set(e[1:3]))
        own = sum(v for (_, other), v in wires[net].inside.items() if other in wiring.CRITICAL and v >= wiring.THRESHOLD_FF)
        # a coupling between two critical nets touches both pis; an in-cell one may touch one pi's node twice
        assert total >= wires[net].c_ff * (1 - 1e-3), net
        assert total <= (wires[net].c_ff + own) * (1 + 1e-3), net


def test_the_wired_netlist_keeps_the_device_order_and_plain_names(design, wires):
    text = wiring.render(design, wires)
    plain = netlist.render_netlist(design)
    order = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert order == [line.split()[0] for line in plain.splitlines() if line.startswith("x")]
    assert set(guesses.inner_nodes(plain)) <= set(guesses.inner_nodes(text))
    for name in ("m1", "m2", "m6", "m7"):
        assert len([e for e in elements_of(text) if e[0] == f"rgate_{name}"]) == 1
    for supply, devices in wiring.SOURCED.items():
        for name in devices:
            (found,) = [e for e in elements_of(text) if e[0] == f"rsupply_{name}"]
            assert found[1:3] == [supply, f"{supply}__{name}"]
    assert "ad=34.8 as=46.4 pd=246.96 ps=329.28" in next(line for line in text.splitlines() if line.startswith("xm1 "))


def test_the_junctions_stay_out_of_the_plain_netlist(design, wires):
    assert " ad=" not in netlist.render_netlist(design)
    assert " ad=" not in wiring.render(design, wires, junctions=False)


def test_a_supply_without_the_source_fails(design, wires):
    supply = wiring.Wire("vss", {}, {}, 0.0, 0.0, 0.0, sources={"m8": 10.0})
    with pytest.raises(wiring.WiringError, match="no source of m8 on vss"):
        wiring.render(design, {"x1": wires["x1"], "vss": supply})


def test_a_net_without_drivers_fails(design, wires):
    with pytest.raises(wiring.WiringError, match="no drivers known for net vbp"):
        wiring.render(design, {"vbp": wires["x1"]})


FINGERS = SMALL.replace("Rw0 ", "Rw3 inp inp__label2xt0 5\nRw0 ")
PICKED = {"m1": ("pfet", "inp", "x1"), "m6": ("nfet", "x1", "outp")}


def test_the_extracted_fingers_are_read():
    found = wiring.extracted_devices(FINGERS, signatures=PICKED, sourced={})
    assert found["m1"]["diffusion"] == {"x1": {"area_um2": 1.45, "perimeter_um": 10.29},
                                        "tail": {"area_um2": 1.45, "perimeter_um": 10.29}}
    assert found["m6"]["fingers"] == 1
    assert found["m1"]["gate_finger_ohm"] == [5, 5]
    assert found["m6"]["gate_finger_ohm"] == [20, 20]


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(" ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1\n", " w=10 l=1\n"), "no ad, as, pd, ps"),
    (lambda text: text.replace("pd=10.29 as=1.45 ps=10.29 w=10 l=1\n", "pd=10.29 as=1.4S ps=10.29 w=10 l=1\n"),
     "unreadable device parameters"),
    (lambda text: text.replace("X0 x1__a_1t0 inp__label2xt0", "X0 x1__a_1t0 inn__label2xt0"), "no finger of m1"),
    (lambda text: text.replace("Rw1 x1__a_1n0 x1__a_1t1 20\n", ""), "no resistor on the gate terminal"),
])
def test_garbled_extracted_fingers_fail(garble, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.extracted_devices(garble(FINGERS), signatures=PICKED, sourced={})
