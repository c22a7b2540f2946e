"""gotref_vcore: the drawn core of Gotref (Gotref specification, §5 and §13; Gotref
architecture, §2 and §3): exactly ptat, amp, mirror and ctat, wired as
spice/gotref_vcore.spice wires them.

Every device is one of the kit's PCells (library SG13_dev: pmos, nmos, rppd, cmim), placed
one at a time. The sizes are the tables below, copied from the leaf netlists
(build/xschem/gotref_*.spice): a changed width or length is changed in the table and the
script is run again. Wiring is explicit and regular:
- devices stand in rows, sources and drains on vertical Metal1 strips down to the row's
  Metal2 tracks (one track per net, the order given in the row), gates on a poly strap
  and a Metal1 stub up to the gate tracks above the row;
- every net that leaves a row runs on its track to its own Metal3 column in the channel
  down the middle of the core; the channel's order is the list CHANNEL;
- the MIM capacitors sit over the resistor arrays (Metal5 and TopMetal1) and reach the
  channel on Metal4;
- a port is labelled on its channel column (Metal3 pin and text), with exactly the names
  of spice/gotref_vcore.spice.

Matching (Gotref specification, §5): the PTAT pair is common-centroid, 3 x 3 composite
units with MP1 at the centre, in one n-well at vddp; the dummy units on dp (Gotref
design review, R10) sit in the same well beside it. MN_C's eight units and the curvature
pair (MN_K at the centre of MN_C2's twelve units) are common-centroid, and so is the
amplifier's input pair (M1 M2 M2 M1, each in two halves). The mirror's copies of one gate
line stand side by side in one row, the vgc copies next to the row of their master; the
masters (in ptat, amp and ctat) have wells at other supplies, so no copy can share a row
with its master. Each matched row ends in a shorted dummy on each side. Resistor segments all run vertically; matched resistors are interleaved
segment by segment. Each row has its tie strip (p+ to vss under an NMOS row, n+ to the
well's net under a PMOS row) about 3 um from its devices. Wells of different nets are
separate: ptat at vddp, the amplifier's input pair at ib, its output device at vdda,
ctat's vgc master at vddc, the mirror at vdd.
"""
import fnmatch
import os
import sys


ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "layout"))
from draw import (box, fail, fmt, hwire, label, mos_geom, pcell, picture, place_mos,  # noqa: E402
                  start, tie_strip, via1, via_up, vwire)
import draw  # noqa: E402


GDS = os.path.join(ROOT, "build/layout/gotref_vcore.gds")
PNG = os.path.join(ROOT, "doc/gotref_vcore.png")

# Size table: every device of the four leaves, as build/xschem/gotref_*.spice gives it.
# MOS: kind, total width w (um), length l (um), fingers ng.  rppd (w = 0.5 um): total
# length (um).  cmim: side (um).  A changed size is changed here only.
SIZE = {
    "unit.A": ("pmos", 4, 2, 1),         # composite PMOS unit, source side (the vgc master
    "unit.B": ("pmos", 16, 0.5, 4),      # and the sense copy), and drain side (every unit)
    "unit.A8": ("pmos", 8, 4, 1),        # source side of the PTAT pair, the vg master and
                                         # the copies (four times the area: trim budget)
    "ptat.MPDA": ("pmos", 8, 20, 1),     # ptat's dummy units on dp: XA long, both off
    "amp.M1": ("pmos", 16, 4, 4),        # input pair (M1, M2)
    "amp.M3": ("nmos", 1, 16, 1),        # mirror load and second stage (M3, M4, M6)
    "mirror.SPA": ("pmos", 9.38, 4, 1),  # the a*I_P copy into the string, 1.17 units
    "mirror.SPB": ("pmos", 18.76, 0.5, 4),
    "mirror.SCA": ("pmos", 8.93, 4, 1),  # the b*I_C copy into the string, 1.12 units
    "mirror.IC2A": ("pmos", 12, 4, 1),   # the c2 copy, 1.5 units
    "mirror.IC2B": ("pmos", 24, 0.5, 4),
    "mirror.SCB": ("pmos", 17.86, 0.5, 4),
    "ctat.MNC": ("nmos", 2, 8, 1),       # one of MN_C's eight units
    "ctat.MH1": ("nmos", 0.3, 40, 1),
    "ctat.MNK": ("nmos", 2, 2, 1),       # MN_K and each of MN_C2's twelve units
    "ctat.MS": ("nmos", 1, 16, 1),
    "ptat.R1": 788.5,
    "ptat.RLP": 2200.0,                  # RLP and RLN
    "amp.RZ": 300.0,
    "ctat.R2": 1800.0,
    "ctat.RDA": 200.0,
    "ctat.RDB": 600.0,
    "amp.C1": 74.0,
    "ctat.CD": 72.0,
}

