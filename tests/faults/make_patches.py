"""Writes the fault patches of signoff/miller_opamp.toml against the committed design file and template.

Run it after every change of either file: python3 tests/faults/make_patches.py [FOLDER]
"""

import difflib
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = "designs/miller_opamp.json"
TEMPLATE = "templates/miller_opamp.spice.j2"

# the layout generator draws MIM sides and finger widths on 10 nm, which is on the kit's 5 nm grid as well
GRID_NM = 10


def snapped_down(microns):
    """A size in um snapped down onto the generator's grid, so that a fault is never milder than its name."""
    return math.floor(round(microns * 1000, 6) / GRID_NM) * GRID_NM / 1000


def quarter_capacitor(device):
    device.update(w=snapped_down(device["w"] / 2), l=snapped_down(device["l"] / 2))


def halve_transistor(device):
    """Halves the count of fingers when it is even, else the finger width, snapped down."""
    if device["nf"] % 2 == 0:
        device.update(w=round(device["w"] / 2, 6), nf=device["nf"] // 2)
    else:
        device.update(w=round(snapped_down(device["w"] / device["nf"] / 2) * device["nf"], 6))


def area(device):
    return device["w"] * device["l"]


DESIGN_FAULTS = {
    "miller_quarter": ("the Miller capacitors cc1 and cc2 are cut to a quarter of their area",
                       "The phase_margin row must fail on it.", ("cc1", "cc2"), quarter_capacitor, area),
    "tail_halved": ("the tail m5 is halved, so the tail current falls to half",
                    "The gbw row must fail on it.", ("m5",), halve_transistor, lambda device: device["w"]),
    "pair_width_halved": ("the input pair m1 and m2 is halved in width at the same current",
                          "The input_noise row should fail on it; signoff/pending says whether this design can trip it.",
                          ("m1", "m2"), halve_transistor, lambda device: device["w"]),
}


def patch(path, before, after, words):
    diff = difflib.unified_diff(before.splitlines(keepends=True), after.splitlines(keepends=True), f"a/{path}", f"b/{path}")
    return f"Deliberate test bug: {words}\n" + "".join(diff)


def main(folder):
    text = (ROOT / DESIGN).read_text()
    for name, (what, must, devices, change, measure) in DESIGN_FAULTS.items():
        design = json.loads(text)
        ratios = []
        for device in devices:
            before = measure(design["devices"][device])
            change(design["devices"][device])
            ratios.append(f"{device} {measure(design['devices'][device]) / before:.4f}")
        words = f"{what}.\nOn the layout grid the ratio reached is {', '.join(ratios)}.\n{must}"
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
