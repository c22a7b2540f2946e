"""gotref_rdac: Gotref's output string, its 32 tap switches and the output filter, drawn
(Gotref architecture, §2 and §5), wired as build/xschem/gotref_rdac.spice wires them.

The string is 117 equal rppd unit segments (31 steps RS and 86 base units RB, the same
unit so that the taps ratio as drawn), all vertical, side by side in one array with a
shorted dummy at each end, joined head to head in a meander: isum at the west end, the
taps t30 .. t0 next to it, the base units east of them down to vss. Every junction of
the meander is a tap or a base node, so each tap switch stands straight above its
junction: the switches are the kit's NMOS turned a quarter, one per array pitch, in one
row above the string, sources down to the taps on Metal2, drains on the common line vsw
(Metal1), gates on Metal2 up to the gate bus. The gate bus is 32 Metal3 lines at a 1 um
pitch that leave the block on its west edge (the trim logic's side), tap0 lowest, over
RF, which is a second meander of equal segments from vsw to vref. CF, the MIM on isum,
sits over the string's west end, its leads down to the isum and vss columns. A substrate
tie between the string and the switches is the vss rail. Metal4 carries CF's leads only.
"""
import os
import sys

import pya

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "layout"))
from draw import box, fail, fmt, hwire, label, picture, start, tie_strip, via1, via_up, vwire  # noqa: E402
import draw  # noqa: E402

GDS = os.path.join(ROOT, "build/layout/gotref_rdac.gds")
PNG = os.path.join(ROOT, "doc/gotref_rdac.png")

# size table, as build/xschem/gotref_rdac.spice gives it (rppd w = 0.5 um)
SIZE = {
    "unit": 18.155,          # RS30 .. RS0 and RB85 .. RB0, one unit segment each
    "n_rs": 31,
    "n_rb": 86,
    "RF": 5910.0,            # total length, drawn as N_RF equal segments
    "SW": (0.3, 0.5),        # tap switch w, l
    "CF": 20.0,              # cmim side
}
N_RF = 155                   # odd: vsw at the first segment's foot, vref at the last's top

XS = 2.0                     # string: first segment's x
YS = 4.0                     # string: body's foot
P = 1.05                     # string pitch, the switches' pitch too
RX = 2.0                     # RF: first segment's x
RP = 0.8                     # RF pitch
TIE_Y = YS + SIZE["unit"] + 1.395   # substrate tie (vss rail), above the string's heads
SW_Y = TIE_Y + 1.1           # switches' active foot
VSW_Y = TIE_Y + 2.75         # common line vsw
RFY = TIE_Y + 3.7            # RF body's foot
BUS_Y = TIE_Y + 5.1          # gate bus, tap0's line
VSS_X = 1.5                  # vss column (pin on the bottom edge)
VDD_X = 5.5                  # vdd stub (pin on the bottom edge)
CF_X, CF_Y = 6.0, 1.6        # CF's corner

start("gotref_rdac")


def rppd(x, y, l):
    draw.pcell("rppd", x, y, w="0.5u", l=fmt(l), b="0")


def joined_implants(x1, x2, y, l):
    """pSD, salicide block and EXTBlock of a run of segments as one box each."""
    box("pSD", x1 - 0.18, y - 0.61, x2 + 0.18, y + l + 0.61)
    box("SalBlock", x1 - 0.2, y, x2 + 0.2, y + l)
    box("EXTBlock", x1 - 0.2, y - 0.61, x2 + 0.2, y + l + 0.61)


def head(x, y, l, top):
    """centre of a segment's head (Metal1 0.46 x 0.3)."""
    return x + 0.25, (y + l + 0.28) if top else (y - 0.28)


def link(xa, xb, y, l, top):
    """Metal1 bar joining the heads of two neighbouring segments."""
    yc = head(xa, y, l, top)[1]
    box("Metal1", xa + 0.02, yc - 0.15, xb + 0.48, yc + 0.15)


