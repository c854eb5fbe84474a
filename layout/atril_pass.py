import sys

import gdstk

from primitives import (
    NWELL, LI, MET1, MET2, MET3, rect, via, via_array, wire, label, mos, fingers, implant, dummy,
    tap, res_block, link, jump, short, chain, write,
)


# PASS DEVICE
N_ROWS = 8
N_FINGERS = 76          # a row, between its two dummies
WF = 4.0
L = 0.15
ROW_PITCH = 5.2
MID_GAP = 1.2           # room for the well tap strip between rows 3 and 4
X_ACT = fingers(1, L) + 0.27            # active diffusion, after the left dummy
X_DUMMY_R = X_ACT + fingers(N_FINGERS, L) + 0.27
X_END = X_DUMMY_R + fingers(1, L)

# CURRENT DENSITY
# Sized for 20 mA at 85 C by the technology LEF of sky130_fd_sc_hd (nominal), layer sections,
# DCCURRENTDENSITY AVERAGE at Tj = 90 C: met1 and met2 2.8 mA/um, met3 6.8 mA/um, mcon 0.36 mA,
# via 0.29 mA and via2 0.48 mA a cut. The whole 20 mA flows only in the met3 buses (4 um, 27 mA),
# so no via level carries it. A tooth takes at most 6.2 mA (1.6 um, 10.9 mA), a strap less than
# its row's 2.5 mA (1.75 um, 4.9 mA), a tooth-to-strap joint 0.8 mA (16 via2 cuts, 7.7 mA), and a
# finger strip 66 uA (one via, 11 mcon).
OUT_STRAP = (0.1, 1.85)         # met2 over the lower half of each row
VIN_STRAP = (2.15, 3.9)         # and over the upper half

# VIN AND OUT COMBS
# met3 teeth over the rows, alternately vin (from the bus above) and out (from the bus below)
TOOTH_W = 1.6
TOOTH_X = [round(X_ACT + 1.8 + 4.3 * k, 3) for k in range(8)]
OUT_BUS = (-4.5, -0.5)

# WELL TAP RING
# Columns at both ends of the rows and strips below, between rows 3 and 4 and above, so that no
# p-diffusion is 15 um from an n-tap (LU.3).
TAP_X = (-0.85, -0.35)          # left column; the right one is mirrored
TAP_H = 0.5

# GATE GRID
X_GATE_L, X_GATE_R = -1.4, X_END + 1.4
GATE_W = 0.6
Y_GATE_LINK = -5.3

# PASS-OFF SWITCH AND INVERTER
# The inverter's source strip lines up with a source strip of the switch and its output with
# the switch's gate bar, so both join in straight met1.
X_OFF = -6.2
X_INV = X_OFF + 2 * 0.88
Y_INVN, Y_INVP = 27.6, 30.6
Y_PTAP = (26.6, 27.1)

# OUTPUT DIVIDER
# Units left to right: dummy, b3, b2, b1, top, b4, b5, b6, dummy
RES_W, RES_L = 1.41, 42.2
X_RES = -26.0
Y_RES = sum(OUT_BUS) / 2 - 1.08         # bottom heads on the level of the out bus
RES_ORDER = [4, 3, 2, 1, 5, 6, 7]       # out, fb, ... vss
X_SUB = (-8.8, -8.3)                    # substrate tap column
X_OUT_PIN = -7.6


