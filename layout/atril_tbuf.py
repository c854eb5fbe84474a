import sys
from collections import defaultdict

import gdstk

from primitives import (Channel, LI, MET1, NWELL, SD, fingers, implant, label, mos, rect, res_block,
                        tap, via, wire, write)

# GRID
TRACK = 0.6         # met2 track pitch in a channel
GAP = 1.3           # diffusion to diffusion between islands, room for two gate risers
RISE = 0.42         # gate riser from the island's edge
TAP_H = 0.5
ROW_GAP = 1.0       # tap strip to the next row's diffusion, room for its lower gate bar
FIRST_TRACK = 1.1   # diffusion top to the first track, above an upper gate bar and its contact
TAP_SKIP = 0.6      # last track to the tap strip, so that their met3 pads on a spine leave no notch

# MET3 SPINES
# 0.8 um apart, as their via2 pads need. The transmission-gate spines stand over their own
# columns, the logic ones next to them and the analog ones over the first stage.
SPINE = {"inp": 12.3, "vin": 13.1, "vss": 13.9}
for i, net in enumerate(["en_b", "en", "s0_b", "s0", "s1_b", "s1", "atb_en", "sel0", "sel1"]):
    SPINE[net] = round(15.0 + 0.8 * i, 3)
for i, net in enumerate(["sense", "a1", "a2", "b1", "b2", "o1", "o2", "vcasn", "vbp", "vcasp",
                         "vbnq", "vbn_sw", "vbno", "atb", "tp"]):
    SPINE[net] = round(22.2 + 0.8 * i, 3)

# TRANSMISSION GATES
# One column a probed node, left to right n1 (err), n0 (fb), n3 (vcm), n2 (gate), each between
# two substrate posts whose met1 rises past the pfet as a vss shield. A column is the nfet
# below and the pfet above, the node strip on the left going down to its port at the bottom
# edge, inp on the right. Each gate contact carries its own met3 spine up to the logic.
TG = (("n1", "g1", 1.3), ("n0", "g0", 4.1), ("n3", "g3", 6.9), ("n2", "g2", 9.7))
TG_N, TG_P = 1.3, 2.82      # nfet and pfet diffusions
TG_INP = 2.56               # inp track between them
TG_WELL = (2.64, 6.58)
TG_TAP = 5.9
POST = 0.5
for node, g, x in TG:
    SPINE[g] = round(x + 0.73 + RISE, 3)
    SPINE[g + "_b"] = round(x - RISE, 3)


# ROWS AND SPINES
def gate(c, ch, net, xc, yb, xa, xb):
    """A gate bar at yb (li from xa to xb) to its track: a contact at xc and a met1 riser."""
    rect(c, LI, min(xc - 0.085, xa), yb - 0.085, max(xc + 0.085, xb), yb + 0.085)
    via(c, xc, yb, "li", "met1")
    ty = ch.pin(net, xc)
    wire(c, "met1", xc, yb, xc, ty, 0.26)
    via(c, xc, ty, "met1", "met2")


