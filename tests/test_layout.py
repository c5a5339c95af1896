"""What the layout generator guarantees by itself, without Magic."""

import copy
import json
import re

import pytest

from hibit import design as design_file, netlist
from hibit.layout import LayoutError, generate, tcl_script
from hibit.layout import generator
from hibit.layout.generator import devices_of


@pytest.fixture(scope="module")
def design():
    return design_file.load()


@pytest.fixture(scope="module")
def text(design):
    return netlist.render_netlist(design)


@pytest.fixture(scope="module")
def drawn(design, text):
    return tcl_script(design, text)


def labels(tcl):
    """[(label text, y of its slot in um)] in the order the script writes them."""
    return [(name, (float(y0) + float(y1)) / 2) for y0, y1, name in
            re.findall(r"^ *box values 0um (\S+)um \S+um (\S+)um\n *label (\S+) c metal2$", tcl, re.M)]


def slot_net(plan, y_um):
    """The net whose trunk the slot's metal2 at y reaches."""
    y = round(y_um * 1000)
    index = plan["slots"].index(y)
    return plan["meant"][index]


def test_every_netlist_device_is_placed(text, drawn):
    tcl, _ = drawn
    placed = set(re.findall(r"^ *hb_place \S+ x(\S+?)(?:_u\d+)? ", tcl, re.M))
    assert placed == set(devices_of(text))


def test_sizes_come_from_the_design_file(design, text):
    bigger = copy.deepcopy(design)
    bigger["devices"]["m6"]["w"] = design["devices"]["m6"]["w"] * 2
    each = bigger["devices"]["m6"]["w"] / bigger["devices"]["m6"]["nf"]
    tcl, _ = tcl_script(bigger, text)
    assert re.search(rf"nfet_g5v0d10v5 w {each:g} l {design['devices']['m6']['l']:g} nf {design['devices']['m6']['nf']} ", tcl)


def test_label_slots_follow_the_port_table(design, text, drawn):
    tcl, plan = drawn
    written = labels(tcl)
    assert [name for name, _ in written] == netlist.ports_of(text) == design["ports"]
    for index, (name, y) in enumerate(written):
        net = design["ports"][index]
        assert slot_net(plan, y) == net
        # the slot is a track of its net, run out to the left edge
        assert any(row.tracks.get(net) == round(y * 1000) for row in plan["rows"])
        half = generator.WIDE.get(net, generator.TRACK) / 2000
        assert re.search(rf"^ *hb_paint m2 0\.000 {y - half:.3f} \S+ {y + half:.3f}$", tcl, re.M)


def test_a_swapped_subckt_line_moves_the_labels(design, text, drawn):
    ports = design["ports"]
    i, j = ports.index("inp"), ports.index("outn")
    swapped = list(ports)
    swapped[i], swapped[j] = swapped[j], swapped[i]
    line = f".subckt miller_opamp {' '.join(ports)}"
    assert line in text
    tcl, plan = tcl_script(design, text.replace(line, f".subckt miller_opamp {' '.join(swapped)}"))
    before, after = dict(labels(drawn[0])), dict(labels(tcl))
    # the label "outn" now sits on the metal wired to inp, and "inp" on outn's
    assert slot_net(plan, after["outn"]) == "inp"
    assert slot_net(plan, after["inp"]) == "outn"
    assert after["outn"] == before["inp"] and after["inp"] == before["outn"]
    for name in ports:
        if name not in ("inp", "outn"):
            assert after[name] == before[name]


def test_a_subckt_line_with_other_names_fails(design, text):
    line = f".subckt miller_opamp {' '.join(design['ports'])}"
    with pytest.raises(LayoutError, match="not the design's"):
        tcl_script(design, text.replace(line, line.replace(" cmfb", " vcmfb")))


def test_a_missing_design_file_fails(tmp_path):
    with pytest.raises(design_file.DesignError, match="no design file"):
        generate(tmp_path / "nowhere.json", tmp_path / "nowhere.spice", tmp_path / "out.tcl")
    assert not (tmp_path / "out.tcl").exists()


def test_a_missing_netlist_fails(tmp_path, design):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    with pytest.raises(LayoutError, match="no rendered netlist"):
        generate(path, tmp_path / "nowhere.spice", tmp_path / "out.tcl")


