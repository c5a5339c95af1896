import copy
import math

import pytest

from hibit import conditions, design as design_file, guesses, netlist, runner

LINES = """* two devices
.subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb
xm1 x1 inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
xm5 tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1
.ends miller_opamp
"""


def test_inner_nodes_are_the_nets_that_are_not_ports():
    assert guesses.inner_nodes(LINES) == ["x1", "tail", "vbp"]


def test_inner_nodes_of_the_committed_netlist():
    found = guesses.inner_nodes(netlist.render_netlist(design_file.load()))
    assert {"vbp", "vg", "rb", "vbn", "tail", "x1", "x2", "vctl", "vz", "z1", "z2"} <= set(found)
    assert not set(found) & set(design_file.PORTS)


@pytest.mark.parametrize("line", ["xm1 x1 inp tail vdd nokit_pfet w=10 l=1", "xm1 x1 in+p tail vdd sky130_fd_pr__pfet_g5v0d10v5"],
                         ids=["no kit device", "garbled net"])
def test_inner_nodes_fail_on_a_line_they_cannot_read(line):
    with pytest.raises(guesses.GuessError):
        guesses.inner_nodes(f".subckt miller_opamp a b\n{line}\n.ends\n")


def test_inner_nodes_fail_without_inner_nets():
    with pytest.raises(guesses.GuessError, match="no inner nets"):
        guesses.inner_nodes(".subckt miller_opamp vdd vss\nxr vdd vss sky130_fd_pr__res_xhigh_po w=1 l=2\n.ends\n")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)], ids=["as solved", "reversed", "mixed"])
def test_plane_through_three_points(order):
    # by hand: a is vdd - 2.0 at any vicm, b is flat at 0.5, c is vicm + 1.5
    at = [(3.0, 0.9), (3.6, 0.9), (3.0, 1.2)]
    voltages = {(3.0, 0.9): {"a": 1.0, "b": 0.5, "c": 2.4}, (3.6, 0.9): {"a": 1.6, "b": 0.5, "c": 2.4},
                (3.0, 1.2): {"a": 1.0, "b": 0.5, "c": 2.7}}
    found = guesses.planes({at[index]: voltages[at[index]] for index in order})
    assert found["a"] == pytest.approx((-2.0, 1.0, 0.0), abs=1e-9)
    assert found["b"] == pytest.approx((0.5, 0.0, 0.0), abs=1e-9)
    assert found["c"] == pytest.approx((1.5, 0.0, 1.0), abs=1e-9)


@pytest.mark.parametrize("vicm, far", [(0.9, 1.2), (0.7, 1.2), (1.1, 0.6), (1.2, 0.6), (0.6, 1.2)])
def test_third_point_is_at_the_far_end_of_the_input_range(vicm, far):
    assert guesses.points(vicm) == [(3.0, vicm), (3.6, vicm), (3.0, far)]


@pytest.mark.parametrize("solved", [
    {(3.0, 0.9): {"a": 1.0}, (3.6, 0.9): {"a": 1.0}},
    {(3.0, 0.9): {"a": 1.0}, (3.6, 0.9): {"a": 1.0}, (3.0, 1.2): {"b": 1.0}},
    {(3.0, 0.9): {"a": math.nan}, (3.6, 0.9): {"a": 1.0}, (3.0, 1.2): {"a": 1.0}},
    {(3.0, 0.9): {"a": 1.0}, (3.3, 0.9): {"a": 1.0}, (3.6, 0.9): {"a": 1.0}},
], ids=["two points", "different nodes", "no voltage", "one line"])
def test_planes_fail_on_bad_solves(solved):
    with pytest.raises(guesses.GuessError):
        guesses.planes(solved)


@pytest.mark.parametrize("vicm", [0.9, 0.6])
def test_guesses_land_near_the_schematic_point_at_the_middle_supply(tmp_path, vicm):
    # second simulation: the plane at 3.3 V against the schematic solved there without inner guesses; at vicm
    # 0.6 V the plane reaches beyond its three points
    design = design_file.load()
    found = guesses.solve(design)
    deck = netlist.render_bench("ac", design, inner={}, probe=list(found))
    deck = netlist.write(tmp_path / "probe.sp", f"{deck.rstrip()}\n.param vicm={vicm}\n")
    spice = netlist.write(tmp_path / "miller_opamp.spice", netlist.render_netlist(design))
    solved = runner.run(deck, tmp_path / "run", spice, conditions.typical())
    for node, (offset, supply, inputs) in found.items():
        assert offset + supply * 3.3 + inputs * vicm == pytest.approx(solved[f"node_{node}"], abs=0.02), node


def test_tail_follows_the_inputs():
    # the tail sits a source-gate voltage above the inputs; with the pair's bodies at vdd that voltage falls as
    # the tail rises, so the slope is under one
    assert 0.5 < guesses.solve(design_file.load())["tail"][2] < 1.0


def test_deck_carries_the_guesses():
    design = design_file.load()
    text = netlist.render_bench("ac", design)
    offset, supply, inputs = guesses.solve(design)["vbp"]
    assert f"+ inner_vbp={{{offset}{supply:+g}*vdd{inputs:+g}*vicm}}" in text
    assert "+ v(xdut.vbp)={inner_vbp}" in text
    assert "alterparam inner_vbp=$&guess" in text
    assert "v(xdut." not in netlist.render_bench("ac", design, inner={}).split(".control")[0]


def test_garbled_design_fails():
    design = copy.deepcopy(design_file.load())
    design["devices"]["m5"]["w"] = -1.0
    with pytest.raises(guesses.GuessError, match="operating point"):
        guesses.solve(design)


def test_guesses_of_the_off_state_give_no_false_point(tmp_path):
    # every inner node guessed at the reference's zero-current state: the run either ends at the true point
    # or fails, and never prints figures of a false one
    design = design_file.load()
    off = {node: (0.0, 1.0, 0.0) if node in ("vbp", "tail", "vz", "ph2b") else (0.0, 0.0, 0.0)
           for node in guesses.solve(design)}
    deck = netlist.write(tmp_path / "ac.sp", netlist.render_bench("ac", design, inner=off))
    spice = netlist.write(tmp_path / "miller_opamp.spice", netlist.render_netlist(design))
    try:
        found = runner.run(deck, tmp_path / "run", spice, conditions.typical())
    except runner.RunError:
        assert "error: no good operating point" in (tmp_path / "run/run.out").read_text()
        return
    assert found["idd_ma"] > 1.0 and abs(found["vocm_error_mv"]) < 5


def test_a_guessed_node_missing_from_the_netlist_fails(tmp_path):
    # a block without the guessed nets, as an extracted netlist that lost a label would be
    spice = netlist.write(tmp_path / "blank.spice", """* behavioural op-amp without inner nets
.subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb
rload vdd vss 3k
eoutp outp 0 vcm 0 1
eoutn outn 0 vcm 0 1
.ends miller_opamp
""")
    deck = netlist.write(tmp_path / "ac.sp", netlist.render_bench("ac", design_file.load()))
    with pytest.raises(runner.RunError):
        runner.run(deck, tmp_path / "run", spice, conditions.typical())
    assert ".nodeset syntax error" in (tmp_path / "run/run.out").read_text()
