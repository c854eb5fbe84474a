import os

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


# STRAP JOINT
# Cut size and spacing of each via level, with 0.085 of metal round the array on both sides
# (enough for every end and side rule from mcon to via2).
CUT = {"li": (MCON, 0.17, 0.19), "met1": (VIA, 0.15, 0.17), "met2": (VIA2, 0.2, 0.2)}


def via_array(c, x0, y0, x1, y1, lower):
    """A full array of cuts from the metal lower to the one above it over the box where two
    straps cross, for a joint that carries current. The straps themselves are drawn apart."""
    layer, size, space = CUT[lower]
    cuts(c, layer, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, size, space)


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

def fingers(n, l):
    """Width of a diffusion of n fingers of length l."""
    return n * (l + SD) + SD


def bar_y(y0, wf, side):
    """Centre of the gate bar above (side 0) or below (side 1) a row at y0 of finger width wf."""
    return y0 + wf + BAR_GAP + BAR_H / 2 if side == 0 else y0 - BAR_GAP - BAR_H / 2


def implant(c, kind, x0, x1, y0, wf):
    """One implant (and well) over a row of islands, so that no narrow gap is left between them."""
    rect(c, NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + wf + 0.125)
    if kind == "p":
        rect(c, NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + wf + 0.18)


def tie(c, xs, y_edge, yb):
    """Strap source/drain strips at xs to the gate bar at yb (a dummy's gate on its rail)."""
    for x in xs:
        rect(c, MET1, x - 0.13, y_edge, x + 0.13, yb)
        via(c, x, yb, "li", "met1")
    rect(c, LI, min(xs) - 0.085, yb - 0.085, max(xs) + 0.085, yb + 0.085)


def dummy(c, x0, y0, kind, wf, l, side, rail_y):
    """One dummy finger on its own diffusion, gate and both strips on the rail: a via to met2
    at rail_y on each strip."""
    xs, _ = mos(c, x0, y0, kind, wf, l, [side], [rail_y, rail_y])
    tie(c, xs, y0 + wf if side == 0 else y0, bar_y(y0, wf, side))
    return xs


# MOS CAPACITOR ARRAY
def mos_cap(c, x, y0, kind, wf, l, n, tap_y):
    """n capacitor fingers on one diffusion, every source and drain strip in met1 up to the tap
    strip at tap_y, the gates on the bar below. Returns the bar's centre y and its contactable
    ends."""
    mos(c, x, y0, kind, wf, l, [1] * n, [None] * (n + 1))
    for i in range(n + 1):
        xc = x + i * (l + SD) + SD / 2
        rect(c, MET1, xc - 0.115, y0 + wf - 0.1, xc + 0.115, tap_y + 0.25)
    return y0 - 0.565, x + 0.19, x + fingers(n, l) - 0.19


# TAP STRIP
def tap(c, x0, y0, x1, y1, kind, trim=False):
    """A substrate (kind "p") or well (kind "n") tap strip with li and met1 over it. trim cuts the
    strip to whole 10 nm from its lower left corner, so that its contacts stay on the grid."""
    if trim:
        x1 = x0 + int(round((x1 - x0) * 1000)) // 10 / 100
        y1 = y0 + int(round((y1 - y0) * 1000)) // 10 / 100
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


def units(n, w, space=0.48):
    """Width of n resistor units side by side."""
    return n * w + (n - 1) * space


def link(c, a, b):
    """Join two neighbouring resistor heads with a met1 plate."""
    rect(c, MET1, min(a[0], b[0]) - 0.125, a[1] - 1.05, max(a[0], b[0]) + 0.125, a[1] + 1.05)


def jump(c, xa, xb, y):
    """Join two resistor heads in met2 over the ones between."""
    via(c, xa, y, "met1", "met2")
    via(c, xb, y, "met1", "met2")
    wire(c, "met2", xa, y, xb, y)


def short(c, head, w):
    """Short a dummy resistor: met1 from its lower head to its upper one."""
    (x, y0), (_, y1) = head
    rect(c, MET1, x - w / 2, y0 - 1.05, x + w / 2, y1 + 1.05)


def chain(c, heads, order, first):
    """Join units in series in the given order, entering the first one at side first (0 bottom,
    1 top): neighbours by a met1 plate, others by a met2 jump."""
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


def chain_wired(c, heads, first=0):
    """Join neighbouring units in series by met1 wires, top heads after even units, bottom heads
    after odd ones."""
    for i in range(len(heads) - 1):
        end = 1 if (i + first) % 2 == 0 else 0
        (xa, ya), (xb, yb) = heads[i][end], heads[i + 1][end]
        wire(c, "met1", xa, ya, xb, yb, 0.3)


# TRACK CHANNEL
class Channel:
    """Met2 tracks above a device row, one a net, bottom to top at the given pitch. A track
    spans the places pinned on it, and a net with an x in spine_x joins its met3 spine there."""

    def __init__(self, c, y0, nets, spine_x, pitch):
        self.c = c
        self.spine_x = spine_x
        self.y = {net: round(y0 + i * pitch, 3) for i, net in enumerate(nets)}
        self.top = round(y0 + (len(nets) - 1) * pitch, 3)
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


def write(cell, folder):
    os.makedirs(folder, exist_ok=True)
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(cell, *cell.dependencies(True))
    out.write_gds(os.path.join(folder, cell.name + ".gds"))
