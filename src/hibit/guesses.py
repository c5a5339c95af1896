"""Guesses at the block's inner nodes for the benches' first operating point, from the schematic itself.

The schematic of the design file is solved at the typical corner and 27 C at the two ends of the supply range
with the inputs at the design's vicm, and once more at the low supply with the inputs at the far end of the input
range. Each inner node's guess is the plane through its three voltages, in vdd and vicm. On the extracted
netlist Newton then reaches the operating point from these guesses in about ten iterations, where without them
ngspice needs gmin stepping, about 2,000 iterations and most of a bench run's time. The tail follows the inputs,
and a guess in vdd alone left it 0.3 V low with the inputs at 1.2 V, where gmin stepping was needed again."""

import hashlib
import json
import math
import re
import tempfile
from pathlib import Path

import numpy as np

from . import conditions, design as design_file, netlist, runner

SUPPLIES = (3.0, 3.6)
TEMP = 27.0
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
_cache = {}


class GuessError(RuntimeError):
    pass


def inner_nodes(text, ports=design_file.PORTS):
    """Every net of the block's netlist that is not a port, in the order first met."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise GuessError(f"no kit device on the line '{line}'")
        for node in words[1:model]:
            if not NAME.match(node):
                raise GuessError(f"net '{node}' on the line '{line}' cannot be guessed by name")
            if node not in ports and node not in found:
                found.append(node)
    if not found:
        raise GuessError("the netlist has no inner nets")
    return found


def planes(solved):
    """{node: (offset, vdd slope, vicm slope)} of the plane through the voltages solved at three (vdd, vicm)."""
    if len(solved) != 3:
        raise GuessError(f"guesses need solves at three points, got {len(solved)}")
    at = sorted(solved)
    basis = np.array([[1.0, vdd, vicm] for vdd, vicm in at])
    if abs(np.linalg.det(basis)) < 1e-9:
        raise GuessError(f"the solves at {at} lie on one line")
    nodes = solved[at[0]].keys()
    if any(solved[point].keys() != nodes for point in at):
        raise GuessError("the solves hold different nodes")
    found = {}
    for node in nodes:
        voltages = [solved[point][node] for point in at]
        if not all(math.isfinite(volts) for volts in voltages):
            raise GuessError(f"node {node} has no voltage at every point")
        found[node] = tuple(round(float(value), 4) for value in np.linalg.solve(basis, voltages))
    return found


def points(vicm):
    """The (vdd, vicm) of the three solves."""
    far = max(design_file.INPUT_RANGE, key=lambda end: (round(abs(end - vicm), 6), end))
    return [(SUPPLIES[0], vicm), (SUPPLIES[1], vicm), (SUPPLIES[0], far)]


def solve(design, folder=None):
    """{node: (offset, vdd slope, vicm slope)} for the design, solved on its schematic; the same design is solved
    once."""
    key = hashlib.sha256(json.dumps(design, sort_keys=True).encode()).hexdigest()
    if key in _cache:
        return _cache[key]
    text = netlist.render_netlist(design)
    nodes = inner_nodes(text)
    deck = netlist.render_bench("ac", design, inner={}, probe=nodes)
    typical = conditions.typical()
    solved = {}
    with tempfile.TemporaryDirectory(dir=folder) as work:
        work = Path(work)
        spice = netlist.write(work / "miller_opamp.spice", text)
        for vdd, vicm in points(design["vicm"]):
            # the last .param wins, so the inputs move to this point's vicm
            path = netlist.write(work / f"guesses_{vicm:g}.sp", netlist.at_vicm(deck, vicm))
            condition = conditions.Condition(typical.corner, typical.process, typical.rc, vdd, TEMP)
            where = f"{vdd:g} V and vicm {vicm:g} V"
            try:
                found = runner.run(path, work / f"{vdd:g}V_{vicm:g}", spice, condition)
            except runner.RunError as error:
                raise GuessError(f"the schematic's operating point at {where} failed: {error}") from None
            missing = [node for node in nodes if f"node_{node}" not in found]
            if missing:
                raise GuessError(f"the schematic's operating point at {where} printed no {', '.join(missing)}")
            solved[vdd, vicm] = {node: found[f"node_{node}"] for node in nodes}
    _cache[key] = planes(solved)
    return _cache[key]
