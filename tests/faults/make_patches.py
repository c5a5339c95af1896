"""Writes the fault patches of signoff/miller_opamp.toml against the committed design file and template.

Run it after every change of either file: python3 tests/faults/make_patches.py [FOLDER]
"""

import difflib
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = "designs/miller_opamp.json"
TEMPLATE = "templates/miller_opamp.spice.j2"

DESIGN_FAULTS = {
    "miller_quarter": ("the Miller capacitors cc1 and cc2 are cut to a quarter of their area.\nThe phase_margin row must fail on it.",
                       lambda devices: [devices[name].update(w=devices[name]["w"] / 2, l=devices[name]["l"] / 2) for name in ("cc1", "cc2")]),
    "tail_halved": ("the tail m5 is halved, so the tail current falls to half.\nThe gbw row must fail on it.",
                    lambda devices: devices["m5"].update(w=devices["m5"]["w"] / 2, nf=devices["m5"]["nf"] // 2)),
    "pair_width_halved": ("the input pair m1 and m2 is halved in width at the same current.\n"
                          "The input_noise row should fail on it; signoff/pending says whether this design can trip it.",
                          lambda devices: [devices[name].update(w=devices[name]["w"] / 2, nf=devices[name]["nf"] // 2) for name in ("m1", "m2")]),
}


def patch(path, before, after, words):
    diff = difflib.unified_diff(before.splitlines(keepends=True), after.splitlines(keepends=True), f"a/{path}", f"b/{path}")
    return f"Deliberate test bug: {words}\n" + "".join(diff)


def main(folder):
    text = (ROOT / DESIGN).read_text()
    for name, (words, change) in DESIGN_FAULTS.items():
        design = json.loads(text)
        change(design["devices"])
        (folder / f"{name}.patch").write_text(patch(DESIGN, text, json.dumps(design, indent=1) + "\n", words))
    template = (ROOT / TEMPLATE).read_text()
    line = ".subckt miller_opamp {{ ports | join(' ') }}"
    swapped = ".subckt miller_opamp vdd vss outp inn inp outn vcm ph1 ph2 cmfb"
    if line not in template:
        raise SystemExit(f"{TEMPLATE} has no line {line!r}")
    words = ("inp and outp are swapped on the .subckt line of the op-amp template.\n"
             "The layout places its pin labels by position from this line, so lvs must fail.")
    (folder / "ports_swapped.patch").write_text(patch(TEMPLATE, template, template.replace(line, swapped), words))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "tests/faults")
