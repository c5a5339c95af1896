"""Writes the Magic 8.3 Tcl script that draws the op-amp's layout.

Every size comes from the design file and every connection from the rendered netlist; the floorplan (which
device sits in which row) is this module's. The kit's generators draw the devices; the script then paints
guard rings (the kit's guard_ring proc, which also paints a PMOS group's n-well), wires and vias, flattens
the block into the cell miller_opamp (so that implants and the thick-oxide marker are derived over the
whole block at once) and writes the GDS, the LEF and the .mag.

Wiring scheme: devices stand in groups side by side in rows; each group of transistors or resistors has
its own guard ring, tied to the one net that all its bodies share. Above each row runs a channel of
horizontal metal2 tracks, one for each net that reaches it. A terminal leaves on a metal3 stub (metal4 then
metal3 from a MIM top plate) to its net's track, upward into the channel above its row or, for the
terminals that DOWN names, downward into the channel below; the tracks of a channel are ordered so that an
upward and a downward stub never meet. Diffusion columns of one net at one end of a device share a metal2
strap and one stub. Most nets that appear in more than one channel have a vertical metal3 trunk at the left
of the rows, which their tracks reach; a net in LINKS is joined by a short link beside the pair instead, and
the first-stage nets x1, x2, z1 and z2 stay in one channel each. Port slot i is the left end of a track of the
net design["ports"][i], run out to the left edge, and it is labelled with the i-th name of the .subckt line: a
swapped .subckt line puts a name on another port's metal, which LVS then refuses.

pair_b stands a finger pitch right of pair_a, so with a long pair the ring ties of load_a and pair_a can leave
the link of tail no room. The gaps on both sides of pair_b then widen in steps of 100 nm until it fits. A MIM's
top plate leaves from the middle of the plate; only when that leaves its channel no track order does the
terminal move along the plate, to the nearest place a pitch clear of the other nets' stubs.

The nulling transistors mz1 and mz2 stand on either side of pair_a, mz2 drawn as the mirror image of mz1. Their
sources (z1, z2) drop to the channel under pair_a and their drains rise to the channel between the pair rows,
which their common gate net vz reaches on a trunk from the bias row. The reference nets vg, vzm and rb stay in
the bias row's channel.

The switched-capacitor sensing fills the two bottom rows, its right half drawn as the flipped image of its left
half. The switches send their sources and drains down into the capacitors' channel and only their gates up, so
the clocks run in the channel above and never beside cmfb, t1 or t2. In the capacitors' channel each pair of
twins (t1 and t2, b1 and b2) shares one level, one net in each half, and every other track is drawn symmetric
about the axis.
"""

import re
from collections import defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import ROOT, design as design_file, netlist as netlist_file
from . import geometry as geo
from .geometry import Pin, Rect

CELL = "miller_opamp"
NETLIST = ROOT / "build" / "netlist" / "miller_opamp.spice"
TCL = ROOT / "build" / "layout" / "miller_opamp.tcl"

