"""Estimates the wiring of the op-amp's critical nets from the layout generator's plan, without Magic, and reads
the same figures from an extracted netlist.

The estimate takes every rectangle that the generator paints for a net (tracks, stubs, straps, trunks, links,
port slots, vias and the gate straps beside the devices). Its capacitance is the area and fringe capacitance of
the net's metal to the substrate, the sidewall capacitance to the nearest metal of another net on the same layer
and the overlap capacitance where another net's metal crosses it on the layer above or below, all from the
kit's Magic extraction rules. The metal that the kit's own cells draw is added from the cells' parameters: the
diffusion columns of each finger beside its gate and facing each other across it, and a MIM capacitor's top
plate over its bottom plate. The gate and diffusion capacitance belong to the device models, which the wired
netlist gives the diffusion areas and perimeters that extraction gives them.

The resistance of a net is read the same way on both sides: from the drivers' terminals joined to the loads'
terminals joined, and to the load farthest from the drivers.
"""

import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse import linalg as sparse_linalg

from . import ROOT, design as design_file, netlist as netlist_file
from .layout import generator, geometry
from .layout.generator import CELL, SLOT_LENGTH, layout_plan

CRITICAL = ("inp", "inn", "x1", "x2", "z1", "z2", "outp", "outn")
# the net whose voltage drives each critical net: the gate net of the transistors whose channel drives it, or
# None where the port itself drives the net
DRIVERS = {"inp": None, "inn": None, "x1": "inp", "x2": "inn", "z1": "vz", "z2": "vz", "outp": "x1", "outn": "x2"}
SUPPLIES = ("vss", "vdd")  # the substrate, the wells and the rings end on these
METALS = {"m1": "allm1", "m2": "allm2", "m3": "allm3", "m4": "allm4"}
VIAS = {"via1": ("m2c", "m1", "m2"), "via2": ("m3c", "m2", "m3"), "via3": ("via3", "m3", "m4")}
ORDER = ("m1", "m2", "m3", "m4")
# (edge, layer beyond the edge): the types of the kit's defaultsideoverlap line
SIDEOVERLAPS = {("li", "poly"): ("allli", "allpolynonres"), ("poly", "li"): ("*poly", "allli"), ("m4", "m3"): ("allm4", "allm3")}
EXTRACTED = ROOT / "build" / "extracted" / "miller_opamp.spice"


class WiringError(ValueError):
    pass


# Kit values

def tech_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/magic/sky130A.tech"


@dataclass
class Kit:
    area: dict  # layer: aF/um2 to the substrate
    fringe: dict  # layer: aF/um of edge to the substrate
    sidewall: dict  # layer: (aF, offset um), coupling aF/um = value / (separation + offset)
    overlap: dict  # (upper, lower): aF/um2
    sheet: dict  # layer: ohm/sq
    via: dict  # via layer: ohm per cut
    halo: float  # um, the farthest sidewall coupling
    sideoverlap: dict = field(default_factory=dict)  # (edge layer, layer beyond it): aF/um
    poly_sheet: float = 0.0  # ohm/sq
    poly_contact: float = 0.0  # ohm per licon cut on poly


def kit_values(path=None):
    """The nominal values of the ngspice extraction style of Magic's sky130A.tech: the resist, contact,
    defaultareacap, defaultperimeter, defaultsidewall and defaultoverlap lines of the variants (),(orig),(si)
    blocks of its extract section, and sidehalo."""
    path = Path(path or tech_path())
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: no Magic tech file ({error.strerror}); set PDK_ROOT") from None
    found = defaultdict(dict)
    inside, nominal = False, True
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "extract" and len(words) == 1:
            inside = True
            continue
        if not inside:
            continue
        if words[0] == "end":
            break
        if words[0] == "variants":
            nominal = words[1] == "*" or "()" in words[1].split(",")
            continue
        if not nominal:
            continue
        key = words[0]
        try:
            if key in ("resist", "contact") and len(words) >= 3 and words[2] != "None":
                found[key][words[1].split("/")[0].strip("()")] = float(words[2]) / 1000
            elif key in ("defaultareacap", "defaultperimeter") and len(words) == 4:
                found[key][words[1]] = float(words[3])
            elif key == "defaultsidewall" and len(words) >= 4:
                found[key][words[1]] = (float(words[3]), float(words[4]) if len(words) > 4 else 0.0)
            elif key in ("defaultoverlap", "defaultsideoverlap") and len(words) == 6:
                found[key][words[1], words[3]] = float(words[5])
            elif key == "sidehalo":
                found[key]["halo"] = float(words[1])
        except ValueError:
            raise WiringError(f"{path}: unreadable line {line.strip()!r}") from None
    if not inside:
        raise WiringError(f"{path}: no extract section")

    def value(kind, name):
        if name not in found[kind]:
            raise WiringError(f"{path}: no nominal {kind} value for {name}")
        return found[kind][name]

    kit = Kit({}, {}, {}, {}, {}, {}, value("sidehalo", "halo"))
    for layer, types in METALS.items():
        kit.area[layer] = value("defaultareacap", types)
        kit.fringe[layer] = value("defaultperimeter", types)
        kit.sidewall[layer] = value("defaultsidewall", types)
        kit.sheet[layer] = value("resist", types)
    for upper in ORDER:
        for lower in ORDER[:ORDER.index(upper)]:
            kit.overlap[upper, lower] = value("defaultoverlap", (METALS[upper], METALS[lower]))
    for via, (types, _, _) in VIAS.items():
        kit.via[via] = value("contact", types)
    for pair, types in SIDEOVERLAPS.items():
        kit.sideoverlap[pair] = value("defaultsideoverlap", types)
    kit.sidewall["li"] = value("defaultsidewall", "allli")
    kit.poly_sheet = value("resist", "allpolynonres")
    kit.poly_contact = value("contact", "pc,xpc")
    return kit