def island(c, ch, x, y0, kind, wf, l, strips, gates, sides=None, at=None):
    """One diffusion of fingers, lower left corner at (x, y0). strips: the net of each source or
    drain strip, None for a node inside a stack; gates: the net of each finger; sides: "t" or "b"
    for each finger's gate bar (default below); at: where each gate net is contacted, "l" or "r"
    beside the island or "c" over its first finger (default "r" below, "l" above). Every strip
    and gate rises to its track in the channel above. Returns the right edge."""
    n = len(gates)
    sides = sides or "b" * n
    at = at or {}
    pitch = l + SD
    x1 = round(x + fingers(n, l), 3)
    xs = [x + i * pitch + SD / 2 for i in range(n + 1)]
    cols = [None if net is None else ch.pin(net, xi) for net, xi in zip(strips, xs)]
    per_side = {s: {g for g, si in zip(gates, sides) if si == s} for s in "tb"}
    if all(len(v) <= 1 for v in per_side.values()):
        _, bars = mos(c, x, y0, kind, wf, l, [0 if s == "t" else 1 for s in sides], cols)
        runs = [(gates[sides.index(s)], s, bars[0 if s == "t" else 1]) for s in "tb" if per_side[s]]
        firsts = {g: gates.index(g) for g in gates}
    else:
        runs, firsts = [], {}
        for i, (g, s) in enumerate(zip(gates, sides)):
            _, bars = mos(c, x + i * pitch, y0, kind, wf, l, [0 if s == "t" else 1],
                          cols[i:i + 2])
            runs.append((g, s, bars[0 if s == "t" else 1]))
            firsts[g] = i
    for g, s, (yb, xa, xb) in runs:
        where = at.get(g, "l" if s == "t" else "r")
        if where == "l":
            xc = x - RISE
        elif where == "r":
            xc = x1 + RISE
        else:
            xc = x + SD + firsts[g] * pitch + l / 2
        gate(c, ch, g, xc, yb, xa, xb)
    return x1


def row(c, ch, x, y0, kind, rail, items):
    """Islands left to right from x, GAP apart; an item is an island's arguments, a dummy
    ("dummy", wf, l) on the rail, or a number that widens the next gap. Returns each island's
    left and right edges."""
    edges = []
    for item in items:
        if isinstance(item, (int, float)):
            x = round(x + item, 3)
            continue
        if item[0] == "dummy":
            _, wf, l = item
            item = (wf, l, [rail, rail], [rail])
        x1 = island(c, ch, x, y0, kind, *item)
        edges.append((x, x1))
        x = round(x1 + GAP, 3)
    implant(c, kind, edges[0][0], edges[-1][1], y0, max(item_wf(i) for i in items))
    return edges


def item_wf(item):
    if isinstance(item, (int, float)):
        return 0
    return item[1] if item[0] == "dummy" else item[0]


def strip_tap(c, spines, x0, x1, y, kind, rail, sx):
    """A horizontal tap strip, tied to its rail's spine at sx."""
    tap(c, x0, y, x1, y + TAP_H, kind, trim=True)
    via(c, sx, y + TAP_H / 2, "met1", "met3")
    spines[rail].append(y + TAP_H / 2)


def stack(c, spines, net, x, y):
    """A gate bar's contact straight up to its met3 spine."""
    via(c, x, y, "li", "met3")
    spines[net].append(y)


# TEST BUFFER
def decode(k):
    """Select inputs of code k's NAND3: the s1 and s0 polarities that code k is high on."""
    return ("s1" if k & 2 else "s1_b"), ("s0" if k & 1 else "s0_b")


def control_inverters(wf, rail):
    """The two inverters of each control input (atb_en, sel0, sel1) on one diffusion: the
    input's gate bar below, the complement's above."""
    items = []
    for pin, net in (("atb_en", "en"), ("sel0", "s0"), ("sel1", "s1")):
        items.append((wf, 0.5, [net + "_b", rail, net], [pin, net + "_b"], "bt",
                      {pin: "l", net + "_b": "r"}))
    return items