# Connections: each device with its size and nets (drain, gate, source); the bulk is
# the row's well (PMOS) or vss (NMOS).  Nets of the core have the names of
# spice/gotref_vcore.spice (its ports, and dp, dn, vgc inside it); a net inside a leaf
# is leaf.net, and a leaf's bus net p2[k] is p2_k.
DEV = {}


def dev(name, size, d, g, s):
    DEV[name] = SIZE[size][:4] + (d, g, s)


def unit(name, a, b, out, gate, supply, inner):
    """A composite unit: XA (size a) from supply to inner, XB (size b) from inner to out."""
    dev(name + "A", a, inner, gate, supply)
    dev(name + "B", b, out, gate, inner)


# ptat: leaf ports vdd vss vg dp dn -> vddp vss vg dp dn
unit("ptat.MP1", "unit.A8", "unit.B", "dp", "vg", "vddp", "ptat.p1")
for k in range(8):
    dev(f"ptat.MP2A{k}", "unit.A8", f"ptat.p2_{k}", "vg", "ptat.s2")
    dev(f"ptat.MP2B{k}", "unit.B", "dn", "vg", f"ptat.p2_{k}")
N_PD = 8                                 # ptat's dummy units on dp
for k in range(N_PD):                     # vddp -> p1 -> dp, both gates at vddp (off)
    dev(f"ptat.MPDA{k}", "ptat.MPDA", "ptat.p1", "vddp", "vddp")
    dev(f"ptat.MPDB{k}", "unit.B", "dp", "vddp", "ptat.p1")

# amp: leaf ports vdd vss inp inn out ib -> vdda vss dn dp vga ib
dev("amp.M1", "amp.M1", "amp.n1", "dn", "ib")
dev("amp.M2", "amp.M1", "amp.o1", "dp", "ib")
dev("amp.M3", "amp.M3", "amp.n1", "amp.n1", "vss")
dev("amp.M4", "amp.M3", "amp.o1", "amp.n1", "vss")
dev("amp.M6", "amp.M3", "vga", "amp.o1", "vss")
unit("amp.M7", "unit.A8", "unit.B", "vga", "vga", "vdda", "amp.p7")

# ctat: leaf ports vdd vss ip ik vgc c2 x ms -> vddc vss ip ik vgc c2 x ms
for k in range(8):
    dev(f"ctat.MNC{k}", "ctat.MNC", "ip", "x", "ctat.rt")
dev("ctat.MH1", "ctat.MH1", "vgc", "ip", "vss")
unit("ctat.MC", "unit.A", "unit.B", "vgc", "vgc", "vddc", "ctat.pc")
dev("ctat.MNK", "ctat.MNK", "ik", "ik", "vss")
N_C2 = 12                                # MN_C2's units
for k in range(N_C2):
    dev(f"ctat.MNC2{k}", "ctat.MNK", "c2", "ik", "ctat.r")
dev("ctat.MS", "ctat.MS", "ctat.r", "ms", "ms_s")