# Geometry

@dataclass
class Wire:
    """The estimated wiring of one net: metal per layer, capacitance in fF and resistance in ohm."""
    net: str
    length_um: dict  # layer: total length of its rectangles' long sides
    area_um2: dict  # layer: area of the net's metal
    c_ground_ff: float
    c_coupling_ff: float  # to other nets, routing and inside the kit's cells
    r_ohm: float
    couplings: dict = field(default_factory=dict)  # other net: fF of the routing
    r_farthest_ohm: float = 0.0  # to the load farthest from the drivers
    farthest: str = ""
    inside: dict = field(default_factory=dict)  # (device, other net): fF of the device's own cell
    gates: dict = field(default_factory=dict)  # device whose gate the net drives: ohm of its poly
    sources: dict = field(default_factory=dict)  # a supply's wire: device whose source it feeds: ohm

    @property
    def c_ff(self):
        return self.c_ground_ff + self.c_coupling_ff

    def width_um(self, layer):
        return self.area_um2[layer] / self.length_um[layer] if self.length_um.get(layer) else 0.0

    def scaled(self, c=1.0, r=1.0):
        return replace(self, c_ground_ff=self.c_ground_ff * c, c_coupling_ff=self.c_coupling_ff * c, r_ohm=self.r_ohm * r,
                       couplings={net: value * c for net, value in self.couplings.items()},
                       inside={key: value * c for key, value in self.inside.items()},
                       r_farthest_ohm=self.r_farthest_ohm * r, gates={name: ohm * r for name, ohm in self.gates.items()},
                       sources={name: ohm * r for name, ohm in self.sources.items()})


class Grid:
    """The painted metal of every net on one layer, as a map of net indices over compressed coordinates (nm)."""

    def __init__(self, shapes, nets, xs, ys):
        self.xs, self.ys = xs, ys
        self.cells = np.zeros((len(xs) - 1, len(ys) - 1), dtype=np.int16)
        for net, r in shapes:
            i0, i1 = np.searchsorted(xs, [r.x0, r.x1])
            j0, j1 = np.searchsorted(ys, [r.y0, r.y1])
            self.cells[i0:i1, j0:j1] = nets[net]
        self.dx = np.diff(xs) / 1000
        self.dy = np.diff(ys) / 1000

    def area(self, index):
        return float(self.dx @ (self.cells == index) @ self.dy)

    def perimeter(self, index):
        inside = np.pad(self.cells == index, 1)
        across_x = (inside[1:, 1:-1] != inside[:-1, 1:-1]).sum(axis=0) @ self.dy
        across_y = (inside[1:-1, 1:] != inside[1:-1, :-1]).sum(axis=1) @ self.dx
        return float(across_x + across_y)

    def facing(self, halo_um):
        """[(net a, net b, length um, gap um)] of the nearest facing edges of two nets, both ways."""
        found = []
        for cells, positions, widths in ((self.cells, self.xs, self.dy), (self.cells.T, self.ys, self.dx)):
            lane, place = np.nonzero(cells.T)  # by lane, then by place along it
            labels = cells.T[lane, place]
            after = (lane[1:] == lane[:-1]) & (place[1:] > place[:-1] + 1)
            a, b = labels[:-1][after], labels[1:][after]
            gap = (positions[place[1:][after]] - positions[place[:-1][after] + 1]) / 1000
            keep = (a != b) & (gap < halo_um)
            found += zip(a[keep], b[keep], widths[lane[:-1][after][keep]], gap[keep])
        return found


def drawn(design, netlist_text=None):
    """The plan and the painted rectangles [(net, layer, Rect)] of the design's layout."""
    text = netlist_text or netlist_file.render_netlist(design)
    plan = layout_plan(design, text)
    return plan, generator.draw(plan).shapes