def meander(x0, pitch, y, l, n, first_top):
    """n segments from x0, each joined to the next, alternately at the top and the foot
    (the first junction at the top if first_top). Returns the junctions' (x, y, top)."""
    junctions = []
    for i in range(n):
        rppd(x0 + pitch * i, y, l)
    for i in range(n - 1):
        top = (i % 2 == 0) == first_top
        xa = x0 + pitch * i
        link(xa, xa + pitch, y, l, top)
        junctions.append((xa + 0.5 + (pitch - 0.5) / 2, head(xa, y, l, top)[1], top))
    return junctions


def dummy(x, y, l):
    """a segment with both heads on one Metal1 strip: shorted, dropped by LVS."""
    rppd(x, y, l)
    box("Metal1", x + 0.02, y - 0.43, x + 0.48, y + l + 0.43)


def switch(xj):
    """tap switch above the junction at xj: the kit's NMOS turned a quarter (source at
    the foot, drain at the top), its gate contacted east of the active area. Returns the
    source's via point and the gate's via point."""
    w, l = SIZE["SW"]
    dx, dy = xj + 0.15, SW_Y
    pid = draw.lib.layout().pcell_id("nmos")
    ci = draw.ly.add_pcell_variant(draw.lib, pid, dict(w=fmt(w), l=fmt(l), ng="1"))
    draw.top.insert(pya.CellInstArray(ci, pya.Trans(1, False, draw.g(dx), draw.g(dy))))
    # gate: poly east of the active area to a contact, Metal1 to a via
    gc = dy + 0.34 + l / 2
    box("GatPoly", dx + 0.18, dy + 0.34, dx + 0.37, dy + 0.34 + l)
    box("Cont", dx + 0.14, gc - 0.08, dx + 0.30, gc + 0.08)
    box("Metal1", dx + 0.09, gc - 0.155, dx + 0.605, gc + 0.155)
    via1(dx + 0.45, gc)
    # source down to its via, drain up to vsw
    box("Metal1", xj - 0.15, dy - 0.4, xj + 0.15, dy + 0.23)
    via1(xj, dy - 0.4)
    box("Metal1", xj - 0.15, dy + 0.95, xj + 0.15, VSW_Y + 0.15)
    return (xj, dy - 0.4), (dx + 0.45, gc)


def cap(x, y, top_x, top_y, bot_x, bot_y):
    """cmim at (x, y); top plate (TopMetal1) to a Metal5 island at top_x and down to
    Metal3, bottom plate (Metal5) by a tab to bot_x and down to Metal3."""
    s = SIZE["CF"]
    draw.pcell("cmim", x, y, w=fmt(s), l=fmt(s))
    box("TopMetal1", top_x - 0.8, top_y - 1.0, x + 1.5, top_y + 1.0)
    box("TopVia1", top_x - 0.21, top_y - 0.21, top_x + 0.21, top_y + 0.21)
    box("Metal5", top_x - 0.8, top_y - 0.6, top_x + 0.8, top_y + 0.6)
    box("Via4", top_x - 0.095, top_y - 0.095, top_x + 0.095, top_y + 0.095)
    box("Metal4", top_x - 0.5, top_y - 0.5, top_x + 0.5, top_y + 0.5)
    via_up(top_x, top_y, "Metal3", "Metal4")
    box("Metal5", bot_x - 0.5, bot_y - 0.5, x - 0.6, bot_y + 0.5)
    box("Via4", bot_x - 0.095, bot_y - 0.095, bot_x + 0.095, bot_y + 0.095)
    box("Metal4", bot_x - 0.5, bot_y - 0.5, bot_x + 0.5, bot_y + 0.5)
    via_up(bot_x, bot_y, "Metal3", "Metal4")


