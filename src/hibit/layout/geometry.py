"""Where the kit's Magic generators put things, in nm, in the frame of the cell they draw.

The formulas follow the procs of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl (mos_draw and mos_device,
res_draw and res_device, cap_draw and cap_device) for the options the generator uses: MOS with guard 0,
topc 1, botc 0 and vias on every contact; resistors with guard 0 and vias; a single MIM capacitor. The
Tcl script checks each cell's bounding box against `bbox` when Magic draws it, and stops if they differ,
so a kit that draws otherwise fails loudly instead of giving shifted wiring.
"""

from dataclasses import dataclass, field, replace

GRID = 5  # nm, the manufacturing grid and Magic's internal unit here

# xhigh_po comes in fixed widths, each its own device in the kit
XHIGH_PO = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}
MIM_MAX = 30000  # the kit's generator draws sides up to 30 um
MIM_CLEAR = 1250  # from a bottom plate's edge to unrelated metal3


class GeometryError(ValueError):
    pass


def nm(microns, what="size", step=10):
    """A size in um as whole nm on a grid of `step` nm (10 keeps every half size on the 5 nm grid)."""
    value = round(microns * 1000)
    if abs(value - microns * 1000) > 0.5 or value % step:
        raise GeometryError(f"{what} {microns} um is not a multiple of {step / 1000:g} um")
    return value


def half(value):
    if value % (2 * GRID):
        raise GeometryError(f"{value} nm has no half on the {GRID} nm grid")
    return value // 2


@dataclass
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass
class Pin:
    """A terminal: where a wire stack starts, on `layer` (m1, m3 or m4), and the net it carries."""
    net: str
    x: int
    y: int
    layer: str = "m1"
    role: str = ""
    via_y: int = None  # an m4 terminal: where it drops to metal3
    down_y: int = None  # where a stub down to the channel below starts, if the terminal reaches there
    side: str = "up"
    joined: tuple = ()  # x of further terminals of the net strapped to this one on metal2


@dataclass
class Cell:
    """One generated cell: the kit's proc and parameters, and what the wiring needs to know of it."""
    proc: str
    params: dict
    bbox: Rect  # as Magic reports the instance (paint only, no implants)
    footprint: Rect  # bbox and the generator's own paint around it
    pins: list
    paint: list = field(default_factory=list)  # (layer, Rect, net) painted beside the cell, in its frame
    kind: str = "mos"
    first_gate: int = None  # a MOS: x of its first gate, under the metal1 strap of the gates

    def key(self):
        return (self.proc, tuple(sorted(self.params.items())))

    def mirrored(self):
        """The cell flipped left to right about its origin, as Magic's sideways flips it about the centre of a
        bounding box that is symmetric about the origin."""
        if self.bbox.x0 != -self.bbox.x1:
            raise GeometryError(f"{self.proc}: a bounding box off centre can't be flipped in place")
        pins = [replace(p, x=-p.x, joined=tuple(-x for x in p.joined)) for p in self.pins]
        paint = [(layer, _flipped(r), net) for layer, r, net in self.paint]
        first_gate = None if self.first_gate is None else -self.first_gate
        return replace(self, footprint=_flipped(self.footprint), pins=pins, paint=paint, first_gate=first_gate)


def _flipped(r):
    return Rect(-r.x1, r.y0, -r.x0, r.y1)


def _round_away(value):
    """Magic rounds a move of half a grid step away from zero."""
    steps = abs(value) / GRID
    whole = int(steps + 0.5)
    return whole * GRID if value >= 0 else -whole * GRID


def finger_pitch(l):
    return l + 290


