import sys

import gdstk

from primitives import (
    Channel, NWELL, MCON, MET1, PSDM, RPM, SD, HEAD, rect, cuts, via, wire, label, mos, fingers,
    mos_cap, tap, res_block, units, chain_wired, write,
)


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
SPINES = ["vcasp", "vbp", "bp", "cpi", "dg", "hp", "d", "vin", "su", "pg",
          "vss", "bn", "cni", "sb", "y", "dref", "vbn", "vcasn", "vref", "vcg", "z", "vcm"]
PORTS_DOWN = ["vbn", "vcasn", "vcm", "pg"]
PORTS_UP = ["vbp", "vcasp"]


def strip_tap(c, y0, x1, kind):
    """A horizontal tap strip from the edge tap to x1, its met1 bridged onto the edge tap."""
    tap(c, EDGE_TAP[1], y0, x1, y0 + BIAS_TAP_H, kind)
    rect(c, MET1, EDGE_TAP[0] + 0.06, y0 + 0.06, EDGE_TAP[1] + 0.2, y0 + BIAS_TAP_H - 0.06)


class RailChannel(Channel):
    """A channel with the row's rail tap on top."""

    def __init__(self, c, y0, nets, rail, spine_x, tap=True):
        """The rail is either the tap (vss: strips cross the tracks to it) or, when it is the
        first of nets, a track next to the row."""
        super().__init__(c, y0, nets, spine_x, TRACK)
        self.has_tap = tap
        self.rail_track = nets[0] == rail
        self.tap = round(y0 + (len(nets) - 1) * TRACK + 0.45, 3)
        self.top = self.tap + BIAS_TAP_H if tap else self.tap
        self.rail = rail

    def draw(self, spines):
        super().draw(spines)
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
        gy, xa, xb = mos_cap(c, x, y0, kind, wf, l, n, tap_y)
        x1 = x + fingers(n, l)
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
    cn = RailChannel(c, y_n + 20.0 + 1.1,
                 ["vbn", "vref", "dref", "vcg", "y", "vcm", "tl", "na", "nb", "sb", "n1", "n2",
                  "bn", "cni", "vss", "su", "pg", "vin", "hp", "dg", "d", "bp", "cpi"], "vss", spine_x)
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
        (0.42, 4.0, ["vss", "pg"], [0], ("su", None)),             # xpgn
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
    cp = RailChannel(c, y_p + 20.0 + 1.1,
                 ["vin", "vbn", "vcasn", "vref", "dref", "z", "vcg", "y", "vcm", "bn", "cni",
                  "vss", "su", "pg", "hp", "d", "dg", "bp", "cpi", "vbp", "vcasp"], "vin", spine_x,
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
        (1.0, 1.0, ["vin", "pg"], [0], ("su", None)),                              # xpgp
    ])
    assert x < xt, x

    # SUBSTRATE RESISTORS
    # R_B sits on the substrate tap that takes its vss end; the other units rise to the PMOS
    # channel from their top heads.
    y_res = ptap_top + 1.0
    rb = res_block(c, xr, y_res, 1.41, 3.83, 5, RES_SPACE)
    chain_wired(c, rb)
    x0, y0 = rb[0][0]
    rect(c, MET1, x0 - 0.3, ptap_top - 0.3, x0 + 0.3, y0)
    x0, y0 = rb[4][1]
    via(c, x0, y0, "met1", "met2")
    wire(c, "met2", spine_x["sb"], y0, x0, y0)
    via(c, spine_x["sb"], y0, "met2", "met3")
    spines["sb"].append(y0)
    y_rf = y_res + 3.83 + 2 * HEAD + RES_GAP
    rf = res_block(c, xr, y_rf, 0.35, 43.6, 8, RES_SPACE)
    chain_wired(c, rf[:4], 1)
    chain_wired(c, rf[4:], 1)
    for k, net in ((0, "bn"), (3, "vbn"), (4, "cni"), (7, "vcasn")):
        drop(c, rf[k][1], cp.pin(net, rf[k][1][0]))
    x = xr + units(5, 1.41) + RES_GAP
    step = 0.69 + RES_SPACE
    rcg = res_block(c, x, y_res, 0.69, 37.0, 4, RES_SPACE)
    rvcm = res_block(c, x + 4 * step, y_res, 0.69, 40.05, 4, RES_SPACE)
    rz = res_block(c, x + 8 * step, y_res, 0.69, 46.3, 6, RES_SPACE)
    for block, ends in ((rcg, ("vcg", "vref")), (rvcm, ("vref", "dref")), (rz, ("y", "z"))):
        chain_wired(c, block, 1)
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
    chain_wired(c, rw[:4])
    chain_wired(c, rw[4:])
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
    write(cell_bias(), folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