# Rows from the bottom up. A row holds groups side by side; a group is (name, kind, entries), with an entry a
# device, or (device, unit) for a device split into units that stand in different places. kind: cap (no ring),
# res (p+ ring), nmos (thick-oxide p+ ring), pmos (n-well with a thick-oxide n+ ring). The entries "pair" build
# the input pair's rows from m1, m2 and the dummies.
FLOORPLAN = [
    [("sensing_a", "cap", ["cs1", "cr1"]), ("sense", "nmos", ["mb1", "m13"]), ("sensing_b", "cap", ["cr2", "cs2"])],
    [("transmission_a", "pmos", ["mi1p", "sv1p", "so1p"]), ("switches_a", "nmos", ["mi1n", "sv1n", "so1n", "sb1", "sc1"]),
     ("switches_b", "nmos", ["sc2", "sb2", "so2n", "sv2n", "mi2n"]), ("transmission_b", "pmos", ["so2p", "sv2p", "mi2p"])],
    [("pmos_out_a", "pmos", [("m8", 0), ("m9", 0)])],
    [("pmos_out_b", "pmos", [("m9", 1), ("m8", 1)])],
    [("miller_a", "cap", ["cc1"]), ("tail_source", "pmos", ["m5"]), ("miller_b", "cap", ["cc2"])],
    [("stage_a", "nmos", ["m6"]), ("nulling_a", "nmos", ["mz1"]), ("pair_a", "pmos", "pair"),
     ("nulling_b", "nmos", ["mz2"]), ("stage_b", "nmos", ["m7"])],
    [("load_a", "nmos", ["m3"]), ("pair_b", "pmos", "pair"), ("load_b", "nmos", ["m4"])],
    [("pmos_bias", "pmos", ["mbz", "mb3", "mb4", "mb6", "m15", "ms1"]),
     ("nmos_bias", "nmos", ["m12", "mb2", "mb5", "ms2", "ms3", "mza", "mzb"]), ("bias_resistor", "res", ["rb"])],
]
# Terminals that leave downward into the channel below their row, as (group, device): roles; (group, None)
# takes the ring ties to the bottom corners. This keeps x1 and x2 in the one channel between the pair rows and
# z1, z2 and the pair_a side of tail in the channel under pair_a. The switches drop their channel terminals
# to the capacitors' channel and lift only their gates, so that the clocks and cmfb, t1 and t2 never share
# a channel.
DOWN = {
    ("pair_a", "m1"): ("source",), ("pair_a", "m2"): ("source",),
    ("pair_b", "m1"): ("drain",), ("pair_b", "m2"): ("drain",),
    ("load_a", "m3"): ("drain",), ("load_b", "m4"): ("drain",),
    ("stage_a", "m6"): ("drain", "source"), ("stage_b", "m7"): ("drain", "source"),
    ("nulling_a", "mz1"): ("source",), ("nulling_b", "mz2"): ("source",),
    ("stage_a", None): ("ring",), ("stage_b", None): ("ring",),
    ("nulling_a", None): ("ring",), ("nulling_b", None): ("ring",),
    **{(group, name): ("drain", "source") for group, names in [
        ("transmission_a", ["sv1p", "so1p"]), ("switches_a", ["sv1n", "so1n", "sb1", "sc1"]),
        ("switches_b", ["sc2", "sb2", "so2n", "sv2n"]), ("transmission_b", ["so2p", "sv2p"])] for name in names},
}
DRAIN_INSIDE = {"m1", "m2", "m3", "m4", "m5"}  # drain on the inner columns, which are one fewer
GATE_LEFT = {("stage_b", "m7")}  # gate stub at the left end of the strap, towards the pair, as m6's is
LINKS = {"tail": "pair_a"}  # metal3 link in the gap left of the group, instead of a trunk
# The group over a link's group, whose gaps on both sides widen in steps when the link finds no room. pair_b stands
# a finger pitch right of pair_a, so a long pair brings load_a's ring tie within two pitches of pair_a's.
LINK_ROOM = {"tail": "pair_b"}
ROOM_STEP = 100
ROOM_STEPS = 20
QUIET = {"x1", "x2", "z1", "z2", "tail"}  # two free pitches on each side of their tracks
APART = {frozenset(pair) for pair in [("b1", "vbn"), ("b2", "vbn")]}  # two free pitches between them when the order makes them neighbours
SPLIT = {"m8": 2, "m9": 2}  # units of a device split over rows, when its fingers divide evenly
PAIR = ("m1", "m2")
PAIR_UNITS = 4  # units of each input device: ABBA in pair_a, BAAB in pair_b
DUMMY = re.compile(r"md\d+$")
# drawn flipped left to right, as mirror images of their twins in the other half
MIRRORED = {"cs2", "cr2", "sc2", "sb2", "so2n", "sv2n", "mi2n", "so2p", "sv2p", "mi2p", "mz2"}
# bottom-up track order of the capacitors' channel, twins sharing a level
SENSE_ORDER = ["cmfb", "vss", "vctl", "t1", "b1", "vcm", "vbn", "outp", "outn"]
# nets of the two halves of the differential circuit, whose wiring is kept alike
TWINS = dict(pair for a, b in [("inp", "inn"), ("x1", "x2"), ("outp", "outn"), ("z1", "z2"), ("b1", "b2"), ("t1", "t2")]
             for pair in ((a, b), (b, a)))

# Drawing rules of the generator itself, in nm (the kit's rules with some room)
TRACK = 400  # metal2 track and metal3 stub width
PITCH = 700  # between tracks
GAP = {"cap": 1500, "res": 1000, "nmos": 600, "pmos": 600}  # between footprints in a row
CLEAR = {"res": 800, "nmos": 600, "pmos": 600}  # footprint to the ring's inner diffusion edge
RING = {  # ring diffusion width and the kit guard_ring parameters
    "nmos": (290, "plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub guard_sub_surround 0"),
    "res": (170, "plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0"),
    "pmos": (290, "plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33"),
}
OUTSIDE = {"nmos": 300, "res": 300, "pmos": 330, "cap": 0}  # beyond the ring's diffusion: implant or n-well
CHANNEL_MIN = 2500  # least distance between two rows' outer edges
GROUP_GAP = 2500  # between the outer edges of two groups in a row
SUPPLY_TRUNK = 3000  # width of the trunks of the nets that rings tie; others are TRACK wide
TRUNK_SPACE = 400
# the outputs' metal2 tracks and metal3 trunk are drawn wide, with four via2 where they meet, because their
# wiring resistance between the port, m6's drains and the Miller capacitors cost phase margin after extraction
WIDE = {"outp": 1600, "outn": 1600}
SLOT_LENGTH = 1000  # the labelled part of a slot's metal2
STRAP_CLEAR = 540  # from a metal2 strap's centre line to another net's via stack: half a pad and the spacing


class LayoutError(design_file.DesignError):
    pass


class NoRoom(LayoutError):
    def __init__(self, message, group):
        super().__init__(message)
        self.group = group


@dataclass
class Unit:
    name: str  # instance name
    device: str
    cell: geo.Cell
    x: int = 0  # origin of the cell in the block
    y: int = 0
    down: tuple = ()  # roles of the terminals that leave downward
    gate_left: bool = False
    flip: bool = False  # placed mirrored about its origin

    def pins(self):
        pins = []
        for p in self.cell.pins:
            down = p.role in self.down
            if down and p.down_y is None:
                raise LayoutError(f"{self.name}: its {p.role} can't leave downward")
            x = self.cell.first_gate if p.role == "gate" and self.gate_left else p.x
            pins.append(Pin(p.net, x + self.x, (p.down_y if down else p.y) + self.y, p.layer, p.role,
                            None if p.via_y is None else p.via_y + self.y, side="down" if down else "up"))
        return strapped(pins, self.flip)

    def footprint(self):
        return self.cell.footprint.moved(self.x, self.y)


