"""Renders the op-amp's netlist and the benches from their Jinja2 templates."""

from pathlib import Path

import jinja2

from . import ROOT, design as design_file

TEMPLATES = ROOT / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render_netlist(design, source="designs/miller_opamp.json"):
    template = environment().get_template("miller_opamp.spice.j2")
    return template.render(devices=design["devices"], ports=design["ports"], source=source)


def ports_of(text, cell="miller_opamp"):
    """The port order of the .subckt line: the one port table of the block."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"no .subckt {cell} line")


def render_bench(name, design):
    template = environment().get_template(f"benches/{name}.sp.j2")
    return template.render(design=design, ports=design["ports"])


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