def capacitance(shapes, kit, nets_of_interest):
    """{net: (ground aF, {other net: coupling aF}, {layer: area um2})} from the painted metal."""
    names = sorted({net for net, _, _ in shapes})
    index = {net: k + 1 for k, net in enumerate(names)}
    metal = [(net, layer, r) for net, layer, r in shapes if layer in METALS]
    xs = np.unique([v for _, _, r in metal for v in (r.x0, r.x1)])
    ys = np.unique([v for _, _, r in metal for v in (r.y0, r.y1)])
    grids = {layer: Grid([(net, r) for net, each, r in metal if each == layer], index, xs, ys) for layer in METALS}
    ground = defaultdict(float)
    coupling = defaultdict(lambda: defaultdict(float))
    areas = defaultdict(dict)
    for net in nets_of_interest:
        for layer, grid in grids.items():
            area = grid.area(index[net])
            areas[net][layer] = area
            ground[net] += area * kit.area[layer] + grid.perimeter(index[net]) * kit.fringe[layer]
    wanted = {index[net] for net in nets_of_interest}
    for layer, grid in grids.items():
        value, offset = kit.sidewall[layer]
        for a, b, length, gap in grid.facing(kit.halo):
            if a in wanted:
                coupling[names[a - 1]][names[b - 1]] += value * length / (gap + offset)
            if b in wanted:
                coupling[names[b - 1]][names[a - 1]] += value * length / (gap + offset)
    cell_area = np.outer(grids["m1"].dx, grids["m1"].dy)
    for (upper, lower), value in kit.overlap.items():
        top, bottom = grids[upper].cells, grids[lower].cells
        both = (top > 0) & (bottom > 0) & (top != bottom)
        for a, b, area in zip(top[both], bottom[both], cell_area[both]):
            if a in wanted:
                coupling[names[a - 1]][names[b - 1]] += value * area
            if b in wanted:
                coupling[names[b - 1]][names[a - 1]] += value * area
    for net in nets_of_interest:
        for supply in SUPPLIES:
            ground[net] += coupling[net].pop(supply, 0.0)
    return {net: (ground[net], dict(coupling[net]), areas[net]) for net in nets_of_interest}