def main():
    lu = SIZE["unit"]
    n = SIZE["n_rs"] + SIZE["n_rb"]
    # the string: dummy, RS30 .. RS0, RB85 .. RB0, dummy; isum at RS30's foot
    dummy(XS, YS, lu)
    junc = meander(XS + P, P, YS, lu, n, first_top=True)
    dummy(XS + P * (n + 1), YS, lu)
    joined_implants(XS, XS + P * (n + 1) + 0.5, YS, lu)
    # taps: tap 31 is isum, tap k (k < 31) the junction after segment 31 - k
    isum_x, isum_y = head(XS + P, YS, lu, False)
    taps = [None] * 32
    for k in range(31):
        taps[k] = junc[30 - k]
    # vss rail: a substrate tie across the block, the dummies and RB0's top on it
    x_end = XS + P * (n + 1) + 0.5
    tie_strip(0.4, x_end, TIE_Y)
    rb0_x = XS + P * n
    if junc[-1][2]:
        fail("RB0's free head is not at the top")
    for x in (XS, rb0_x, XS + P * (n + 1)):
        box("Metal1", x + 0.1, YS + lu + 0.13, x + 0.4, TIE_Y)
    # switches: SW31 at x of the gap west of RS30, SWk above tap k's junction
    xs_sw = [XS + 0.5 + (P - 0.5) / 2 + P * (31 - k) for k in range(32)]
    gates = {}
    for k in range(32):
        (sx, sy), gate = switch(xs_sw[k])
        gates[k] = gate
        if k == 31:
            via_up(isum_x, isum_y, "Metal1", "Metal3")
            hwire("Metal2", isum_y, sx, isum_x, 0.31)
            vwire("Metal2", sx, isum_y, sy, 0.2)
        else:
            jx, jy, _ = taps[k]
            if abs(jx - sx) > 1e-6:
                fail(f"tap {k}: switch not above its junction")
            via1(jx, jy)
            vwire("Metal2", jx, jy, sy, 0.2)
    # vsw: the drains' line, to RF's first segment
    rf_l = round(SIZE["RF"] / N_RF / 0.005) * 0.005
    rf0x, rf0y = head(RX, RFY, rf_l, False)
    hwire("Metal1", VSW_Y, rf0x, xs_sw[0], 0.3)
    box("Metal1", rf0x - 0.15, VSW_Y, rf0x + 0.15, rf0y)
    # RF: N_RF equal segments, vsw at the first's foot, vref at the last's top
    meander(RX, RP, RFY, rf_l, N_RF, first_top=True)
    joined_implants(RX, RX + RP * (N_RF - 1) + 0.5, RFY, rf_l)
    vref_x, vref_y = head(RX + RP * (N_RF - 1), RFY, rf_l, True)
    via_up(vref_x, vref_y, "Metal1", "Metal3")
    y_top = RFY + rf_l + 0.61 + 0.2
    box("Metal3", vref_x - 0.15, vref_y, vref_x + 0.15, y_top)
    label("Metal3", "vref", vref_x, y_top - 0.15)
    # gate bus: line k from the west edge to SWk's gate drop
    for k in range(32):
        gx, gy = gates[k]
        yb = BUS_Y + k
        vwire("Metal2", gx, gy, yb, 0.2)
        via_up(gx, yb, "Metal2", "Metal3")
        box("Metal3", 0.0, yb - 0.15, gx, yb + 0.15)
        label("Metal3", f"tap{k}", 0.15, yb)
    # bottom edge: vss, isum and vdd columns
    box("Metal3", VSS_X - 0.5, 0.0, VSS_X + 0.5, TIE_Y + 0.155)
    via_up(VSS_X, TIE_Y, "Metal1", "Metal3")
    label("Metal3", "vss", VSS_X, 0.5, half=0.5)
    top_y = CF_Y + 17.0
    box("Metal3", isum_x - 0.15, 0.0, isum_x + 0.15, top_y)
    label("Metal3", "isum", isum_x, 0.15)
    box("Metal3", VDD_X - 0.5, 0.0, VDD_X + 0.5, 2.0)
    label("Metal3", "vdd", VDD_X, 0.5, half=0.5)
    # CF over the string's west end: top plate on isum, bottom plate on vss
    cap(CF_X, CF_Y, isum_x, top_y, VSS_X, CF_Y + 8.0)
    return x_end


main()
draw.write_block(GDS, 140, 70)
picture(GDS, PNG, 600)
print(f"gotref_rdac: picture written to {PNG}")
