"""Guesses at the block's inner nodes for the benches' first operating point, from the schematic itself.

The schematic of the design file is solved at the typical corner and 27 C at the two ends of the supply range,
and each inner node's guess is the straight line through its two voltages, as a function of vdd. On the
extracted netlist Newton then reaches the operating point from these guesses in about ten iterations, where
without them ngspice needs gmin stepping, about 2,000 iterations and most of a bench run's time."""

import hashlib
import json
import math
import re
import tempfile
from pathlib import Path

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


def lines(solved):
    """{node: (offset, slope)} of the straight line in vdd through the voltages solved at each supply."""
    if len(solved) != 2:
        raise GuessError(f"guesses need solves at two supplies, got {len(solved)}")
    (low, at_low), (high, at_high) = sorted(solved.items())
    if at_low.keys() != at_high.keys():
        raise GuessError("the two solves hold different nodes")
    found = {}
    for node in at_low:
        first, second = at_low[node], at_high[node]
        if not (math.isfinite(first) and math.isfinite(second)):
            raise GuessError(f"node {node} has no voltage at both supplies")
        slope = (second - first) / (high - low)
        found[node] = (round(first - slope * low, 4), round(slope, 4))
    return found


def solve(design, folder=None):
    """{node: (offset, slope)} for the design, solved on its schematic; the same design is solved once."""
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
        path = netlist.write(work / "guesses.sp", deck)
        for vdd in SUPPLIES:
            condition = conditions.Condition(typical.corner, typical.process, typical.rc, vdd, TEMP)
            try:
                found = runner.run(path, work / f"{vdd:g}V", spice, condition)
            except runner.RunError as error:
                raise GuessError(f"the schematic's operating point at {vdd:g} V failed: {error}") from None
            missing = [node for node in nodes if f"node_{node}" not in found]
            if missing:
                raise GuessError(f"the schematic's operating point at {vdd:g} V printed no {', '.join(missing)}")
            solved[vdd] = {node: found[f"node_{node}"] for node in nodes}
    _cache[key] = lines(solved)
    return _cache[key]