def cell_tbuf():
    c = gdstk.Cell("atril_tbuf")
    spines = defaultdict(list)
    x_end = 89.0

    # TRANSMISSION GATES
    for node, g, x in TG:
        xs, bars = mos(c, x, TG_N, "n", 1.0, 0.15, [1], [None, None])
        yb, xa, xb = bars[1]
        rect(c, LI, xa, yb - 0.085, SPINE[g] + 0.085, yb + 0.085)
        stack(c, spines, g, SPINE[g], yb)
        xs, bars = mos(c, x, TG_P, "p", 2.0, 0.15, [0], [None, None])
        yb, xa, xb = bars[0]
        rect(c, LI, SPINE[g + "_b"] - 0.085, yb - 0.085, xb, yb + 0.085)
        stack(c, spines, g + "_b", SPINE[g + "_b"], yb)
        rect(c, MET1, xs[0] - 0.115, 0.0, xs[0] + 0.115, TG_P + 2.0)
        label(c, "met1", xs[0], 0.2, node, 0.2)
        rect(c, MET1, xs[1] - 0.13, TG_N + 1.0, xs[1] + 0.13, TG_P)
        via(c, xs[1], TG_INP, "met1", "met2")
    wire(c, "met2", TG[0][2] + 0.585, TG_INP, SPINE["inp"], TG_INP)
    via(c, SPINE["inp"], TG_INP, "met2", "met3")
    spines["inp"].append(TG_INP)
    rect(c, NWELL, 0.02, TG_WELL[0], 13.58, TG_WELL[1])
    strip_tap(c, spines, 0.2, 13.4, TG_TAP, "n", "vin", SPINE["vin"])

    # substrate posts, their met1 up past the pfets, and their vss rail along the bottom edge
    for xp in [0.0] + [x + 1.6 for _, _, x in TG]:
        tap(c, xp, 0.0, xp + POST, 2.3, "p")
        rect(c, MET1, xp + 0.06, 2.0, xp + POST - 0.06, TG_P + 2.0)
        via(c, xp + POST / 2, 0.25, "met1", "met2")
    wire(c, "met2", POST / 2, 0.25, SPINE["vss"], 0.25)
    strip_tap(c, spines, 12.5, x_end, 0.0, "p", "vss", SPINE["vss"])

    # FIRST STAGE, CASCODES AND NMOS MIRRORS
    # The pair is ABBA on one diffusion (xmn1 on inp above, xmn2 on sense below), so that both
    # halves keep one orientation and one centroid.
    y = TAP_H + ROW_GAP
    ch = Channel(c, y + 10.0 + FIRST_TRACK,
                 ["vss", "tn", "a2", "a1", "inp", "sense", "b1", "b2", "o1", "o2", "vcasn", "vbp",
                  "vbn_sw", "vcasp", "vbnq", "vbno", "atb"], SPINE, TRACK)
    pair = ["inp", "sense", "sense", "inp", "inp", "sense", "sense", "inp"]
    row(c, ch, 14.8, y, "n", "vss", [
        ("dummy", 10.0, 0.5),
        (10.0, 0.5, ["a2", "tn", "a1", "tn", "a2", "tn", "a1", "tn", "a2"], pair,
         "tbbttbbt", {"inp": "l", "sense": "r"}),                          # xmn1, xmn2
        ("dummy", 10.0, 0.5),
        (10.0, 0.5, ["b1", "o1"], ["vcasn"]),                              # xmnc1
        (10.0, 0.5, ["b2", "o2"], ["vcasn"]),                              # xmnc2
        ("dummy", 10.0, 0.5),
        ("dummy", 10.0, 1.0),
        (10.0, 1.0, ["vbp", "vss"], ["vbn_sw"]),                           # xmref
        (10.0, 1.0, ["vcasp", "vss", "vbnq"], ["vbnq", "vbnq"]),           # xmcp_n, xmnq
        (10.0, 1.0, ["tn", "vss", "b1", "vss", "b2", "vss"],
         ["vbnq"] * 5),                                                    # xmtn, xmb1, xmb2
        (10.0, 1.0, ["vbno", "vss"] + ["atb", "vss"] * 5, ["vbno"] * 11),  # xmno, xmsink
        ("dummy", 10.0, 1.0),
    ])
    ch.draw(spines)
    y = ch.top + TAP_SKIP
    strip_tap(c, spines, 0.2, x_end, y, "p", "vss", SPINE["vss"])

    # LOGIC, NMOS
    y += TAP_H + ROW_GAP
    logic = ["en_b", "en", "s0_b", "s0", "s1_b", "s1"] + ["g%d_b" % k for k in range(4)] + \
        ["g%d" % k for k in range(4)] + ["atb_en", "sel0", "sel1"]
    ch = Channel(c, y + 1.0 + FIRST_TRACK,
                 ["vss"] + logic + ["vbn", "vbn_sw", "vbno", "vcasn", "rst_n", "vin"], SPINE, TRACK)
    items = control_inverters(0.42, "vss")
    for k in range(4):
        s1, s0 = decode(k)
        items += [
            (0.84, 0.5, ["vss", None, None, "g%d_b" % k], ["en", s1, s0], "btb",
             {"en": "l", s1: "c", s0: "r"}),
            (0.42, 0.5, ["vss", "g%d" % k], ["g%d_b" % k]),
        ]
    items += [
        (1.0, 0.5, ["vbn", "vbn_sw"], ["en"]),                             # xsw_vbn
        (0.42, 0.5, ["vbn_sw", "vss", "vbno"], ["en_b", "en_b"]),  # xsw_vbn_off, xsw_vbno_off
        (1.0, 4.0, ["vcasn", "vss"], ["vcasn"]),                           # xmcn
        (0.42, 10.0, ["rst_n", None, None, None, "vss"], ["vin"] * 4),     # xrst1-4
    ]
    row(c, ch, 0.5, y, "n", "vss", items)
    ch.draw(spines)
    for net in ("vbn", "rst_n"):
        label(c, "met2", ch.span[net][0], ch.y[net], net)
    y = ch.top + TAP_SKIP
    well_y0 = y - 0.18
    strip_tap(c, spines, 0.2, x_end, y, "n", "vin", SPINE["vin"])

    # LOGIC, PMOS
    y += TAP_H + ROW_GAP
    ch = Channel(c, y + 0.84 + FIRST_TRACK, ["vin"] + logic + ["vbp", "o1", "o2"],
                 SPINE, TRACK)
    items = control_inverters(0.84, "vin")
    for k in range(4):
        s1, s0 = decode(k)
        items += [
            (0.84, 0.5, ["g%d_b" % k, "vin", "g%d_b" % k], ["en", s1], "bt", {"en": "l", s1: "r"}),
            (0.84, 0.5, ["vin", "g%d_b" % k], [s0]),
            (0.84, 0.5, ["vin", "g%d" % k], ["g%d_b" % k]),
        ]
    items += [
        (0.84, 0.5, ["vbp", "vin", "o1"], ["en", "en"]),                   # xsw_vbp_off, xsw_o1_off
        (0.84, 0.5, ["vin", "o2"], ["en"]),                                # xsw_o2_off
    ]
    row(c, ch, 0.5, y, "p", "vin", items)
    ch.draw(spines)
    y = ch.top + TAP_SKIP
    strip_tap(c, spines, 0.2, x_end, y, "n", "vin", SPINE["vin"])

    # PMOS MIRRORS, CASCODES AND OUTPUT DEVICE
    # The ten p units share one diffusion in the order tp, vbp x4, vbno x4, vbnq.
    y += TAP_H + ROW_GAP
    ch = Channel(c, y + 5.0 + FIRST_TRACK,
                 ["vin", "tp", "vbp", "vbno", "vbnq", "vcasn", "vcasp", "a1", "a2", "o1", "o2",
                  "atb"], SPINE, TRACK)
    row(c, ch, 14.8, y, "p", "vin", [
        ("dummy", 5.0, 1.0),
        (5.0, 1.0, ["tp", "vin", "vbp", "vin", "vbp", "vin", "vbno", "vin", "vbno", "vin", "vbnq"],
         ["vbp"] * 10),                                    # xmtp, xmpd1-4, xmpo1-4, xmpq
        (5.0, 1.0, ["vin", "vcasn"], ["vbp"]),                             # xmcn_p
        ("dummy", 5.0, 1.0),
        (2.0, 4.0, ["vcasp", "vin"], ["vcasp"]),                           # xmcp
        ("dummy", 4.0, 0.5),
        (4.0, 0.5, ["vin", "a1", "o1"], ["o1", "vcasp"], "bt",
         {"o1": "l", "vcasp": "r"}),                                       # xmpm1, xmpc1
        (4.0, 0.5, ["vin", "a2", "o2"], ["o1", "vcasp"], "bt",
         {"o1": "l", "vcasp": "r"}),                                       # xmpm2, xmpc2
        ("dummy", 4.0, 0.5),
        (4.0, 0.5, ["vin", "atb"] * 10 + ["vin"], ["o2"] * 20, "b" * 20,
         {"o2": "l"}),                                                     # xmout
        ("dummy", 4.0, 0.5),
    ])
    rect(c, NWELL, 0.02, well_y0, x_end + 0.18, y + 5.0 + 0.18)
    ch.draw(spines)
    y = ch.top + TAP_SKIP
    strip_tap(c, spines, 0.2, x_end, y, "p", "vss", SPINE["vss"])

    # P PAIR, MILLER CAPACITORS, RESISTORS
    # Three wells: the p pair's on tp and each capacitor's on its own plate, with a tap post at
    # each end of a capacitor so that its far corner stays within 15 um of a well tap.
    y += TAP_H + 1.3
    wf = 12.5
    ch = Channel(c, y + wf + FIRST_TRACK, ["tp", "b2", "b1", "inp", "sense", "o2", "cz", "atb"],
                 SPINE, TRACK)
    x = 14.8
    for net, posts, items in (
        ("tp", 1, [
            ("dummy", 10.0, 0.15),
            (10.0, 0.15, ["b2", "tp", "b1", "tp", "b2", "tp", "b1", "tp", "b2"], pair,
             "tbbttbbt", {"inp": "l", "sense": "r"}),                      # xmp1, xmp2
            ("dummy", 10.0, 0.15)]),
        ("cz", 2, [(wf, 10.0, ["cz", "cz", "cz"], ["atb", "atb"])]),       # xcc1
        ("atb", 2, [(wf, 10.0, ["atb", "atb", "atb"], ["cz", "cz"])]),     # xcc2
    ):
        edges = row(c, ch, x + POST + 0.8, y, "p", net, items)
        xps = [x, edges[-1][1] + 0.8][:posts]
        for xp in xps:
            tap(c, xp, y, xp + POST, y + 10.0, "n", trim=True)
            ty = ch.pin(net, xp + POST / 2)
            wire(c, "met1", xp + POST / 2, y + 10.0, xp + POST / 2, ty, 0.26)
            via(c, xp + POST / 2, ty, "met1", "met2")
        x1 = max(xps[-1] + POST, edges[-1][1]) + 0.18
        rect(c, NWELL, x - 0.18, y - 0.9, x1, y + max(item_wf(i) for i in items) + 0.18)
        x = round(x1 + 1.45, 3)

    # xrz from o2 to cz and xrs from atb to sense, each bottom head rising in met3
    for xr, l, bottom, top in ((x + 0.5, 5.0, "o2", "cz"), (x + 3.0, 3.0, "atb", "sense")):
        (hb, ht), = res_block(c, xr, y, 0.35, l, 1)
        ty = ch.pin(top, ht[0])
        wire(c, "met1", ht[0], ht[1], ht[0], ty, 0.25)
        via(c, ht[0], ty, "met1", "met2")
        via(c, hb[0], hb[1], "met1", "met3")
        ty = ch.pin(bottom, hb[0])
        wire(c, "met3", hb[0], hb[1], hb[0], ty)
        via(c, hb[0], ty, "met2", "met3")
    ch.draw(spines)
    y = ch.top + TAP_SKIP
    strip_tap(c, spines, 0.2, x_end, y, "p", "vss", SPINE["vss"])

    # SPINES AND PORTS
    for net, ys in spines.items():
        wire(c, "met3", SPINE[net], min(ys), SPINE[net], max(ys))
    for net in ("vin", "vss", "atb", "atb_en", "sel0", "sel1", "sense"):
        label(c, "met3", SPINE[net], max(spines[net]), net)
    return c


def main(folder):
    write(cell_tbuf(), folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
