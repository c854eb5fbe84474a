import sys
from collections import defaultdict

import gdstk

from primitives import (
    NWELL, MET1, MET3, MCON, SD, BAR_GAP, BAR_H, HEAD, Channel, rect, cuts, via, wire, label, mos,
    fingers, bar_y, implant, tie, dummy, tap, mos_cap, res_block, short, chain_wired, write,
)


# ERROR AMPLIFIER
# INPUT PAIR
# Fingers of each row (A xinp, B xinn) and the net of each source/drain strip between them
# (A fold1, B fold2, t tail). Row 1 is the lower one.
PAIR_GATES = ("ABBA", "BAAB")
PAIR_STRIPS = ("AtBtA", "BtAtB")

# RESISTOR ARRAY, left to right between the two dummies (G gain, L level shift)
RES_ORDER = "GGLGGGGGLGG"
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
    "gmid": -5.0, "inp_up": 8.2, "vbn_up": 9.0, "vin_x": 11.6, "vin_far": 51.5,
    "shield_l": -7.2, "shield_r": 7.2,
}
PAIR_SHIELDS = ("pair_l2", "pair_l1", "pair_r1", "pair_r2")

# LAG NETWORK
R2_UNITS = 18           # 356 kohm
RES_GAP = 1.5           # between resistor arrays, for the rpm spacing
CAP_COLUMNS = 8         # fingers of 10 by 10 um in a row
CAP_ROWS = 8
SWITCH_GATE_X = -1.0    # the hold switch's gate, which rises to the control channel

# CONTROL
# Two bands over the lag network, NMOS below and PMOS above, each split by the corridor that the
# columns rise through and with its channel above it. An island: (wf, l, nets of its source and
# drain strips, gate net); vss and vin strips drop to the band's tap.
CORRIDOR = 10.6
CTRL_NMOS = (
    [
        (1.0, 8.0, ["vss", "ef"], "vbn"),              # xefs
        (1.0, 8.0, ["vss", "wr"], "vbn"),              # xwr
        (1.0, 8.0, ["vss", "wtail", "vss"], "vbn"),    # xwt
    ],
    [
        (2.0, 1.0, ["wtail", "wa"], "inp"),            # xwa
        (2.0, 1.0, ["wtail", "wb"], "inn"),            # xwb
        (2.0, 1.0, ["vin", "ef"], "inp"),              # xef
        (0.42, 2.0, ["eh", "ef"], "out"),              # xeh
        (0.42, 1.0, ["vss", "ehi"], "eh"),             # xehn
        (0.42, 1.0, ["vss", "elo"], "out"),            # xel
        (0.42, 1.0, ["vss", "wlo"], "wa"),             # xwla
        (0.42, 1.0, ["vss", "whi"], "wb"),             # xwha
        (0.42, 1.0, ["vss", "pgb"], "pg"),             # xpgn
        (0.42, 1.0, ["vss", "tmr"], "pass_off"),       # xrpo
        (0.42, 1.0, ["vss", "tmr"], "pgb"),            # xrpg
        (0.42, 1.0, ["vss", "tmr"], "wlo"),            # xrwl
        (0.42, 1.0, ["vss", "tmr"], "whi"),            # xrwh
        (0.42, 1.0, ["vss", "tmr"], "elo"),            # xrel
        (0.42, 1.0, ["vss", "tmr"], "ehi"),            # xreh
        (0.42, 2.0, ["vss", "tmrb"], "tmr"),           # xi1n
        (0.42, 1.0, ["vss", "hsw"], "tmrb"),           # xi2n
    ],
)
CTRL_PMOS = (
    [
        (0.42, 1.0, ["vin", "whi"], "wb"),                     # xwhp
        (0.42, 1.0, ["vin", "wlo"], "wa"),                     # xwlp
        (1.0, 1.0, ["vin", "wb"] * 4, "wr"),                   # xwpb
        (1.0, 1.0, ["vin", "wa"] * 3 + ["vin"], "wr"),         # xwpa
        (1.0, 1.0, ["vin", "wr"] * 3, "wr"),                   # xwpr
    ],
    [
        (1.0, 4.0, ["vin", "elo"], "wr"),                      # xelp
        (1.0, 4.0, ["vin", "eh"], "wr"),                       # xehp
        (0.42, 1.0, ["vin", "ehi"], "eh"),                     # xehq
        (0.42, 1.0, ["vin", "pgb"], "pg"),                     # xpgp
        (1.0, 4.0, ["vin", "tmr"], "wr"),                      # xtc
        (8.0, 5.0, ["vin", "vin"], "tmr"),                     # xtcap
        (0.42, 2.0, ["vin", "tmrb"], "tmr"),                   # xi1p
        (0.42, 1.0, ["vin", "hsw"], "tmrb"),                   # xi2p
    ],
)
NMOS_NETS = ["vbn", "inp", "inn", "out", "vin", "wtail", "ef", "pass_off", "wa", "wb", "wr",
             "wlo", "whi", "elo", "eh", "ehi", "pgb", "pg", "tmr", "tmrb", "hsw"]