def row_y(r):
    return r * ROW_PITCH + (MID_GAP if r >= N_ROWS // 2 else 0.0)


Y_OFF = row_y(N_ROWS - 1)                       # the switch beside the top row
Y_TAP_MID = row_y(N_ROWS // 2 - 1) + WF + 1.13
Y_TAP_TOP = row_y(N_ROWS - 1) + WF + 1.13
Y_TAP_BOTTOM = -0.9
VIN_BUS = (Y_TAP_TOP - 0.1, Y_TAP_TOP + 3.9)


def draw_rows(c):
    """The finger rows with their dummies; returns the gate bar of each row (y, x0, x1)."""
    bars = []
    for r in range(N_ROWS):
        y0 = row_y(r)
        y_out = y0 + sum(OUT_STRAP) / 2
        y_vin = y0 + sum(VIN_STRAP) / 2
        cols = [y_vin if i % 2 == 0 else y_out for i in range(N_FINGERS + 1)]
        _, row_bars = mos(c, X_ACT, y0, "p", WF, L, [0] * N_FINGERS, cols)
        dummy(c, 0.0, y0, "p", WF, L, 0, y_vin)
        dummy(c, X_DUMMY_R, y0, "p", WF, L, 0, y_vin)
        implant(c, "p", 0.0, X_END, y0, WF)
        bars.append(row_bars[0])
    return bars


def draw_combs(c):
    """Row straps, the met3 teeth and buses, and via2 arrays where a tooth meets a strap of its
    own net."""
    for r in range(N_ROWS):
        y0 = row_y(r)
        rect(c, MET2, X_ACT, y0 + OUT_STRAP[0], X_DUMMY_R - 0.27, y0 + OUT_STRAP[1])
        rect(c, MET2, 0.0, y0 + VIN_STRAP[0], X_END, y0 + VIN_STRAP[1])
    for k, x in enumerate(TOOTH_X):
        xa, xb = x - TOOTH_W / 2, x + TOOTH_W / 2
        strap = VIN_STRAP if k % 2 == 0 else OUT_STRAP
        if k % 2 == 0:
            rect(c, MET3, xa, row_y(0) + strap[0], xb, VIN_BUS[0])
        else:
            rect(c, MET3, xa, OUT_BUS[1], xb, row_y(N_ROWS - 1) + strap[1])
        for r in range(N_ROWS):
            ya, yb = row_y(r) + strap[0], row_y(r) + strap[1]
            via_array(c, xa, ya, xb, yb, "met2")
    rect(c, MET3, X_OFF - 0.3, VIN_BUS[0], X_END - TAP_X[0] + 0.1, VIN_BUS[1])
    rect(c, MET3, X_OUT_PIN - 0.4, OUT_BUS[0], TOOTH_X[-1] + TOOTH_W / 2, OUT_BUS[1])


def draw_well(c):
    """The tap ring and its middle strip, and the nwell over the array."""
    x_right = (X_END - TAP_X[1], X_END - TAP_X[0])
    strips = (Y_TAP_BOTTOM, Y_TAP_MID, Y_TAP_TOP)
    for y in strips:
        tap(c, TAP_X[0], y, x_right[1], y + TAP_H, "n")
    for xa, xb in (TAP_X, x_right):
        for ya, yb in zip(strips, strips[1:]):
            tap(c, xa, ya + TAP_H, xb, yb, "n")
            for y in (ya + TAP_H, yb):
                rect(c, MET1, xa + 0.06, y - 0.1, xb - 0.06, y + 0.1)
    for x in (sum(TAP_X) / 2, sum(x_right) / 2) + tuple(TOOTH_X[::2]):
        via(c, x, Y_TAP_TOP + TAP_H / 2, "met1", "met3")
    rect(c, NWELL, TAP_X[0] - 0.18, Y_TAP_BOTTOM - 0.18, x_right[1] + 0.18,
         Y_TAP_TOP + TAP_H + 0.18)


def draw_gate_grid(c, bars):
    """Each gate bar taken at both ends to the gate columns, joined below the array."""
    for yb, xa, xb in bars:
        for x_bar, x_col in ((xa + 0.175, X_GATE_L), (xb - 0.175, X_GATE_R)):
            via(c, x_bar, yb, "li", "met2")
            wire(c, "met2", x_bar, yb, x_col, yb, 0.32)
    top = bars[-1][0]
    for x in (X_GATE_L, X_GATE_R):
        wire(c, "met2", x, Y_GATE_LINK, x, top, GATE_W)
    wire(c, "met2", X_GATE_L, Y_GATE_LINK, X_GATE_R, Y_GATE_LINK, 0.4)


def draw_switch(c):
    """xoff beside the top row, drains to the left gate column, sources up to the vin bus; the
    inverter below it, its NMOS in a substrate tap ring."""
    y_vin = sum(VIN_BUS) / 2 - 1.0
    cols = [y_vin if i % 2 == 0 else Y_OFF + 1.0 for i in range(9)]
    xs, _ = mos(c, X_OFF, Y_OFF, "p", WF, L, [1] * 8, cols)
    for x in xs[::2]:
        via(c, x, y_vin, "met2", "met3")
    rect(c, MET2, X_OFF, Y_OFF + 0.8, X_GATE_L, Y_OFF + 1.2)

    mos(c, X_INV, Y_INVN, "n", 1.0, L, [0], [None, None])
    mos(c, X_INV, Y_INVP, "p", 2.0, L, [1], [None, None])
    rect(c, LI, X_INV + 0.06, Y_INVN + 1.48, X_INV + 0.54, Y_INVP - 0.48)
    x_in, x_out = X_INV + 0.145, X_INV + 0.585
    y_in = Y_INVN + 2.0
    y_bar = Y_OFF - 0.565
    via(c, x_in, y_in, "li", "met2")
    wire(c, "met2", X_OFF - 0.3, y_in, x_in, y_in)
    label(c, "met2", X_OFF - 0.1, y_in, "pass_off")
    rect(c, MET1, x_in - 0.13, Y_INVP, x_in + 0.13, Y_OFF + 0.1)
    rect(c, MET1, x_out - 0.13, Y_INVN, x_out + 0.13, y_bar)
    via(c, x_out, y_bar, "li", "met1")

    # substrate ring of the NMOS
    rect(c, MET1, x_in - 0.115, Y_PTAP[0] + 0.1, x_in + 0.115, Y_INVN + 0.1)
    tap(c, X_SUB[1], Y_PTAP[0], X_INV + 1.84, Y_PTAP[1], "p")
    rect(c, MET1, X_SUB[1] - 0.1, Y_PTAP[0] + 0.06, X_SUB[1] + 0.1, Y_PTAP[1] - 0.06)
    for xa in (X_INV - 0.86, X_INV + 1.34):
        tap(c, xa, Y_PTAP[1], xa + 0.5, Y_PTAP[1] + 2.2, "p")
        rect(c, MET1, xa + 0.06, Y_PTAP[1] - 0.1, xa + 0.44, Y_PTAP[1] + 0.1)
    rect(c, NWELL, X_OFF - 0.5, Y_INVP - 0.18, TAP_X[0], Y_TAP_TOP + TAP_H + 0.18)


def draw_divider(c):
    """Seven units in series and a shorted dummy at each end, the out end taken at the out pin."""
    heads = res_block(c, X_RES, Y_RES, RES_W, RES_L, 9)
    chain(c, heads, RES_ORDER, 0)
    for k in (0, 8):
        short(c, heads[k], RES_W - 0.1)
    link(c, heads[7][1], heads[8][1])
    y_top, y_bottom = heads[0][1][1], heads[0][0][1]
    jump(c, heads[0][1][0], heads[8][1][0], y_top + 0.6)
    for y in (y_bottom, y_top):
        rect(c, MET1, heads[8][0][0], y - 0.5, X_SUB[1], y + 0.5)
    tap(c, X_SUB[0], Y_RES, X_SUB[1], Y_RES + RES_L + 4.16, "p")
    label(c, "met1", sum(X_SUB) / 2, Y_PTAP[1] + 1.0, "vss")
    x_fb = (heads[3][1][0] + heads[4][1][0]) / 2
    label(c, "met1", x_fb, y_top, "fb")

    # out, from the point where the pin is labelled
    y_out = heads[4][0][1] + 0.5
    via(c, heads[4][0][0], y_out, "met1", "met2")
    wire(c, "met2", heads[4][0][0], y_out, X_OUT_PIN, y_out)
    via(c, X_OUT_PIN, y_out, "met2", "met3")
    label(c, "met3", X_OUT_PIN, y_out, "out")


def cell_pass():
    c = gdstk.Cell("atril_pass")
    bars = draw_rows(c)
    draw_combs(c)
    draw_well(c)
    draw_gate_grid(c, bars)
    draw_switch(c)
    draw_divider(c)
    label(c, "met2", X_GATE_L, row_y(4) - 0.3, "gate")
    label(c, "met3", sum(TOOTH_X[3:5]) / 2, sum(VIN_BUS) / 2, "vin")
    return c


def main(folder):
    write(cell_pass(), folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