def strapped(pins, flip=False):
    """Diffusion columns of one net that leave on one side share a metal2 strap and one stub, the middle one,
    unless another net's via stack stands along the strap. Of an even count, the one left of the middle keeps
    the stub, or right of it in a flipped unit, so that twins keep mirrored stubs."""
    columns = defaultdict(list)
    for pin in pins:
        if pin.role in ("drain", "source"):
            columns[pin.net, pin.side, pin.y].append(pin)
    merged = []
    for (net, side, y), group in columns.items():
        if len(group) < 2:
            continue
        x0, x1 = min(p.x for p in group), max(p.x for p in group)
        if any(p.net != net and p.side == side and abs(p.y - y) < STRAP_CLEAR and x0 - STRAP_CLEAR < p.x < x1 + STRAP_CLEAR
               for p in pins):
            continue
        group.sort(key=lambda p: p.x)
        keep = group[len(group) // 2 if flip else (len(group) - 1) // 2]
        keep.joined = tuple(p.x for p in group if p is not keep)
        merged += [p for p in group if p is not keep]
    return [p for p in pins if not any(p is m for m in merged)]


@dataclass
class Group:
    name: str
    kind: str
    units: list
    ring_net: str = ""
    content: Rect = None  # the units' footprints
    ring: Rect = None  # centre lines of the ring's contacts
    outer: Rect = None  # everything the group draws, implants and well included

    def shift(self, dx, dy):
        for u in self.units:
            u.x += dx
            u.y += dy
        self.content = self.content.moved(dx, dy)
        self.ring = self.ring and self.ring.moved(dx, dy)
        self.outer = self.outer.moved(dx, dy)

    def pins(self):
        pins = [p for u in self.units for p in u.pins()]
        if self.ring:  # ties at the top corners of the ring, or the bottom ones
            down = "ring" in DOWN.get((self.name, None), ())
            y, side = (self.ring.y0, "down") if down else (self.ring.y1, "up")
            pins += [Pin(self.ring_net, self.ring.x0, y, "m1", "ring", side=side),
                     Pin(self.ring_net, self.ring.x1, y, "m1", "ring", side=side)]
        return pins


@dataclass
class Row:
    groups: list
    outer: Rect = None
    tracks: dict = field(default_factory=dict)  # net: y of its track in the channel above
    channel: tuple = (0, 0)  # y span of the channel's tracks
    shared: set = field(default_factory=set)  # twins whose tracks share a level, one in each half
    mirrored: bool = False  # every other track of the channel is drawn symmetric about the axis

    @property
    def units(self):
        return [u for g in self.groups for u in g.units]

    def shift(self, dx, dy):
        for g in self.groups:
            g.shift(dx, dy)
        self.outer = self.outer.moved(dx, dy)

    def pins(self):
        return [p for g in self.groups for p in g.pins()]


# Reading the inputs

def devices_of(text, cell=CELL):
    """{device name: (nodes, model, {parameter: value})} of the .subckt block of cell."""
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0][1:]] = (plain[:-1], plain[-1], values)
    if not found:
        raise LayoutError(f"the netlist has no devices in .subckt {cell}")
    return found


def _size(device, name, key):
    try:
        return geo.nm(device[key], f"{name} {key}")
    except geo.GeometryError as error:
        raise LayoutError(str(error)) from None


def finger_width(device, name):
    """The width of one finger in nm, on the 10 nm grid that keeps the kit's halves on grid."""
    total = device["w"] * 1000
    each = round(total / device["nf"] / 10) * 10
    if abs(each * device["nf"] - total) > 0.002 * total:
        raise LayoutError(f"{name}: w {device['w']} um over nf {device['nf']} gives fingers of {total / device['nf']:.4g} nm, "
                          "which the 10 nm grid can't draw within 0.2 %")
    return each


def make_cell(name, device, nodes, model, fingers=None, drain_inside=False):
    kind = device["kind"]
    try:
        if kind in ("nfet", "pfet"):
            if not model.endswith(f"{kind}_g5v0d10v5"):
                raise LayoutError(f"{name}: the netlist's model {model} is not the design's {kind}")
            d, g, s, _ = nodes
            return geo.mos(kind, finger_width(device, name), _size(device, name, "l"), fingers or device["nf"], (d, g, s),
                           drain_inside)
        if kind == "res_xhigh_po":
            return geo.resistor(_size(device, name, "w"), _size(device, name, "l"), tuple(nodes[:2]))
        if kind == "cap_mim_m3_1":
            return geo.mim(_size(device, name, "w"), _size(device, name, "l"), tuple(nodes[:2]))
    except geo.GeometryError as error:
        raise LayoutError(f"{name}: {error}") from None
    raise LayoutError(f"{name}: no generator for kind {kind}")