PMOS_NETS = ["wa", "wb", "wr", "wlo", "whi", "elo", "eh", "ehi", "pgb", "pg", "tmr", "tmrb",
             "hsw"]
NMOS_COLUMNS = {"vbn": "vbn_up", "inp": "inp_up", "inn": "inn", "out": "out", "vin": "vin_far"}
PMOS_COLUMNS = {}

# met3 links in the corridor for the nets of both channels, clear of the columns
LINKS = {"wa": -5.8, "wb": -5.0, "wr": -4.2, "wlo": -3.4, "whi": -2.6, "elo": -1.8,
         "pgb": -0.2, "pg": 0.6, "tmr": 1.4, "tmrb": 2.2, "eh": 4.2, "ehi": 5.0}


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
    ea_gate(b, [0.0], bars[1][0], 0.0, 0.0, "vbn_up")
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
    ea_gate(b, [0.0], inp_y, 0.0, X_PORT, "inp_up")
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
    b.track(-X_VIN, COLUMNS["vin_x"], yb, "vin_l")
    b.drop("vin_r", yb)
    b.drop("vin_x", yb)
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
    # R1 and level-shift units joined in series by met2 over their heads: each chain runs right to
    # left from its bottom end (out, diode) to its other end (gmid at the top, mid1 at the bottom).
    n = len(RES_ORDER) + 2
    pitch = RES_W + 0.48
    xr0 = -((n - 1) * pitch + RES_W) / 2
    heads = res_block(c, xr0, y, RES_W, RES_L, n)
    for name in ("up_l1", "up_r1", "up_l2", "up_r2"):
        b.reach(name, y - 0.5)
    bottom_y = y + 1.08
    top_y = y + RES_L + 2 * HEAD - 1.08
    segments = {0: [], 1: []}      # per side (bottom, top): (net, x0, x1, head xs, column)
    for kind, first, last in (("G", "out", "gmid"), ("L", "diode", "mid1")):
        chain = [i + 1 for i, ch in enumerate(RES_ORDER) if ch == kind][::-1]
        hx = [heads[i][0][0] for i in chain]
        segments[0].append((first, hx[0], COLUMNS[first], [hx[0]], first))
        for j in range(len(chain) - 1):
            side = 1 if j % 2 == 0 else 0
            segments[side].append((kind, hx[j + 1], hx[j], [hx[j], hx[j + 1]], None))
        segments[len(chain) % 2].append((last, hx[-1], COLUMNS[last], [hx[-1]], last))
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

    # vss shields between the vin columns and the inn and inp columns, over the nwell
    for yt, net in taps[1:]:
        if net == "vss":
            b.drop("shield_l", yt, "met1")
            b.drop("shield_r", yt, "met1")

    y, switch_gate = lag_network(b, top + RES_GAP)
    control(b, y, switch_gate)

    b.columns()
    label(c, "met3", -X_VSS, EA_TAP_H / 2, "vss")
    label(c, "met3", -X_VIN, (well_y0 + well_y1) / 2, "vin")
    label(c, "met3", COLUMNS["out"], out_y, "out")
    return c