def terminals(plan, net):
    """[(name, layer, x, y, driver)] of the net's terminals in the plan: device pins and the port's label."""
    devices = plan["devices"]
    found = []
    for row in plan["rows"]:
        for unit in row.units:
            nodes = devices[unit.device][0]
            for pin in unit.pins():
                if pin.net != net:
                    continue
                driver = (DRIVERS[net] is not None and pin.role in ("drain", "source")
                          and devices[unit.device][1].endswith("_g5v0d10v5") and nodes[1] == DRIVERS[net])
                for k, x in enumerate((pin.x, *pin.joined)):
                    layer, y = pin.layer, pin.y
                    if layer == "m4":
                        y = pin.via_y
                    found.append((f"{unit.name}.{pin.role}{k or ''}", layer, x, y, driver))
    if net in plan["meant"]:
        y = plan["slots"][plan["meant"].index(net)]
        found.append((f"port {net}", "m2", SLOT_LENGTH // 2, y, DRIVERS[net] is None))
    return found


class Network:
    """Resistors between numbered nodes, with nodes joined at no resistance kept as one."""

    def __init__(self):
        self.parent = {}
        self.resistors = []

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def add(self, a, b, ohm):
        if ohm <= 0:
            self.join(a, b)
        else:
            self.resistors.append((a, b, ohm))

    def resistances(self, drivers, loads):
        """(ohm, farthest ohm, farthest load) from the joined drivers: to the joined loads, and to the load
        farthest from them."""
        if not drivers:
            raise WiringError("no driver terminal")
        if not loads:
            raise WiringError("no load terminal")
        for node in drivers[1:]:
            self.join(node, drivers[0])
        ground = self.find(drivers[0])
        edges = defaultdict(set)
        for a, b, _ in self.resistors:
            edges[self.find(a)].add(self.find(b))
            edges[self.find(b)].add(self.find(a))
        reached, todo = {ground}, [ground]
        while todo:
            for other in edges[todo.pop()] - reached:
                reached.add(other)
                todo.append(other)
        cut = [load for load in loads if self.find(load) not in reached]
        if cut:
            raise WiringError(f"no resistive path from the drivers to {', '.join(map(str, cut[:5]))}")
        nodes = sorted(reached, key=str)
        number = {node: k for k, node in enumerate(nodes)}
        entries = defaultdict(float)
        for a, b, ohm in self.resistors:
            a, b = self.find(a), self.find(b)
            if a != b and a in number:
                for node, other in ((a, b), (b, a)):
                    entries[number[node], number[node]] += 1 / ohm
                    entries[number[node], number[other]] -= 1 / ohm
        places = list(entries)
        matrix = sparse.csr_matrix(([entries[place] for place in places],
                                    ([row for row, _ in places], [column for _, column in places])),
                                   shape=(len(nodes), len(nodes)))
        free = [number[node] for node in nodes if node != ground]
        if not free:
            return 0.0, 0.0, loads[0]
        # the network is sparse, so each load's resistance to the drivers comes from a sparse factorisation
        # rather than a dense inverse
        position = {index: k for k, index in enumerate(free)}
        factor = sparse_linalg.splu(matrix[free][:, free].tocsc())
        each = {}
        for load in loads:
            index = number[self.find(load)]
            if index not in position:
                each[load] = 0.0
                continue
            unit = np.zeros(len(free))
            unit[position[index]] = 1.0
            each[load] = float(factor.solve(unit)[position[index]])
        # joined loads: the loads at 1 V over the drivers at 0 V, and the current that flows
        held = {number[self.find(load)] for load in loads} - {number[ground]}
        if not held:
            return 0.0, 0.0, loads[0]
        rest = [index for index in free if index not in held]
        voltage = np.zeros(len(nodes))
        voltage[list(held)] = 1.0
        if rest:
            inside = matrix[rest][:, rest].tocsc()
            driven = -(matrix[rest][:, sorted(held)] @ np.ones(len(held)))
            voltage[rest] = sparse_linalg.splu(inside).solve(np.asarray(driven, float))
        current = float((matrix[number[ground]] @ voltage)[0])
        farthest = max(loads, key=lambda load: each[load])
        return -1 / current, each[farthest], farthest


def resistance(shapes, kit, net, ends):
    """(ohm, load) of the net's painted metal from its joined drivers to its farthest load; ends are its
    terminals [(name, layer, x, y, driver)].

    Each rectangle is a bar along its longer side. Vias, terminals and overlaps with another rectangle of the
    net on the same layer are points on the bars; the bar between two neighbouring points is a resistor."""
    bars = [(layer, r) for each, layer, r in shapes if each == net and layer in METALS]
    vias = [(layer, r) for each, layer, r in shapes if each == net and layer in VIAS]
    points = defaultdict(set)  # bar: positions along it, nm
    network = Network()

    def along(k, x, y):
        layer, r = bars[k]
        return (min(max(x, r.x0), r.x1) if r.width >= r.height else min(max(y, r.y0), r.y1))

    def node(k, x, y):
        position = along(k, x, y)
        points[k].add(position)
        return k, position

    def inside(layer, x, y):
        return [k for k, (each, r) in enumerate(bars) if each == layer and r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1]

    by_layer = defaultdict(list)
    for k, (layer, r) in enumerate(bars):
        by_layer[layer].append(k)
    for layer, ks in by_layer.items():
        for i, a in enumerate(ks):
            ra = bars[a][1]
            for b in ks[i + 1:]:
                rb = bars[b][1]
                x0, x1, y0, y1 = max(ra.x0, rb.x0), min(ra.x1, rb.x1), max(ra.y0, rb.y0), min(ra.y1, rb.y1)
                if x0 <= x1 and y0 <= y1:
                    x, y = (x0 + x1) // 2, (y0 + y1) // 2
                    network.join(node(a, x, y), node(b, x, y))
    for via, r in vias:
        x, y = (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2
        _, lower, upper = VIAS[via]
        below, above = inside(lower, x, y), inside(upper, x, y)
        if not below or not above:
            continue  # a via onto the kit's own metal of a device: its terminal
        for k in below[1:]:
            network.join(node(below[0], x, y), node(k, x, y))
        for k in above[1:]:
            network.join(node(above[0], x, y), node(k, x, y))
        network.add(node(below[0], x, y), node(above[0], x, y), kit.via[via])
    drivers, loads = [], []
    for name, layer, x, y, driver in ends:
        found = inside(layer, x, y)
        if not found and layer == "m1":  # a device's own column: its via1 lands on the metal2 above
            found = inside("m2", x, y)
        if not found:
            raise WiringError(f"{net}: terminal {name} at ({x}, {y}) nm touches no painted metal of the net")
        for k in found[1:]:
            network.join(node(found[0], x, y), node(k, x, y))
        network.join(name, node(found[0], x, y))
        (drivers if driver else loads).append(name)
    for k, positions in points.items():
        layer, r = bars[k]
        width = min(r.width, r.height)
        ordered = sorted(positions)
        for a, b in zip(ordered, ordered[1:]):
            network.add((k, a), (k, b), kit.sheet[layer] * (b - a) / width)
    if not drivers:
        raise WiringError(f"{net}: no driver among its terminals")
    return network.resistances(drivers, loads)


# The kit's own cells

# from sky130A.tcl: gate_to_polycont of the g5v0d10v5 procs, the ruleset's poly_surround, the licon size and
# spacing, the widths of a diffusion column's local interconnect (contact_size) and of its metal1 (mcon_draw's
# 0.03 um each side) and the metal4 of a MIM's top plate (cap_surround 0.2 um less top_surround 0.005 um)
GATE_TO_POLYCONT = {"nfet": 275, "pfet": 320}
POLY_SURROUND = 80
LICON, LICON_SPACE = 170, 170
COLUMN = {"li": 170, "m1": 230}
MIM_INSET = 195
# the least coupling that the search's netlist keeps as a capacitor between two nets
THRESHOLD_FF = 0.5
# the supply in the source of each device that carries the signal current
SOURCED = {"vss": ("m6", "m7"), "vdd": ("m8", "m9", "m5")}


def cells(plan, kind):
    """[(device, cell, nodes)] of every unit of the plan whose cell is of the kind (mos, cap, res)."""
    devices = plan["devices"]
    return [(unit.device, unit.cell, devices[unit.device][0]) for row in plan["rows"] for unit in row.units
            if unit.cell.kind == kind]


def diffusion(plan):
    """{device: {ad, as in um2, pd, ps in um}} of the transistors' diffusion columns, as Magic gives them: a
    column between two gates is 0.29 um wide, as is the one beyond the last gate, and its perimeter runs
    round it, gate edges included."""
    found = defaultdict(lambda: dict.fromkeys(("ad", "as", "pd", "ps"), 0.0))
    for device, cell, _ in cells(plan, "mos"):
        w, l = cell.params["w"] / 1000, cell.params["l"] / 1000
        column = geometry.finger_pitch(cell.params["l"]) / 1000 - l
        for pin in cell.pins:
            if pin.role in ("drain", "source"):
                area, perimeter = ("ad", "pd") if pin.role == "drain" else ("as", "ps")
                found[device][area] += w * column
                found[device][perimeter] += 2 * (w + column)
    return dict(found)


def finger_gate(kit, kind, w, l):
    """Ohm of one finger's poly, from the contact row above the diffusion to the middle of the gate, where
    Magic's resistance extraction puts the gate's terminal, and of the licon cuts across the gate's length."""
    cuts = max(1, (l - 2 * POLY_SURROUND + LICON_SPACE) // (LICON + LICON_SPACE))
    return kit.poly_sheet * (w / 2 + GATE_TO_POLYCONT[kind]) / l + kit.poly_contact / cuts


def gate_resistance(plan, kit, net):
    """{device: ohm} of the transistors whose gates are on the net, their fingers in parallel."""
    conductance = defaultdict(float)
    for device, cell, nodes in cells(plan, "mos"):
        if nodes[1] == net:
            kind = "pfet" if "pfet" in cell.proc else "nfet"
            conductance[device] += cell.params["nf"] / finger_gate(kit, kind, cell.params["w"], cell.params["l"])
    return {device: 1 / value for device, value in conductance.items()}


def cell_couplings(plan, kit, nets):
    """{net: {(device, other net): fF}} of the metal that the kit's cells draw. In a transistor every finger
    has one drain and one source column beside its gate, whose local interconnect fringes onto the gate poly
    (and the poly's edge onto it), and the two columns face each other across the gate on local interconnect
    and metal1. A MIM capacitor's top plate metal4 lies over its bottom plate's metal3."""
    found = defaultdict(lambda: defaultdict(float))

    def add(device, a, b, aff):
        if a == b:
            return
        if a in nets:
            found[a][device, b] += aff / 1000
        if b in nets:
            found[b][device, a] += aff / 1000

    beside = kit.sideoverlap["li", "poly"] + kit.sideoverlap["poly", "li"]
    for device, cell, nodes in cells(plan, "mos"):
        drain, gate, source = nodes[:3]
        w, fingers = cell.params["w"] / 1000, cell.params["nf"]
        pitch = geometry.finger_pitch(cell.params["l"]) / 1000
        across = sum(kit.sidewall[layer][0] / (pitch - width / 1000 + kit.sidewall[layer][1])
                     for layer, width in COLUMN.items())
        add(device, drain, gate, fingers * w * beside)
        add(device, source, gate, fingers * w * beside)
        add(device, drain, source, fingers * w * across)
    for device, cell, nodes in cells(plan, "cap"):
        x, y = (cell.params[key] / 1000 - 2 * MIM_INSET / 1000 for key in ("w", "l"))
        add(device, nodes[0], nodes[1], x * y * kit.overlap["m4", "m3"] + 2 * (x + y) * kit.sideoverlap["m4", "m3"])
    return found


def supply_resistance(plan, shapes, kit, supply, device):
    """Ohm of the supply's painted metal from its port to the device's source columns joined."""
    ends = []
    for row in plan["rows"]:
        for unit in row.units:
            if unit.device != device:
                continue
            for pin in unit.pins():
                if pin.net == supply and pin.role in ("drain", "source"):
                    ends += [(f"{unit.name}.{pin.role}{k or ''}", pin.layer, x, pin.y, False)
                             for k, x in enumerate((pin.x, *pin.joined))]
    if not ends:
        raise WiringError(f"{device} has no channel terminal on {supply}")
    if supply not in plan["meant"]:
        raise WiringError(f"{supply} is not a port")
    ends.append((f"port {supply}", "m2", SLOT_LENGTH // 2, plan["slots"][plan["meant"].index(supply)], True))
    return resistance(shapes, kit, supply, ends)[0]


def estimate(design, netlist_text=None, kit=None, nets=CRITICAL, supplies=SOURCED):
    """{net: Wire} of the critical nets of the design's layout, and of the supplies in the sources of the
    devices that carry the signal."""
    kit = kit or kit_values()
    plan, shapes = drawn(design, netlist_text)
    painted = {net for net, _, _ in shapes}
    missing = [net for net in nets if net not in painted]
    if missing:
        raise WiringError(f"the layout paints no metal for {', '.join(missing)}")
    caps = capacitance(shapes, kit, nets)
    inside = cell_couplings(plan, kit, nets)
    wires = {}
    for net in nets:
        ground, couplings, areas = caps[net]
        lengths = defaultdict(float)
        for each, layer, r in shapes:
            if each == net and layer in METALS:
                lengths[layer] += max(r.width, r.height) / 1000
        ohm, far_ohm, farthest = resistance(shapes, kit, net, terminals(plan, net))
        own = {key: value for key, value in inside[net].items() if key[1] not in SUPPLIES}
        to_supplies = sum(value for key, value in inside[net].items() if key[1] in SUPPLIES)
        wires[net] = Wire(net, dict(lengths), {layer: area for layer, area in areas.items() if area},
                          float(ground) / 1000 + to_supplies, float(sum(couplings.values())) / 1000 + sum(own.values()),
                          ohm, {other: float(value) / 1000 for other, value in sorted(couplings.items())}, far_ohm,
                          farthest, dict(sorted(own.items())), gate_resistance(plan, kit, net))
    for supply, devices in supplies.items():
        wires[supply] = Wire(supply, {}, {}, 0.0, 0.0, 0.0,
                             sources={device: supply_resistance(plan, shapes, kit, supply, device) for device in devices})
    return wires


# The search's netlist

def render(design, wires=None, source="designs/miller_opamp.json", threshold_ff=THRESHOLD_FF, junctions=True):
    """The op-amp's netlist with a pi of each estimated net: the net's drivers on one side of its resistance and
    every load on the other, its capacitance to vss split between the two sides. The resistance sits between
    the driving terminals and the loads because the Miller capacitor's current and the load current both flow
    through the output wiring between m6 and the capacitor, which is what extraction adds to the compensation.

    A coupling of threshold_ff or more to another net is a capacitor between the two nets, half on each side
    of the pi, or between the device's terminals where it lies inside a kit cell; a smaller one goes to vss.
    The gates on a critical net and the sources on a supply of the wires sit behind their own resistors, and
    with junctions every transistor carries the area and perimeter of its diffusion. Without wires the
    netlist is render_netlist's, byte for byte."""
    text = netlist_file.render_netlist(design, source)
    if not wires:
        return text
    lines = text.split("\n")
    if not lines[0].startswith(f"* {CELL}:"):
        raise WiringError(f"the netlist's title line is not the {CELL} one: {lines[0]!r}")
    lines[0] = f"* {CELL}: the search's netlist with estimated wiring, never signed off;" + lines[0][len(f"* {CELL}:"):]
    nets = {net: wire for net, wire in wires.items() if net not in SUPPLIES}
    supplies = {net: wire for net, wire in wires.items() if net in SUPPLIES}
    unknown = sorted(set(nets) - set(DRIVERS))
    if unknown:
        raise WiringError(f"no drivers known for net {', '.join(unknown)}")
    areas = diffusion(layout_plan(design, text)) if junctions else {}
    moved = defaultdict(int)
    terminal = defaultdict(dict)  # device: {net: node of its terminal on the net}
    resistors = []
    for k, line in enumerate(lines):
        words = line.split(" ")
        if not words[0].startswith("x"):
            continue
        device = words[0][1:]
        if len(words) < 6 or not words[5].endswith("_g5v0d10v5"):
            inputs = [net for net in nets if DRIVERS[net] is None and net in words[1:]]
            if inputs:
                raise WiringError(f"{words[0]}: only transistor gates can load the input {inputs[0]}")
            for node in words[1:3]:
                terminal[device].setdefault(node, node)
            continue
        drain, gate, source_node = words[1:4]
        if gate in nets and DRIVERS[gate] is None:
            words[2] = f"{gate}__load"
            moved[gate] += 1
        for position, node in ((1, drain), (3, source_node)):
            if node in nets and DRIVERS[node] == gate:
                words[position] = f"{node}__drive"
                moved[node] += 1
        for position, node in ((1, drain), (2, gate), (3, source_node)):
            terminal[device].setdefault(node, words[position])
        if gate in nets and device in nets[gate].gates:
            resistors.append((f"rgate_{device}", words[2], f"{gate}__{device}", nets[gate].gates[device]))
            words[2] = f"{gate}__{device}"
        for position in (3, 1):
            supply = words[position]
            if supply in supplies and device in supplies[supply].sources:
                resistors.append((f"rsupply_{device}", supply, f"{supply}__{device}", supplies[supply].sources[device]))
                words[position] = f"{supply}__{device}"
                break
        if device in areas:
            words += [f"{key}={value:.5g}" for key, value in areas[device].items()]
        lines[k] = " ".join(words)
    for supply, wire in supplies.items():
        placed = {name[len("rsupply_"):] for name, *_ in resistors if name.startswith("rsupply_")}
        missing = sorted(set(wire.sources) - placed)
        if missing:
            raise WiringError(f"no source of {', '.join(missing)} on {supply} in the netlist")

    sides = {}  # net: (drivers' side, loads' side)
    for net in nets:
        if not moved[net]:
            raise WiringError(f"no device drives or loads net {net} in the netlist")
        sides[net] = (net, f"{net}__load") if DRIVERS[net] is None else (f"{net}__drive", net)
    elements = ["", "* estimated wiring: the drivers' side, the resistance, the loads' side"]
    couplings, done = [], set()
    for net, wire in nets.items():
        ground = wire.c_ground_ff
        for other, value in wire.couplings.items():
            if value < threshold_ff:
                ground += value
            elif frozenset((net, other)) not in done:
                done.add(frozenset((net, other)))
                for side, name in enumerate(("drive", "load")):
                    near = sides[other][side] if other in sides else other
                    couplings.append(f"cwire_{net}_{other}_{name} {sides[net][side]} {near} {value / 2:.4g}f")
        for (device, other), value in wire.inside.items():
            if value < threshold_ff:
                ground += value
            elif (device, frozenset((net, other))) not in done:
                done.add((device, frozenset((net, other))))
                nodes = terminal[device]
                if net not in nodes or other not in nodes:
                    raise WiringError(f"{device} has no terminals on {net} and {other} in the netlist")
                couplings.append(f"ccell_{device}_{net}_{other} {nodes[net]} {nodes[other]} {value:.4g}f")
        near, far = sides[net]
        elements += [f"rwire_{net} {near} {far} {wire.r_ohm:.4g}",
                     f"cwire_{net}_drive {near} vss {ground / 2:.4g}f", f"cwire_{net}_load {far} vss {ground / 2:.4g}f"]
    if couplings:
        elements += ["* couplings between nets, of the routing and inside the kit's cells", *couplings]
    if resistors:
        elements += ["* gate poly and the supplies in the signal's sources",
                     *(f"{name} {a} {b} {ohm:.4g}" for name, a, b, ohm in resistors)]
    end = next(k for k, line in enumerate(lines) if line.startswith(f".ends {CELL}"))
    return "\n".join(lines[:end] + elements + lines[end:])


# The extracted netlist

def read_extracted(text, cell=CELL):
    """(devices [(name, nodes, model)], capacitors [(a, b, F)], resistors [(a, b, ohm)], ports) of the
    .subckt block of a flat extracted netlist."""
    devices, capacitors, resistors, ports = [], [], [], None
    joined = re.sub(r"\n\+", " ", text)
    inside = ended = False
    for number, line in enumerate(joined.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if head == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside:
            continue
        if head[0] in "cr":
            try:
                value = float(words[3])
            except (IndexError, ValueError):
                raise WiringError(f"line {number}: unreadable {head[0].upper()} element {line.strip()!r}") from None
            (capacitors if head[0] == "c" else resistors).append((words[1], words[2], value))
        elif head[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 3:
                raise WiringError(f"line {number}: unreadable device {line.strip()!r}")
            devices.append((words[0], plain[:-1], plain[-1]))
        else:
            raise WiringError(f"line {number}: unknown element {line.strip()!r}")
    if ports is None:
        raise WiringError(f"no .subckt {cell} line")
    if not ended:
        raise WiringError(f"no .ends after .subckt {cell}")
    if not devices:
        raise WiringError(f"the extracted .subckt {cell} holds no devices")
    return devices, capacitors, resistors, ports


def net_of(node):
    return node.split("__", 1)[0]


def extracted_nets(text, nets=CRITICAL):
    """{net: figures} of an extracted netlist: capacitance to the supplies (the substrate and wells), coupling
    to each other net, in fF, and the resistance from the joined drivers to the farthest terminal, in ohm."""
    devices, capacitors, resistors, ports = read_extracted(text)
    result = {}
    for net in nets:
        pieces = {node for element in (capacitors, resistors) for a, b, _ in element for node in (a, b)
                  if net_of(node) == net}
        pieces |= {node for _, nodes, _ in devices for node in nodes if net_of(node) == net}
        if not pieces:
            raise WiringError(f"the extracted netlist has no net {net}")
        ground, coupling = 0.0, defaultdict(float)
        for a, b, farad in capacitors:
            if (net_of(a) == net) == (net_of(b) == net):
                continue
            other = net_of(b) if net_of(a) == net else net_of(a)
            if other in SUPPLIES:
                ground += farad * 1e15
            else:
                coupling[other] += farad * 1e15
        network = Network()
        for a, b, ohm in resistors:
            if net_of(a) == net and net_of(b) == net:
                network.add(a, b, ohm)
            elif (net_of(a) == net) != (net_of(b) == net):
                raise WiringError(f"a resistor joins {a} and {b}, two nets")
        drivers, loads = [], []
        for name, nodes, model in devices:
            for position, node in enumerate(nodes):
                if net_of(node) != net:
                    continue
                channel = model.endswith("_g5v0d10v5") and position in (0, 2)
                driver = DRIVERS[net] is not None and channel and net_of(nodes[1]) == DRIVERS[net]
                (drivers if driver else loads).append(node)
        if net in ports:
            (drivers if DRIVERS[net] is None else loads).append(net)
        try:
            ohm, far_ohm, farthest = network.resistances(sorted(set(drivers)), sorted(set(loads) - set(drivers)))
        except WiringError as error:
            raise WiringError(f"extracted net {net}: {error}") from None
        result[net] = {"c_ground_ff": round(ground, 3), "c_coupling_ff": round(sum(coupling.values()), 3),
                       "c_total_ff": round(ground + sum(coupling.values()), 3), "r_ohm": round(ohm, 3),
                       "r_farthest_ohm": round(far_ohm, 3), "farthest": farthest,
                       "coupling_ff": {other: round(value, 3) for other, value in sorted(coupling.items())}}
    return result


# a schematic device in the flat extracted netlist: its kind, its gate's net and the net of one channel terminal
SIGNATURES = {"m1": ("pfet", "inp", "x1"), "m2": ("pfet", "inn", "x2"), "m5": ("pfet", "vbp", "tail"),
              "m6": ("nfet", "x1", "outp"), "m7": ("nfet", "x2", "outn"), "m8": ("pfet", "vbp", "outp"),
              "m9": ("pfet", "vbp", "outn")}


def extracted_devices(text, signatures=SIGNATURES, sourced=SOURCED):
    """{device: figures} of the fingers that extraction gives each device: the diffusion areas (um2) and
    perimeters (um) on each net, the least resistor on each finger's gate terminal, least and most (ohm), and
    for the devices of sourced the resistance from the supply's port to their source terminals joined."""
    devices, _, resistors, _ = read_extracted(text)
    result = {}
    for name, (kind, gate, channel) in signatures.items():
        fingers = [(nodes, model, values) for nodes, model, values in _parameters(text)
                   if model.endswith(f"{kind}_g5v0d10v5") and net_of(nodes[1]) == gate
                   and channel in (net_of(nodes[0]), net_of(nodes[2]))]
        if not fingers:
            raise WiringError(f"the extracted netlist has no finger of {name} ({kind}, gate {gate}, channel {channel})")
        diffusion = defaultdict(lambda: [0.0, 0.0])
        for nodes, _, values in fingers:
            for node, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
                diffusion[net_of(node)][0] += values[area]
                diffusion[net_of(node)][1] += values[perimeter]
        gates = []
        for nodes, _, _ in fingers:
            touching = [ohm for a, b, ohm in resistors if nodes[1] in (a, b)]
            if not touching:
                raise WiringError(f"{name}: no resistor on the gate terminal {nodes[1]}")
            gates.append(min(touching))
        found = {"fingers": len(fingers),
                 "diffusion": {net: {"area_um2": round(area, 4), "perimeter_um": round(perimeter, 4)}
                               for net, (area, perimeter) in sorted(diffusion.items())},
                 "gate_finger_ohm": [round(min(gates), 3), round(max(gates), 3)]}
        for supply, names in sourced.items():
            if name in names:
                network = Network()
                for a, b, ohm in resistors:
                    if net_of(a) == supply and net_of(b) == supply:
                        network.add(a, b, ohm)
                ends = sorted({node for nodes, _, _ in fingers for node in (nodes[0], nodes[2]) if net_of(node) == supply})
                try:
                    found[f"{supply}_ohm"] = round(network.resistances([supply], ends)[0], 3)
                except WiringError as error:
                    raise WiringError(f"extracted {supply} to {name}: {error}") from None
        result[name] = found
    return result


def _parameters(text):
    """[(nodes, model, {parameter: float})] of the transistors of the extracted netlist."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or "_g5v0d10v5" not in line:
            continue
        plain = [word for word in words[1:] if "=" not in word]
        try:
            values = {key: float(value) for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        except ValueError:
            raise WiringError(f"unreadable device parameters {line.strip()!r}") from None
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise WiringError(f"{words[0]}: no {', '.join(missing)}")
        found.append((plain[:-1], plain[-1], values))
    return found


def fixture(path, commit, command):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"{path}: no extracted netlist ({error.strerror})") from None
    return {
        "generated": f"by {command}; do not edit",
        "layout": f"signoff extract signoff/miller_opamp.toml (rc parasitics) of the layout of commit {commit}",
        "extracted_sha256": hashlib.sha256(text.encode()).hexdigest(),
        "capacitance": "c_ground_ff to vss and vdd (the substrate, the wells and the rings), c_coupling_ff to every "
                       "other net, both the sum of the C elements with one end on a piece of the net",
        "resistance": "r_ohm from the drivers' terminals joined to every other terminal of the net joined, "
                      "r_farthest_ohm to the one farthest from them; the drivers are the channel terminals of the "
                      "transistors whose gate is on the net named in drivers, or the port where that is null",
        "drivers": DRIVERS,
        "nets": extracted_nets(text),
        "devices": extracted_devices(text),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hibit.wiring")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("extracted", help="the critical nets' capacitance and resistance of an extracted netlist")
    one.add_argument("path", nargs="?", default=str(EXTRACTED))
    one.add_argument("--out", default=None)
    one.add_argument("--commit", default=None, help="the commit whose layout was extracted (default HEAD)")
    two = commands.add_parser("estimate", help="the estimated wiring of the design's critical nets")
    two.add_argument("--design", default=str(design_file.PATH))
    args = parser.parse_args(argv)
    if args.command == "extracted":
        commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                               text=True, check=True).stdout.strip()
        command = " ".join(["python -m hibit.wiring", *(argv if argv is not None else sys.argv[1:])])
        found = fixture(args.path, commit, command)
        text = json.dumps(found, indent=1) + "\n"
        if args.out:
            netlist_file.write(args.out, text)
            print(f"wrote {args.out}")
        else:
            sys.stdout.write(text)
        return
    wires = estimate(design_file.load(args.design))
    print(f"{'net':6} {'ground fF':>10} {'coupling fF':>12} {'R ohm':>8} {'farthest ohm':>13}  farthest load")
    for net in CRITICAL:
        wire = wires[net]
        print(f"{net:6} {wire.c_ground_ff:10.2f} {wire.c_coupling_ff:12.2f} {wire.r_ohm:8.1f} {wire.r_farthest_ohm:13.1f}  "
              f"{wire.farthest}")
    for supply in SOURCED:
        print(f"{supply} in the sources: " + ", ".join(f"{device} {ohm:.1f} ohm" for device, ohm in wires[supply].sources.items()))


if __name__ == "__main__":
    main()