def test_an_unplaceable_pair_fails(design, text):
    odd = copy.deepcopy(design)
    odd["devices"]["m1"]["nf"] = odd["devices"]["m2"]["nf"] = 6
    with pytest.raises(LayoutError, match="multiple of 4"):
        tcl_script(odd, text)


def test_first_stage_nets_stay_local(drawn):
    _, plan = drawn
    for net in ("x1", "x2", "z1", "z2"):
        channels = [row for row in plan["rows"] if net in row.tracks]
        assert len(channels) == 1, net
        assert net not in plan["trunks"]
    assert "tail" in plan["links"] and "tail" not in plan["trunks"]


def test_pair_drains_share_the_channel_between_the_pair_rows(drawn):
    _, plan = drawn
    names = [[group.name for group in row.groups] for row in plan["rows"]]
    lower = next(k for k, row in enumerate(names) if "pair_a" in row)
    assert "pair_b" in names[lower + 1]
    nets = {pin.net for pin in plan["channel_pins"][lower]}
    assert {"x1", "x2"} <= nets and "tail" not in nets


CLOCKS = {"ph1", "ph2", "ph1b", "ph2b"}
SENSED = {"cmfb", "t1", "t2"}
HALVES = [("cs1", "cs2"), ("cr1", "cr2"), ("sv1n", "sv2n"), ("sv1p", "sv2p"), ("sb1", "sb2"), ("so1n", "so2n"),
          ("so1p", "so2p"), ("sc1", "sc2")]
SIDES = {"t1": "t2", "b1": "b2", "outp": "outn"}


def test_clocks_keep_out_of_the_sensing_channel(drawn):
    _, plan = drawn
    sensing = [row for row in plan["rows"] if SENSED & set(row.tracks)]
    assert sensing
    for row in sensing:
        assert not CLOCKS & set(row.tracks)
    assert not CLOCKS & (set(plan["trunks"]) | set(plan["links"]))
    for pins in plan["channel_pins"]:
        nets = {pin.net for pin in pins}
        assert not (nets & CLOCKS and nets & SENSED)


def test_sensing_halves_are_mirror_images(drawn):
    _, plan = drawn
    units = {u.name: u for row in plan["rows"] for u in row.units}
    mirror = 2 * plan["axis"]
    for left, right in HALVES:
        a = {(SIDES.get(p.net, p.net), mirror - p.x, p.y) for p in units[left].pins()}
        b = {(p.net, p.x, p.y) for p in units[right].pins()}
        assert len(a) == len(b), (left, right)
        for net, x, y in a:
            assert any(net == other and abs(x - there) <= 10 and y == height for other, there, height in b), (left, net)


def test_twins_share_a_level_away_from_vbn(drawn):
    tcl, plan = drawn
    row = next(row for row in plan["rows"] if "cmfb" in row.tracks)
    mirror = 2 * plan["axis"]
    for left, right in (("t1", "t2"), ("b1", "b2")):
        y = row.tracks[left]
        assert row.tracks[right] == y
        painted = re.findall(rf"^ *hb_paint m2 (\S+) {(y - 200) / 1000:.3f} (\S+) {(y + 200) / 1000:.3f}$", tcl, re.M)
        spans = sorted((round(float(x0) * 1000), round(float(x1) * 1000)) for x0, x1 in painted)
        spans = [(x0, x1) for x0, x1 in spans if x1 - x0 > 400]  # not the via pads
        assert len(spans) == 2
        (a0, a1), (b0, b1) = spans
        assert a1 < plan["axis"] < b0
        assert abs(mirror - a1 - b0) <= 10 and abs(mirror - a0 - b1) <= 10
    for net in ("b1", "b2"):
        assert abs(row.tracks[net] - row.tracks["vbn"]) >= 2 * 700


def test_nulling_transistors_are_mirror_images(drawn):
    _, plan = drawn
    units = {u.name: u for row in plan["rows"] for u in row.units}
    mirror = 2 * plan["axis"]
    twin = {"x1": "x2", "z1": "z2"}
    a = sorted((twin.get(p.net, p.net), p.side, mirror - p.x, p.y) for p in units["mz1"].pins())
    b = sorted((p.net, p.side, p.x, p.y) for p in units["mz2"].pins())
    assert len(a) == len(b)
    for (net, side, x, y), (other, other_side, there, height) in zip(a, b):
        assert (net, side, y) == (other, other_side, height) and abs(x - there) <= 10, net
    assert {p.net for p in units["mz1"].pins() if p.side == "down"} == {"z1"}