def lag_network(b, y):
    """R2, the lag capacitor across it and the hold switch, from y up. Returns the top and the
    y of the switch's gate contact."""
    c = b.c

    # R2
    # Straight units in series, both ends at the bottom: gmid on the left, mid1 on the right.
    n = R2_UNITS + 2
    pitch = RES_W + 0.48
    heads = res_block(c, -((n - 1) * pitch + RES_W) / 2, y, RES_W, RES_L, n)
    chain_wired(c, heads[1:-1])
    yb = heads[1][0][1]
    for k, net in ((0, "vss_l"), (1, "gmid"), (n - 2, "mid1"), (n - 1, "vss_r")):
        if net.startswith("vss"):
            short(c, heads[k], 0.25)
        hx = heads[k][0][0]
        via(c, hx, yb, "met1", "met2")
        b.track(hx, hx, yb, net)
    y += RES_L + 2 * HEAD

    # vin rises to the control at the block's edge, outside the vss column: beside vbn, out and
    # mid1 it put 5 fF on err and 4 fF on mid1, and vbn carries the ripple to both tails.
    b.track(COLUMNS["vin_x"], COLUMNS["vin_far"], y + 0.6, "vin_x")
    b.drop("vin_far", y + 0.6)
    b.reach("vss_r", y + 0.6)
    y += 2.5

    # LAG CAPACITOR
    # PMOS fingers in one nwell on gmid with their gates on mid1. The gate bars are strapped in
    # met1, and each row drops onto the mid1 and gmid columns.
    width = fingers(CAP_COLUMNS, 10.0)
    x0 = -width / 2
    well_y0 = y - 1.2
    for _ in range(CAP_ROWS):
        tap_y = y + 10.4
        gy, xa, xb = mos_cap(c, x0, y, "p", 10.0, 10.0, CAP_COLUMNS, tap_y)
        cuts(c, MCON, xa + 0.1, gy - 0.085, xb - 0.1, gy + 0.085, 0.17, 0.19)
        rect(c, MET1, xa, gy - 0.115, xb, gy + 0.115)
        b.drop("mid1", gy, "met1")
        tap(c, x0, tap_y, x0 + width, tap_y + EA_TAP_H, "n")
        b.drop("gmid", tap_y + EA_TAP_H / 2, "met1")
        y = tap_y + EA_TAP_H + 0.9

    # HOLD SWITCH
    # Two PMOS fingers in the capacitor's nwell: both gmid strips down to the last tap, the mid1
    # strip to its column, gate up to the control channel.
    l, wf = 0.15, 3.0
    xs0 = SWITCH_GATE_X - SD - l / 2
    ym = y + wf / 2
    xs, bars = mos(c, xs0, y, "p", wf, l, [0, 0], [None, ym, None])
    for x in (xs[0], xs[2]):
        rect(c, MET1, x - 0.115, tap_y + 0.25, x + 0.115, y + 0.1)
    b.track(xs[1], xs[1], ym, "mid1")
    gate_y = bars[0][0]
    via(c, SWITCH_GATE_X, gate_y, "li", "met3")
    top = y + wf + 0.5
    rect(c, NWELL, x0 - 0.5, well_y0, x0 + width + 0.5, top)
    return top, gate_y