def mos(kind, w, l, nf, nets, drain_inside=False):
    """A thick-oxide MOS of nf fingers of width w and length l (nm); nets = (d, g, s). The drain takes the even
    columns, the two outer ones among them, unless drain_inside."""
    if kind not in ("nfet", "pfet"):
        raise GeometryError(f"no MOS kind {kind}")
    d, g, s = nets
    gpc = 275 if kind == "nfet" else 320  # gate_to_polycont
    dx = finger_pitch(l)  # shared diffusion contacts
    yc = -_round_away((gpc + 35) / 2)  # centre of the diffusion
    hw, hl = half(w), half(l)
    span = (nf - 1) * dx  # between the first and last gate centres
    if kind == "nfet":
        bbox = Rect(-half(span) - hl - 290, yc - hw - 130, half(span) + hl + 290, yc + hw + gpc + 165)
    else:  # the n-well that the generator paints 0.18 um around diffusion and poly
        bbox = Rect(-half(span) - hl - 470, yc - hw - 310, half(span) + hl + 470, yc + hw + gpc + 180)
    columns = [-half(nf * dx) + j * dx for j in range(nf + 1)]
    gates = [-half(span) + i * dx for i in range(nf)]
    y_gate = yc + hw + gpc
    x_gate = columns[-1] + 950
    # metal1 covers each diffusion column over the full finger width, so a column can be left at either end
    outer, inner = ((s, "source"), (d, "drain")) if drain_inside else ((d, "drain"), (s, "source"))
    pins = []
    for j, x in enumerate(columns):
        net, role = outer if j % 2 == 0 else inner
        pins.append(Pin(net, x, yc + hw - 200, "m1", role, down_y=yc - hw + 200))
    pins.append(Pin(g, x_gate, y_gate, "m1", "gate"))
    strap = Rect(gates[0] - hl + 20, y_gate - 115, x_gate + 180, y_gate + 115)
    footprint = Rect(bbox.x0, bbox.y0, max(bbox.x1, x_gate + 200), max(bbox.y1, y_gate + 200))
    proc = f"sky130::sky130_fd_pr__{kind}_g5v0d10v5"
    params = {"w": w, "l": l, "nf": nf, "m": 1, "guard": 0, "topc": 1, "botc": 0}
    return Cell(proc, params, bbox, footprint, pins, [("m1", strap, g)], "mos", gates[0])


def resistor(w, l, nets):
    """An xhigh_po resistor of width w and length l (nm), upright; nets = (top end, bottom end)."""
    if w not in XHIGH_PO:
        raise GeometryError(f"res_xhigh_po has no width {w / 1000:g} um; the kit's are "
                            + ", ".join(f"{each / 1000:g}" for each in XHIGH_PO))
    if l - 160 < 350:
        raise GeometryError(f"res_xhigh_po l {l / 1000:g} um: the kit draws l less 0.16 um, under the 0.35 um the rules allow; "
                            "give l of 0.51 um or more")
    top, bottom = nets
    hl = half(l - 160)  # the generator draws l less 2 x 0.08 um (l_delta)
    hw = half(w)
    bbox = Rect(-hw, -(hl + 2160), hw, hl + 2160)
    wide = (w - 160) >= 1985  # mcon_draw grows the metal across the longer side
    side = hw - (20 if wide else 50)
    y_pin = hl + 1080
    paint = []
    if side >= 580:  # room for two stacks side by side on the end contacts
        pins = [Pin(top, 400, y_pin, "m1", "top"), Pin(bottom, -400, -y_pin, "m1", "bottom", down_y=-y_pin)]
        footprint = bbox
    else:  # take the bottom end out to the left, beside the body
        x_out = -hw - 700
        paint.append(("m1", Rect(x_out - 180, -y_pin - 130, 0, -y_pin + 130), bottom))
        pins = [Pin(top, 0, y_pin, "m1", "top"), Pin(bottom, x_out, -y_pin, "m1", "bottom", down_y=-y_pin)]
        footprint = Rect(x_out - 200, bbox.y0, bbox.x1, bbox.y1)
    proc = f"sky130::sky130_fd_pr__res_xhigh_po_{XHIGH_PO[w]}"
    params = {"w": w, "l": l, "m": 1, "nx": 1, "guard": 0}
    return Cell(proc, params, bbox, footprint, pins, paint, "res")


def mim(w, l, nets):
    """A cap_mim_m3_1 of sides w (x) and l (y) in nm; nets = (top plate, bottom plate)."""
    for side in (w, l):
        if not 2000 <= side <= MIM_MAX:
            raise GeometryError(f"cap_mim_m3_1 side {side / 1000:g} um is outside the generator's 2 to 30 um")
    top, bottom = nets
    hw, hl = half(w), half(l)
    cx = -730  # the bottom plate's contact on the right shifts the capacitor left
    bbox = Rect(-hw - 930, -hl - 200, hw + 930, hl + 200)
    x_bottom = cx + hw + 1400
    # other metal3 keeps 1.2 um from the bottom plate (capm.2b) and 1.34 um from the capacitor (capm.11)
    pins = [Pin(top, cx, 0, "m4", "top", bbox.y1 + MIM_CLEAR + 250), Pin(bottom, x_bottom, hl, "m3", "bottom")]
    footprint = Rect(bbox.x0, bbox.y0 - MIM_CLEAR - 100, bbox.x1, bbox.y1 + MIM_CLEAR + 600)
    proc = "sky130::sky130_fd_pr__cap_mim_m3_1"
    params = {"w": w, "l": l, "nx": 1, "ny": 1}
    return Cell(proc, params, bbox, footprint, pins, [], "cap")
