#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bit180.py   arrsteer_bit180 layout, switched 180 deg bit core
# ----------------------------------------------------------------------
import sys

import klayout.db as db

from loads import Canvas, mim, resistor, save, tap_ring

#==== sizes (um) =========================================================

FINGER_W     = 4.0
FINGER_L     = 0.15
FINGERS      = 19
GROUPS       = 5

GATE_RES_L   = 21.0
DC_RES_L     = 21.0
RES_W        = 0.35

SHUNT_MIM    = 21.0
SERIES_MIM   = 27.0

OUTPUT       = "build/gds/arrsteer_bit180.gds"

#==== switch column ======================================================
# Five groups stacked on shared tap strips. Each group's gates are joined
# by poly bars above and below the diffusion, because a contact on a
# 0.15 um finger would need a head wider than the finger pitch allows.

STRIP    = 0.29
TAP_GAP  = 0.80
TAP_H    = 0.41
BAR      = (0.13, 0.46)      # poly bar, from the diffusion edge
CONTACT  = (0.19, 0.36)      # gate contact row, from the diffusion edge
BUS_A    = (2.25, 3.70)      # met2 bus of the even strips
BUS_B    = (0.30, 1.75)      # met2 bus of the odd strips


def group_width():
    return FINGERS * FINGER_L + (FINGERS + 1) * STRIP


def group_pitch():
    return FINGER_W + 2 * TAP_GAP + TAP_H


def column_top(y0):
    return y0 + (GROUPS - 1) * group_pitch() + FINGER_W + TAP_GAP + TAP_H


def gate_rows(canvas, x0, y_edge, sign, spine_x):
    """Poly bar, contacts and met1 bar on one side of a group's diffusion."""
    c = canvas
    width = group_width()
    left, right = x0 - 0.08 - FINGER_L, x0 + width + 0.08 + FINGER_L

    def band(span):
        a, b = y_edge + sign * span[0], y_edge + sign * span[1]
        return min(a, b), max(a, b)

    b1, b2 = band(BAR)
    c.box("poly", left, b1, right, b2)
    k1, k2 = band(CONTACT)
    c.cuts("licon", left + 0.1, k1, right - 0.1, k2, 0.17, 0.17, 0.0)
    c.cuts("mcon", left + 0.1, k1, right - 0.1, k2, 0.17, 0.19, 0.0)
    c.box("li", left - 0.08, k1, right + 0.08, k2)
    c.box("npc", left - 0.1, k1 - 0.1, right + 0.1, k2 + 0.1)
    c.box("met1", spine_x, k1 - 0.03, right + 0.08, k2 + 0.03)


