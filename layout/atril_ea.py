import sys
from collections import defaultdict

import gdstk

from primitives import (
    NWELL, MET1, SD, BAR_GAP, BAR_H, HEAD, rect, via, wire, label, mos, fingers, bar_y, implant,
    tie, dummy, tap, res_block, write,
)


# ERROR AMPLIFIER
# INPUT PAIR
# Fingers of each row (A xinp, B xinn) and the net of each source/drain strip between them
# (A fold1, B fold2, t tail). Row 1 is the lower one.
PAIR_GATES = ("ABBA", "BAAB")
PAIR_STRIPS = ("AtBtA", "BtAtB")

# RESISTOR ARRAY, left to right between the two dummies (G gain, L level shift)
RES_ORDER = "GLGGGLGGGGLG"
RES_W = 0.35
RES_L = 18.95      # 19.8 kohm a unit at tt, heads included

# RIPPLE BALANCE DEVICES
# Two fingers each, drains outside. The finger sets err's supply ripple with the drawn wiring:
# change it here and in the netlist together.
BAL_FINGER = 24.0

# GRID
CHANNEL = 2.4       # diffusion to diffusion between rows, room for two gate bars
TAP_GAP = 1.3       # diffusion to tap strip, room for a gate bar
EA_TAP_H = 0.5
EA_WELL_GAP = 0.6      # substrate tap to the nwell
EA_ISLAND_GAP = 0.3
TRACK_W = 0.32      # as tall as a via pad, so that a short track leaves no notch
P_SIDE = (9.5, 10.1)    # substrate tap columns at both edges
N_SIDE = (5.6, 6.4)     # well tap columns at both sides of the nwell
X_VSS = 9.8
X_VIN = 6.0
X_INN = -8.8
X_PORT = 8.5

# MET3 COLUMNS, mirrored about x = 0 except tail and diode
# Over the input pair the fold columns run on the tail strips and over the folding sources on
# their own drain strips, and the fold shields start above the folding sources: 1 fF from vbp to
# vss alone puts 0.1% of the supply ripple on err. Shields are vss.
COLUMNS = {
    "vss_l": -X_VSS, "vss_r": X_VSS, "vin_l": -X_VIN, "vin_r": X_VIN, "inn": X_INN,
    "tail": 0.0, "fold1": -2.79, "fold2": 2.79, "fold1_up": -1.29, "fold2_up": 1.29,
    "mid1": -3.4, "out": 3.4, "diode": 5.0,
    "pair_l2": -4.2, "pair_l1": -1.4, "pair_r1": 1.4, "pair_r2": 4.2,
    "fold_mid": 0.0, "up_l1": -2.58, "up_r1": 2.58, "up_l2": -4.2, "up_r2": 4.2,
}
PAIR_SHIELDS = ("pair_l2", "pair_l1", "pair_r1", "pair_r2")


class Block:
    """The cell with its column drops, drawn as met3 columns at the end."""

    def __init__(self):
        self.c = gdstk.Cell("atril_ea")
        self.drops = defaultdict(list)

    def drop(self, name, y, bottom="met2"):
        via(self.c, COLUMNS[name], y, bottom, "met3")
        self.drops[name].append(y)

    def reach(self, name, y):
        self.drops[name].append(y)

    def track(self, x0, x1, y, to=None):
        """A met2 track from x0 to x1, and a drop on column `to`, which it reaches."""
        xs = [x0, x1] + ([COLUMNS[to]] if to else [])
        wire(self.c, "met2", min(xs), y, max(xs), y, TRACK_W)
        if to:
            self.drop(to, y)

    def columns(self):
        for name, ys in self.drops.items():
            wire(self.c, "met3", COLUMNS[name], min(ys), COLUMNS[name], max(ys), 0.3)


def strip(c, y, kind):
    """A horizontal tap strip between the side tap columns, its met1 bridged onto them."""
    inner = (P_SIDE if kind == "p" else N_SIDE)[0]
    tap(c, -inner, y, inner, y + EA_TAP_H, kind)
    for sign in (-1, 1):
        rect(c, MET1, sign * (inner - 0.1), y + 0.06, sign * (inner + 0.1), y + EA_TAP_H - 0.06)
    return (y + EA_TAP_H / 2, "vss" if kind == "p" else "vin")


def place(widths, gaps):
    """Left edges of islands of these widths, centred on x = 0."""
    total = sum(widths) + sum(gaps)
    x, out = -total / 2, []
    for i, w in enumerate(widths):
        out.append(x)
        x += w + (gaps[i] if i < len(gaps) else 0)
    return out


def ea_gate(b, bars_x, yb, x0, x1, to=None):
    """Gate bars reached by li-to-met2 stacks at bars_x, joined by a met2 wire from x0 to x1."""
    for x in bars_x:
        via(b.c, x, yb, "li", "met2")
    b.track(min([x0] + bars_x), max([x1] + bars_x), yb, to)


