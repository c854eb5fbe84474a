import os
import sys
from collections import defaultdict

import gdstk

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
RMARK = (66, 13)
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
METAL = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3}

GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(c, layer, x0, y0, x1, y1):
    """A rectangle on the 5 nm grid; corners in any order."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(c, layer, x0, y0, x1, y1, size, space):
    """As many square cuts as fit in the box, centred, at size + space pitch."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    ox = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    oy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(c, layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


# VIA STACK
# Cuts and enclosures from the kit's rules: mcon 0.17 (met1 around it 0.06), via 0.15 (met1 and
# met2 around it 0.085), via2 0.2 (met2 0.085, met3 0.065).
def via(c, x, y, bottom="li", top="met1"):
    """A via stack centred at (x, y) from one metal to another, one cut each."""
    order = ["li", "met1", "met2", "met3"]
    lo, hi = order.index(bottom), order.index(top)
    for k in range(lo, hi):
        lower, upper = order[k], order[k + 1]
        cut, size = {"li": (MCON, 0.17), "met1": (VIA, 0.15), "met2": (VIA2, 0.2)}[lower]
        h = size / 2
        rect(c, cut, x - h, y - h, x + h, y + h)
        enc_lo = {"li": 0.0, "met1": 0.085, "met2": 0.085}[lower]
        enc_hi = {"met1": 0.06, "met2": 0.085, "met3": 0.15}[upper]  # met3 pad: 0.24 um2
        if lower == "li":
            rect(c, LI, x - h, y - h - 0.085, x + h, y + h + 0.085)
        else:
            rect(c, METAL[lower], x - h - enc_lo, y - h - enc_lo, x + h + enc_lo, y + h + enc_lo)
        rect(c, METAL[upper], x - h - enc_hi, y - h - enc_hi, x + h + enc_hi, y + h + enc_hi)


def wire(c, metal, x0, y0, x1, y1, w=0.3):
    """A straight wire of width w from (x0, y0) to (x1, y1), horizontal or vertical."""
    h = w / 2
    if abs(y1 - y0) < 1e-9:
        rect(c, METAL[metal], min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    elif abs(x1 - x0) < 1e-9:
        rect(c, METAL[metal], x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
    else:
        raise ValueError("wires are straight")


def label(c, metal, x, y, text, w=0.3):
    """A port: a pin shape and its text on the metal at (x, y)."""
    h = w / 2
    rect(c, PIN[metal], x - h, y - h, x + h, y + h)
    c.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[metal][0], texttype=LABEL[metal][1]))


# MOS FINGER ROW
SD = 0.29       # source or drain strip between gates: licon 0.17 and 0.06 to each gate
BAR_GAP = 0.4   # gate bar to diffusion, so that the other bar's end caps keep 0.21 of poly space
BAR_H = 0.33    # gate bar: licon 0.17 with 0.08 of poly each side


def mos(c, x0, y0, kind, wf, l, gates, cols):
    """A row of fingers on one diffusion strip, lower left corner of the diffusion at (x0, y0).

    kind "n" or "p"; wf finger width; l gate length. gates lists, finger by finger, which gate bar
    it joins: 0 the bar above the row, 1 the bar below. cols lists, for each of the len(gates) + 1
    source or drain strips, the y at which its met1 strip ends (a via to met2 is placed there), or
    None for a strip that only joins its two neighbours. Returns the x of each strip's centre and
    for each gate bar (above, below) its centre y and the x of its two ends, or None. The gate bars
    are li 0.17 high, reached by the block from their ends.
    """
    n = len(gates)
    pitch = l + SD
    x1 = x0 + n * pitch + SD
    rect(c, DIFF, x0, y0, x1, y0 + wf)
    imp = NSDM if kind == "n" else PSDM
    rect(c, imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + wf + 0.125)
    if kind == "p":
        rect(c, NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + wf + 0.18)
    xs = []
    for i in range(n + 1):
        xc = x0 + i * pitch + SD / 2
        xs.append(snap(xc))
        cuts(c, LICON, xc - 0.085, y0 + 0.06, xc + 0.085, y0 + wf - 0.06, 0.17, 0.17)
        rect(c, LI, xc - 0.085, y0 - 0.05, xc + 0.085, y0 + wf + 0.05)
        cuts(c, MCON, xc - 0.085, y0 + 0.06, xc + 0.085, y0 + wf - 0.06, 0.17, 0.19)
        end = cols[i]
        if end is None:
            rect(c, MET1, xc - 0.115, y0, xc + 0.115, y0 + wf)
        else:
            rect(c, MET1, xc - 0.13, min(y0, end - 0.16), xc + 0.13, max(y0 + wf, end + 0.16))
            rect(c, VIA, xc - 0.075, end - 0.075, xc + 0.075, end + 0.075)
            rect(c, MET2, xc - 0.13, end - 0.16, xc + 0.13, end + 0.16)
    top = y0 + wf + BAR_GAP
    bot = y0 - BAR_GAP - BAR_H
    bars = [None, None]
    for i, g in enumerate(gates):
        gx = x0 + SD + i * pitch
        if g == 0:
            rect(c, POLY, gx, y0 - 0.13, gx + l, top + BAR_H)
        else:
            rect(c, POLY, gx, bot, gx + l, y0 + wf + 0.13)
    for g, yb in ((0, top), (1, bot)):
        fingers = [i for i, gi in enumerate(gates) if gi == g]
        if not fingers:
            continue
        xa = x0 + SD + fingers[0] * pitch - 0.1
        xb = x0 + SD + fingers[-1] * pitch + l + 0.1
        rect(c, POLY, xa, yb, xb, yb + BAR_H)
        for i in fingers:
            gx = x0 + SD + i * pitch + l / 2
            for k in range(max(1, int((l - 0.17) / 0.34) + 1)):
                cx = gx - (max(1, int((l - 0.17) / 0.34) + 1) - 1) * 0.17 + k * 0.34
                rect(c, LICON, cx - 0.085, yb + 0.08, cx + 0.085, yb + 0.25)
        rect(c, NPC, xa - 0.02, yb - 0.02, xb + 0.02, yb + BAR_H + 0.02)
        rect(c, LI, xa, yb + 0.08, xb, yb + 0.25)
        bars[g] = (snap(yb + BAR_H / 2), snap(xa), snap(xb))
    return xs, bars


