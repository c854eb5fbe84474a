import sys

import gdstk

from primitives import (
    NWELL, LI, MET1, NSDM, PSDM, SD, HEAD, rect, via, wire, label, mos, tap, res_block, link,
    short, chain, write, fingers,
)


# SUMMING AMPLIFIER
N_F1 = 55               # R_F1 units at code 0; R_F2 is two more of the same
N_T = 10                # R_T units
RING = 0.5              # substrate ring width
WIDTH = 51.6
# The centre line of the pair and of the divider. It keeps R_S's risers to the tail bus 0.5 um
# from the tail's drain strips, which reach the same height.
XC = 21.9

# DIVIDER UNIT
F_W, F_L, F_PITCH = 0.35, 10.3, 0.83
XF = 25.8                           # centre unit of the divider, swn

# TAIL CAPACITOR AND TAIL
X_CT, Y_CT = 11.0, 1.2
CT_W, T_W, L_TAIL = 25.0, 10.0, 1.0
Y_VSS = Y_CT + CT_W + 1.32          # substrate strip between the capacitor and the tail
Y_T = Y_VSS + 1.2
Y_TAIL = Y_T + T_W + 0.6
X_TG = X_CT - 0.6                   # tailg riser

# PAIR
# Keep Y_P a round number: a 9.375 um finger centres its contacts half a grid step off, and
# a float residue then rounds the two edges of one cut in opposite directions.
Y_P, P_W = 41.0, 9.375
Y_ERR = Y_P - 0.565                 # err on the level of M1's gate bars
Y_B = Y_P + P_W + 0.565             # b on the level of M2's gate bars
Y_S2, Y_S1, Y_GATE, Y_VIN = Y_B + 0.66, Y_B + 1.26, Y_B + 1.86, Y_B + 2.46

# LOGIC ROWS
Y_TN = 41.5                         # pass_off buffers, tail switches
Y_FN = Y_VIN + 1.6                  # ff_off buffers, divider switch

# LOAD, FEED-FORWARD CAPACITOR, DIVIDER
X_RL, Y_RL = 1.2, Y_VIN + 0.8
# The capacitor's nwell sits on b, 1.37 um from the vin well of the logic row.
X_CFF, Y_CFF, CFF_W = 23.7, Y_VIN + 2.0, 7.0
Y_CBAR = Y_CFF + CFF_W + 0.565      # its gate bar, and the swn track
Y_F = Y_CFF + 9.9

# TRIM
# Inverter columns after the divider switch, then the three switches, each one finger of
# 4 um in its own island. Tracks above the row carry rf1_4, rf1_12 and rf1_28 to the
# divider's drops, above the swn track.
X_TRIM_INV = (32.6, 33.8, 35.0)
X_TRIM_SW = (36.6, 38.0, 39.4)
Y_TRACK = [Y_CBAR + 0.6 * k for k in range(4)]


def gate_column(c, x, yn, n_end, p_end, nmos=True, pmos=True):
    """One gate: nfet (w 1) below, pfet (w 2) above, both l 0.15, with the gate bars joined in li
    and the input on a met1 pad at (x + 0.145, yn + 2). n_end and p_end end the source or drain
    strips as mos does."""
    yp = yn + 3.0
    if nmos:
        mos(c, x, yn, "n", 1.0, 0.15, [0], n_end)
    if pmos:
        mos(c, x, yp, "p", 2.0, 0.15, [1], p_end)
    top = yp - 0.48 if pmos else yn + 2.17
    bottom = yn + 1.48 if nmos else yn + 1.83
    rect(c, LI, x + 0.06, bottom, x + 0.54, top)
    via(c, x + 0.145, yn + 2.0, "li", "met1")
    return x + 0.145, yn + 2.0


