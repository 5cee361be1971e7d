#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loads.py   arrsteer_loads layout, two mirrored reflection loads
# ----------------------------------------------------------------------
import os
import sys

import klayout.db as db

#==== sizes (um) =========================================================

DCBLOCK_W      = 33.50
DCBLOCK_L      = 33.50
BYPASS_W       = 50.0
BYPASS_L       = 50.0
BYPASS_COUNT   = 3

FINGER_W       = 5.0
FINGER_L       = 0.55
FINGERS        = 46
VARACTORS_A1   = 1
VARACTORS_A2   = 2

RBIAS_W        = 0.35
RBIAS_L        = 42.0

OUTPUT         = "build/gds/arrsteer_loads.gds"

#==== layers =============================================================

LAYERS = {
    "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "nsdm":  (93, 44),
    "psdm":  (94, 20), "rpm":   (86, 20), "polyres": (66, 13),
    "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "via2":  (69, 44),
    "met3":  (70, 20), "via3":  (70, 44), "met4":  (71, 20),
    "capm":  (89, 44), "nwell": (64, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5),
          "met3": (70, 5), "met4": (71, 5)}

# cut: size, space, enclosure by the metals above and below
CUTS = {
    "mcon": (0.17, 0.19, 0.06),
    "via":  (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.09),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIA_OF = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
        self.text = {name: layout.layer(*ld) for name, ld in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                      snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def label(self, layer, name, x, y):
        self.cell.shapes(self.text[layer]).insert(
            db.DText(name, db.DTrans(snap(x), snap(y))))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin_x, margin_y=None):
        """Centred array of square cuts inside a box less its margins."""
        if margin_y is None:
            margin_y = margin_x
        pitch = size + space
        spans = []
        for low, high, margin in ((x1, x2, margin_x), (y1, y2, margin_y)):
            room = high - low - 2 * margin
            count = int((room - size) / pitch + 1e-6) + 1
            if room < size - 1e-9:
                raise ValueError(f"{layer}: no room for a cut in {x1},{y1},{x2},{y2}")
            start = low + (high - low - (count - 1) * pitch - size) / 2
            spans.append([snap(start + k * pitch) for k in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.box(layer, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Metal pads from lower to upper with every cut between."""
        first, last = STACK.index(lower), STACK.index(upper)
        for level in STACK[first:last + 1]:
            self.box(level, x1, y1, x2, y2)
        for level in STACK[first:last]:
            cut = VIA_OF[level]
            size, space, margin = CUTS[cut]
            self.cuts(cut, x1, y1, x2, y2, size, space, margin)


#==== varactor array =====================================================

STRIP      = 0.29  # source-drain diffusion between gates and at the ends
GATE_REACH = 0.19  # diffusion edge to the gate contact row
TAP_GAP    = GATE_REACH + 0.61
TAP_H      = 0.41

# The source-drain metal stops short of both diffusion edges, where it
# would face the gate bars, and li carries the last micron. This takes
# about 57 fF of fixed capacitance to VRET off the six arrays.
SD_TRIM    = 1.0
SPINE_VRET = (-4.0, -3.0)
SPINE_VSS  = (-6.0, -5.0)


def array_width(fingers):
    return fingers * FINGER_L + (fingers + 1) * STRIP


def array_pitch():
    return FINGER_W + 2 * TAP_GAP + TAP_H


def varactor(canvas, x0, y0, fingers, last=True):
    """One gate-on-VRET varactor, diffusion corner at (x0, y0).

    Fingers are contacted at both ends of the poly. A dummy poly is placed
    beyond each end of the diffusion and tied to the gate bars. The tap
    strip above is shared with the next array up, so it is drawn only when
    last is set.
    """
    c = canvas
    w, l = FINGER_W, FINGER_L
    pitch = l + STRIP
    width = array_width(fingers)

    # diffusion and implant
    c.box("diff", x0, y0, x0 + width, y0 + w)
    c.box("nsdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)

    # gates and dummies
    gates = [x0 + STRIP + k * pitch for k in range(fingers)]
    dummies = [x0 - 0.08 - l, x0 + width + 0.08]
    reach = GATE_REACH
    for gx in gates + dummies:
        c.box("poly", gx, y0 - reach - 0.25, gx + l, y0 + w + reach + 0.25)
        for yc in (y0 - reach - 0.17, y0 + w + reach):
            c.box("licon", gx + l / 2 - 0.085, yc, gx + l / 2 + 0.085, yc + 0.17)
            c.box("mcon", gx + l / 2 - 0.085, yc, gx + l / 2 + 0.085, yc + 0.17)
    left = dummies[0] + l / 2 - 0.085
    right = dummies[1] + l / 2 + 0.085
    for yc in (y0 - reach - 0.17, y0 + w + reach):
        c.box("npc", left - 0.1, yc - 0.1, right + 0.1, yc + 0.27)
        c.box("li", left - 0.08, yc, right + 0.08, yc + 0.17)
    c.box("met1", SPINE_VRET[0] + x0, y0 + w + reach - 0.03, right + 0.08, y0 + w + reach + 0.47)
    c.box("met1", SPINE_VRET[0] + x0, y0 - reach - 0.47, right + 0.08, y0 - reach + 0.03)

    # source-drain strips
    y1, y2 = y0 + SD_TRIM, y0 + w - SD_TRIM
    for k in range(fingers + 1):
        xc = x0 + STRIP / 2 + k * pitch
        c.box("li", xc - 0.085, y0, xc + 0.085, y0 + w)
        c.cuts("licon", xc - 0.085, y0, xc + 0.085, y0 + w, 0.17, 0.17, 0.0, 0.12)
        c.cuts("mcon", xc - 0.085, y1, xc + 0.085, y2, 0.17, 0.19, 0.0, 0.12)
        c.box("met1", xc - 0.13, y1, xc + 0.13, y2)
        c.cuts("via", xc - 0.13, y1, xc + 0.13, y2, 0.15, 0.17, 0.055, 0.2)
    c.box("met2", x0 - 0.1, y1, x0 + width + 0.1, y2)

    # tap ring
    ring_left = x0 - 1.2
    ring_right = x0 + width + 1.2
    strips = [y0 - TAP_GAP - TAP_H]
    if last:
        strips.append(y0 + w + TAP_GAP)
    for ys in strips:
        tap_ring(c, ring_left, ys, ring_right, ys + TAP_H)
        c.cuts("mcon", ring_left, ys, ring_right, ys + TAP_H, 0.17, 0.19, 0.12)
        c.box("met1", SPINE_VSS[0] + x0, ys + 0.04, ring_right, ys + TAP_H - 0.04)
    top = y0 + w + TAP_GAP + (TAP_H if last else 0.0)
    bottom = y0 - TAP_GAP - TAP_H
    for xs in (ring_left, ring_right - TAP_H):
        tap_ring(c, xs, bottom, xs + TAP_H, top, margin=TAP_H)


def tap_ring(canvas, x1, y1, x2, y2, margin=0.0):
    """One side of a p+ tap ring with li, contacted away from its ends."""
    c = canvas
    c.box("tap", x1, y1, x2, y2)
    c.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    c.box("li", x1, y1, x2, y2)
    if x2 - x1 > y2 - y1:
        c.cuts("licon", x1 + margin, y1, x2 - margin, y2, 0.17, 0.17, 0.12)
    else:
        c.cuts("licon", x1, y1 + margin, x2, y2 - margin, 0.17, 0.17, 0.12)


def varactor_stack(canvas, x0, y0, count, fingers):
    """Arrays stacked on shared tap strips, with VRET and VSS spines."""
    pitch = array_pitch()
    for k in range(count):
        varactor(canvas, x0, y0 + k * pitch, fingers, last=(k == count - 1))
    bottom = y0 - TAP_GAP - TAP_H
    top = y0 + (count - 1) * pitch + FINGER_W + TAP_GAP + TAP_H
    for spine in (SPINE_VRET, SPINE_VSS):
        canvas.box("met2", x0 + spine[0], bottom, x0 + spine[1], top)
    for k in range(count):
        ya = y0 + k * pitch
        for y1, y2 in ((ya + FINGER_W + GATE_REACH - 0.03, ya + FINGER_W + GATE_REACH + 0.47),
                       (ya - GATE_REACH - 0.47, ya - GATE_REACH + 0.03)):
            canvas.cuts("via", x0 + SPINE_VRET[0], y1, x0 + SPINE_VRET[1], y2, 0.15, 0.17, 0.085)
        for ys in [ya - TAP_GAP - TAP_H] + ([ya + FINGER_W + TAP_GAP] if k == count - 1 else []):
            canvas.cuts("via", x0 + SPINE_VSS[0], ys + 0.04, x0 + SPINE_VSS[1], ys + TAP_H - 0.04,
                        0.15, 0.17, 0.085, 0.09)
    return bottom, top


#==== passives ===========================================================

def mim(canvas, x0, y0, w, l, via_space=0.2):
    """cap_mim_m3_1, capm corner at (x0, y0); met3 bottom plate, met4 top."""
    c = canvas
    c.box("capm", x0, y0, x0 + w, y0 + l)
    c.box("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    c.box("met4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    c.cuts("via3", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2, 0.2, via_space, 0.1)


def resistor(canvas, xc, y0, w, l):
    """res_high_po along y, body from y0 to y0 + l; ends on met1."""
    c = canvas
    head = 2.08
    c.box("poly", xc - w / 2, y0 - head, xc + w / 2, y0 + l + head)
    c.box("polyres", xc - w / 2, y0, xc + w / 2, y0 + l)
    c.box("rpm", xc - 0.635, y0 - head - 0.2, xc + 0.635, y0 + l + head + 0.2)
    c.box("npc", xc - 0.27, y0 - head - 0.095, xc + 0.27, y0 + l + head + 0.095)
    c.box("psdm", xc - 0.95, y0 - head - 0.5, xc + 0.95, y0 + l + head + 0.5)
    for ya, yb in ((y0 - 2.0, y0), (y0 + l, y0 + l + 2.0)):
        c.box("licon", xc - 0.095, ya, xc + 0.095, yb)
        c.box("li", xc - 0.175, ya - 0.08, xc + 0.175, yb + 0.08)
        c.cuts("mcon", xc - 0.085, ya, xc + 0.085, yb, 0.17, 0.19, 0.0, 0.0)
        c.box("met1", xc - 0.125, ya - 0.055, xc + 0.125, yb + 0.05)


#==== one load ===========================================================
# Load A is drawn left of the axis (x < 0); load B is its mirror image.

AXIS_GAP   = 2.0
RBIAS_X    = (-5.0, -2.0)          # to A1, to A2
RBIAS_Y    = 2.5
DCBLOCK_X  = -10.4                 # right edge of the capm
STACK_X    = -85.8                 # left edge of the varactor diffusion
STACK_Y    = 1.6
SHEET_Y    = 46.8                  # bottom edge of the bypass met3 sheet
BYPASS_Y   = 49.0
BYPASS_GAP = 3.0


def draw_load(canvas):
    c = canvas
    ports = {}

    # bias resistors
    for xc in RBIAS_X:
        resistor(c, xc, RBIAS_Y, RBIAS_W, RBIAS_L)
    top_head = RBIAS_Y + RBIAS_L
    c.box("met1", RBIAS_X[0] - 0.125, top_head + 0.1, 0.0, top_head + 1.9)
    ports["VCTL"] = ("met1", -1.0, top_head + 1.0)
    ports["A2"] = ("met1", RBIAS_X[1], RBIAS_Y - 1.0)

    # DC block, top plate to the first resistor
    x1 = DCBLOCK_X - DCBLOCK_W
    y1 = RBIAS_Y - 2.1
    mim(c, x1, y1, DCBLOCK_W, DCBLOCK_L)
    c.box("met3", x1 - 0.2, y1 - 1.2, DCBLOCK_X + 0.2, y1)
    pad = DCBLOCK_X + 1.6
    c.stack("met1", "met4", pad, RBIAS_Y - 2.05, pad + 1.8, RBIAS_Y - 0.05)
    c.box("met1", pad, RBIAS_Y - 2.05, RBIAS_X[0] + 0.125, RBIAS_Y - 0.05)
    c.box("met4", DCBLOCK_X - 0.4, RBIAS_Y - 2.05, pad + 1.8, RBIAS_Y - 0.05)
    ports["A1"] = ("met4", pad + 0.9, RBIAS_Y - 1.05)
    ports["PA"] = ("met3", x1 + DCBLOCK_W / 2, y1 - 0.6)

    # varactors, A2 group below, A1 on top
    count = VARACTORS_A1 + VARACTORS_A2
    bottom, top = varactor_stack(c, STACK_X, STACK_Y, count, FINGERS)
    pitch = array_pitch()
    right = STACK_X + array_width(FINGERS)
    c.box("met2", right, STACK_Y, right + 2.0, STACK_Y + (VARACTORS_A2 - 1) * pitch + FINGER_W)
    ports["A2V"] = ("met2", right + 1.0, STACK_Y + FINGER_W / 2)
    ports["A1V"] = ("met2", right - 1.0, STACK_Y + (count - 1) * pitch + FINGER_W / 2)

    # bypass row, bottom plates on one met3 sheet
    sheet_left = -AXIS_GAP / 2 - BYPASS_COUNT * (BYPASS_W + BYPASS_GAP) - 0.2
    c.box("met3", sheet_left, SHEET_Y, 0.0, BYPASS_Y + BYPASS_L + 0.2)
    for k in range(BYPASS_COUNT):
        xr = -AXIS_GAP / 2 - k * (BYPASS_W + BYPASS_GAP)
        mim(c, xr - BYPASS_W, BYPASS_Y, BYPASS_W, BYPASS_L, via_space=0.8)
        bridge = xr + BYPASS_GAP + 0.4 if k > 0 else 0.0
        c.box("met4", xr - 0.4, BYPASS_Y + 10.0, bridge, BYPASS_Y + BYPASS_L - 10.0)
    ports["VRET"] = ("met4", -AXIS_GAP / 2 - BYPASS_W / 2, BYPASS_Y + BYPASS_L / 2)
    ports["VSS"] = ("met3", -AXIS_GAP / 2 - BYPASS_W / 2, SHEET_Y + 0.8)

    # spines up to the bypass row
    vret = (STACK_X + SPINE_VRET[0], STACK_X + SPINE_VRET[1])
    vss = (STACK_X + SPINE_VSS[0], STACK_X + SPINE_VSS[1])
    c.box("met2", vret[0], top, vret[1], SHEET_Y - 2.8)
    c.stack("met2", "met4", vret[0], SHEET_Y - 3.8, vret[1], SHEET_Y - 1.8)
    c.box("met4", vret[0], SHEET_Y - 3.8, vret[1], BYPASS_Y + 1.0)
    c.box("met2", vss[0], top, vss[1], SHEET_Y + 1.0)
    c.stack("met2", "met3", vss[0], SHEET_Y + 0.1, vss[1], SHEET_Y + 1.0)
    return ports


#==== top cell ===========================================================

def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("arrsteer_loads")
    side = layout.create_cell("arrsteer_loads_side")
    ports = draw_load(Canvas(layout, side))

    top.insert(db.CellInstArray(side.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
    top.insert(db.CellInstArray(side.cell_index(), db.Trans(db.Trans.M90, 0, 0)))

    canvas = Canvas(layout, top)
    for name, (layer, x, y) in ports.items():
        canvas.label(layer, name, x, y)
        if name not in ("VCTL", "VRET", "VSS"):
            canvas.label(layer, name.replace("A", "B"), -x, y)

    return save(layout, top, path)


def save(layout, top, path):
    """Writes the GDS and returns the top cell's box in um."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    return top.dbbox()


if __name__ == "__main__":
    box = build(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
    print(f"arrsteer_loads {box.width():.2f} x {box.height():.2f} um")