def build_units(design, devices):
    """The units of every row, in the floorplan's order. Checks that every device of the netlist has a place."""
    sizes = design["devices"]
    missing = sorted(set(devices) - set(sizes))
    if missing:
        raise LayoutError(f"devices of the netlist missing from the design file: {', '.join(missing)}")

    def unit(name, index=None, count=1):
        nodes, model, _ = devices[name]
        device = sizes[name]
        inside = name in DRAIN_INSIDE
        if count > 1:
            return Unit(f"{name}_u{index}", name, make_cell(name, device, nodes, model, device["nf"] // count, inside))
        cell = make_cell(name, device, nodes, model, drain_inside=inside)
        if name in MIRRORED:
            return Unit(name, name, cell.mirrored(), flip=True)
        return Unit(name, name, cell)

    def units_of(name):
        count = SPLIT.get(name, 1)
        return count if sizes[name].get("nf", 1) % count == 0 else 1

    rows, placed = [], set()
    for groups in FLOORPLAN:
        row = Row([])
        for group_name, kind, entries in groups:
            if entries == "pair":
                units = pair_row(group_name, design, devices, unit)
                placed.update(u.device for u in units)
            else:
                units = []
                for entry in entries:
                    name, index = entry if isinstance(entry, tuple) else (entry, None)
                    if name not in devices:
                        raise LayoutError(f"the floorplan places {name}, which the netlist lacks")
                    placed.add(name)
                    count = units_of(name) if index is not None else 1
                    if count > 1:
                        units.append(unit(name, index, count))
                    elif not index:
                        units.append(unit(name))
            expected = {"cap": "cap_mim_m3_1", "res": "res_xhigh_po", "nmos": "nfet", "pmos": "pfet"}[kind]
            for u in units:
                if sizes[u.device]["kind"] != expected:
                    raise LayoutError(f"{u.device} is a {sizes[u.device]['kind']}, but group {group_name} holds {expected}")
            for u in units:
                u.down = DOWN.get((group_name, u.device), ())
                u.gate_left = (group_name, u.device) in GATE_LEFT
            if units:
                row.groups.append(Group(group_name, kind, units))
        if row.groups:
            rows.append(row)
    unplaced = sorted(set(devices) - placed)
    if unplaced:
        raise LayoutError(f"the floorplan has no place for {', '.join(unplaced)}")
    return rows


def pair_row(row_name, design, devices, unit):
    """ABBA (pair_a) or BAAB (pair_b), each unit a quarter of m1 or m2, with a dummy at each end."""
    sizes = design["devices"]
    a, b = PAIR
    for name in PAIR:
        if name not in devices:
            raise LayoutError(f"the input pair needs {name} in the netlist")
    if any(sizes[a][key] != sizes[b][key] for key in ("kind", "w", "l", "nf")):
        raise LayoutError(f"the common-centroid pair needs {a} and {b} of one size")
    if sizes[a]["nf"] % PAIR_UNITS:
        raise LayoutError(f"the common-centroid pair needs nf of {a} and {b} a multiple of {PAIR_UNITS} "
                          f"(ABBA and BAAB, {PAIR_UNITS // 2} units of each in each row); it is {sizes[a]['nf']}")
    dummies = sorted((name for name in devices if DUMMY.match(name)), key=lambda name: int(name[2:]))
    if len(dummies) != 4:
        raise LayoutError(f"the pair's two rows take a dummy at each end, 4 in all (md1 to md4); the netlist has {len(dummies)}")
    for name in dummies:
        nodes = devices[name][0]
        if len(set(nodes)) != 1 or sizes[name]["kind"] != sizes[a]["kind"]:
            raise LayoutError(f"dummy {name} must be a {sizes[a]['kind']} with all four terminals on one net")
    if row_name == "pair_a":
        order, ends, first = (a, b, b, a), dummies[:2], 0
    else:
        order, ends, first = (b, a, a, b), dummies[2:], 2
    seen = defaultdict(int)
    middle = []
    for name in order:
        index = first + seen[name]
        seen[name] += 1
        middle.append(unit(name, index, PAIR_UNITS))
    return [unit(ends[0]), *middle, unit(ends[1])]


# Placement and wiring

def ring_net(group, devices):
    if group.kind == "cap":
        return ""
    position = 3 if group.kind in ("nmos", "pmos") else 2
    bodies = {devices[u.device][0][position] for u in group.units}
    if len(bodies) != 1:
        raise LayoutError(f"group {group.name}: the devices' bodies are on {', '.join(sorted(bodies))}; one ring ties one net")
    return bodies.pop()


def place_units(group):
    """Lays the units side by side from x = 0, bottoms aligned at y = 0; returns the content rectangle."""
    x, content = 0, None
    for u in group.units:
        fp = u.cell.footprint
        u.x, u.y = x - fp.x0, -fp.y0
        x = u.x + fp.x1 + GAP[group.kind]
        content = u.footprint() if content is None else content.union(u.footprint())
    return content


def ring_of(group):
    """Centre lines of the ring around the content, on the 10 nm grid, and the group's outer extent."""
    if group.kind == "cap":
        return None, group.content
    width = RING[group.kind][0]
    reach = CLEAR[group.kind] + width // 2
    c = group.content
    ring = Rect(c.x0 - reach, c.y0 - reach, c.x1 + reach, c.y1 + reach)
    # the kit's guard_ring halves gw and gh, which must stay on the 5 nm grid
    if ring.width % 10:
        ring.x1 += 5
    if ring.height % 10:
        ring.y1 += 5
    out = OUTSIDE[group.kind] + width // 2
    return ring, Rect(ring.x0 - out, ring.y0 - out, ring.x1 + out, ring.y1 + out)


def layout_plan(design, netlist_text):
    """Everything the script draws: rows, tracks, trunks and slots, in nm."""
    room = defaultdict(int)
    while True:
        try:
            return planned(design, netlist_text, room)
        except NoRoom as error:
            if room[error.group] >= ROOM_STEPS * ROOM_STEP:
                raise LayoutError(f"{error}, even with {room[error.group]} nm more on either side of {error.group}") from None
            room[error.group] += ROOM_STEP


def planned(design, netlist_text, room):
    """The plan with the gaps on either side of each group in room widened by its value."""
    ports = netlist_file.ports_of(netlist_text, CELL)
    meant = list(design["ports"])
    if len(ports) != len(meant) or sorted(ports) != sorted(meant):
        raise LayoutError(f"the .subckt line's ports ({' '.join(ports)}) are not the design's ({' '.join(meant)})")
    devices = devices_of(netlist_text)
    nets = {node for nodes, _, _ in devices.values() for node in nodes}
    for port in meant:
        if port not in nets:
            raise LayoutError(f"port {port} reaches no device")
    rows = build_units(design, devices)
    for row in rows:
        x, previous = 0, None
        for group in row.groups:
            group.ring_net = ring_net(group, devices)
            group.content = place_units(group)
            group.ring, group.outer = ring_of(group)
            if previous:
                x = previous.outer.x1 + GROUP_GAP + room.get(previous.name, 0) + room.get(group.name, 0)
            group.shift(x - group.outer.x0, -group.outer.y0)  # bottoms aligned
            previous = group
            row.outer = group.outer if row.outer is None else row.outer.union(group.outer)

    # Channel k runs above row k; it takes the terminals of row k that leave upward and those of row k + 1 that
    # leave downward
    if any(pin.side == "down" for pin in rows[0].pins()):
        raise LayoutError("the bottom row has no channel below it")
    channel_pins = gather(rows)
    count = defaultdict(int)
    for pins in channel_pins:
        for net in {p.net for p in pins}:
            count[net] += 1
    # Trunks for the nets of more than one channel: the rings' nets leftmost, then the nets of fewest channels,
    # so that the nets with the most tracks have the shortest
    supplies = {group.ring_net for row in rows for group in row.groups if group.ring_net}
    trunk_nets = sorted((net for net in count if count[net] > 1 and net not in LINKS),
                        key=lambda n: (n not in supplies, count[n], n))

    # Trunk column at the left, rows to its right, centred on one axis
    x = SLOT_LENGTH + 1000
    trunks = {}
    for net in trunk_nets:
        width = SUPPLY_TRUNK if net in supplies else WIDE.get(net, TRACK)
        trunks[net] = (x + width // 2, width)
        x += width + TRUNK_SPACE
    left = x + 1500
    widest = max(row.outer.width for row in rows)
    axis = left + widest // 2
    for row in rows:
        dx = axis - (row.outer.x0 + row.outer.x1) // 2
        row.shift(dx - dx % 5, 0)
    offset_pair(rows)
    channel_pins = gather(rows)

    # Links: a metal3 column in the gap left of a group, kept a pitch from other nets' stubs (in the end channels
    # only from those that come from the link's side)
    links = {}
    extra = [[] for _ in rows]  # the links' ends, as terminals of their channels
    groups = {group.name: group for row in rows for group in row.groups}
    for net, name in LINKS.items():
        channels = [k for k, pins in enumerate(channel_pins) if any(p.net == net for p in pins)]
        if len(channels) < 2:
            continue
        if name not in groups:
            raise LayoutError(f"the link of {net} stands beside group {name}, which the floorplan lacks")
        low, high = channels[0], channels[-1]
        centre = groups[name].outer.x0 - GROUP_GAP // 2
        centre -= centre % 5

        def clear(x):
            for k in range(low, high + 1):
                sides = {low: {"down"}, high: {"up"}}.get(k, {"up", "down"})
                if any(p.net != net and p.side in sides and abs(p.x - x) < PITCH for p in channel_pins[k]):
                    return False
            return True

        steps = [step for distance in range(0, GROUP_GAP // 2, 5) for step in (-distance, distance)]
        x = next((centre + step for step in steps if clear(centre + step)), None)
        if x is None:
            raise NoRoom(f"no room for the link of {net} beside group {name}", LINK_ROOM[net])
        links[net] = (x, low, high)
        extra[low].append(Pin(net, x, 0, side="down"))
        extra[high].append(Pin(net, x, 0, side="up"))

    # Tracks, ordered so that a stub from below never meets a stub from above
    y = 0
    for k, row in enumerate(rows):
        row.shift(0, y - row.outer.y0)
        pins = channel_pins[k] + extra[k]
        shared = shared_twins(pins, set(trunks) | set(links) | set(meant), axis)
        try:
            order = track_order([replace(p, net=shared.get(p.net, p.net)) for p in pins], k)
        except LayoutError:
            # the stubs of a MIM's two plates can tie the order in a knot with those of the row above
            passing = [x for x, low, high in links.values() if low < k < high]
            if not free_top_plates(row, pins, passing):
                raise
            channel_pins[k] = channel_of(rows, k)
            pins = channel_pins[k] + extra[k]
            shared = shared_twins(pins, set(trunks) | set(links) | set(meant), axis)
            order = track_order([replace(p, net=shared.get(p.net, p.net)) for p in pins], k)
        first = row.outer.y1 + 600
        row.tracks, track = {}, first
        for index, net in enumerate(order):
            if index:
                previous = order[index - 1]
                track += PITCH * (3 if net in QUIET or previous in QUIET or {net, previous} in APART else 1)
                track += extra_width(previous)
            track += extra_width(net)
            row.tracks[net] = track
        for net, twin in shared.items():
            row.tracks[net] = row.tracks[twin]
        row.shared = set(shared) | set(shared.values())
        row.mirrored = bool(shared)
        last = track if order else first
        top_half = TRACK // 2 + (extra_width(order[-1]) if order else 0)
        row.channel = (first - TRACK // 2, last + top_half)
        y = max(row.outer.y1 + CHANNEL_MIN, last + top_half + 900)
    top = y

    # Port slot i: the left end of a track of design["ports"][i], taken out to the left edge, in the middle one
    # of the channels that the net runs in
    slots = []
    for net in meant:
        ys = [row.tracks[net] for row in rows if net in row.tracks]
        slots.append(ys[(len(ys) - 1) // 2])
    return {"rows": rows, "trunks": trunks, "links": links, "slots": slots, "ports": ports, "meant": meant, "top": top,
            "right": max(row.outer.x1 for row in rows) + 1000, "devices": devices, "axis": axis,
            "channel_pins": channel_pins, "extra": extra}


def extra_width(net):
    """How far a wide net's track reaches past a plain track's edge on each side."""
    return (WIDE.get(net, TRACK) - TRACK) // 2


def shared_twins(pins, joined, axis):
    """{net: twin} for the twins that can share one level of the capacitors' channel: each stays in its own
    half, and neither runs out to a trunk, a link or a slot."""
    xs = defaultdict(list)
    for pin in pins:
        xs[pin.net].append(pin.x)
    shared = {}
    if "cmfb" not in xs:
        return shared
    for net, twin in TWINS.items():
        if net < twin or net not in xs or twin not in xs or {net, twin} & joined:
            continue
        left, right = (twin, net) if max(xs[twin]) < axis else (net, twin)
        if max(xs[left]) < axis - PITCH and min(xs[right]) > axis + PITCH:
            shared[net] = twin
    return shared


def gather(rows):
    """The terminals of each channel, as they stand now."""
    return [channel_of(rows, k) for k in range(len(rows))]


def channel_of(rows, k):
    above = rows[k + 1].pins() if k + 1 < len(rows) else []
    return [p for p in rows[k].pins() if p.side == "up"] + [p for p in above if p.side == "down"]


def free_top_plates(row, pins, passing):
    """Moves the terminal of each MIM top plate in the row that stands within a pitch of another net's stub (or of
    a link passing through the channel) along its plate, to the nearest place a pitch clear of them all. Returns
    whether any moved."""
    moved = False
    for u in row.units:
        if u.cell.kind != "cap":
            continue
        top = next(p for p in u.cell.pins if p.role == "top")
        others = [p.x for p in pins if p.net != top.net] + passing
        x = top.x + u.x
        if all(abs(x - other) >= PITCH for other in others):
            continue
        # the metal4 from the plate to its via3 stays 200 nm inside the plate
        reach = u.cell.params["w"] // 2 - 400
        steps = [step for distance in range(5, reach + 1, 5) for step in (-distance, distance)]
        dx = next((step for step in steps if all(abs(x + step - other) >= PITCH for other in others)), None)
        if dx is not None:
            u.cell = replace(u.cell, pins=[replace(p, x=p.x + dx) if p is top else p for p in u.cell.pins])
            moved = True
    return moved


def offset_pair(rows):
    """Moves pair_b one finger pitch right of pair_a, so that a drain of pair_b stands over a source of pair_a.

    The drains of both rows share the channel between them; in line, an x1 drain of one row would stand over an
    x2 drain of the other, and their stubs would meet.
    """
    groups = {group.name: (row, group) for row in rows for group in row.groups}
    if "pair_a" not in groups or "pair_b" not in groups:
        return
    (_, lower), (upper_row, upper) = groups["pair_a"], groups["pair_b"]
    first = next(u for u in lower.units if u.device in PAIR)
    pitch = geo.finger_pitch(first.cell.params["l"])
    target = next(u for u in upper.units if u.device in PAIR)
    upper_row.shift(first.x + pitch - target.x, 0)


def track_order(pins, index):
    """The channel's nets from the bottom up: by first appearance from the left, except that a net whose stub
    comes from below lies under every other net whose stub comes from above within a pitch of it."""
    order = []
    for pin in sorted(pins, key=lambda p: p.x):
        if pin.net not in order:
            order.append(pin.net)
    above = defaultdict(set)
    for a in pins:
        for b in pins:
            if a.net == b.net or abs(a.x - b.x) >= PITCH:
                continue
            if a.side == b.side:
                raise LayoutError(f"channel {index}: stubs of {a.net} and {b.net} at x {a.x} and {b.x} would touch")
            if a.side == "up":
                above[a.net].add(b.net)
    below = defaultdict(int)
    for net in above:
        for other in above[net]:
            below[other] += 1
    result = []
    rank = {net: i for i, net in enumerate(SENSE_ORDER)} if "cmfb" in order else {}
    waiting = sorted(order, key=lambda net: (rank.get(net, len(rank)), net in QUIET))  # quiet nets last, away from the crowd
    while waiting:
        ready = next((net for net in waiting if not below[net]), None)
        if ready is None:
            raise LayoutError(f"channel {index}: no track order suits the stubs of {', '.join(waiting)}")
        waiting.remove(ready)
        result.append(ready)
        for other in above[ready]:
            below[other] -= 1
    return result


# Painting

class Painter:
    """Writes hb_paint lines, and keeps each rectangle with the net it is painted for (the estimate of the wiring
    reads them)."""

    def __init__(self):
        self.lines = []
        self.shapes = []  # (net, layer, Rect)
        self.net = None

    def rect(self, layer, r):
        for value in (r.x0, r.y0, r.x1, r.y1):
            if value % geo.GRID:
                raise LayoutError(f"{layer} at {r} is off the {geo.GRID} nm grid")
        if r.x0 >= r.x1 or r.y0 >= r.y1:
            raise LayoutError(f"empty {layer} rectangle {r}")
        self.lines.append(f"hb_paint {layer} {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)}")
        self.shapes.append((self.net, layer, r))

    def box(self, layer, x, y, half_w, half_h):
        self.rect(layer, Rect(x - half_w, y - half_h, x + half_w, y + half_h))

    def via1(self, x, y):
        self.box("m1", x, y, 180, 130)
        self.box("m2", x, y, 200, 200)
        self.box("via1", x, y, 130, 130)

    def via2(self, x, y):
        self.box("m2", x, y, 200, 200)
        self.box("via2", x, y, 140, 140)

    def via3(self, x, y):
        self.box("m4", x, y, 200, 200)
        self.box("via3", x, y, 160, 160)


def _um(value):
    return f"{value / 1000:.3f}"


def stub(paint, pin, y_track, via=True):
    """From a terminal to its track: the via stack at the terminal, a metal3 stub, a via2 on the track."""
    for x in pin.joined:
        paint.via1(x, pin.y)
    if pin.joined:
        xs = (pin.x, *pin.joined)
        paint.rect("m2", Rect(min(xs) - 200, pin.y - 200, max(xs) + 200, pin.y + 200))
    if pin.side == "down":
        if pin.layer != "m1":
            raise LayoutError(f"no stub down from {pin.layer}")
        paint.via1(pin.x, pin.y)
        paint.via2(pin.x, pin.y)
        top = pin.y + 200
        if y_track > top - 200:
            raise LayoutError(f"the track at {y_track} lies above the terminal at ({pin.x}, {pin.y})")
        paint.rect("m3", Rect(pin.x - 200, min(y_track - TRACK // 2, top - 700), pin.x + 200, top))
        if via:
            paint.via2(pin.x, y_track)
        return
    x, top = pin.x, y_track + TRACK // 2
    if pin.layer == "m1":
        paint.via1(pin.x, pin.y)
        paint.via2(pin.x, pin.y)
        bottom = pin.y - 200
    elif pin.layer == "m3":
        bottom = pin.y
    elif pin.layer == "m4":
        y_via = pin.via_y
        paint.rect("m4", Rect(x - 200, pin.y, x + 200, y_via + 200))
        paint.via3(x, y_via)
        bottom = y_via - 250
    else:
        raise LayoutError(f"no stub from {pin.layer}")
    if y_track < bottom + 200:
        raise LayoutError(f"the track at {y_track} lies below the terminal at ({x}, {pin.y})")
    paint.rect("m3", Rect(x - 200, bottom, x + 200, max(top, bottom + 700)))
    if via:
        paint.via2(x, y_track)


def draw(plan):
    """The wiring and the devices' own paint of the plan, as a Painter."""
    rows, trunks, links, slots = plan["rows"], plan["trunks"], plan["links"], plan["slots"]
    paint = Painter()
    slot_of = dict(zip(plan["meant"], slots))
    # Devices' own paint, and the stubs to the tracks
    for row in rows:
        for u in row.units:
            for layer, r, net in u.cell.paint:
                paint.net = net
                paint.rect(layer, r.moved(u.x, u.y))
    for k, row in enumerate(rows):
        above = rows[k + 1].pins() if k + 1 < len(rows) else []
        pins = [p for p in row.pins() if p.side == "up"] + [p for p in above if p.side == "down"]
        # two stubs of a net that land within a pitch share one via2; two would be too close
        landed = defaultdict(list)
        for pin in sorted(pins, key=lambda p: p.x):
            y = row.tracks[pin.net]
            near = [x for x in landed[pin.net] if abs(x - pin.x) < PITCH]
            paint.net = pin.net
            stub(paint, pin, y, via=not near)
            if near:
                paint.rect("m3", Rect(min(near[0], pin.x) - 200, y - 200, max(near[0], pin.x) + 200, y + 200))
            else:
                landed[pin.net].append(pin.x)
        # Tracks: from the left-most stub (or the trunk) to the right-most stub
        xs = defaultdict(list)
        for pin in pins + plan["extra"][k]:
            xs[pin.net].append(pin.x)
        mirror = 2 * plan["axis"]
        if row.mirrored:
            left = min(x for each in xs.values() for x in each) - 300
        for net, y in row.tracks.items():
            paint.net = net
            x0, x1 = min(xs[net]) - 300, max(xs[net]) + 300
            twin = TWINS.get(net)
            if twin in row.tracks:  # the two halves of the differential circuit get mirrored tracks
                x0, x1 = min(x0, mirror - max(xs[twin]) - 300), max(x1, mirror - min(xs[twin]) + 300)
            half = WIDE.get(net, TRACK) // 2
            if net in trunks:
                x0 = trunks[net][0] - max(300, half)
                if net in WIDE:
                    for dx in (-400, 400):
                        for dy in (-400, 400):
                            paint.via2(trunks[net][0] + dx, y + dy)
                else:
                    paint.via2(trunks[net][0], y)
            if net in links:
                paint.via2(links[net][0], y)
            if net in slot_of and slot_of[net] == y:
                x0 = 0  # a port's slot: the track runs out to the left edge
            if row.mirrored and net not in row.shared:
                inner = max(x0, left)  # leaves out the run to a trunk or a slot
                x0, x1 = min(x0, mirror - x1), max(x1, mirror - inner)
            paint.rect("m2", Rect(x0, y - half, x1, y + half))
    # Trunks and links: from the lowest to the highest track of their net
    for net, (x, width) in trunks.items():
        ys = [row.tracks[net] for row in rows if net in row.tracks]
        end = max(300, WIDE.get(net, 0) // 2)
        paint.net = net
        paint.rect("m3", Rect(x - width // 2, min(ys) - end, x + width // 2, max(ys) + end))
    for net, (x, low, high) in links.items():
        paint.net = net
        paint.rect("m3", Rect(x - TRACK // 2, rows[low].tracks[net] - 300, x + TRACK // 2, rows[high].tracks[net] + 300))
    return paint


def tcl_script(design, netlist_text, sources=("designs/miller_opamp.json", "build/netlist/miller_opamp.spice")):
    plan = layout_plan(design, netlist_text)
    rows, slots = plan["rows"], plan["slots"]
    out = [
        f"# Layout of {CELL}, written by hibit.layout.generator from {sources[0]} and {sources[1]}; do not edit.",
        "# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc build/layout/miller_opamp.tcl",
        "set hb_here [file dirname [file normalize [info script]]]",
        "set hb_build [file dirname $hb_here]",
        "",
        "proc hb_paint {layer x0 y0 x1 y1} {",
        "    box values ${x0}um ${y0}um ${x1}um ${y1}um",
        "    paint $layer",
        "}",
        "",
        "proc hb_place {cell inst x y expect {flip 0}} {",
        "    box values 0 0 0 0",
        "    getcell $cell child 0 0 parent ${x}um ${y}um",
        "    identify $inst",
        "    if {$flip} {",
        "        sideways",
        "    }",
        "    set scale [cif scale out]",
        "    set got {}",
        "    foreach value [box values] { lappend got [expr {round($value * $scale * 1000)}] }",
        "    if {$got ne $expect} {",
        "        error \"$inst: the kit drew $cell at $got nm, where the generator expects $expect nm\"",
        "    }",
        "}",
        "",
        "proc hb_ring {cx cy gw gh params} {",
        "    box values ${cx}um ${cy}um ${cx}um ${cy}um",
        "    sky130::guard_ring $gw $gh [dict merge $sky130::ruleset {contact_size 0.17 diff_surround 0.06} $params]",
        "}",
        "",
        "proc hb_main {} {",
        "    global hb_build",
        "    drc off",
        "    snap internal",
    ]
    body = []
    # The kit's cells, one for each distinct set of parameters
    cells = {}
    for row in rows:
        for u in row.units:
            key = u.cell.key()
            if key not in cells:
                cells[key] = f"c{len(cells)}"
                args = " ".join(f"{k} {_param(k, v)}" for k, v in u.cell.params.items())
                body.append(f"set cell({cells[key]}) [magic::gencell_makecell {u.cell.proc} {args}]")
    body.append(f"load {CELL}_build")
    body.append("snap internal")
    for row in rows:
        for group in row.groups:
            body.append(f"# {group.name}")
            for u in group.units:
                b = u.cell.bbox.moved(u.x, u.y)
                flip = " 1" if u.flip else ""
                body.append(f"hb_place $cell({cells[u.cell.key()]}) x{u.name} {_um(u.x)} {_um(u.y)} {{{b.x0} {b.y0} {b.x1} {b.y1}}}{flip}")
    # Guard rings, the kit's, around each group; a PMOS group's ring paints its n-well too
    for row in rows:
        for group in row.groups:
            if group.ring:
                r = group.ring
                cx, cy = (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2
                params = RING[group.kind][1] + " full_metal 1 viagb 100 viagt 100"  # metal1 on the sides would crowd the corners
                body.append(f"hb_ring {_um(cx)} {_um(cy)} {_um(r.width)} {_um(r.height)} {{{params}}}")
    body += draw(plan).lines
    # Slot i, wired above to the net design["ports"][i], is labelled with the i-th name of the .subckt line
    body.append(f"flatten {CELL}")
    body.append(f"load {CELL}")
    body.append("snap internal")
    for index, (name, y) in enumerate(zip(plan["ports"], slots)):
        use = {"vdd": "power", "vss": "ground"}.get(name)
        body.append(f"box values 0um {_um(y - TRACK // 2)}um {_um(SLOT_LENGTH)}um {_um(y + TRACK // 2)}um")
        body.append(f"label {name} c metal2")
        body.append(f"port make {index + 1}")
        body.append("port class inout")
        if use:
            body.append(f"port use {use}")
    body += [
        "select top cell",
        f"file mkdir $hb_build/gds $hb_build/lef $hb_build/layout",
        f"gds write $hb_build/gds/{CELL}.gds",
        f"lef write $hb_build/lef/{CELL}.lef",
        f"save $hb_build/layout/{CELL}.mag",
    ]
    out += ["    " + line for line in body]
    out += [
        "}",
        "",
        "if {[catch hb_main message]} {",
        "    puts stderr \"hibit layout: $message\"",
        "    exit 1",
        "}",
        "exit 0",
        "",
    ]
    return "\n".join(out), plan


def _param(key, value):
    return f"{value / 1000:g}" if key in ("w", "l") else str(value)


def generate(design_path=design_file.PATH, netlist_path=NETLIST, out=TCL):
    """Writes the Tcl script; returns its path and the plan."""
    design = design_file.load(design_path)
    netlist_path = Path(netlist_path)
    if not netlist_path.exists():
        raise LayoutError(f"{netlist_path}: no rendered netlist; run `hibit netlist` first")
    text, plan = tcl_script(design, netlist_path.read_text(), (_shown(design_path), _shown(netlist_path)))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out, plan


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
