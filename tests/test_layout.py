"""What the layout generator guarantees by itself, without Magic."""

import copy
import itertools
import json
import random
import re
from dataclasses import replace

import pytest

from hibit import design as design_file, netlist
from hibit.layout import LayoutError, generate, tcl_script
from hibit.layout import generator, geometry
from hibit.layout.generator import devices_of
from hibit.optimise import vector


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


# Design vectors of the search

SIZE_CORNERS = {  # the pair's and m6's widths go with their currents
    "pair": ({"pair_gm_id": 8.0, "tail_ua": 120.0}, {"pair_gm_id": 18.0, "tail_ua": 600.0}),
    "pair_l": ({"pair_l": 0.5}, {"pair_l": 2.0}),
    "second": ({"second_gm_id": 6.0, "second_ratio": 0.8}, {"second_gm_id": 16.0, "second_ratio": 3.2}),
    "second_l": ({"second_l": 0.5}, {"second_l": 1.0}),
    "cc": ({"cc_pf": 0.5}, {"cc_pf": 1.8}),
}
# at these sizes the stubs of cc1's plates and those of m6 and mz1 leave channel 4 no track order
KNOTTED = {"pair_gm_id": 8.0, "pair_l": 0.5, "tail_ua": 120.0, "second_gm_id": 6.0, "second_l": 0.5,
           "second_ratio": 0.8, "cc_pf": 0.5, "nulling_ratio": 3.2, "unit_pmos_w": 22.0, "cs_pf": 1.042}


@pytest.fixture(scope="module")
def mapper():
    return vector.Mapper()


def middle():
    return {name: (low + high) / 2 for name, (low, high) in zip(vector.NAMES, vector.bounds())}


def search_vectors():
    rng = random.Random(31)
    found = [{name: low + (high - low) * rng.random() for name, (low, high) in zip(vector.NAMES, vector.bounds())}
             for _ in range(60)]
    for corner in itertools.product(*SIZE_CORNERS.values()):
        point = middle()
        for part in corner:
            point.update(part)
        found.append(point)
    return found


def plan_of(mapper, point):
    made = mapper.design(point)
    return made, generator.layout_plan(made, netlist.render_netlist(made))


def gap_beside(plan, name):
    """(gap left of the group, gap right of it) between the groups' outer edges in their row."""
    row = next(row for row in plan["rows"] if any(group.name == name for group in row.groups))
    index = next(i for i, group in enumerate(row.groups) if group.name == name)
    group, left, right = row.groups[index], row.groups[index - 1], row.groups[index + 1]
    return group.outer.x0 - left.outer.x1, right.outer.x0 - group.outer.x1


def test_every_search_vector_places(mapper):
    misses = []
    for point in search_vectors():
        try:
            _, plan = plan_of(mapper, point)
        except LayoutError as error:
            misses.append(f"{error} at {point}")
            continue
        # the link keeps a pitch from other nets' stubs, and the quiet nets keep their free pitches
        x, low, high = plan["links"]["tail"]
        for k in range(low, high + 1):
            sides = {low: {"down"}, high: {"up"}}.get(k, {"up", "down"})
            near = [p for p in plan["channel_pins"][k] if p.net != "tail" and p.side in sides and abs(p.x - x) < 700]
            assert not near, (point, k, near)
        for row in plan["rows"]:
            levels = sorted(set(row.tracks.values()))
            for net in generator.QUIET & set(row.tracks):
                i = levels.index(row.tracks[net])
                for j in (i - 1, i + 1):
                    if 0 <= j < len(levels):
                        assert abs(levels[j] - levels[i]) >= 3 * generator.PITCH, (point, net)
        for net in ("x1", "x2", "z1", "z2"):
            assert sum(net in row.tracks for row in plan["rows"]) == 1, (point, net)
    assert not misses, misses


def test_the_landed_design_takes_no_room(drawn):
    _, plan = drawn
    assert gap_beside(plan, "pair_b") == (generator.GROUP_GAP, generator.GROUP_GAP)


def test_a_long_pair_widens_both_gaps_beside_pair_b(mapper):
    # pair_b's offset of l + 0.29 um leaves the link room up to l = 1.73 um
    made, plan = plan_of(mapper, middle() | {"pair_l": 1.74})
    left, right = gap_beside(plan, "pair_b")
    assert left == right == generator.GROUP_GAP + generator.ROOM_STEP
    with pytest.raises(generator.NoRoom):
        generator.planned(made, netlist.render_netlist(made), {"pair_b": 0})
    _, plan = plan_of(mapper, middle() | {"pair_l": 1.73})
    assert gap_beside(plan, "pair_b") == (generator.GROUP_GAP, generator.GROUP_GAP)
    # the longest pair takes the least room that clears the link
    made, plan = plan_of(mapper, middle() | {"pair_l": 2.0})
    room = gap_beside(plan, "pair_b")[0] - generator.GROUP_GAP
    assert room == gap_beside(plan, "pair_b")[1] - generator.GROUP_GAP > generator.ROOM_STEP
    with pytest.raises(generator.NoRoom):
        generator.planned(made, netlist.render_netlist(made), {"pair_b": room - generator.ROOM_STEP})


def test_a_link_without_room_fails(mapper, monkeypatch):
    monkeypatch.setattr(generator, "ROOM_STEPS", 1)
    with pytest.raises(LayoutError, match="no room for the link of tail beside group pair_a, even with 100 nm more"):
        plan_of(mapper, middle() | {"pair_l": 2.0})


def test_a_knotted_channel_moves_the_top_plate_terminal(mapper):
    _, plan = plan_of(mapper, KNOTTED)
    units = {u.name: u for row in plan["rows"] for u in row.units}
    cc1 = units["cc1"]
    plain = geometry.mim(cc1.cell.params["w"], cc1.cell.params["l"], ("z1", "outp"))
    moved = next(p.x for p in cc1.cell.pins if p.role == "top") - next(p.x for p in plain.pins if p.role == "top")
    assert moved and abs(moved) <= cc1.cell.params["w"] // 2 - 400
    k = next(k for k, row in enumerate(plan["rows"]) if cc1 in row.units)
    pins = plan["channel_pins"][k] + plan["extra"][k]
    top = next(p for p in pins if p.role == "top" and p.net == "z1")
    assert all(abs(p.x - top.x) >= generator.PITCH for p in pins if p.net != top.net)
    # where the plate's centre put it, the channel has no track order
    before = [replace(p, x=p.x - moved) if p is top else p for p in pins]
    with pytest.raises(LayoutError, match=f"channel {k}: no track order"):
        generator.track_order(before, k)


def test_a_miller_capacitor_over_30_um_fails(design, text):
    for side, places in ((30.0, True), (30.01, False)):
        large = copy.deepcopy(design)
        for name in ("cc1", "cc2"):
            large["devices"][name].update(w=side, l=side)
        if places:
            generator.layout_plan(large, text)
        else:
            with pytest.raises(LayoutError, match="cc1: cap_mim_m3_1 side 30.01 um is outside the generator's 2 to 30 um"):
                generator.layout_plan(large, text)


def test_the_largest_miller_capacitor_of_the_bounds_is_drawn(mapper):
    made = mapper.design(middle() | {"cc_pf": vector.bounds()[vector.NAMES.index("cc_pf")][1]})
    assert made["devices"]["cc1"]["w"] <= geometry.MIM_MAX / 1000
