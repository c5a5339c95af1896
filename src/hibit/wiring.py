"""Estimates the wiring of the op-amp's critical nets from the layout generator's plan, without Magic, and reads
the same figures from an extracted netlist.

The estimate takes every rectangle that the generator paints for a net (tracks, stubs, straps, trunks, links,
port slots, vias and the gate straps beside the devices). Its capacitance is the area and fringe capacitance of
the net's metal to the substrate, the sidewall capacitance to the nearest metal of another net on the same layer
and the overlap capacitance where another net's metal crosses it on the layer above or below, all from the
kit's Magic extraction rules. The metal that the kit's own cells draw inside a device (diffusion columns, gate
poly and its contacts, a MIM capacitor's plates) is left out, as are the gate and diffusion capacitance, which
belong to the device models.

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
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ROOT, design as design_file, netlist as netlist_file
from .layout import generator
from .layout.generator import CELL, SLOT_LENGTH, layout_plan

CRITICAL = ("inp", "inn", "x1", "x2", "z1", "z2", "outp", "outn")
# the net whose voltage drives each critical net: the gate net of the transistors whose channel drives it, or
# None where the port itself drives the net
DRIVERS = {"inp": None, "inn": None, "x1": "inp", "x2": "inn", "z1": "vz", "z2": "vz", "outp": "x1", "outn": "x2"}
SUPPLIES = ("vss", "vdd")  # the substrate, the wells and the rings end on these
METALS = {"m1": "allm1", "m2": "allm2", "m3": "allm3", "m4": "allm4"}
VIAS = {"via1": ("m2c", "m1", "m2"), "via2": ("m3c", "m2", "m3"), "via3": ("via3", "m3", "m4")}
ORDER = ("m1", "m2", "m3", "m4")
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
            elif key == "defaultoverlap" and len(words) == 6:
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
    return kit


# Geometry

@dataclass
class Wire:
    """The estimated wiring of one net: metal per layer, capacitance in fF and resistance in ohm."""
    net: str
    length_um: dict  # layer: total length of its rectangles' long sides
    area_um2: dict  # layer: area of the net's metal
    c_ground_ff: float
    c_coupling_ff: float
    r_ohm: float
    couplings: dict = field(default_factory=dict)  # other net: fF
    r_farthest_ohm: float = 0.0  # to the load farthest from the drivers
    farthest: str = ""

    @property
    def c_ff(self):
        return self.c_ground_ff + self.c_coupling_ff

    def width_um(self, layer):
        return self.area_um2[layer] / self.length_um[layer] if self.length_um.get(layer) else 0.0

    def scaled(self, c=1.0, r=1.0):
        return Wire(self.net, self.length_um, self.area_um2, self.c_ground_ff * c, self.c_coupling_ff * c, self.r_ohm * r,
                    {net: value * c for net, value in self.couplings.items()}, self.r_farthest_ohm * r, self.farthest)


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
        matrix = np.zeros((len(nodes), len(nodes)))
        for a, b, ohm in self.resistors:
            a, b = self.find(a), self.find(b)
            if a != b and a in number:
                for node, other in ((a, b), (b, a)):
                    matrix[number[node], number[node]] += 1 / ohm
                    matrix[number[node], number[other]] -= 1 / ohm
        free = [number[node] for node in nodes if node != ground]
        if not free:
            return 0.0, 0.0, loads[0]
        inverse = np.linalg.inv(matrix[np.ix_(free, free)])
        diagonal = dict(zip(free, np.diag(inverse)))
        each = {load: float(diagonal.get(number[self.find(load)], 0.0)) for load in loads}
        # joined loads: the loads at 1 V over the drivers at 0 V, and the current that flows
        held = {number[self.find(load)] for load in loads} - {number[ground]}
        if not held:
            return 0.0, 0.0, loads[0]
        rest = [index for index in free if index not in held]
        voltage = np.zeros(len(nodes))
        voltage[list(held)] = 1.0
        if rest:
            voltage[rest] = np.linalg.solve(matrix[np.ix_(rest, rest)], -matrix[np.ix_(rest, list(held))] @ np.ones(len(held)))
        current = float(matrix[number[ground]] @ voltage)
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


def estimate(design, netlist_text=None, kit=None, nets=CRITICAL):
    """{net: Wire} of the critical nets of the design's layout."""
    kit = kit or kit_values()
    plan, shapes = drawn(design, netlist_text)
    painted = {net for net, _, _ in shapes}
    missing = [net for net in nets if net not in painted]
    if missing:
        raise WiringError(f"the layout paints no metal for {', '.join(missing)}")
    caps = capacitance(shapes, kit, nets)
    wires = {}
    for net in nets:
        ground, couplings, areas = caps[net]
        lengths = defaultdict(float)
        for each, layer, r in shapes:
            if each == net and layer in METALS:
                lengths[layer] += max(r.width, r.height) / 1000
        ohm, far_ohm, farthest = resistance(shapes, kit, net, terminals(plan, net))
        wires[net] = Wire(net, dict(lengths), {layer: area for layer, area in areas.items() if area},
                          float(ground) / 1000, float(sum(couplings.values())) / 1000, ohm,
                          {other: float(value) / 1000 for other, value in sorted(couplings.items())}, far_ohm, farthest)
    return wires