def group(canvas, x0, y0, spine_x, a_trunk, b_trunk, last):
    """One 19-finger group, diffusion corner at (x0, y0)."""
    c = canvas
    w, l = FINGER_W, FINGER_L
    pitch = l + STRIP
    width = group_width()

    c.box("diff", x0, y0, x0 + width, y0 + w)
    c.box("nsdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)

    # fingers and end dummies
    for gx in [x0 + STRIP + k * pitch for k in range(FINGERS)] + [x0 - 0.08 - l, x0 + width + 0.08]:
        c.box("poly", gx, y0 - BAR[1], gx + l, y0 + w + BAR[1])
    gate_rows(c, x0, y0 + w, 1, spine_x)
    gate_rows(c, x0, y0, -1, spine_x)

    # source-drain strips, even to the A bus, odd to the B bus
    for k in range(FINGERS + 1):
        xc = x0 + STRIP / 2 + k * pitch
        c.box("li", xc - 0.085, y0, xc + 0.085, y0 + w)
        c.cuts("licon", xc - 0.085, y0, xc + 0.085, y0 + w, 0.17, 0.17, 0.0, 0.12)
        c.cuts("mcon", xc - 0.085, y0, xc + 0.085, y0 + w, 0.17, 0.19, 0.0, 0.12)
        c.box("met1", xc - 0.13, y0, xc + 0.13, y0 + w)
        bus = BUS_A if k % 2 == 0 else BUS_B
        c.cuts("via", xc - 0.13, y0 + bus[0] + 0.1, xc + 0.13, y0 + bus[1] - 0.1,
               0.15, 0.17, 0.055, 0.0)
    last_a = x0 + STRIP / 2 + FINGERS // 2 * 2 * pitch + 0.2
    first_b = x0 + STRIP / 2 + pitch - 0.2
    c.box("met2", a_trunk, y0 + BUS_A[0], last_a, y0 + BUS_A[1])
    c.box("met2", first_b, y0 + BUS_B[0], b_trunk, y0 + BUS_B[1])

    # tap ring, strips shared with the next group up
    ring_left, ring_right = x0 - 1.2, x0 + width + 1.2
    strips = [y0 - TAP_GAP - TAP_H] + ([y0 + w + TAP_GAP] if last else [])
    for ys in strips:
        tap_ring(c, ring_left, ys, ring_right, ys + TAP_H)
    top = y0 + w + TAP_GAP + (TAP_H if last else 0.0)
    bottom = y0 - TAP_GAP - TAP_H
    for xs in (ring_left, ring_right - TAP_H):
        tap_ring(c, xs, bottom, xs + TAP_H, top, margin=TAP_H)


def switch(canvas, x0, y0):
    """Series switch, A trunk on the left and B trunk on the right.

    Returns the trunks' and the gate spine's x spans. The bottom tap
    strip carries the VSS rail, drawn by the caller.
    """
    c = canvas
    width = group_width()
    a_trunk = (x0 - 5.2, x0 - 3.2)
    spine = (x0 - 2.5, x0 - 2.0)
    b_trunk = (x0 + width + 2.0, x0 + width + 4.0)
    for k in range(GROUPS):
        group(c, x0, y0 + k * group_pitch(), spine[0], a_trunk[0], b_trunk[1], k == GROUPS - 1)
    top = column_top(y0)
    c.box("met1", spine[0], y0 - CONTACT[1] - 0.03, spine[1], top - TAP_H - TAP_GAP + CONTACT[1] + 0.03)
    bottom = y0 - TAP_GAP - TAP_H
    c.box("met2", a_trunk[0], bottom, a_trunk[1], top)
    c.box("met2", b_trunk[0], bottom, b_trunk[1], top)

    # rail contacts on the bottom tap strip
    c.cuts("mcon", x0 - 1.2, bottom, x0 + width + 1.2, bottom + TAP_H, 0.17, 0.19, 0.12)
    return a_trunk, b_trunk, spine


#==== one branch =========================================================
# The low-pass branch is drawn above the signal axis (y > 0); the
# high-pass branch is its mirror image. Only the MIMs differ, and they
# are placed in the top cell.

GATE_LINE  = (5.0, 5.5)
RAIL       = (5.83, 6.16)
COLUMN_Y   = 7.0
INPUT_X    = 8.2
OUTPUT_X   = 86.2
GATE_RES_X = (1.0, 79.0)
DC_RES_X   = (22.5, 76.0)
GATE_RES_Y = 5.6
DC_RES_Y   = 7.7


def draw_branch(canvas):
    c = canvas
    ports = {}
    first = switch(c, INPUT_X, COLUMN_Y)
    second = switch(c, OUTPUT_X, COLUMN_Y)
    width = group_width()

    # gate resistors, spine at the top and gate line at the bottom
    for xc, (_, _, spine) in zip(GATE_RES_X, (first, second)):
        resistor(c, xc, GATE_RES_Y, RES_W, GATE_RES_L)
        head = GATE_RES_Y + GATE_RES_L
        c.box("met1", xc - 0.125, head + 0.5, spine[1], head + 1.5)
    c.box("met1", GATE_RES_X[0] - 0.125, GATE_LINE[0], GATE_RES_X[1] + 0.125, GATE_LINE[1])

    # DC paths from each branch node to the rail
    for xc, trunk in zip(DC_RES_X, (first[1], second[0])):
        resistor(c, xc, DC_RES_Y, RES_W, DC_RES_L)
        head = DC_RES_Y + DC_RES_L
        c.box("met1", min(xc - 0.125, trunk[0]), head + 0.8, max(xc + 0.125, trunk[1]), head + 2.0)
        c.cuts("via", trunk[0], head + 0.8, trunk[1], head + 2.0, 0.15, 0.17, 0.1)
    c.box("met1", INPUT_X - 1.2, RAIL[0], OUTPUT_X + width + 1.2, RAIL[1])

    # IN and OUT meet their mirror images on the axis
    c.box("met2", first[0][0], 0.0, first[0][1], COLUMN_Y)
    c.box("met2", second[1][0], 0.0, second[1][1], COLUMN_Y)

    top = column_top(COLUMN_Y)
    ports["IN"] = ("met2", sum(first[0]) / 2, 1.0)
    ports["OUT"] = ("met2", sum(second[1]) / 2, 1.0)
    ports["A"] = ("met2", sum(first[1]) / 2, top - 2.0)
    ports["B"] = ("met2", sum(second[0]) / 2, top - 2.0)
    return ports, first, second


#==== drivers ============================================================
# Two inverters on the axis: F180 to SELB (low-pass gates) and SELB to
# SEL (high-pass gates). Local origin at the nfet diffusion's corner.

NFET_W   = 2.0
PFET_Y   = 2.8
IN_BAR   = (0.13, 0.55)      # input poly bar above the pfet
IN_CUT   = (0.25, 0.42)      # 0.235 um from the p diffusion
DRIVER_Y = -3.0
DRIVER_X = (44.0, 50.0)
STRAP_X  = (40.0, 41.0)


def inverter(canvas, x0, y0):
    c = canvas
    l = FINGER_L
    n_width = 2 * STRIP + l
    p_width = 3 * STRIP + 2 * l
    py = y0 + PFET_Y

    c.box("diff", x0, y0, x0 + n_width, y0 + NFET_W)
    c.box("nsdm", x0 - 0.125, y0 - 0.125, x0 + n_width + 0.125, y0 + NFET_W + 0.125)
    c.box("diff", x0, py, x0 + p_width, py + NFET_W)
    c.box("psdm", x0 - 0.125, py - 0.125, x0 + p_width + 0.125, py + NFET_W + 0.125)

    # gates, joined above the pfet where the input is contacted
    g1 = x0 + STRIP
    g2 = x0 + 2 * STRIP + l
    c.box("poly", g1, y0 - 0.13, g1 + l, py + NFET_W + IN_BAR[1])
    c.box("poly", g2, py - 0.13, g2 + l, py + NFET_W + IN_BAR[1])
    c.box("poly", g1, py + NFET_W + IN_BAR[0], g2 + l, py + NFET_W + IN_BAR[1])
    xi = x0 + STRIP + l + STRIP / 2
    k1, k2 = py + NFET_W + IN_CUT[0], py + NFET_W + IN_CUT[1]
    yi = (k1 + k2) / 2
    c.box("licon", xi - 0.085, k1, xi + 0.085, k2)
    c.box("npc", g1 - 0.1, k1 - 0.1, g2 + l + 0.1, k2 + 0.1)
    c.box("li", xi - 0.165, k1, xi + 0.165, k2 + 0.04)
    c.box("mcon", xi - 0.085, k1, xi + 0.085, k2)
    c.box("met1", xi - 0.175, yi - 0.175, xi + 0.175, yi + 0.175)

    # source and drain strips
    for xs, ya, yb in ((x0, y0, y0 + NFET_W), (x0 + STRIP + l, y0, y0 + NFET_W),
                       (x0, py, py + NFET_W), (x0 + STRIP + l, py, py + NFET_W),
                       (x0 + 2 * (STRIP + l), py, py + NFET_W)):
        xc = xs + STRIP / 2
        c.cuts("licon", xc - 0.085, ya, xc + 0.085, yb, 0.17, 0.17, 0.0, 0.12)
    xd = x0 + STRIP + l + STRIP / 2
    c.box("li", xd - 0.085, y0, xd + 0.085, py + NFET_W)
    for xs in (x0, x0 + 2 * (STRIP + l)):
        xc = xs + STRIP / 2
        c.box("li", xc - 0.085, py, xc + 0.085, py + NFET_W + TAP_GAP)
    xc = x0 + STRIP / 2
    c.box("li", xc - 0.085, y0 - TAP_GAP, xc + 0.085, y0 + NFET_W)

    # output pad in the gap
    ym = y0 + NFET_W + (PFET_Y - NFET_W) / 2
    c.box("mcon", xd - 0.085, ym - 0.085, xd + 0.085, ym + 0.085)
    c.box("met1", xd - 0.145, ym - 0.2, xd + 0.145, ym + 0.2)
    c.box("via", xd - 0.075, ym - 0.075, xd + 0.075, ym + 0.075)
    return (xi, yi), (xd, ym)


def draw_drivers(canvas):
    c = canvas
    ports = {}
    y0 = DRIVER_Y
    left, right = DRIVER_X[0] - 1.5, DRIVER_X[1] + 2.5
    py = y0 + PFET_Y

    # wells and taps
    c.box("nwell", left, py - 0.28, right, py + NFET_W + TAP_GAP + TAP_H + 0.18)
    for ys, implant, net in ((y0 - TAP_GAP - TAP_H, "psdm", "VSS"),
                             (py + NFET_W + TAP_GAP, "nsdm", "VDD")):
        c.box("tap", left + 0.3, ys, right - 0.3, ys + TAP_H)
        c.box(implant, left + 0.175, ys - 0.125, right - 0.175, ys + TAP_H + 0.125)
        c.box("li", left + 0.3, ys, right - 0.3, ys + TAP_H)
        c.cuts("licon", left + 0.3, ys, right - 0.3, ys + TAP_H, 0.17, 0.17, 0.12)
        c.cuts("mcon", left + 0.3, ys, right - 0.3, ys + TAP_H, 0.17, 0.19, 0.12)
        c.box("met1", STRAP_X[0] if net == "VSS" else left + 0.3, ys + 0.04, right - 0.3, ys + TAP_H - 0.04)
        ports[net] = ("met1", right - 1.0, ys + TAP_H / 2)

    first_in, first_out = inverter(c, DRIVER_X[0], y0)
    second_in, second_out = inverter(c, DRIVER_X[1], y0)
    ports["F180"] = ("met1", *first_in)

    # SELB up to the low-pass gate line and across to the second input
    x, y = first_out
    c.box("met2", x - 0.3, y - 0.3, x + 0.3, GATE_LINE[1])
    c.cuts("via", x - 0.3, GATE_LINE[0], x + 0.3, GATE_LINE[1], 0.15, 0.17, 0.085, 0.1)
    c.box("met1", x - 0.3, GATE_LINE[0], x + 0.3, GATE_LINE[1])
    xi, yi = second_in
    c.box("met2", x - 0.3, yi - 0.3, xi + 0.3, yi + 0.3)
    c.box("via", xi - 0.075, yi - 0.075, xi + 0.075, yi + 0.075)

    # SEL down to the high-pass gate line
    x, y = second_out
    c.box("met2", x - 0.3, -GATE_LINE[1], x + 0.3, y + 0.3)
    c.cuts("via", x - 0.3, -GATE_LINE[1], x + 0.3, -GATE_LINE[0], 0.15, 0.17, 0.085, 0.1)

    # VSS strap joining both rails and the drivers' tap
    c.box("met2", STRAP_X[0], -RAIL[1], STRAP_X[1], RAIL[1])
    for y1, y2 in ((RAIL[0], RAIL[1]), (-RAIL[1], -RAIL[0]),
                   (y0 - TAP_GAP - TAP_H + 0.04, y0 - TAP_GAP - 0.04)):
        c.cuts("via", STRAP_X[0], y1, STRAP_X[1], y2, 0.15, 0.17, 0.085, 0.055)
    return ports


#==== capacitors =========================================================

SHUNT_X   = (26.0, 52.0)
SHUNT_Y   = 15.0
SERIES_X  = 36.0
SERIES_Y  = -35.5
STRAP_Y   = 8.0          # plate straps above the shunt MIMs' lower edge, mirrored below


def stack_on(canvas, trunk, y, lower, upper):
    canvas.stack(lower, upper, trunk[0], y, trunk[1], y + 2.0)


def draw_capacitors(canvas, first, second):
    """Low-pass shunt MIMs above the axis, the high-pass series MIM below."""
    c = canvas
    left, right = first[1], second[0]
    y = SHUNT_Y

    # low-pass shunt capacitors, top plates to the branch nodes
    for x1, trunk in zip(SHUNT_X, (left, right)):
        mim(c, x1, y, SHUNT_MIM, SHUNT_MIM)
        stack_on(c, trunk, y + STRAP_Y, "met2", "met4")
        c.box("met4", min(trunk[0], x1 + 0.2), y + STRAP_Y,
              max(trunk[1], x1 + SHUNT_MIM - 0.2), y + STRAP_Y + 2.0)
        c.box("met3", x1 + 6.0, RAIL[0] + 0.5, x1 + 9.0, y)
        c.stack("met1", "met3", x1 + 6.0, RAIL[0], x1 + 9.0, RAIL[0] + 2.0)

    # high-pass series capacitor, top plate to HPA, bottom plate to HPB
    x1 = SERIES_X
    mim(c, x1, SERIES_Y, SERIES_MIM, SERIES_MIM)
    ys = -(SHUNT_Y + STRAP_Y + 2.0)
    stack_on(c, left, ys, "met2", "met4")
    c.box("met4", left[0], ys, x1 + 1.0, ys + 2.0)
    stack_on(c, right, ys, "met2", "met3")
    c.box("met3", x1 + SERIES_MIM, ys, right[1], ys + 2.0)


#==== top cell ===========================================================

def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("arrsteer_bit180")
    side = layout.create_cell("arrsteer_bit180_branch")
    ports, first, second = draw_branch(Canvas(layout, side))

    top.insert(db.CellInstArray(side.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
    top.insert(db.CellInstArray(side.cell_index(), db.Trans(db.Trans.M0, 0, 0)))

    canvas = Canvas(layout, top)
    ports_top = draw_drivers(canvas)
    draw_capacitors(canvas, first, second)

    for key, (layer, x, y) in ports.items():
        if key in ("A", "B"):
            canvas.label(layer, "LP" + key, x, y)
            canvas.label(layer, "HP" + key, x, -y)
        else:
            canvas.label(layer, key, x, y)
    for name, (layer, x, y) in ports_top.items():
        canvas.label(layer, name, x, y)
    return save(layout, top, path)


if __name__ == "__main__":
    box = build(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
    print(f"arrsteer_bit180 {box.width():.2f} x {box.height():.2f} um")