# mirror: leaf ports vdd vss vg vgc ip ik c2 ib isense isp isc x
#         -> vdd vss vg vgc ipm ikm c2m ibm isense isp isc xm
unit("mirror.IP", "unit.A8", "unit.B", "ipm", "vg", "vdd", "mirror.aip")
unit("mirror.IK", "unit.A8", "unit.B", "ikm", "vg", "vdd", "mirror.aik")
unit("mirror.IB0", "unit.A8", "unit.B", "ibm", "vg", "vdd", "mirror.ab_0")
unit("mirror.IB1", "unit.A8", "unit.B", "ibm", "vg", "vdd", "mirror.ab_1")
unit("mirror.IS", "unit.A", "unit.B", "isense", "vg", "vdd", "mirror.ais")
unit("mirror.SP", "mirror.SPA", "mirror.SPB", "isp", "vg", "vdd", "mirror.asp")
unit("mirror.IC2", "mirror.IC2A", "mirror.IC2B", "c2m", "vgc", "vdd", "mirror.aic2")
unit("mirror.SC", "mirror.SCA", "mirror.SCB", "isc", "vgc", "vdd", "mirror.asc")
unit("mirror.MX", "unit.A8", "unit.B", "xm", "vgc", "vdd", "mirror.amx")

# Resistors (rppd, w = 0.5 um): length, ends.  A long one is drawn as equal vertical
# segments in series (LVS merges them), an even number, each at most SEG_MAX long.
RES = {
    "ptat.R1": (SIZE["ptat.R1"], "vddp", "ptat.s2"),
    "ptat.RLP": (SIZE["ptat.RLP"], "dp", "vss"),
    "ptat.RLN": (SIZE["ptat.RLP"], "dn", "vss"),
    "amp.RZ": (SIZE["amp.RZ"], "amp.oz", "vss"),
    "ctat.R2": (SIZE["ctat.R2"], "x", "vss"),
    "ctat.RDA": (SIZE["ctat.RDA"], "ctat.r", "ctat.rt"),
    "ctat.RDB": (SIZE["ctat.RDB"], "ctat.rt", "vss"),
}
SEG_MAX = 52.0

# MIM capacitors (cmim): side, top plate net, bottom plate net.
CAP = {
    "amp.C1": (SIZE["amp.C1"], "amp.o1", "amp.oz"),
    "ctat.CD": (SIZE["ctat.CD"], "ip", "vss"),
}
# where a top plate's tab sits (um above the cap's foot), if not 3 um below its top: CD
# reaches above the array, and its tab there would cross the lowest row's Metal4
TAB_Y = {"ctat.CD": 30.0, "amp.C1": 30.0}

# Ports, in the order of spice/gotref_vcore.spice.
PORTS = ("vdd vddp vdda vddc vss vg vga x xm ip ipm ik ikm c2 c2m ms ms_s ib ibm "
         "isense isp isc dp dn").split()

start("gotref_vcore")

TRACK = 0.6      # Metal2 track pitch (0.31 wide, 0.29 apart)
TW = 0.31        # track and column width
COL = 0.7        # Metal3 column pitch in the channel

# Channel: one Metal3 column per net that leaves a row, left to right.
CHANNEL = [
    "vddp", "vdda", "dp", "dn", "ptat.s2", "ptat.p1", "amp.n1", "amp.o1", "amp.oz", "vga", "ib",
    "vss", "vg", "vdd", "vddc", "vgc", "ibm", "ip", "ipm", "ik", "ikm", "x", "xm",
    "c2", "c2m", "ms", "ms_s", "isense", "isp", "isc", "ctat.r", "ctat.rt",
]
CH_X0 = 96.0     # x of the first column
COLX = {n: CH_X0 + COL * i for i, n in enumerate(CHANNEL)}
CH_X1 = CH_X0 + COL * (len(CHANNEL) - 1)
LEFT_END = CH_X0 - 1.5      # rows on the left end before this
RIGHT_START = CH_X1 + 1.5   # rows on the right start after this
col_y = {n: [] for n in CHANNEL}   # y of each connection on a column


region_nets = []   # the nets of each row or array, to check that none is left open