# The search's netlist

def render(design, wires=None, source="designs/miller_opamp.json"):
    """The op-amp's netlist with a pi of each estimated net: the net's drivers on one side of its resistance and
    every load on the other, half the capacitance to vss on each side. The resistance sits between the driving
    terminals and the loads because the Miller capacitor's current and the load current both flow through the
    output wiring between m6 and the capacitor, which is what extraction adds to the compensation. Without
    wires the netlist is render_netlist's, byte for byte."""
    text = netlist_file.render_netlist(design, source)
    if not wires:
        return text
    lines = text.split("\n")
    if not lines[0].startswith(f"* {CELL}:"):
        raise WiringError(f"the netlist's title line is not the {CELL} one: {lines[0]!r}")
    lines[0] = f"* {CELL}: the search's netlist with estimated wiring, never signed off;" + lines[0][len(f"* {CELL}:"):]
    unknown = sorted(set(wires) - set(DRIVERS))
    if unknown:
        raise WiringError(f"no drivers known for net {', '.join(unknown)}")
    moved = defaultdict(int)
    for k, line in enumerate(lines):
        words = line.split(" ")
        if not words[0].startswith("x"):
            continue
        if len(words) < 6 or not words[5].endswith("_g5v0d10v5"):
            inputs = [net for net in wires if DRIVERS[net] is None and net in words[1:]]
            if inputs:
                raise WiringError(f"{words[0]}: only transistor gates can load the input {inputs[0]}")
            continue
        drain, gate, source_node = words[1:4]
        if gate in wires and DRIVERS[gate] is None:
            words[2] = f"{gate}_load"
            moved[gate] += 1
        for position, node in ((1, drain), (3, source_node)):
            if node in wires and DRIVERS[node] == gate:
                words[position] = f"{node}_drive"
                moved[node] += 1
        lines[k] = " ".join(words)
    elements = ["", "* estimated wiring: the drivers' side, the resistance, the loads' side"]
    for net, wire in wires.items():
        if not moved[net]:
            raise WiringError(f"no device drives or loads net {net} in the netlist")
        near, far = (net, f"{net}_load") if DRIVERS[net] is None else (f"{net}_drive", net)
        half = wire.c_ff / 2
        elements += [f"rwire_{net} {near} {far} {wire.r_ohm:.4g}",
                     f"cwire_{net}_drive {near} vss {half:.4g}f", f"cwire_{net}_load {far} vss {half:.4g}f"]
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
    for net, wire in wires.items():
        print(f"{net:6} {wire.c_ground_ff:10.2f} {wire.c_coupling_ff:12.2f} {wire.r_ohm:8.1f} {wire.r_farthest_ohm:13.1f}  "
              f"{wire.farthest}")


if __name__ == "__main__":
    main()