def cell_ea():
    b = Block()
    c = b.c
    taps = []

    # TAIL
    y = EA_TAP_H + TAP_GAP
    taps.append(strip(c, 0, "p"))
    l, wf = 1.0, 10.0
    x0 = -fingers(4, l) / 2
    yb = bar_y(y, wf, 0)
    xs, bars = mos(c, x0, y, "n", wf, l, [0, 1, 1, 0], [yb, yb, y + 8.5, yb, yb])
    tie(c, [xs[i] for i in (0, 1, 3, 4)], y + wf, yb)
    b.track(-X_VSS, X_VSS, yb, "vss_l")
    b.drop("vss_r", yb)
    b.drop("tail", y + 8.5)
    ea_gate(b, [0.0], bars[1][0], 0.0, 0.0)
    label(c, "met2", 0.0, bars[1][0], "vbn", TRACK_W)

    # INPUT PAIR
    # Each row's dummies sit on their own diffusion, tied to vss through the row's vss track.
    l, wf = 2.5, 10.0
    active = fingers(4, l)
    edge = fingers(1, l)
    x0s = place([edge, active, edge], [EA_ISLAND_GAP, EA_ISLAND_GAP])
    nets = {"A": "fold1", "B": "fold2", "t": "tail"}
    offsets = {"tail": 1.0, "vss": 2.5, "fold1": 4.0, "vss2": 5.5, "fold2": 7.0, "vss3": 8.5}
    y1 = y + wf + CHANNEL
    for r in range(2):
        y0 = y1 + r * (wf + 2 * BAR_GAP + BAR_H)
        strips = [nets[s] for s in PAIR_STRIPS[r]]
        gates = [0 if (ch == "A") == (r == 0) else 1 for ch in PAIR_GATES[r]]
        xs, bars = mos(c, x0s[1], y0, "n", wf, l, gates, [y0 + offsets[n] for n in strips])
        for net in ("fold1", "fold2", "tail"):
            at = [x for x, n in zip(xs, strips) if n == net]
            b.track(min(at), max(at), y0 + offsets[net], net)
        side = 0 if r == 0 else 1
        dummy(c, x0s[0], y0, "n", wf, l, side, y0 + offsets["vss"])
        dummy(c, x0s[2], y0, "n", wf, l, side, y0 + offsets["vss"])
        implant(c, "n", x0s[0], x0s[2] + edge, y0, wf)
        for key in ("vss", "vss2", "vss3"):
            yt = y0 + offsets[key]
            b.track(-X_VSS, X_VSS, yt)
            for name in ("vss_l", "vss_r") + PAIR_SHIELDS:
                b.drop(name, yt)
        if r == 0:
            inn_low = bars[1][0]
            inp_y = bars[0][0]
        else:
            inn_high = bars[0][0]
    for yi in (inn_low, inn_high):
        ea_gate(b, [0.0], yi, X_INN, 0.0, "inn")
    ea_gate(b, [0.0], inp_y, 0.0, X_PORT)
    label(c, "met2", X_PORT, inp_y, "inp", TRACK_W)
    label(c, "met3", X_INN, (inn_low + inn_high) / 2, "inn")
    y = y0 + wf + TAP_GAP

    # NWELL AND ITS TAPS
    taps.append(strip(c, y, "p"))
    for name in ("pair_l2", "pair_r2"):
        b.drop(name, y + EA_TAP_H / 2, "met1")
    well_y0 = y + EA_TAP_H + EA_WELL_GAP
    jog = (y + EA_TAP_H + well_y0) / 2
    for net in ("fold1", "fold2"):
        b.track(COLUMNS[net], COLUMNS[net], jog, net + "_up")
        b.drop(net, jog)
    y = well_y0 + 0.18
    taps.append(strip(c, y, "n"))
    well_tap_y0 = y
    y += EA_TAP_H + TAP_GAP

    # FOLDING SOURCES
    # Dummies at both ends share the outer vin strips; their gate bar carries the vin track.
    l, wf = 1.0, 15.0
    strips = ["vin", "vin", "fold1", "vin", "fold2", "vin", "vin"]
    yb = bar_y(y, wf, 0)
    yf = y + 13.5
    xs, bars = mos(c, -fingers(6, l) / 2, y, "p", wf, l, [0, 1, 1, 1, 1, 0],
                        [yb if n == "vin" else yf for n in strips])
    tie(c, [x for x, n in zip(xs, strips) if n == "vin"], y + wf, yb)
    b.track(-X_VIN, X_VIN, yb, "vin_l")
    b.drop("vin_r", yb)
    b.track(xs[2], xs[2], yf, "fold1_up")
    b.track(xs[4], xs[4], yf, "fold2_up")
    for name in ("fold_mid", "up_l1", "up_r1"):
        b.reach(name, y + wf)
    ea_gate(b, [0.0], bars[1][0], 0.0, 0.0)
    label(c, "met2", 0.0, bars[1][0], "vbp", TRACK_W)
    y += wf + CHANNEL

    # PMOS CASCODES
    # A third dummy between the two gives each drain and source strip the same neighbours.
    l, wf = 0.5, 10.0
    w1 = fingers(1, l)
    x0s = place([w1] * 5, [EA_ISLAND_GAP] * 4)
    yb = bar_y(y, wf, 0)
    yf, ym = y + 1.5, y + 5.0
    for name in ("up_l2", "up_r2"):
        b.reach(name, ym - 0.5)
    for k in (0, 2, 4):
        dummy(c, x0s[k], y, "p", wf, l, 0, yb)
    implant(c, "p", x0s[0], x0s[4] + w1, y, wf)
    b.track(-X_VIN, X_VIN, yb, "vin_l")
    b.drop("vin_r", yb)
    xs1, bars1 = mos(c, x0s[1], y, "p", wf, l, [1], [yf, ym])
    xs2, bars2 = mos(c, x0s[3], y, "p", wf, l, [1], [yf, ym])
    b.track(xs1[0], xs1[0], yf, "fold1_up")
    b.track(xs2[0], xs2[0], yf, "fold2_up")
    b.track(xs1[1], xs1[1], ym, "mid1")
    b.track(xs2[1], xs2[1], ym, "out")
    gx = [(bars1[1][1] + bars1[1][2]) / 2, (bars2[1][1] + bars2[1][2]) / 2]
    ea_gate(b, gx, bars1[1][0], gx[0], gx[1])
    label(c, "met2", 0.0, bars1[1][0], "vcasp", TRACK_W)
    y += wf + CHANNEL

    # RIPPLE BALANCE
    # Drains outside, so that each device keeps the junction of one strip of its whole width.
    l, wf = 1.0, BAL_FINGER
    w2 = fingers(2, l)
    x0s = place([fingers(1, l), w2, w2, fingers(1, l)], [EA_ISLAND_GAP, 0.6, EA_ISLAND_GAP])
    yb = bar_y(y, wf, 0)
    ym = y + wf / 2
    dummy(c, x0s[0], y, "p", wf, l, 0, yb)
    dummy(c, x0s[3], y, "p", wf, l, 0, yb)
    implant(c, "p", x0s[0], x0s[3] + fingers(1, l), y, wf)
    for x0, net in ((x0s[1], "mid1"), (x0s[2], "out")):
        xs, _ = mos(c, x0, y, "p", wf, l, [0, 0], [ym, yb, ym])
        tie(c, [xs[1]], y + wf, yb)
        b.track(xs[0], xs[2], ym, net)
    b.track(-X_VIN, X_VIN, yb, "vin_l")
    b.drop("vin_r", yb)
    y += wf + TAP_GAP
    taps.append(strip(c, y, "n"))
    for sign in (-1, 1):
        xa, xb = sorted((sign * N_SIDE[0], sign * N_SIDE[1]))
        tap(c, xa, well_tap_y0, xb, y + EA_TAP_H, "n")
    well_y1 = y + EA_TAP_H + 0.18
    rect(c, NWELL, -N_SIDE[1] - 0.18, well_y0, N_SIDE[1] + 0.18, well_y1)
    y = well_y1 + EA_WELL_GAP
    taps.append(strip(c, y, "p"))
    for name in ("fold_mid", "up_l1", "up_r1", "up_l2", "up_r2"):
        b.drop(name, y + EA_TAP_H / 2, "met1")
    y += EA_TAP_H + TAP_GAP

    # NMOS CASCODE MIRROR
    # Each cascode's source strip sits over its mirror device's drain strip in the row above.
    l, wf = 1.0, 5.0
    w1 = fingers(1, l)
    x0s = place([w1] * 4, [EA_ISLAND_GAP, 1.6, EA_ISLAND_GAP])
    ybc = bar_y(y, wf, 0)
    ysrc = y + wf + CHANNEL + 2.5
    yd, yo = y + 1.5, y + 3.5
    xl = dummy(c, x0s[0], y, "n", wf, l, 0, ybc)
    xr = dummy(c, x0s[3], y, "n", wf, l, 0, ybc)
    implant(c, "n", x0s[0], x0s[3] + w1, y, wf)
    b.track(-X_VSS, xl[1], ybc, "vss_l")
    b.track(xr[0], X_VSS, ybc, "vss_r")
    xs1, bars1 = mos(c, x0s[1], y, "n", wf, l, [1], [ysrc, yd])
    xs2, bars2 = mos(c, x0s[2], y, "n", wf, l, [1], [ysrc, yo])
    b.track(xs1[1], xs1[1], yd, "diode")
    b.track(xs2[1], xs2[1], yo, "out")
    out_y = yo
    gx = [(bars1[1][1] + bars1[1][2]) / 2, (bars2[1][1] + bars2[1][2]) / 2]
    ea_gate(b, gx, bars1[1][0], gx[0], gx[1])
    label(c, "met2", 0.0, bars1[1][0], "vcasn", TRACK_W)
    cas_x0 = (x0s[1], x0s[2])
    y += wf + CHANNEL

    # MIRROR DEVICES
    l = 2.0
    w2 = fingers(1, l)
    x1 = cas_x0[0] - (w2 - SD)
    x2 = cas_x0[1] - (w2 - SD)
    ybd = bar_y(y, wf, 1)
    dummy(c, x1 - EA_ISLAND_GAP - w2, y, "n", wf, l, 1, ybd)
    dummy(c, x2 + w2 + EA_ISLAND_GAP, y, "n", wf, l, 1, ybd)
    implant(c, "n", x1 - EA_ISLAND_GAP - w2, x2 + 2 * w2 + EA_ISLAND_GAP, y, wf)
    xs1, bars1 = mos(c, x1, y, "n", wf, l, [0], [ybd, ysrc])
    xs2, bars2 = mos(c, x2, y, "n", wf, l, [0], [ybd, ysrc])
    b.track(-X_VSS, X_VSS, ybd, "vss_l")
    b.drop("vss_r", ybd)
    gx = [(bars1[0][1] + bars1[0][2]) / 2, (bars2[0][1] + bars2[0][2]) / 2]
    ea_gate(b, gx, bars1[0][0], gx[0], gx[1], "diode")
    y += wf + 1.6

    # RESISTORS
    # Gain and level-shift units joined in series by met2 over their heads: each chain runs
    # right to left from its bottom end (out, diode) to its top end (mid1).
    n = len(RES_ORDER) + 2
    pitch = RES_W + 0.48
    xr0 = -((n - 1) * pitch + RES_W) / 2
    heads = res_block(c, xr0, y, RES_W, RES_L, n)
    for name in ("up_l1", "up_r1", "up_l2", "up_r2"):
        b.reach(name, y - 0.5)
    bottom_y = y + 1.08
    top_y = y + RES_L + 2 * HEAD - 1.08
    segments = {0: [], 1: []}      # per side (bottom, top): (net, x0, x1, head xs, column)
    mid = []
    for kind, first in (("G", "out"), ("L", "diode")):
        chain = [i + 1 for i, ch in enumerate(RES_ORDER) if ch == kind][::-1]
        hx = [heads[i][0][0] for i in chain]
        segments[0].append((first, hx[0], COLUMNS[first], [hx[0]], first))
        for j in range(len(chain) - 1):
            side = 1 if j % 2 == 0 else 0
            segments[side].append((kind, hx[j + 1], hx[j], [hx[j], hx[j + 1]], None))
        mid.append(hx[-1])
    segments[1].append(("mid1", min(mid), COLUMNS["mid1"], mid, "mid1"))
    for k, edge in ((0, "vss_l"), (n - 1, "vss_r")):
        for side in (0, 1):
            segments[side].append(("vss", heads[k][0][0], COLUMNS[edge], [heads[k][0][0]], edge))
    for side, yc in ((0, bottom_y), (1, top_y)):
        ends = []
        for net, xa, xb, hx, col in sorted(segments[side], key=lambda s: min(s[1], s[2])):
            lo, hi = min(xa, xb), max(xa, xb)
            t = next(i for i in range(8) if i >= len(ends) or ends[i] < lo - 0.6)
            if t == len(ends):
                ends.append(hi)
            ends[t] = hi
            yt = yc + (t - 1.5) * 0.5 * (1 if side == 0 else -1)
            for x in hx:
                via(c, x, yt, "met1", "met2")
            b.track(lo, hi, yt, col)
        assert len(ends) <= 4, ends

    # TAPS ON THE RAILS
    top = y + RES_L + 2 * HEAD
    for sign in (-1, 1):
        xa, xb = sorted((sign * P_SIDE[0], sign * P_SIDE[1]))
        tap(c, xa, 0, xb, top, "p")
    for yt, net in taps:
        for side in ("_l", "_r"):
            b.drop(net + side, yt, "met1")

    b.columns()
    label(c, "met3", -X_VSS, EA_TAP_H / 2, "vss")
    label(c, "met3", -X_VIN, (well_y0 + well_y1) / 2, "vin")
    label(c, "met3", COLUMNS["out"], out_y, "out")
    return c


def main(folder):
    write(cell_ea(), folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