def to_channel(net, y, x_from, side, layer="Metal2"):
    """Run net from x_from along y to its column. Rows left of the channel (side
    'right') run on Metal2 (a tie strip on Metal1) straight to the column; rows right of
    it (side 'left') step up at x_from to Metal4 and cross the channel on Metal4, so that
    the two sides never meet on one layer."""
    cx = COLX[net]
    if side == "right":
        if layer == "Metal1":
            hwire("Metal1", y, x_from, cx, TW)
            via_up(cx, y, "Metal1", "Metal2")
        else:
            hwire("Metal2", y, x_from, cx, TW)
        via_up(cx, y, "Metal2", "Metal3")
    else:
        via_up(x_from, y, layer, "Metal4")
        hwire("Metal4", y, x_from, cx, TW)
        via_up(cx, y, "Metal3", "Metal4")
    col_y[net].append(y)


placed_devices = set()


def item(it):
    """A row's item: a device's name; ("part", name, k, n), the k-th of n equal parallel
    parts of a device (w and ng divided by n); or a shorted dummy (kind, (w, l, ng), net).
    Returns kind, w, l, ng, drain, gate, source."""
    if isinstance(it, str):
        return DEV[it]
    if it[0] == "part":
        kind, w, l, ng, d, gn, s = DEV[it[1]]
        return kind, w / it[3], l, ng // it[3], d, gn, s
    kind, (w, l, ng), net = it
    return kind, w, l, ng, net, net, net