# TAP STRIP
def tap(c, x0, y0, x1, y1, kind):
    """A substrate (kind "p") or well (kind "n") tap strip with li and met1 over it."""
    rect(c, TAP, x0, y0, x1, y1)
    imp = PSDM if kind == "p" else NSDM
    rect(c, imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n":
        rect(c, NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    cuts(c, LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    rect(c, LI, x0, y0, x1, y1)
    cuts(c, MCON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
    rect(c, MET1, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)


# POLY RESISTOR UNIT
HEAD = 2.08     # poly past the body at each end, holding the 0.19 x 2.0 um contact slot


def res(c, x0, y0, w, l):
    """One res_high_po unit, body w by l, lower left corner of the poly at (x0, y0), body
    vertical. Implants and the rpm layer are drawn by res_block around a whole array. Returns the
    met1 head centres (bottom, top) as (x, y) pairs."""
    y1 = y0 + l + 2 * HEAD
    rect(c, POLY, x0, y0, x0 + w, y1)
    rect(c, RMARK, x0, y0 + HEAD, x0 + w, y1 - HEAD)
    rect(c, NPC, x0 - 0.095, y0 - 0.095, x0 + w + 0.095, y1 + 0.095)
    nslot = max(1, int((w - 0.16) / 0.71 + 1e-6) + 1) if w > 0.7 else 1
    span = (nslot - 1) * 0.71
    for k in range(nslot):
        sx = x0 + w / 2 - span / 2 + k * 0.71
        for ya in (y0 + 0.08, y1 - 2.08):
            rect(c, LICON, sx - 0.095, ya, sx + 0.095, ya + 2.0)
    heads = []
    for ya in (y0, y1 - 2.16):
        rect(c, LI, x0, ya, x0 + w, ya + 2.16)
        cuts(c, MCON, x0, ya + 0.09, x0 + w, ya + 2.07, 0.17, 0.19)
        rect(c, MET1, x0 + 0.05, ya + 0.03, x0 + w - 0.05, ya + 2.135)
        heads.append((snap(x0 + w / 2), snap(ya + 1.08)))
    return heads


def res_block(c, x0, y0, w, l, n, space=0.48):
    """n units side by side at w + space pitch, with one rpm and one psdm over the array.
    Returns each unit's head centres."""
    pitch = w + space
    out = [res(c, x0 + i * pitch, y0, w, l) for i in range(n)]
    xa, xb = x0, x0 + (n - 1) * pitch + w
    ya, yb = y0, y0 + l + 2 * HEAD
    grow = max(0.2, (1.27 - (xb - xa)) / 2)
    rect(c, RPM, xa - grow, ya - 0.2, xb + grow, yb + 0.2)
    rect(c, PSDM, xa - 0.11, ya - 0.11, xb + 0.11, yb + 0.11)
    return out


def write(cell, folder):
    os.makedirs(folder, exist_ok=True)
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(cell, *cell.dependencies(True))
    out.write_gds(os.path.join(folder, cell.name + ".gds"))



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


def width(n, l):
    return n * (l + SD) + SD


def bar_y(y0, wf, side):
    return y0 + wf + BAR_GAP + BAR_H / 2 if side == 0 else y0 - BAR_GAP - BAR_H / 2


def ea_tie(c, xs, y_edge, yb):
    """Strap source/drain strips at xs to the gate bar at yb (a dummy's gate on its rail)."""
    for x in xs:
        rect(c, MET1, x - 0.13, y_edge, x + 0.13, yb)
        via(c, x, yb, "li", "met1")
    rect(c, LI, min(xs) - 0.085, yb - 0.085, max(xs) + 0.085, yb + 0.085)


def ea_dummy(c, x0, y0, kind, wf, l, side, rail_y):
    """One dummy finger on its own diffusion, gate and both strips on the rail: a via to met2
    at rail_y on each strip."""
    xs, _ = mos(c, x0, y0, kind, wf, l, [side], [rail_y, rail_y])
    yb = bar_y(y0, wf, side)
    ea_tie(c, xs, y0 + wf if side == 0 else y0, yb)
    return xs


def strip(c, y, kind):
    """A horizontal tap strip between the side tap columns, its met1 bridged onto them."""
    inner = (P_SIDE if kind == "p" else N_SIDE)[0]
    tap(c, -inner, y, inner, y + EA_TAP_H, kind)
    for sign in (-1, 1):
        rect(c, MET1, sign * (inner - 0.1), y + 0.06, sign * (inner + 0.1), y + EA_TAP_H - 0.06)
    return (y + EA_TAP_H / 2, "vss" if kind == "p" else "vin")


def implant(c, kind, x0, x1, y0, wf):
    """One implant (and well) over a row of islands, so that no narrow gap is left between them."""
    rect(c, NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + wf + 0.125)
    if kind == "p":
        rect(c, NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + wf + 0.18)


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
    x0 = -width(4, l) / 2
    yb = bar_y(y, wf, 0)
    xs, bars = mos(c, x0, y, "n", wf, l, [0, 1, 1, 0], [yb, yb, y + 8.5, yb, yb])
    ea_tie(c, [xs[i] for i in (0, 1, 3, 4)], y + wf, yb)
    b.track(-X_VSS, X_VSS, yb, "vss_l")
    b.drop("vss_r", yb)
    b.drop("tail", y + 8.5)
    ea_gate(b, [0.0], bars[1][0], 0.0, 0.0)
    label(c, "met2", 0.0, bars[1][0], "vbn", TRACK_W)

    # INPUT PAIR
    # Each row's dummies sit on their own diffusion, tied to vss through the row's vss track.
    l, wf = 2.5, 10.0
    active = width(4, l)
    edge = width(1, l)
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
        ea_dummy(c, x0s[0], y0, "n", wf, l, side, y0 + offsets["vss"])
        ea_dummy(c, x0s[2], y0, "n", wf, l, side, y0 + offsets["vss"])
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
    xs, bars = mos(c, -width(6, l) / 2, y, "p", wf, l, [0, 1, 1, 1, 1, 0],
                        [yb if n == "vin" else yf for n in strips])
    ea_tie(c, [x for x, n in zip(xs, strips) if n == "vin"], y + wf, yb)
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
    w1 = width(1, l)
    x0s = place([w1] * 5, [EA_ISLAND_GAP] * 4)
    yb = bar_y(y, wf, 0)
    yf, ym = y + 1.5, y + 5.0
    for name in ("up_l2", "up_r2"):
        b.reach(name, ym - 0.5)
    for k in (0, 2, 4):
        ea_dummy(c, x0s[k], y, "p", wf, l, 0, yb)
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
    w2 = width(2, l)
    x0s = place([width(1, l), w2, w2, width(1, l)], [EA_ISLAND_GAP, 0.6, EA_ISLAND_GAP])
    yb = bar_y(y, wf, 0)
    ym = y + wf / 2
    ea_dummy(c, x0s[0], y, "p", wf, l, 0, yb)
    ea_dummy(c, x0s[3], y, "p", wf, l, 0, yb)
    implant(c, "p", x0s[0], x0s[3] + width(1, l), y, wf)
    for x0, net in ((x0s[1], "mid1"), (x0s[2], "out")):
        xs, _ = mos(c, x0, y, "p", wf, l, [0, 0], [ym, yb, ym])
        ea_tie(c, [xs[1]], y + wf, yb)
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
    w1 = width(1, l)
    x0s = place([w1] * 4, [EA_ISLAND_GAP, 1.6, EA_ISLAND_GAP])
    ybc = bar_y(y, wf, 0)
    ysrc = y + wf + CHANNEL + 2.5
    yd, yo = y + 1.5, y + 3.5
    xl = ea_dummy(c, x0s[0], y, "n", wf, l, 0, ybc)
    xr = ea_dummy(c, x0s[3], y, "n", wf, l, 0, ybc)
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
    w2 = width(1, l)
    x1 = cas_x0[0] - (w2 - SD)
    x2 = cas_x0[1] - (w2 - SD)
    ybd = bar_y(y, wf, 1)
    ea_dummy(c, x1 - EA_ISLAND_GAP - w2, y, "n", wf, l, 1, ybd)
    ea_dummy(c, x2 + w2 + EA_ISLAND_GAP, y, "n", wf, l, 1, ybd)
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



# SUMMING AMPLIFIER
N_F1 = 39               # R_F1 units; R_F2 is two more of the same
N_T = 10                # R_T units
RING = 0.5              # substrate ring width
WIDTH = 41.0
# The centre line of the pair and of the divider. It keeps R_S's risers to the tail bus 0.5 um
# from the tail's drain strips, which reach the same height.
XC = 21.9

# DIVIDER UNIT
F_W, F_L, F_PITCH = 0.35, 10.3, 0.83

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
X_CFF, Y_CFF = 24.3, Y_VIN + 1.5
Y_F = Y_CFF + 9.0


def ff_tie(c, x0, y0, x1, y1, kind):
    """A tap strip cut to whole 10 nm, so that its contacts stay on the grid."""
    x1 = x0 + int(round((x1 - x0) * 1000)) // 10 / 100
    y1 = y0 + int(round((y1 - y0) * 1000)) // 10 / 100
    tap(c, x0, y0, x1, y1, kind)


def link(c, a, b):
    """Join two neighbouring resistor heads with a met1 plate."""
    rect(c, MET1, min(a[0], b[0]) - 0.125, a[1] - 1.05, max(a[0], b[0]) + 0.125, a[1] + 1.05)


def jump(c, xa, xb, y):
    """Join two resistor heads in met2 over the ones between."""
    via(c, xa, y, "met1", "met2")
    via(c, xb, y, "met1", "met2")
    wire(c, "met2", xa, y, xb, y)


def strap(c, head, w):
    """Short a dummy resistor: met1 from its lower head to its upper one."""
    (x, y0), (_, y1) = head
    rect(c, MET1, x - w / 2, y0 - 1.05, x + w / 2, y1 + 1.05)


def ff_chain(c, heads, order, first):
    """Join units in series in the given order, entering the first one at side first (0 bottom,
    1 top)."""
    side = first
    for k, u in enumerate(order):
        side = 1 - side
        if k + 1 < len(order):
            v = order[k + 1]
            if abs(u - v) == 1:
                link(c, heads[u][side], heads[v][side])
            else:
                y = heads[u][side][1] - 1.08 + (0.45 if abs(u - v) > 3 else 1.08)
                jump(c, heads[u][side][0], heads[v][side][0], y)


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
    ff_chain(c, rt, range(N_T), 1)
    label(c, "met1", rt[0][1][0], rt[0][1][1], "vbn", 0.2)

    # TAIL CAPACITOR AND TAIL
    mos(c, X_CT, Y_CT, "n", CT_W, L_TAIL, [0] * 20, [Y_VSS] * 21)
    ff_tie(c, X_CT - 0.1, Y_VSS - 0.25, WIDTH - RING, Y_VSS + 0.25, "p")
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
    ff_tie(c, RING, y_ptap - 0.25, x4 - 0.1, y_ptap + 0.25, "p")
    ff_tie(c, 1.3, vin_t - 0.25, x2 + 0.9, vin_t + 0.25, "n")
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
        ff_tie(c, x_tap, Y_P - 0.9, x_tap + 0.5, Y_P + P_W + 0.2, "p")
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
    ff_chain(c, rl, range(9, 0, -1), 0)
    wire(c, "met1", rl[9][0][0], rl[9][0][1], rl[9][0][0], Y_GATE)
    via(c, rl[9][0][0], Y_GATE, "met1", "met2")
    via(c, rl[1][1][0], rl[1][1][1], "met1", "met3")
    wire(c, "met3", rl[1][1][0], rl[1][1][1], rl[1][1][0], Y_VIN)
    via(c, rl[1][1][0], Y_VIN, "met2", "met3")
    strap(c, rl[0], 1.31)
    wire(c, "met1", 0, rl[0][0][1], rl[0][0][0], rl[0][0][1])
    strap(c, rl[10], 1.31)
    link(c, rl[9][0], rl[10][0])

    # FEED-FORWARD CAPACITOR
    mos(c, X_CFF, Y_CFF, "n", 7.5, 1.0, [0, 0], [Y_CFF - 0.5] * 3)
    y_cbar = Y_CFF + 7.5 + 0.565
    x_sv = X_CFF + 3.3
    rect(c, LI, X_CFF + 2.5, y_cbar - 0.085, x_sv, y_cbar + 0.085)
    via(c, x_sv, y_cbar, "li", "met2")

    # FF_OFF BUFFERS AND DIVIDER SWITCH
    y_ptap = Y_FN - 0.59
    vin_f = Y_FN + 5.59
    f1, f2, f3 = 29.0, 30.2, 31.4
    g1 = gate_column(c, f1, Y_FN, [y_ptap, Y_FN + 4.0], [vin_f, None])
    g2 = gate_column(c, f2, Y_FN, [y_ptap, Y_FN + 4.0], [vin_f, None])
    g3 = gate_column(c, f3, Y_FN, None, [vin_f, y_cbar], nmos=False)
    wire(c, "met1", f1 + 0.585, g1[1], g2[0], g2[1], 0.29)
    wire(c, "met1", f2 + 0.585, g2[1], g3[0], g3[1], 0.29)
    ff_tie(c, 28.3, y_ptap - 0.25, WIDTH - RING, y_ptap + 0.25, "p")
    ff_tie(c, 28.3, vin_f - 0.25, f3 + 0.36, vin_f + 0.25, "n")
    rect(c, NSDM, f1 - 0.125, Y_FN - 0.125, f2 + 0.855, Y_FN + 1.125)
    rect(c, PSDM, f1 - 0.125, Y_FN + 2.875, f3 + 0.855, Y_FN + 5.125)
    rect(c, NWELL, 28.12, Y_FN + 1.9, f3 + 0.91, vin_f + 0.43)
    via(c, 28.5, vin_f, "met1", "met2")
    wire(c, "met2", 28.5, vin_f, 28.5, Y_VIN)
    label(c, "met1", g1[0], g1[1], "ff_off", 0.2)

    # DIVIDER
    # One row of equal units, a dummy at each end. R_F2's two units sit either side of the centre,
    # and R_F1 folds around them: it starts next to the centre, runs out to the left end, jumps to
    # the right end and comes back, so that swn and b both stay near the centre.
    n = N_F1 + 2
    q1, q2 = (n - 2) // 2, n - 1 - (n - 2) // 2
    x_f = XC - (q1 + 2) * F_PITCH - F_W / 2 if n % 2 else XC - (q1 + 1.5) * F_PITCH - F_W / 2
    heads = res_block(c, x_f, Y_F, F_W, F_L, n + 2)
    rf = heads[1:-1]
    order = list(range(q1 + 1, q2)) + list(range(q1 - 1, -1, -1)) + list(range(n - 1, q2, -1))
    first = len(order) % 2             # so that R_F1 ends at the bottom, next to R_F2
    ff_chain(c, rf, order, first)
    link(c, rf[q2 + 1][0], rf[q2][0])
    ff_chain(c, rf, [q2, q1], 0)
    for d in (heads[0], heads[-1]):
        strap(c, d, 0.25)
    wire(c, "met1", 0, Y_F + 5, heads[0][0][0], Y_F + 5)
    wire(c, "met1", heads[-1][0][0], Y_F + 5, WIDTH - 0.5, Y_F + 5)

    # swn from the first unit down to the switch and the capacitor's gate
    x_swn, y_swn = rf[order[0]][first]
    via(c, x_swn, y_swn + 0.63, "met1", "met3")
    wire(c, "met3", x_swn, y_swn + 0.63, x_swn, y_cbar)
    via(c, x_swn, y_cbar, "met2", "met3")
    wire(c, "met2", x_swn, y_cbar, f3 + 0.585, y_cbar)

    # b from the last R_F1 unit down to M2's gates and the capacitor
    x_b, y_b = rf[q2 + 1][0]
    via(c, x_b, y_b + 0.63, "met1", "met3")
    wire(c, "met3", x_b, y_b + 0.63, x_b, Y_B)
    via(c, x_b, Y_B, "met2", "met3")
    via(c, x_b, Y_CFF - 0.5, "met2", "met3")
    wire(c, "met2", x_b, Y_CFF - 0.5, X_CFF + 2.725, Y_CFF - 0.5)

    # vcm from R_F2's far end
    x_vcm, y_vcm = rf[q1][0]
    rect(c, MET1, x_vcm - 0.125, Y_F - 0.6, x_vcm + 0.125, y_vcm)
    label(c, "met1", x_vcm, Y_F - 0.4, "vcm", 0.2)

    # SUBSTRATE RING
    width, height = WIDTH, Y_F + F_L + 2 * HEAD + 1.2
    ff_tie(c, 0, 0, width, RING, "p")
    ff_tie(c, 0, height - RING, width, height, "p")
    ff_tie(c, 0, RING, RING, height - RING, "p")
    ff_tie(c, width - RING, RING, width, height - RING, "p")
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



# BIAS
# GRID
X0 = 1.1            # left edge of every device row
EDGE_TAP = (0.2, 0.7)
BIAS_ISLAND_GAP = 0.65   # diffusion to diffusion between islands of one row, for the implants
GROUP_GAP = 1.2
TRACK = 0.6         # met2 track pitch in a channel
SPINE = 0.8         # met3 spine pitch
BIAS_TAP_H = 0.5
ROW_GAP = 1.0       # tap strip to the next row's diffusion, room for its lower gate bar
BIAS_WELL_GAP = 1.0      # substrate tap to the nwell
RES_SPACE = 0.48    # poly to poly in a resistor array
RES_GAP = 1.5       # between resistor arrays, for the rpm spacing

# START-UP
# xsu's gate reaches su through one met1 jumper. Set this to "vss" (and xsu's gate in the
# netlist) for a start-up device that never fires.
START_GATE = "su"

# SPINES, left to right
# Nets that follow vin sit over the nwell on the left, nets that stay near vss on the right.
# The filter outputs hold 7 to 14 pF, so a few fF to a net of the other kind shows in their
# 1 MHz ripple. The cap islands that do not reach their spine run met2 along their gate bar:
# vbn < vcasn < vref < vcg < z and vbp < d keep those runs clear of the other island's via.
SPINES = ["vcasp", "vbp", "bp", "cpi", "dg", "hp", "d", "vin", "su",
          "vss", "bn", "cni", "sb", "y", "dref", "vbn", "vcasn", "vref", "vcg", "z", "vcm"]
PORTS_DOWN = ["vbn", "vcasn", "vcm"]
PORTS_UP = ["vbp", "vcasp"]


def fingers(n, l):
    """Width of a diffusion of n fingers of length l."""
    return n * (l + SD) + SD


def units(n, w):
    """Width of n resistor units side by side."""
    return n * w + (n - 1) * RES_SPACE


def strip_tap(c, y0, x1, kind):
    """A horizontal tap strip from the edge tap to x1, its met1 bridged onto the edge tap."""
    tap(c, EDGE_TAP[1], y0, x1, y0 + BIAS_TAP_H, kind)
    rect(c, MET1, EDGE_TAP[0] + 0.06, y0 + 0.06, EDGE_TAP[1] + 0.2, y0 + BIAS_TAP_H - 0.06)


class Channel:
    """Met2 tracks above one device row, one per net, with the row's rail tap on top."""

    def __init__(self, c, y0, nets, rail, spine_x, tap=True):
        """The rail is either the tap (vss: strips cross the tracks to it) or, when it is the
        first of nets, a track next to the row."""
        self.c = c
        self.has_tap = tap
        self.rail_track = nets[0] == rail
        self.y = {n: round(y0 + i * TRACK, 3) for i, n in enumerate(nets)}
        self.tap = round(y0 + (len(nets) - 1) * TRACK + 0.45, 3)
        self.top = self.tap + BIAS_TAP_H if tap else self.tap
        self.rail = rail
        self.spine_x = spine_x
        self.span = {}

    def pin(self, net, x):
        a, b = self.span.get(net, (x, x))
        self.span[net] = (min(a, x), max(b, x))
        return self.y[net]

    def draw(self, spines):
        for net, (a, b) in self.span.items():
            y = self.y[net]
            if net in self.spine_x:
                sx = self.spine_x[net]
                a, b = min(a, sx), max(b, sx)
                via(self.c, sx, y, "met2", "met3")
                spines[net].append(y)
            wire(self.c, "met2", a, y, b, y)
        if not self.has_tap:
            return
        kind = "p" if self.rail == "vss" else "n"
        sx = self.spine_x[self.rail]
        strip_tap(self.c, self.tap, sx + 0.4, kind)
        via(self.c, sx, self.tap + BIAS_TAP_H / 2, "met1", "met3")
        spines[self.rail].append(self.tap + BIAS_TAP_H / 2)


def bias_gate(c, ch, gx, gy, net):
    """A gate bar to its track (met3 up through the row), or to the rail tap in met1."""
    if net == ch.rail and not ch.rail_track:
        via(c, gx, gy, "li", "met1")
        rect(c, MET1, gx - 0.145, gy, gx + 0.145, ch.tap + 0.25)
        return
    if net == ch.rail:
        via(c, gx, gy, "li", "met1")
        ty = ch.pin(net, gx)
        wire(c, "met1", gx, gy, gx, ty, 0.29)
        via(c, gx, ty, "met1", "met2")
        return
    via(c, gx, gy, "li", "met3")
    ty = ch.pin(net, gx)
    wire(c, "met3", gx, gy, gx, ty)
    via(c, gx, ty, "met2", "met3")


def island(c, ch, x, y0, kind, wf, l, strips, gates, bars):
    """One diffusion of fingers. strips: the net of each source or drain strip (None for a
    node inside a stack); bars: the gate nets of the bar above and the bar below. Every strip
    ends on its track in the channel above, or on the rail tap. Returns the right edge."""
    pitch = l + SD
    xs = [x + i * pitch + SD / 2 for i in range(len(strips))]
    tapped = None if ch.rail_track else ch.rail
    cols = [None if n in (None, tapped) else ch.pin(n, xi) for n, xi in zip(strips, xs)]
    mos(c, x, y0, kind, wf, l, gates, cols)
    for n, xi in zip(strips, xs):
        if n is not None and n == tapped:
            rect(c, MET1, xi - 0.115, y0 + wf - 0.1, xi + 0.115, ch.tap + 0.25)
    for g, net in enumerate(bars):
        if net is not None:
            i = gates.index(g)
            gy = y0 + wf + 0.565 if g == 0 else y0 - 0.565
            bias_gate(c, ch, x + SD + i * pitch + l / 2, gy, net)
    return x + fingers(len(gates), l)


def bias_dummy(c, ch, x, y0, kind, wf):
    rail = ch.rail
    return island(c, ch, x, y0, kind, wf, 1.0, [rail, rail], [0], (rail, None))


def post(c, x, y0, y1, kind):
    """A tap standing on the tap strip below the row, for latch-up distance in tall rows."""
    tap(c, x, y0, x + BIAS_TAP_H, y1, kind)
    rect(c, MET1, x + 0.06, y0 - 0.2, x + BIAS_TAP_H - 0.06, y0 + 0.2)


def row(c, ch, x, y0, kind, items):
    """Islands left to right from x; an item is (wf, l, strips, gates, bars), a dummy, a tap
    post or a gap."""
    for item in items:
        if isinstance(item, float):
            x += item
        elif item == "post":
            post(c, x, y0 - ROW_GAP, y0 + 20.0, "p" if kind == "n" else "n")
            x += BIAS_TAP_H + BIAS_ISLAND_GAP
        elif item[0] == "dummy":
            x = bias_dummy(c, ch, x, y0, kind, item[1]) + BIAS_ISLAND_GAP
        else:
            x = island(c, ch, x, y0, kind, *item) + BIAS_ISLAND_GAP
    return x


def unit(wf, strips, bar):
    """Fingers of one gate on the bar above."""
    return (wf, 1.0, strips, [0] * (len(strips) - 1), (bar, None))


# CAPACITOR ROWS
def bar_contact(c, x, y):
    """An mcon on a gate bar's li, whose 0.17 height leaves no room for a via's li pad."""
    rect(c, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(c, MET1, x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def cap_row(c, y0, kind, wf, l, islands, spine_x, spines):
    """MOS capacitor fingers with source and drain on the rail tap above and the gate bar
    below. islands: (gate net, fingers) left to right.

    NMOS bars are strapped in met1 for the vcm bypass. PMOS bars stay on li: Magic leaves about
    a quarter of a wire's capacitance on the substrate even over the nwell, and a strap gave
    vbp and vcasp 2 fF more to vss, while the li and poly bar still corner near 20 MHz."""
    x = X0
    tap_y = y0 + wf + 0.4
    for net, n in islands:
        mos(c, x, y0, kind, wf, l, [1] * n, [None] * (n + 1))
        x1 = x + fingers(n, l)
        for i in range(n + 1):
            xc = x + i * (l + SD) + SD / 2
            rect(c, MET1, xc - 0.115, y0 + wf - 0.1, xc + 0.115, tap_y + 0.25)
        gy = y0 - 0.565
        xa, xb = x + 0.19, x1 - 0.19
        if kind == "n":
            cuts(c, MCON, xa + 0.1, gy - 0.085, xb - 0.1, gy + 0.085, 0.17, 0.19)
            rect(c, MET1, xa, gy - 0.115, xb, gy + 0.115)
        sx = spine_x[net]
        if xa + 0.5 < sx < xb - 0.5:
            if kind == "p":
                bar_contact(c, sx, gy)
            via(c, sx, gy, "met1", "met3")
        else:
            end = xb - 0.3 if sx > xb else xa + 0.3
            if kind == "p":
                bar_contact(c, end, gy)
            via(c, end, gy, "met1", "met2")
            wire(c, "met2", end, gy, sx, gy)
            via(c, sx, gy, "met2", "met3")
        spines[net].append(gy)
        x = x1 + BIAS_ISLAND_GAP
    strip_tap(c, tap_y, x - BIAS_ISLAND_GAP + 0.2, "p" if kind == "n" else "n")
    return tap_y + BIAS_TAP_H


# RESISTORS
def bias_chain(c, heads, first=0):
    """Join units in series, top heads after even units, bottom heads after odd ones."""
    for i in range(len(heads) - 1):
        end = 1 if (i + first) % 2 == 0 else 0
        (xa, ya), (xb, yb) = heads[i][end], heads[i + 1][end]
        wire(c, "met1", xa, ya, xb, yb, 0.3)


def drop(c, head, y, w=0.25):
    """A head's met1 to a via onto the met2 track at y."""
    x, hy = head
    rect(c, MET1, x - w / 2, y - 0.16, x + w / 2, hy)
    via(c, x, y, "met1", "met2")


def cell_bias():
    c = gdstk.Cell("atril_bias")
    spines = {n: [] for n in SPINES}

    # FLOORPLAN
    xt = 78.5                                   # end of the transistor rows
    spine_x = {n: round(xt + 1.5 + i * SPINE, 3) for i, n in enumerate(SPINES)}
    xr = spine_x[SPINES[-1]] + 2.5              # resistor column

    # VCM BYPASS
    strip_tap(c, 0.2, X0 + fingers(6, 20.0) + 0.2, "p")
    y = 0.7 + ROW_GAP - 0.1
    for _ in range(5):
        y = cap_row(c, y, "n", 20.0, 20.0, [("vcm", 6)], spine_x, spines) + ROW_GAP - 0.1

    # NMOS FILTER CAPACITORS
    for islands in ([("vcg", 2), ("z", 10)],
                    [("vref", 4), ("vcg", 8)],
                    [("vcasn", 6), ("vref", 6)],
                    [("vbn", 3), ("vcasn", 9)],
                    [("vbn", 12)]):
        y = cap_row(c, y, "n", 10.0, 10.0, islands, spine_x, spines) + ROW_GAP - 0.1
    ptap_top = y - ROW_GAP + 0.1

    # NMOS ROW
    # Every device is drawn in fingers of its schematic width: the models are binned by finger
    # width, and two 5 um fingers run 5% below one of 10 um.
    y_n = ptap_top + ROW_GAP
    cn = Channel(c, y_n + 20.0 + 1.1,
                 ["vbn", "vref", "dref", "vcg", "y", "vcm", "tl", "na", "nb", "sb", "n1", "n2",
                  "bn", "cni", "vss", "su", "vin", "hp", "dg", "d", "bp", "cpi"], "vss", spine_x)
    cn.pin("vss", X0)     # shield between the quiet tracks and those that follow vin
    x = row(c, cn, X0, y_n, "n", [
        ("dummy", 10.0),
        unit(10.0, ["sb", "n2", "sb"], "bn"),                      # xn2a, xn2b
        unit(10.0, ["vss", "n1"], "bn"),                           # xn1
        unit(10.0, ["sb", "n2", "sb"], "bn"),                      # xn2c, xn2d
        ("dummy", 10.0),
        GROUP_GAP,
        ("dummy", 10.0),
        unit(10.0, ["n1", "bn"], "cni"),                           # xn1k
        unit(10.0, ["n2", "bp"], "cni"),                           # xn2k
        ("dummy", 10.0),
        GROUP_GAP,
        (5.0, 1.0, ["vss", None, "d"], [1, 0], ("cni", "bn")),     # xn8, xn8k
        unit(5.0, ["vin", "cpi"], "d"),                            # xn9
        (2.0, 2.0, ["cpi", "vss"], [0], ("bn", None)),             # xn10
        unit(2.5, ["dref", "vss"], "dref"),                        # xnd
        (1.5, 4.0, ["cni", "vss"], [0], ("cni", None)),            # xn6
        (1.0, 4.0, ["hp", "vss"], [0], ("bn", None)),              # xn5h
        (0.42, 4.0, ["su", "vss"], [0], ("cni", None)),            # xsdet
    ])

    # start-up device and its gate jumper
    island(c, cn, x, y_n, "n", 0.42, 4.0, ["vin", "bn"], [0], (None, None))
    gx, gy = x + SD + 2.0, y_n + 0.42 + 0.565
    via(c, gx, gy, "li", "met1")
    if START_GATE == cn.rail:
        rect(c, MET1, gx - 0.145, gy, gx + 0.145, cn.tap + 0.25)
    else:
        jy = cn.pin(START_GATE, gx)
        wire(c, "met1", gx, gy, gx, jy, 0.29)
        via(c, gx, jy, "met1", "met2")
    x += fingers(1, 4.0) + BIAS_ISLAND_GAP + GROUP_GAP

    x = row(c, cn, x, y_n, "n", [
        unit(8.0, ["vss", "tl"], "vbn"),                           # xnt
        (20.0, 1.0, ["na", "tl", "nb"], [1, 0], ("vref", "vcm")),  # xna, xnb
        "post",
        unit(20.0, ["na", "dg"], "vcg"),                           # xnak
        unit(20.0, ["nb", "y"], "vcg"),                            # xnbk
        unit(20.0, ["vss", "vcm"], "y"),                           # xnsh
    ])
    assert x < xt, x
    cn.draw(spines)

    # PMOS ROW
    # The ntap below the row keeps its diffusion within latch-up distance of a well tap.
    well_bottom = cn.top + BIAS_WELL_GAP
    strip_tap(c, well_bottom + 0.3, spine_x["vin"] + 0.4, "n")
    via(c, spine_x["vin"], well_bottom + 0.3 + BIAS_TAP_H / 2, "met1", "met3")
    spines["vin"].append(well_bottom + 0.3 + BIAS_TAP_H / 2)
    y_p = well_bottom + 0.3 + BIAS_TAP_H + ROW_GAP
    cp = Channel(c, y_p + 20.0 + 1.1,
                 ["vin", "vbn", "vcasn", "vref", "dref", "z", "vcg", "y", "vcm", "bn", "cni",
                  "vss", "su", "hp", "d", "dg", "bp", "cpi", "vbp", "vcasp"], "vin", spine_x,
                 tap=False)
    cp.pin("vss", X0)
    # The islands that feed vcm, vcg and y, and take vbp and vcasp, sit next to the spines.
    x = row(c, cp, X0, y_p, "p", [
        (5.0, 4.0, ["vin", "d"], [0], ("cpi", None)),              # xp7
        (1.0, 4.0, ["vin", "hp"], [0], ("hp", None)),              # xp5h
        (0.5, 4.0, ["vin", "cni"], [0], ("hp", None)),             # xp5m
        (0.42, 16.0, ["vin", "su"], [0], ("vss", None)),           # xsup
        ("dummy", 10.0),
        (10.0, 1.0, ["vin", None, "cni"], [1, 0], ("cpi", "bp")),                  # xp5, xp5k
        ("dummy", 20.0),
        # xp3k, xp3, xp4, xp4k
        (20.0, 1.0, ["bn", None, "vin", None, "bp"], [0, 1, 1, 0], ("cpi", "bp")),
        ("dummy", 20.0),
        "post",
    ])
    x = row(c, cp, x, y_p, "p", [
        ("dummy", 8.0),
        # xpak, xpa, xpb, xpbk
        (8.0, 1.0, ["dg", None, "vin", None, "y"], [0, 1, 1, 0], ("vcasp", "dg")),
        ("dummy", 8.0),
        (5.0, 1.0, ["vin", None, "vcg"], [1, 0], ("vcasp", "vbp")),                # xpr, xprk
        ("dummy", 20.0),
        (20.0, 1.0, ["vin", None, "vcm"], [1, 0], ("vcasp", "vbp")),               # xps, xpsk
        ("dummy", 20.0),
        "post",
    ])
    assert x < xt, x

    # SUBSTRATE RESISTORS
    # R_B sits on the substrate tap that takes its vss end; the other units rise to the PMOS
    # channel from their top heads.
    y_res = ptap_top + 1.0
    rb = res_block(c, xr, y_res, 1.41, 3.83, 5, RES_SPACE)
    bias_chain(c, rb)
    x0, y0 = rb[0][0]
    rect(c, MET1, x0 - 0.3, ptap_top - 0.3, x0 + 0.3, y0)
    x0, y0 = rb[4][1]
    via(c, x0, y0, "met1", "met2")
    wire(c, "met2", spine_x["sb"], y0, x0, y0)
    via(c, spine_x["sb"], y0, "met2", "met3")
    spines["sb"].append(y0)
    y_rf = y_res + 3.83 + 2 * HEAD + RES_GAP
    rf = res_block(c, xr, y_rf, 0.35, 43.6, 8, RES_SPACE)
    bias_chain(c, rf[:4], 1)
    bias_chain(c, rf[4:], 1)
    for k, net in ((0, "bn"), (3, "vbn"), (4, "cni"), (7, "vcasn")):
        drop(c, rf[k][1], cp.pin(net, rf[k][1][0]))
    x = xr + units(5, 1.41) + RES_GAP
    step = 0.69 + RES_SPACE
    rcg = res_block(c, x, y_res, 0.69, 37.0, 4, RES_SPACE)
    rvcm = res_block(c, x + 4 * step, y_res, 0.69, 40.05, 4, RES_SPACE)
    rz = res_block(c, x + 8 * step, y_res, 0.69, 46.3, 6, RES_SPACE)
    for block, ends in ((rcg, ("vcg", "vref")), (rvcm, ("vref", "dref")), (rz, ("y", "z"))):
        bias_chain(c, block, 1)
        for head, net in zip((block[0][1], block[-1][1]), ends):
            drop(c, head, cp.pin(net, head[0]), 0.45)
    rz_top = y_res + 46.3 + 2 * HEAD
    res_top = max(y_rf + 43.6 + 2 * HEAD, rz_top)
    # one rpm and psdm over the three blocks, whose own margins leave slivers between them
    x1 = x + units(14, 0.69)
    rect(c, RPM, x - 0.2, y_res - 0.2, x1 + 0.2, rz_top + 0.2)
    rect(c, PSDM, x - 0.11, y_res - 0.11, x1 + 0.11, rz_top + 0.11)
    cp.draw(spines)

    # PMOS FILTER CAPACITORS
    y = max(cp.top + 1.5, res_top + 2.5)
    y_p1 = y
    rect(c, NWELL, 0.0, well_bottom, spine_x["vin"] + 0.5, y_p1)
    for islands in ([("vbp", 11)],
                    [("vbp", 9), ("d", 2)],
                    [("vcasp", 11)],
                    [("vcasp", 9)]):
        y = cap_row(c, y, "p", 10.0, 10.0, islands, spine_x, spines) + ROW_GAP - 0.1
    top = y - ROW_GAP + 0.1

    # VIN-REFERENCED FILTER RESISTORS
    # Over the caps' nwell, so that their bodies see vin. The bottom heads run met2 over the
    # first cap row's diffusion, where no other met2 goes.
    xw = X0 + fingers(11, 10.0) + 2.0
    yw = y_p1 + 3.2
    rw = res_block(c, xw, yw, 0.35, 43.6, 12, RES_SPACE)
    bias_chain(c, rw[:4])
    bias_chain(c, rw[4:])
    for k, (i, net) in enumerate(((0, "bp"), (3, "vbp"), (4, "cpi"), (11, "vcasp"))):
        ry = y_p1 + 1.0 + k * TRACK
        hx = rw[i][0][0]
        drop(c, rw[i][0], ry)
        sx = spine_x[net]
        wire(c, "met2", sx, ry, hx, ry)
        via(c, sx, ry, "met2", "met3")
        spines[net].append(ry)
    width = xw + units(12, 0.35) + 0.6
    top = max(top, yw + 43.6 + 2 * HEAD + 0.3)
    rect(c, NWELL, 0.0, y_p1 - 1.2, width, top + 0.3)

    # EDGE TAPS
    tap(c, EDGE_TAP[0], 0.2, EDGE_TAP[1], cn.top, "p")
    tap(c, EDGE_TAP[0], well_bottom + 0.3, EDGE_TAP[1], top, "n")
    label(c, "met1", 0.45, 2.0, "vss", 0.2)
    label(c, "met1", 0.45, top - 2.0, "vin", 0.2)

    # SPINES AND PORTS
    for net, ys in spines.items():
        if not ys:
            continue
        lo, hi = min(ys), max(ys)
        if net in PORTS_DOWN:
            lo = 0.0
        if net in PORTS_UP:
            hi = top + 0.3
        wire(c, "met3", spine_x[net], lo, spine_x[net], hi)
        if net in PORTS_DOWN:
            label(c, "met3", spine_x[net], 0.3, net)
        if net in PORTS_UP:
            label(c, "met3", spine_x[net], hi - 0.3, net)
    return c



def main(folder):
    for cell in (cell_ea(), cell_ff(), cell_bias()):
        write(cell, folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