def cell_ff():
    c = gdstk.Cell("atril_ff")

    # R_T
    x_rt = X_TG - 0.44 - (N_T - 1) * F_PITCH - F_W / 2
    rt = res_block(c, x_rt, Y_CT, F_W, 34.65, N_T)
    chain(c, rt, range(N_T), 1)
    label(c, "met1", rt[0][1][0], rt[0][1][1], "vbn", 0.2)

    # TAIL CAPACITOR AND TAIL
    mos(c, X_CT, Y_CT, "n", CT_W, L_TAIL, [0] * 20, [Y_VSS] * 21)
    tap(c, X_CT - 0.1, Y_VSS - 0.25, WIDTH - RING, Y_VSS + 0.25, "p", trim=True)
    x_t = X_CT + L_TAIL + SD
    xs, _ = mos(c, x_t, Y_T, "n", T_W, L_TAIL, [1] * 18,
                [Y_VSS if i % 2 == 0 else Y_TAIL for i in range(19)])
    wire(c, "met2", 0.25, Y_VSS, WIDTH - 0.25, Y_VSS)
    wire(c, "met2", xs[1], Y_TAIL, xs[17], Y_TAIL)
    y_ct_bar = Y_CT + CT_W + 0.4 + 0.165
    y_t_bar = Y_T - 0.4 - 0.165
    for x, y in ((X_CT, y_ct_bar), (x_t, y_t_bar)):
        rect(c, LI, X_TG - 0.085, y - 0.085, x + 0.3, y + 0.085)
        via(c, X_TG, y, "li", "met1")
    wire(c, "met1", X_TG, y_ct_bar, X_TG, Y_TN + 3.3, 0.26)

    # PASS_OFF BUFFERS AND TAIL SWITCHES
    # Columns: pass_off -> pob, pob -> poa, xtoff (poa), xtsw (pob). xtsw sits on R_T's last head.
    x1, x2, x3, x4 = 2.2, 3.4, 4.6, X_TG - 0.585
    y_ptap = Y_TN - 0.59
    vin_t = Y_TN + 5.59
    p1 = gate_column(c, x1, Y_TN, [y_ptap, Y_TN + 4.0], [vin_t, None])
    p2 = gate_column(c, x2, Y_TN, [y_ptap, Y_TN + 4.0], [vin_t, None])
    p3 = gate_column(c, x3, Y_TN, [y_ptap, Y_TN + 3.3], None, pmos=False)
    p4 = gate_column(c, x4, Y_TN, [rt[-1][1][1], Y_TN + 3.3], None, pmos=False)
    wire(c, "met1", x1 + 0.585, p1[1], p2[0], p2[1], 0.29)
    wire(c, "met1", x2 + 0.585, p2[1], p3[0], p3[1], 0.29)
    via(c, x1 + 0.585, Y_TN + 2.6, "met1", "met2")
    wire(c, "met1", p4[0], p4[1], p4[0], Y_TN + 2.6, 0.29)
    via(c, p4[0], Y_TN + 2.6, "met1", "met2")
    wire(c, "met2", x1 + 0.585, Y_TN + 2.6, p4[0], Y_TN + 2.6)
    wire(c, "met2", x3 + 0.585, Y_TN + 3.3, X_TG, Y_TN + 3.3)
    tap(c, RING, y_ptap - 0.25, x4 - 0.1, y_ptap + 0.25, "p", trim=True)
    tap(c, 1.3, vin_t - 0.25, x2 + 0.9, vin_t + 0.25, "n", trim=True)
    rect(c, NSDM, x1 - 0.125, Y_TN - 0.125, x4 + 0.855, Y_TN + 1.125)
    rect(c, PSDM, x1 - 0.125, Y_TN + 2.875, x2 + 0.855, Y_TN + 5.125)
    rect(c, NWELL, 1.12, Y_TN + 1.9, x2 + 1.08, vin_t + 0.43)
    wire(c, "met1", 1.55, vin_t, 1.55, Y_VIN)
    via(c, 1.55, Y_VIN, "met1", "met2")
    label(c, "met1", p1[0], p1[1], "pass_off", 0.2)

    # SUMMING PAIR
    # Left to right: dummy, M1, M2, R_S1, R_S2, M2, M1, dummy; M1's gate bars below, M2's above.
    res = res_block(c, XC - 1.65, Y_P + 2.0, 1.41, 1.42, 2)
    for (bottom, top), y in zip(res, (Y_S1, Y_S2)):
        wire(c, "met1", bottom[0], bottom[1], bottom[0], Y_TAIL)
        via(c, bottom[0], Y_TAIL, "met1", "met2")
        wire(c, "met1", top[0], top[1], top[0], y)
        via(c, top[0], y, "met1", "met2")
    for sign in (-1, 1):
        b_edge = XC + sign * 2.9
        b_x0 = b_edge if sign > 0 else b_edge - 1.87
        a_x0 = b_x0 + sign * 2.47
        d_x0 = a_x0 + 2.99 if sign > 0 else a_x0 - 2.2
        _, bars = mos(c, b_x0, Y_P, "n", P_W, 0.5, [0, 0], [Y_S2, Y_VIN, Y_S2])
        x_bv = XC + sign * 2.4
        rect(c, LI, bars[0][1] if sign < 0 else x_bv, Y_B - 0.085, x_bv if sign < 0 else bars[0][2], Y_B + 0.085)
        via(c, x_bv, Y_B, "li", "met2")
        _, bars = mos(c, a_x0, Y_P, "n", P_W, 0.5, [1, 1], [Y_S1, Y_GATE, Y_S1])
        x_ev = a_x0 - 0.6 if sign < 0 else a_x0 + 2.47
        rect(c, LI, min(x_ev, bars[1][1]), Y_ERR - 0.085, max(x_ev, bars[1][2]), Y_ERR + 0.085)
        via(c, x_ev, Y_ERR, "li", "met2")
        xs, bars = mos(c, d_x0, Y_P, "n", P_W, 0.5, [1], [None, None])
        x_tap = d_x0 - 0.84 if sign < 0 else d_x0 + 1.42
        tap(c, x_tap, Y_P - 0.9, x_tap + 0.5, Y_P + P_W + 0.2, "p", trim=True)
        rect(c, NSDM, min(d_x0, b_edge) - 0.125, Y_P - 0.125, max(d_x0 + 1.08, b_edge) + 0.125, Y_P + P_W + 0.125)
        rect(c, MET1, min(xs[0], x_tap + 0.25), Y_P + 4, max(xs[1], x_tap + 0.25), Y_P + 5)
        rect(c, LI, min(bars[1][1], x_tap + 0.25), Y_ERR - 0.085, max(bars[1][2], x_tap + 0.25), Y_ERR + 0.085)
        y_tie = Y_TN - 0.59 if sign < 0 else Y_P + 5
        x_tie = 9.4 if sign < 0 else WIDTH - 0.25
        via(c, x_tap + 0.25, y_tie, "met1", "met2")
        via(c, x_tie, y_tie, "met1", "met2")
        wire(c, "met2", x_tap + 0.25, y_tie, x_tie, y_tie)
    wire(c, "met2", XC - 2.4, Y_B, XC + 2.4, Y_B)
    wire(c, "met2", XC - 7.84, Y_ERR, XC + 7.84, Y_ERR)
    label(c, "met2", XC, Y_ERR, "err")

    # TRACKS OVER THE PAIR
    wire(c, "met2", XC - 4.625, Y_S2, XC + 4.625, Y_S2)
    wire(c, "met2", XC - 7.095, Y_S1, XC + 7.095, Y_S1)
    wire(c, "met2", XC - 6.305, Y_GATE, XC + 6.305, Y_GATE)
    wire(c, "met2", 1.55, Y_VIN, 28.5, Y_VIN)
    label(c, "met2", XC, Y_GATE, "gate")
    label(c, "met2", XC, Y_VIN, "vin")

    # R_L
    # Eleven units, the outer two dummies; the chain runs from gate at unit 9 to vin at unit 1.
    rl = res_block(c, X_RL, Y_RL, 1.41, 3.83, 11)
    chain(c, rl, range(9, 0, -1), 0)
    wire(c, "met1", rl[9][0][0], rl[9][0][1], rl[9][0][0], Y_GATE)
    via(c, rl[9][0][0], Y_GATE, "met1", "met2")
    via(c, rl[1][1][0], rl[1][1][1], "met1", "met3")
    wire(c, "met3", rl[1][1][0], rl[1][1][1], rl[1][1][0], Y_VIN)
    via(c, rl[1][1][0], Y_VIN, "met2", "met3")
    short(c, rl[0], 1.31)
    wire(c, "met1", 0, rl[0][0][1], rl[0][0][0], rl[0][0][1])
    short(c, rl[10], 1.31)
    link(c, rl[9][0], rl[10][0])

    # FEED-FORWARD CAPACITOR
    # A pfet in accumulation: source, drain and its own nwell on b, the gate on swn. The well
    # tap below the row joins the strips.
    mos(c, X_CFF, Y_CFF, "p", CFF_W, 1.0, [0, 0], [Y_CFF - 1.0] * 3)
    tap(c, X_CFF, Y_CFF - 0.8, X_CFF + fingers(2, 1.0), Y_CFF - 0.3, "n", trim=True)
    x_sv = X_CFF + 3.3
    rect(c, LI, X_CFF + 2.5, Y_CBAR - 0.085, x_sv, Y_CBAR + 0.085)
    via(c, x_sv, Y_CBAR, "li", "met2")

    # FF_OFF BUFFERS AND DIVIDER SWITCH
    y_ptap = Y_FN - 0.59
    vin_f = Y_FN + 5.59
    f1, f2, f3 = 29.0, 30.2, 31.4
    g1 = gate_column(c, f1, Y_FN, [y_ptap, Y_FN + 4.0], [vin_f, None])
    g2 = gate_column(c, f2, Y_FN, [y_ptap, Y_FN + 4.0], [vin_f, None])
    g3 = gate_column(c, f3, Y_FN, None, [vin_f, Y_CBAR], nmos=False)
    wire(c, "met1", f1 + 0.585, g1[1], g2[0], g2[1], 0.29)
    wire(c, "met1", f2 + 0.585, g2[1], g3[0], g3[1], 0.29)
    tap(c, 28.3, y_ptap - 0.25, WIDTH - RING, y_ptap + 0.25, "p", trim=True)
    tap(c, 28.3, vin_f - 0.25, f3 + 0.36, vin_f + 0.25, "n", trim=True)
    rect(c, NSDM, f1 - 0.125, Y_FN - 0.125, f2 + 0.855, Y_FN + 1.125)
    rect(c, PSDM, f1 - 0.125, Y_FN + 2.875, f3 + 0.855, Y_FN + 5.125)
    rect(c, NWELL, 28.12, Y_FN + 1.9, f3 + 0.91, vin_f + 0.43)
    via(c, 28.5, vin_f, "met1", "met2")
    wire(c, "met2", 28.5, vin_f, 28.5, Y_VIN)
    label(c, "met1", g1[0], g1[1], "ff_off", 0.2)

    # TRIM DECODE AND SWITCHES
    # Each inverter output climbs to its own met2 level and runs right to its switch's gate
    # bar. The switches' strips rise in met1 to the tracks, sources on the left.
    out_y = [Y_FN + 3.4, Y_FN + 4.0, Y_FN + 4.6]
    strip_y = [(Y_TRACK[0], Y_TRACK[1]), (Y_TRACK[1], Y_TRACK[2]), (Y_TRACK[2], Y_TRACK[3])]
    y_sw = Y_FN + 3.0
    for k, (xi, xs) in enumerate(zip(X_TRIM_INV, X_TRIM_SW)):
        pad = gate_column(c, xi, Y_FN, [y_ptap, out_y[k]], [vin_f, None])
        label(c, "met1", pad[0], pad[1], f"ff_trim{k}", 0.2)
        _, bars = mos(c, xs, y_sw, "p", 4.0, 0.15, [1], list(strip_y[k]))
        x_g = xs - 0.4
        rect(c, LI, x_g - 0.085, bars[1][0] - 0.085, bars[1][2], bars[1][0] + 0.085)
        via(c, x_g, bars[1][0], "li", "met2")
        wire(c, "met2", x_g, bars[1][0], x_g, out_y[k])
        wire(c, "met2", xi + 0.585, out_y[k], x_g, out_y[k])
    # The divider switch's drain rises through the vin tap row to swn, so the tap is split
    # around it and its halves are joined in met2.
    tap(c, f3 + 0.95, vin_f - 0.25, X_TRIM_INV[-1] + 0.9, vin_f + 0.25, "n", trim=True)
    wire(c, "met2", 28.5, vin_f, X_TRIM_INV[-1] + 0.145, vin_f)
    x_sw_end = X_TRIM_SW[-1] + fingers(1, 0.15)
    rect(c, NSDM, X_TRIM_INV[0] - 0.125, Y_FN - 0.125, X_TRIM_INV[-1] + 0.855, Y_FN + 1.125)
    rect(c, NSDM, f3 + 0.36, vin_f - 0.375, f3 + 0.95, vin_f + 0.375)   # joins the two vin taps' implants
    rect(c, PSDM, f3 + 0.855, y_sw - 0.125, X_TRIM_INV[-1] + 0.855, y_sw + 2.125)
    rect(c, PSDM, X_TRIM_SW[0] - 0.125, y_sw - 0.125, x_sw_end + 0.125, y_sw + 4.125)
    rect(c, NWELL, f3 + 0.91, Y_FN + 1.9, x_sw_end + 0.18, y_sw + 4.18)

    # DIVIDER
    # One row of equal units, a dummy at each end. R_F2's two units sit either side of the centre,
    # and R_F1 folds around them: it starts at the centre, runs out to the right end through the
    # three trim segments, jumps to the left end and comes back, so that swn and b both stay
    # near the centre and the segments' taps near the trim switches.
    n = N_F1 + 2
    q1, q2 = (n - 2) // 2, n - 1 - (n - 2) // 2
    x_f = XF - (q1 + 2) * F_PITCH - F_W / 2 if n % 2 else XF - (q1 + 1.5) * F_PITCH - F_W / 2
    heads = res_block(c, x_f, Y_F, F_W, F_L, n + 2)
    rf = heads[1:-1]
    order = list(range(q1 + 1, q2)) + list(range(q2 + 1, n)) + list(range(0, q1))
    first = len(order) % 2             # so that R_F1 ends at the bottom, next to R_F2
    chain(c, rf, order, first)
    link(c, rf[q1 - 1][0], rf[q1][0])
    chain(c, rf, [q1, q2], 0)
    for d in (heads[0], heads[-1]):
        short(c, d, 0.25)
    wire(c, "met1", 0, Y_F + 5, heads[0][0][0], Y_F + 5)
    wire(c, "met1", heads[-1][0][0], Y_F + 5, WIDTH - 0.5, Y_F + 5)

    # swn from the first unit down to the switches and the capacitor's gate
    x_swn, y_swn = rf[order[0]][first]
    via(c, x_swn, y_swn + 0.63, "met1", "met3")
    wire(c, "met3", x_swn, y_swn + 0.63, x_swn, Y_CBAR)
    via(c, x_swn, Y_CBAR, "met2", "met3")
    wire(c, "met2", x_swn, Y_CBAR, X_TRIM_SW[0] + 0.145, Y_CBAR)

    # segment taps after 4 and 12 units down to their tracks; all three lie on the top heads
    for k, count in ((1, 4), (2, 12)):
        x_t, y_t = rf[order[count - 1]][(first + count) % 2]
        via(c, x_t, y_t + 0.63, "met1", "met3")
        wire(c, "met3", x_t, y_t + 0.63, x_t, Y_TRACK[k])
        via(c, x_t, Y_TRACK[k], "met2", "met3")
        wire(c, "met2", x_t, Y_TRACK[k], X_TRIM_SW[k] + 0.145, Y_TRACK[k])

    # the tap after 28 units is the jump from the right end to the left one
    x_t = X_TRIM_SW[2] + 0.585
    y_jump = rf[order[27]][1][1] - 0.63
    via(c, x_t, y_jump, "met2", "met3")
    wire(c, "met3", x_t, y_jump, x_t, Y_TRACK[3])
    via(c, x_t, Y_TRACK[3], "met2", "met3")

    # b from the last R_F1 unit down to M2's gates and the capacitor
    x_b, y_b = rf[q1 - 1][0]
    via(c, x_b, y_b + 0.63, "met1", "met3")
    wire(c, "met3", x_b, y_b + 0.63, x_b, Y_B)
    via(c, x_b, Y_B, "met2", "met3")
    via(c, x_b, Y_CFF - 1.0, "met2", "met3")
    wire(c, "met2", min(x_b, X_CFF + 0.145), Y_CFF - 1.0, max(x_b, X_CFF + 2.725), Y_CFF - 1.0)

    # vcm from R_F2's far end
    x_vcm, y_vcm = rf[q2][0]
    rect(c, MET1, x_vcm - 0.125, Y_F - 0.6, x_vcm + 0.125, y_vcm)
    label(c, "met1", x_vcm, Y_F - 0.4, "vcm", 0.2)

    # SUBSTRATE RING
    width, height = WIDTH, Y_F + F_L + 2 * HEAD + 1.2
    tap(c, 0, 0, width, RING, "p", trim=True)
    tap(c, 0, height - RING, width, height, "p", trim=True)
    tap(c, 0, RING, RING, height - RING, "p", trim=True)
    tap(c, width - RING, RING, width, height - RING, "p", trim=True)
    # the strips' met1 stops 0.06 short of each end: close the corners and the joints
    for x0, x1 in ((0, RING), (width - RING, width)):
        rect(c, MET1, x0 + 0.06, 0.06, x1 - 0.06, height - 0.06)
    rect(c, MET1, 0.3, Y_TN - 0.78, 0.7, Y_TN - 0.4)
    rect(c, MET1, width - 0.7, Y_FN - 0.78, width - 0.3, Y_FN - 0.4)
    rect(c, MET1, width - 0.7, Y_VSS - 0.19, width - 0.3, Y_VSS + 0.19)
    for x in (0.25, width - 0.25):
        via(c, x, Y_VSS, "met1", "met2")
    label(c, "met1", 0.25, 0.25, "vss", 0.2)
    return c


def main(folder):
    write(cell_ff(), folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