def draw_row(row):
    """A row of devices standing on y (the bottom of their Activ), with its tracks, tie
    strip and well. row: dict(x, y, items, sd, gate, well, side, tie)."""
    x, y = row["x"], row["y"]
    placed = []   # (strip x list, strip nets, gate x, gate net, wf)
    for it in row["items"]:
        kind, w, l, ng, d, gn, s = item(it)
        if isinstance(it, str) or (it[0] == "part" and it[2] == it[3] - 1):
            placed_devices.add(it if isinstance(it, str) else it[1])
        strips, gates, gm = place_mos(kind, w, l, ng, x, y)
        nets = [s if k % 2 == 0 else d for k in range(ng + 1)]
        placed.append((strips, nets, gates[len(gates) // 2], gn, gm["wf"], x, x + gm["width"]))
        x += gm["width"] + row.get("gap", 0.8)
    x_end = x - row.get("gap", 0.8)
    wmax = max(p[4] for p in placed)

    def track_index(tracks, net):
        for i, pat in enumerate(tracks):
            if fnmatch.fnmatch(net, pat):
                return i
        fail(f"row at {row['x']},{row['y']}: no track for net {net}")

    sdy = [y - 0.75 - TRACK * i for i in range(len(row["sd"]))]
    gy = [y + wmax + 0.95 + TRACK * i for i in range(len(row["gate"]))]
    seg = {}   # (kind, index, net) -> [x]
    for strips, nets, gx, gn, wf, x1, x2 in placed:
        for sx, n in zip(strips, nets):
            i = track_index(row["sd"], n)
            box("Metal1", sx - 0.08, sdy[i], sx + 0.08, y + 0.1)
            via1(sx, sdy[i])
            seg.setdefault(("sd", i, n), []).append(sx)
        i = track_index(row["gate"], gn)
        vwire("Metal1", gx, y + wf + 0.32, gy[i], 0.2)
        via1(gx, gy[i])
        seg.setdefault(("g", i, gn), []).append(gx)
    side = row["side"]
    region_nets.append({n for (_, _, n) in seg} | {row["tie"]})
    for (k, i, n), xs in seg.items():
        ty = sdy[i] if k == "sd" else gy[i]
        if n in COLX:
            xe = row["x"] - 0.6 if side == "left" else x_end + 0.6
            to_channel(n, ty, xe, side)
            xs = xs + [xe]
        # nets sharing a track must not overlap
        for (k2, i2, n2), xs2 in seg.items():
            if (k2, i2) == (k, i) and n2 != n and n2 not in COLX and n not in COLX:
                if min(xs) < max(xs2) and min(xs2) < max(xs):
                    fail(f"track overlap: {n} and {n2}")
        hwire("Metal2", ty, min(xs), max(max(xs), min(xs) + 0.7), TW)
    # tie strip under the tracks: n+ in the well, or p+ in the substrate
    tie_net = row["tie"]
    ty = sdy[-1] - 0.95
    tx1, tx2 = row["x"], x_end
    tie_strip(tx1, tx2, ty, row["well"])
    if row["well"] is not None:
        box("NWell", tx1 - 0.7, ty - 0.7, x_end + 0.7, gy[-1] + 0.2)
    if side == "right":
        to_channel(tie_net, ty, tx2 - 0.2, side, layer="Metal1")
    else:
        hwire("Metal1", ty, tx1 - 0.6, tx1 + 0.2, TW)
        to_channel(tie_net, ty, tx1 - 0.6, side, layer="Metal1")
    return dict(x1=row["x"], x2=x_end, y1=ty - 0.7, y2=gy[-1] + 0.5)


RES_PITCH = 0.8


def draw_res_array(x0, y0, order, lanes_bot, lanes_top, side, lseg):
    """rppd segments side by side (pitch RES_PITCH), body from y0 to y0 + lseg.
    order: [(resistor, segment index)]. Each resistor's chain starts at its first
    segment's bottom head, alternates top and bottom links, and ends at a bottom head
    (even segment counts). lanes_*: per resistor or net, the Metal2 lane index below
    (or above) the array."""
    pitch = RES_PITCH
    heads = {}
    x = x0
    runs = []     # runs of segments of one length: [x first, x last, length]
    for i, (r, k) in enumerate(order):
        if runs and runs[-1][2] != lseg[r]:
            x += 1.5
        if not runs or runs[-1][2] != lseg[r]:
            runs.append([x, x, lseg[r]])
        runs[-1][1] = x
        pcell("rppd", x, y0, w="0.5u", l=fmt(lseg[r]), b="0")
        heads[(r, k)] = (x + 0.25, y0 - 0.28, y0 + lseg[r] + 0.28)
        x += pitch
    x_last = x - pitch + 0.5
    # implant, salicide block and EXTBlock joined across the array (their spaces
    # between neighbouring segments are below the rules' minimum otherwise)
    for xa, xb, lr in runs:
        xb += 0.5
        box("pSD", xa - 0.18, y0 - 0.61, xb + 0.18, y0 + lr + 0.61)
        box("SalBlock", xa - 0.2, y0, xb + 0.2, y0 + lr)
        box("EXTBlock", xa - 0.2, y0 - 0.61, xb + 0.2, y0 + lr + 0.61)
    yb = lambda i: y0 - 1.2 - TRACK * i
    yt = lambda i, r: y0 + lseg[r] + 1.2 + TRACK * i
    lanes = {}
    for r in {r for r, _ in order}:
        n = sum(1 for rr, _ in order if rr == r)
        assert n % 2 == 0, r
        L_, a, b = RES[r]
        for k in range(n):
            hx, hyb, hyt = heads[(r, k)]
            # top link (k even -> k+1)
            if k % 2 == 0:
                hx2 = heads[(r, k + 1)][0]
                yy = yt(lanes_top[r], r)
                for xx in (hx, hx2):
                    box("Metal1", xx - 0.15, hyt, xx + 0.15, yy)
                    via1(xx, yy)
                hwire("Metal2", yy, hx, hx2, TW)
            # bottom links (k odd -> k+1) and the two ends
            if k % 2 == 1 and k + 1 < n:
                hx2 = heads[(r, k + 1)][0]
                yy = yb(lanes_bot[r])
                for xx in (hx, hx2):
                    box("Metal1", xx - 0.15, hyb, xx + 0.15, yy)
                    via1(xx, yy)
                hwire("Metal2", yy, hx, hx2, TW)
            for end, net in ((0, a), (n - 1, b)):
                if k == end:
                    yy = yb(lanes_bot[net])
                    box("Metal1", hx - 0.15, hyb, hx + 0.15, yy)
                    via1(hx, yy)
                    lanes.setdefault(net, []).append(hx)
    region_nets.append(set(lanes))
    for net, xs in lanes.items():
        yy = yb(lanes_bot[net])
        if net in COLX:
            xe = x0 - 0.6 if side == "left" else x_last + 0.6
            to_channel(net, yy, xe, side)
            xs = xs + [xe]
        hwire("Metal2", yy, min(xs), max(xs), TW)
    return x_last


def segments(r):
    """Even number of equal segments, each at most SEG_MAX long."""
    length = RES[r][0]
    n = 2
    while length / n > SEG_MAX:
        n += 2
    return n, round(length / n / 0.005) * 0.005


def spread(a, b):
    """The segments of a short resistor a spread evenly among those of b (a divider)."""
    na, nb = segments(a)[0], segments(b)[0]
    n = na + nb
    at = {int((i + 0.5) * n / na) for i in range(na)}
    out, ka, kb = [], 0, 0
    for i in range(n):
        if i in at:
            out.append((a, ka))
            ka += 1
        else:
            out.append((b, kb))
            kb += 1
    return out


def run_width(order):
    """Width of an array: segments at RES_PITCH, 1.5 um more between runs of lengths."""
    runs = 1 + sum(1 for (r1, _), (r2, _) in zip(order, order[1:])
                   if segments(r1)[1] != segments(r2)[1])
    return len(order) * RES_PITCH + (runs - 1) * 1.5


def interleave(*names):
    """Segments of matched resistors alternated: A0 B0 A1 B1 ..."""
    counts = {r: segments(r)[0] for r in names}
    out = []
    for k in range(max(counts.values())):
        for r in names:
            if k < counts[r]:
                out.append((r, k))
    return out


def draw_cap(name, x, y):
    """cmim with its bottom plate (Metal5) and top plate (TopMetal1) both brought to
    Metal4 pads at its left or right, then to their columns on Metal4."""
    side, top_net, bot_net = CAP[name]
    pcell("cmim", x, y, w=fmt(side), l=fmt(side))
    # bottom plate: Metal5 tab on the lower left, Via4 down to Metal4
    tab_y = y + 10.0
    box("Metal5", x - 0.6, tab_y - 0.5, x - 3.0, tab_y + 0.5)
    for dx in (0.0, 0.5):
        box("Via4", x - 2.2 - dx - 0.095, tab_y - 0.095, x - 2.2 - dx + 0.095, tab_y + 0.095)
    box("Metal4", x - 3.0, tab_y - 0.5, x - 1.6, tab_y + 0.5)
    # top plate: TopMetal1 over to a Metal5 island through TopVia1, Via4 down to Metal4
    ty = y + TAB_Y.get(name, side - 3.0)
    box("TopMetal1", x - 4.5, ty - 1.0, x + 1.5, ty + 1.0)
    box("TopVia1", x - 3.7 - 0.21, ty - 0.21, x - 3.7 + 0.21, ty + 0.21)
    box("Metal5", x - 4.5, ty - 0.6, x - 2.9, ty + 0.6)
    box("Via4", x - 3.7 - 0.095, ty - 0.095, x - 3.7 + 0.095, ty + 0.095)
    box("Metal4", x - 4.5, ty - 0.5, x - 2.9, ty + 0.5)
    for net, yy, xx in ((bot_net, tab_y, x - 2.3), (top_net, ty, x - 3.7)):
        cx = COLX[net]
        hwire("Metal4", yy, xx, cx, 0.4)
        via_up(cx, yy, "Metal3", "Metal4")
        col_y[net].append(yy)


# Floor plan (um): resistor arrays along the bottom, left and right of the channel, the
# MIM capacitors over them; MOS rows above: ptat and the amplifier's load on the left, ctat,
# the mirror and the rest of the amplifier on the right.
def main():
    seg = {r: segments(r) for r in RES}
    lseg = {r: seg[r][1] for r in RES}
    # resistor arrays: ptat's and amp's left of the channel, ctat's right of it
    left = interleave("ptat.RLP", "ptat.RLN") + interleave("ptat.R1") + interleave("amp.RZ")
    right = interleave("ctat.R2") + spread("ctat.RDA", "ctat.RDB")
    ybody = 8.0
    draw_res_array(LEFT_END - 2.0 - run_width(left), ybody, left,
                   lanes_bot={"ptat.RLP": 0, "ptat.RLN": 1, "ptat.R1": 0, "amp.RZ": 0,
                              "dp": 2, "dn": 3, "vss": 4, "vddp": 5, "ptat.s2": 6,
                              "amp.oz": 7},
                   lanes_top={"ptat.RLP": 0, "ptat.RLN": 1, "ptat.R1": 0, "amp.RZ": 0},
                   side="right", lseg=lseg)
    draw_res_array(RIGHT_START + 1.0, ybody, right,
                   lanes_bot={"ctat.R2": 0, "ctat.RDA": 0, "ctat.RDB": 1, "x": 2, "vss": 3,
                              "ctat.r": 4, "ctat.rt": 5},
                   lanes_top={"ctat.R2": 0, "ctat.RDA": 0, "ctat.RDB": 1},
                   side="left", lseg=lseg)
    # the MIM capacitors over the arrays
    draw_cap("amp.C1", LEFT_END - 1.5 - SIZE["amp.C1"], 12.0)
    draw_cap("ctat.CD", RIGHT_START + 6.0, 2.0)

    y = ybody + max(lseg.values()) + 6.0
    # left of the channel: ptat (one n-well at vddp), then amp
    PD = ("pmos", SIZE["unit.A8"][1:], "vddp")   # shorted dummy at each end of a row
    cc = [[2, 3, 4], [5, 0, 6], [7, 8, 1]]    # 3 x 3: 0 = MP1 at the centre, 1..8 = MP2
    rows_left = []
    for line in cc:
        items = [PD]
        for u in line:
            items += ([f"ptat.MP1A", "ptat.MP1B"] if u == 0
                      else [f"ptat.MP2A{u - 1}", f"ptat.MP2B{u - 1}"])
        # p1 (MP1's inner node) also feeds the dummy units' rows: a track of its own
        rows_left.append(dict(items=items + [PD],
                              sd=(["ptat.p1"] if 0 in line else []) +
                                 ["ptat.p2*", "vddp", "ptat.s2", "dp", "dn"],
                              gate=["vg", "vddp"], well="vddp", tie="vddp", side="right"))
    for ks in [range(0, 3), range(3, 6), range(6, N_PD)]:   # dummy units on dp (R10)
        items = [PD]
        for k in ks:
            items += [f"ptat.MPDA{k}", f"ptat.MPDB{k}"]
        rows_left.append(dict(items=items + [PD], sd=["ptat.p1", "vddp", "dp"],
                              gate=["vddp"], well="vddp", tie="vddp", side="right"))
    rows_left.append(dict(items=[("nmos", (1, 16, 1), "vss"), "amp.M3", "amp.M4", "amp.M6",
                                 ("nmos", (1, 16, 1), "vss")],
                          sd=["vss", "amp.n1", "amp.o1", "vga"],
                          gate=["amp.n1", "amp.o1", "vss"],
                          well=None, tie="vss", side="right"))
    stack(rows_left, LEFT_END, y, "right")

    # right of the channel: ctat, then the mirror
    ND = ("nmos", SIZE["ctat.MNC"][1:], "vss")
    rows_right = []
    for ks in [(0, 1, 2, 3), (4, 5, 6, 7)]:    # MN_C's eight units, 2 x 4
        rows_right.append(dict(items=[ND] + [f"ctat.MNC{k}" for k in ks] + [ND],
                               sd=["ctat.rt", "ip", "vss"], gate=["x", "vss"],
                               well=None, tie="vss", side="left"))
    rows_right.append(dict(items=["ctat.MH1", "ctat.MS"], sd=["vss", "vgc", "ctat.r", "ms_s"],
                           gate=["ip", "ms"], well=None, tie="vss", side="left"))
    N2 = ("nmos", (2, 2, 1), "vss")
    cc2 = [[1, 2, 3, 4], [5, 6, 0, 7, 8], [9, 10, 11, 12]]   # MN_K at the centre of MN_C2's twelve
    for line in cc2:
        items = [N2] + [("ctat.MNK" if u == 0 else f"ctat.MNC2{u - 1}") for u in line] + [N2]
        rows_right.append(dict(items=items, sd=["c2", "ctat.r", "ik", "vss"],
                               gate=["ik", "vss"], well=None, tie="vss", side="left"))
    rows_right.append(dict(items=[("pmos", (4, 2, 1), "vddc"), "ctat.MCA", "ctat.MCB",
                                  ("pmos", (4, 2, 1), "vddc")],
                           sd=["ctat.pc", "vddc", "vgc"], gate=["vgc", "vddc"],
                           well="vddc", tie="vddc", side="left"))
    MD = ("pmos", SIZE["unit.A8"][1:], "vdd")
    # copies of one gate line side by side in one row, next to the vgc master above
    for copies in [["IC2", "SC", "MX"], ["IP", "IB0", "IK", "IS", "IB1", "SP"]]:
        items = [MD]
        for c in copies:
            items += [f"mirror.{c}A", f"mirror.{c}B"]
        outs = sorted({DEV[f"mirror.{c}B"][4] for c in copies})
        lines = sorted({DEV[f"mirror.{c}B"][5] for c in copies})
        rows_right.append(dict(items=items + [MD], sd=["mirror.a*", "vdd"] + outs,
                               gate=lines + ["vdd"], well="vdd", tie="vdd", side="left"))
    # the amplifier's input pair and vg master above the mirror, where the right side
    # has room: the input pair common-centroid, each device in two halves: M1 M2 M2 M1
    rows_right.append(dict(items=[("pmos", (4, 4, 1), "ib"), ("part", "amp.M1", 0, 2),
                                  ("part", "amp.M2", 0, 2), ("part", "amp.M2", 1, 2),
                                  ("part", "amp.M1", 1, 2), ("pmos", (4, 4, 1), "ib")],
                           sd=["ib", "amp.n1", "amp.o1"], gate=["dn", "dp", "ib"],
                           well="ib", tie="ib", side="left"))
    MA = ("pmos", SIZE["unit.A8"][1:], "vdda")
    rows_right.append(dict(items=[MA, "amp.M7A", "amp.M7B", MA],
                           sd=["amp.p7", "vdda", "vga"], gate=["vga", "vdda"],
                           well="vdda", tie="vdda", side="left"))
    stack(rows_right, RIGHT_START, y, "left")

    if set(DEV) - placed_devices:
        fail(f"devices not placed: {sorted(set(DEV) - placed_devices)}")
    # channel columns and port labels
    for n, ys in col_y.items():
        if not ys:
            fail(f"channel column {n} has no connection")
        vwire("Metal3", COLX[n], min(ys), max(max(ys), min(ys) + 1.0), TW)
    # a net that is not in the channel must stay within its row
    seen = {}
    for nets in region_nets:
        for n in nets - set(COLX):
            seen[n] = seen.get(n, 0) + 1
    open_nets = sorted(n for n, c in seen.items() if c > 1)
    if open_nets:
        fail(f"nets in more than one row but not in the channel: {open_nets}")
    for n in PORTS:
        if n not in COLX:
            fail(f"port {n} has no channel column")
        ys = max(col_y[n])
        label("Metal3", n, COLX[n], ys)


def stack(rows, xedge, y0, side):
    """Rows one above the other from y0; each row's devices end (or start) near xedge."""
    y = y0
    for row in rows:
        # width of the row's devices
        wsum = 0.0
        for it in row["items"]:
            kind, w, l, ng = item(it)[:4]
            wsum += mos_geom(kind, w, l, ng)["width"] + row.get("gap", 0.8)
        wsum -= row.get("gap", 0.8)
        row["x"] = xedge - 3.0 - wsum if side == "right" else xedge + 3.0
        nsd = len(row["sd"])
        row["y"] = y + 1.2 + 0.95 + 0.75 + TRACK * (nsd - 1)
        ext = draw_row(row)
        # 3 um between wells of different nets (NW.b1 asks 1.8 um)
        y = ext["y2"] + (2.2 if row["well"] is not None else 1.0)


main()
draw.write_block(GDS, 200, 200, " (Gotref architecture, §3)", at_origin=False)

picture(GDS, PNG)
print(f"gotref_vcore: picture written to {PNG}")