def ctrl_island(c, ch, x, y0, kind, wf, l, strips, gate, tap_y):
    """One diffusion of fingers with every gate on the bar above. Rail strips drop to the tap
    strip below, the others rise to their tracks; the gate rises in met3. Returns the right edge."""
    rail = "vss" if kind == "n" else "vin"
    pitch = l + SD
    xs = [x + i * pitch + SD / 2 for i in range(len(strips))]
    cols = [None if n == rail else ch.pin(n, xi) for n, xi in zip(strips, xs)]
    mos(c, x, y0, kind, wf, l, [0] * (len(strips) - 1), cols)
    for n, xi in zip(strips, xs):
        if n == rail:
            rect(c, MET1, xi - 0.115, tap_y + 0.25, xi + 0.115, y0 + 0.1)
    gx, gy = x + SD + l / 2, y0 + wf + BAR_GAP + BAR_H / 2
    ty = ch.pin(gate, gx)
    via(c, gx, gy, "li", "met3")
    wire(c, "met3", gx, gy, gx, ty)
    via(c, gx, ty, "met2", "met3")
    return x + fingers(len(strips) - 1, l)


def band(b, tap_y, kind, islands, nets, columns):
    """One band of islands on both sides of the corridor over a tap strip across the block,
    with its channel. Returns the channel."""
    c = b.c
    gap = 0.65
    y0 = tap_y + EA_TAP_H + 1.0
    wf_max = max(d[0] for side in islands for d in side)
    ch = Channel(c, y0 + wf_max + BAR_GAP + BAR_H + 1.2, nets,
                 {n: COLUMNS[col] for n, col in columns.items()}, 0.6)
    left, right = islands
    widths = [fingers(len(d[2]) - 1, d[1]) for d in left]
    x = -CORRIDOR - sum(widths) - gap * (len(widths) - 1)
    x0 = x
    for d in left:
        x = ctrl_island(c, ch, x, y0, kind, *d, tap_y) + gap
    x = CORRIDOR
    for d in right:
        x = ctrl_island(c, ch, x, y0, kind, *d, tap_y) + gap
    x1 = x - gap
    if kind == "n":
        tap(c, x0, tap_y, x1, tap_y + EA_TAP_H, "p")
        b.drop("vss_l", tap_y + EA_TAP_H / 2, "met1")
    else:
        x1 = max(x1, COLUMNS["vin_far"] + 0.4)
        tap(c, x0, tap_y, x1, tap_y + EA_TAP_H, "n")
        b.drop("vin_far", tap_y + EA_TAP_H / 2, "met1")
        rect(c, NWELL, x0 - 0.3, tap_y - 0.3, x1 + 0.3, y0 + wf_max + 0.3)
    return ch


def control(b, y, switch_gate):
    """The window, rail detectors, timer and switch driver over the lag network."""
    c = b.c
    chn = band(b, y + 1.8, "n", CTRL_NMOS, NMOS_NETS, NMOS_COLUMNS)
    chp = band(b, chn.top + 1.5, "p", CTRL_PMOS, PMOS_NETS, PMOS_COLUMNS)

    # links between the channels, and the hold switch's gate through both
    for net, x in list(LINKS.items()) + [("hsw", SWITCH_GATE_X)]:
        ya, yb = chn.pin(net, x), chp.pin(net, x)
        via(c, x, ya, "met2", "met3")
        via(c, x, yb, "met2", "met3")
        wire(c, "met3", x, ya, x, yb)
    wire(c, "met3", SWITCH_GATE_X, switch_gate, SWITCH_GATE_X, chn.y["hsw"])

    for ch, columns in ((chn, NMOS_COLUMNS), (chp, PMOS_COLUMNS)):
        spines = defaultdict(list)
        ch.draw(spines)
        for net, ys in spines.items():
            for yt in ys:
                b.reach(columns[net], yt)
    for net in ("pass_off", "pg"):
        a, _ = chn.span[net]
        label(c, "met2", a, chn.y[net], net, TRACK_W)

    # vcm is a port that the amplifier does not use, drawn as a labelled stub
    rect(c, MET3, -0.15, chp.top + 0.5, 0.15, chp.top + 1.5)
    label(c, "met3", 0.0, chp.top + 1.0, "vcm")


def main(folder):
    write(cell_ea(), folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
