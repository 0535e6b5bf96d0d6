#!/usr/bin/env python3
"""petac_cdac layout: two mirrored unit-capacitor arrays, their drivers and the reset, by explicit coordinates."""
import fcntl
import json
import os
import subprocess
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from petac_pump import Mos, Router, cellname, rect, via1, via2  # noqa: E402
from petac_pump import label as pump_label  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/petac_cdac.gds"
BUILD = os.path.dirname(OUT) or "."

# layers (IHP SG13G2)
NWELL, GATPOLY = (31, 0), (5, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
V3, M4, V4, M5 = (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1, TV2, TM2 = (125, 0), (126, 0), (133, 0), (134, 0)

# ---- the array ----
PITCH = 4.0          # unit pitch: M5 plate 3.2 + VSS line 0.2 + 2 x 0.3
# unit MIM side: 1.93 um, so that with the 0.45 fF each unit couples from
# its TopMetal1 straps to its own Metal5 plate (Magic) the unit is the 6.3 fF
# of a 2.0 um one alone; 2.0 um units drawn gave LSBs 6% long (10.32 ps at
# PCODE 63 at slow_hot against its 10 ps row, CI run of commit 12b8c4e)
UNIT = 1.93
NCELL = 34           # 32 x 32 units and a ring of dummies
SIDE = NCELL * PITCH
# Column pairs by distance from the centre (0 = the two middle columns):
# each bit's columns sit in pairs mirrored about the array's centre line,
# the big bits interleaved. The two outer column pairs are both bit 9: the
# units beside the ring couple to the top plate a little differently
# (extraction), and there it all falls on one bit whichever it is, as along
# the rows it falls on all.
COLUMN_BITS = ["mixed", 9, 8, 9, 7, 9, 8, 9, 6, 8, 9, 7, 9, 8, 9, 9]
DUMMY = "D"          # the schematic's one dummy unit (XCDP, XCDN)
# The two middle columns: column 16 is bit 5's alone, so that its line is
# one column long and has no other bit's line beside it; column 17 holds
# bits 2-0 and the dummy in rows 1-8, next to the drivers, so their lines
# are short, and bits 4 and 3 in rows 9-32, in row pairs mirrored about
# that span's centre (row 20.5), by distance from it.
SMALL_BITS = {1: 0, 2: DUMMY, 3: 1, 4: 1, 5: 2, 6: 2, 7: 2, 8: 2}   # column 17, by row
MID_BITS = [4, 3, 4, 4, 3, 4, 4, 3, 4, 4, 3, 4]


def unit_bit(i, j):
    """Bit of the active unit in column i, row j (1..32) of the P side."""
    d = abs(2 * i - 33) // 2
    if COLUMN_BITS[d] != "mixed":
        return COLUMN_BITS[d]
    if i == 16:
        return 5
    if j in SMALL_BITS:
        return SMALL_BITS[j]
    return MID_BITS[abs(2 * j - 33 - len(SMALL_BITS)) // 2]


def label(cell, net, x, y, layer=M3, w=0.3):
    """A pin, on the 5 nm grid."""
    pump_label(cell, net, round(x / 0.005) * 0.005, round(y / 0.005) * 0.005, layer, w)


def centre(i):
    return (i + 0.5) * PITCH


# bottom-plate lines (Metal1) under the plates: one a column at its
# centre; in column 17 six, 0.6 um apart. No two bits that switch together
# in the SAR (k cleared as k-1 is set) run side by side: their lines move
# in opposite directions, and the coupling between them counts twice in the
# references.
LINE_W, MIXED_W = 0.4, 0.22
UNIT_PAD = 0.2       # half width of each unit's Metal2-4 pads, every unit alike
VSS_REACH = 10.0     # the bottom ring's Metal3 into the gap, for VSS ties
MIXED_X = {4: -1.5, 0: -0.9, 2: -0.3, DUMMY: 0.3, 1: 0.9, 3: 1.5}   # column 17

# tracks below the array (Metal3), top to bottom: the bits' lines gather
# here, in an order with no bit beside the next lower one
BOT_NETS = ["VREFN", "B0", "B2", "B4", "B6", "B8", "B1", "B3", "B5", "B7", "B9", "VREFP"]
BOT_Y0, BOT_STEP = -1.35, 1.0


def bot_y(net):
    return BOT_Y0 - BOT_STEP * BOT_NETS.index(net)


def line_net(bit):
    return "B%d" % bit if bit != DUMMY else DUMMY


def column_lines():
    """{column: [(bit, x offset, [rows], width)]} for the P side."""
    lines = {}
    for i in range(1, 33):
        rows = {}
        for j in range(1, 33):
            rows.setdefault(unit_bit(i, j), []).append(j)
        if len(rows) == 1:
            (bit, js), = rows.items()
            lines[i] = [(bit, 0.0, js, LINE_W)]
        else:
            # column 17; any other of several bits (none as drawn) has them
            # 0.6 um apart, the largest at its centre
            order = sorted(rows, key=lambda b: -len(rows[b]))
            xs = MIXED_X if i == 17 else {b: 0.6 * n for n, b in enumerate(order)}
            lines[i] = [(b, xs[b], rows[b], MIXED_W) for b in order]
    return lines


def via_stack(cell, x, y, low, high):
    """Single vias from Metal `low` (1..5) up to `high` (5..7: M5, TM1, TM2) at (x, y)."""
    metals = [M1, M2, M3, M4, M5, TM1, TM2]
    cuts = [V1, V2, V3, V4, TV1, TV2]
    cut_half = [0.095, 0.095, 0.095, 0.095, 0.21, 0.45]
    pad_half = [0.2, 0.2, 0.2, 0.2, 0.35, 0.95, 1.0]  # min areas, TV1/TV2 enclosures
    for level in range(low - 1, high):
        h = pad_half[level]
        rect(cell, metals[level], x - h, y - h, x + h, y + h)
    for level in range(low - 1, high - 1):
        h = cut_half[level]
        rect(cell, cuts[level], x - h, y - h, x + h, y + h)


def draw_array(lib):
    """One side (the P side's orientation): array at (0, 0)..(SIDE, SIDE), lines down to the tracks."""
    unit = gdstk.Cell("petac_cdac_unit")
    unit.add(gdstk.Reference(lib["cmim_unit"], (-UNIT / 2, -UNIT / 2)))
    # the plate kept at 3.2 um (the 2.0 um unit's), as every line and via
    # stack under it was placed for
    rect(unit, M5, -1.6, -1.6, 1.6, 1.6)
    half = gdstk.Cell("petac_cdac_array")
    for i in range(NCELL):
        for j in range(NCELL):
            half.add(gdstk.Reference(unit, (centre(i), centre(j))))
    lo, hi = centre(0), centre(NCELL - 1)

    # Top plates: a TopMetal1 mesh, a strap over every row and column, the
    # ring's too, so that every unit sees the same above it. No TopVia2 in
    # the array: Magic couples a TopVia2 to lines below it through any
    # shield (~6 aF a row to a line under a column of them).
    for k in range(NCELL):
        rect(half, TM1, centre(k) - 0.82, lo - 0.82, centre(k) + 0.82, hi + 0.82)
        rect(half, TM1, lo - 0.82, centre(k) - 0.82, hi + 0.82, centre(k) + 0.82)

    # Metal5: the ring's bottom plates one band on the top plate's net
    # (dummies shorted, dropped by LVS), tied to the mesh at the two outer
    # top corners, far from any line. Inside it a VSS frame, and a VSS line
    # between every two columns: every column then sees what the others
    # see (the frame's effect falls on rows 1 and 32 of each alike), and no
    # bottom plate sits beside a top plate's band. Lines between every two
    # plates both ways, 0.24 um off, added ~3 fF of sidewall to each unit's
    # bottom plate and slowed bit 5's step past its row at slow_hot.
    e = PITCH - 0.4                                   # band's inner edge
    for a, b in ((0.4, e), (SIDE - e, SIDE - 0.4)):
        rect(half, M5, a, 0.4, b, SIDE - 0.4)
        rect(half, M5, 0.4, a, SIDE - 0.4, b)
    for f in ((lambda v: v), (lambda v: SIDE - v)):
        rect(half, M5, f(-2.0), SIDE - 3.6, f(e), SIDE + 2.0)
        rect(half, TM1, f(lo - 0.82), hi, f(lo + 0.82), SIDE + 1.82)
        rect(half, TM1, f(-1.82), SIDE - 0.4, f(lo + 0.82), SIDE + 1.82)   # MIM.e: 0.6 off the MIM
        rect(half, TV1, f(-1.0) - 0.21, SIDE + 0.79, f(-1.0) + 0.21, SIDE + 1.21)
    g = 0.1                                           # 0.3 off band and plates (M5.e: 0.24)
    for k in range(1, NCELL):
        rect(half, M5, k * PITCH - g, PITCH - g, k * PITCH + g, SIDE - PITCH + g)
    for k in (1, NCELL - 1):
        rect(half, M5, PITCH - g, k * PITCH - g, SIDE - PITCH + g, k * PITCH + g)

    # bottom plates: a via stack from each plate down to its bit's Metal1
    # line, pads on Metal4-2, the line down under the bottom ring, up to
    # Metal4 below the array, down to its track and a Via3 onto it
    ends = {}
    for i, lines in column_lines().items():
        for bit, dx, rows, w in lines:
            x = centre(i) + dx
            net = line_net(bit)
            pad = max(w, 0.2) / 2
            for j in rows:
                y = centre(j)
                for cut in (V1, V2, V3, V4):
                    rect(half, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                for metal in (M2, M3, M4):
                    rect(half, metal, x - UNIT_PAD, y - 0.36, x + UNIT_PAD, y + 0.36)
            top = max(centre(j) for j in rows) + 0.15      # V1.c1 endcap
            rect(half, M1, x - w / 2, -0.75, x + w / 2, top)
            for cut in (V1, V2, V3):
                rect(half, cut, x - 0.095, -0.695, x + 0.095, -0.505)
            for metal in (M2, M3):
                rect(half, metal, x - pad, -0.96, x + pad, -0.24)
            if net == DUMMY:
                # its line is taken on to VREFN or VREFP by the side
                rect(half, M4, x - w / 2, -1.05, x + w / 2, -0.25)
                ends[DUMMY] = x
                continue
            yb = bot_y(net)
            rect(half, M4, x - w / 2, yb - 0.15, x + w / 2, -0.25)
            rect(half, V3, x - 0.095, yb - 0.095, x + 0.095, yb + 0.095)
            ends.setdefault(net, []).append(x)

    # Metal3 VSS under the ring: with Metal3 lines, the outer columns'
    # lines coupled to the ring's band through the gap (+0.8 fF each). It
    # reaches out beside the bottom ring for its VSS ties, and meets the VSS
    # frame through Via3 and Via4. No shield over the active units: the
    # Metal1 lines lie 3.6 um under the plates, and each unit couples the same
    # 0.44 fF to its top plate without one (Magic), where a Metal3 plane
    # added 0.8 fF a unit to VSS.
    for i in range(NCELL):
        for j in range(NCELL):
            if 0 < i < NCELL - 1 and 0 < j < NCELL - 1:
                continue
            rect(half, M3, i * PITCH, j * PITCH, (i + 1) * PITCH, (j + 1) * PITCH)
    rect(half, M3, SIDE, 0, SIDE + VSS_REACH, PITCH)
    for i in range(1, NCELL):
        for j in range(1, NCELL, 2):
            if (i in (1, NCELL - 1)) != (j in (1, NCELL - 1)):    # on the frame, not its corners (M5.c1)
                x, y = i * PITCH, j * PITCH
                rect(half, V4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                rect(half, M4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                rect(half, V3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                rect(half, M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return half, ends


def make_pcells(devices):
    """Kit PCells, one at a time, into build/layout/petac_cdac_devices.gds."""
    spec = [{"name": "cmim_unit", "pcell": "cmim", "params": {"w": "%gu" % UNIT, "l": "%gu" % UNIT}},
            {"name": "cmim_14u", "pcell": "cmim", "params": {"w": "14u", "l": "14u"}},
            {"name": "ptap", "pcell": "ptap1", "params": {"w": "0.78u", "l": "0.78u"}},
            {"name": "ntap", "pcell": "ntap1", "params": {"w": "1u", "l": "1u"}}]
    for dev in sorted(set(devices)):
        kind, wf, length, ng = dev
        spec.append({"name": cellname(dev), "pcell": kind + "mos",
                     "params": {"w": "%gu" % round(wf * ng, 4), "l": "%gu" % length, "ng": ng}})
    path = os.path.join(BUILD, "petac_cdac_devices")
    json.dump(spec, open(path + ".json", "w"), indent=1)
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                "ihp-sg13g2/libs.tech/klayout"))
    # the kit's PCell library writes to fixed names in /tmp: the pump's lock
    with open("/tmp/petac_pump_pcells.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        subprocess.run(["klayout", "-zz", "-r", os.path.join(HERE, "pcells.py"),
                        "-rd", "spec=" + path + ".json", "-rd", "out=" + path + ".gds"],
                       check=True, env=env)
    return {c.name: c for c in gdstk.read_gds(path + ".gds").cells}



# ---- devices: the schematic's sizes (cells/petac_cdac.spice) ----
def mos(kind, w, ng, length=0.13):
    """kind, finger width (on the kit's 5 nm grid), length, fingers."""
    return (kind, int(w / ng / 0.005 + 1e-6) * 0.005, length, ng)


# bit: bottom-plate driver NMOS and PMOS (w, fingers), predriver NMOS and PMOS
DRIVER = {9: ((40, 8), (70, 14)), 8: ((20, 4), (35, 7)), 7: ((10, 2), (17.5, 4)),
          6: ((20, 4), (22, 5)), 5: ((20, 4), (22, 5)), 4: ((5, 1), (5.5, 2)),
          3: ((2.5, 1), (2.75, 1)), 2: ((1.3, 1), (1.4, 1)), 1: ((0.8, 1), (0.9, 1)),
          0: ((0.8, 1), (0.9, 1))}
PRE = {9: ((4, 1), (8, 2)), 8: ((2, 1), (4, 1)), 7: ((1, 1), (2, 1)), 6: ((2.4, 1), (4.8, 1)),
       5: ((2.4, 1), (4.8, 1))}
PRE_SMALL = ((0.5, 1), (1, 1))


def strip_slots():
    """The driver strip, left to right: (name, NMOS, PMOS, gate net, drain net, group).

    P-side drivers of bits 0..9, the predrivers (bit 9 to 0, each bit's
    second inverter left of its first), the N-side drivers 9..0: the N side
    the P side's mirror order.
    """
    slots = []
    for k in range(10):
        (wn, gn), (wp, gp) = DRIVER[k]
        slots.append(("DP%d" % k, mos("n", wn, gn), mos("p", wp, gp), "BP%d" % k, "BOTP%d" % k, "P"))
    for k in range(9, -1, -1):
        (wn, gn), (wp, gp) = PRE.get(k, PRE_SMALL)
        slots.append(("I2_%d" % k, mos("n", wn, gn), mos("p", wp, gp), "BN%d" % k, "BP%d" % k, "C"))
        slots.append(("I1_%d" % k, mos("n", wn, gn), mos("p", wp, gp), "B%d" % k, "BN%d" % k, "C"))
    for k in range(9, -1, -1):
        (wn, gn), (wp, gp) = DRIVER[k]
        slots.append(("DN%d" % k, mos("n", wn, gn), mos("p", wp, gp), "BN%d" % k, "BOTN%d" % k, "N"))
    return slots


# rails of each group: (NMOS sources, PMOS sources = well)
RAILS = {"P": ("VREFN", "VREFP"), "C": ("VSS", "VDD"), "N": ("VREFN", "VREFP")}

# reset switches, their dummies and the boost (petac_cdac_boost): rows of
# (name, device, {g, s, d}); the PMOS row's well nets by device
RESET_ROW = [("XDMP", mos("n", 5, 1), {"g": "RSTD", "s": "TOPP", "d": "TOPP"}),
             ("XRSP", mos("n", 10, 2), {"g": "G", "s": "VCM", "d": "TOPP"}),
             ("XRSN", mos("n", 10, 2), {"g": "G", "s": "VCM", "d": "TOPN"}),
             ("XDMN", mos("n", 5, 1), {"g": "RSTD", "s": "TOPN", "d": "TOPN"})]
BOOST_N = [("MN1", mos("n", 2, 1), {"g": "RSTB", "s": "VSS", "d": "CBOT"}),
           ("MN5", mos("n", 2, 1), {"g": "G", "s": "VCM", "d": "CBOT"}),
           ("MN6", mos("n", 1, 1), {"g": "RST_TOP", "s": "CBOT", "d": "P"}),
           ("MN3", mos("n", 2, 1), {"g": "VDD", "s": "K", "d": "G"}),
           ("MN4", mos("n", 2, 1), {"g": "RSTB", "s": "VSS", "d": "K"}),
           ("XIRN", mos("n", 1, 1), {"g": "RST_TOP", "s": "VSS", "d": "RSTB"}),
           ("XIRDN", mos("n", 0.5, 1), {"g": "RST_TOP", "s": "VSS", "d": "RSTD"})]
BOOST_P = [("MP1", mos("p", 2, 1), {"g": "G", "s": "VDD", "d": "CTOP"}),
           ("MP2", mos("p", 3, 1), {"g": "P", "s": "CTOP", "d": "G"}),
           ("MP3", mos("p", 0.3, 1, 0.5), {"g": "G", "s": "CTOP", "d": "P"}),
           ("XIRP", mos("p", 2, 1), {"g": "RST_TOP", "s": "VDD", "d": "RSTB"}),
           ("XIRDP", mos("p", 1, 1), {"g": "RST_TOP", "s": "VDD", "d": "RSTD"})]
CTOP_WELL = ("MP1", "MP2", "MP3")     # their n-well rides on CB's top (CTOP)


def all_devices():
    devs = [d for _, n, p, _, _, _ in strip_slots() for d in (n, p)]
    devs += [d for row in (RESET_ROW, BOOST_N, BOOST_P) for _, d, _ in row]
    return devs


class Tracks:
    """Metal3 segments on fixed lines, each drawn over the span of its Via2s."""

    def __init__(self, top):
        self.top, self.spans = top, {}

    def via(self, key, y, x):
        via2(self.top, x, y)
        span = self.spans.setdefault(key, [y, x, x])
        span[1], span[2] = min(span[1], x), max(span[2], x)

    def extend(self, key, y, x):
        span = self.spans.setdefault(key, [y, x, x])
        span[1], span[2] = min(span[1], x), max(span[2], x)

    def finish(self):
        for y, x0, x1 in self.spans.values():
            rect(self.top, M3, x0 - 0.15, y - 0.15, max(x1, x0 + 0.3) + 0.15, y + 0.15)


def m2(top, x, y0, y1):
    rect(top, M2, x - 0.14, min(y0, y1) - 0.15, x + 0.14, max(y0, y1) + 0.15)


def draw_strip(top, lib, xc, y_top, lines, xn_of, dummies):
    """Drivers and predrivers below the arrays, centred on xc; y_top is the strip's top (NWell)."""
    slots = strip_slots()
    h_p = max(p[1] for _, _, p, _, _, _ in slots)
    h_n = max(n[1] for _, n, _, _, _, _ in slots)
    # rows: ntaps under the BOT tracks, the PMOS row (flipped), the gate
    # tracks, the NMOS row, its rails, the VSS rail and its ptaps
    y_ntap = y_top - 1.3 - 1.0
    y_p = y_ntap - 1.0 - 0.75                 # PMOS sources' rail tops out 1.0 below the taps
    gate_lines = ["BL"] + ["G%d" % k for k in range(10)]   # BL: each bit's BN link
    y_g0 = y_p - h_p - 1.05 - 0.6
    y_gate = {n: y_g0 - 0.7 * i for i, n in enumerate(gate_lines)}
    y_n = y_gate["G9"] - 0.6 - 1.05 - h_n
    y_vss = y_n - 0.75 - 0.7 - 0.2            # VSS rail centre
    y_ptap = y_vss - 0.2 - 0.4 - 0.78

    # widths first, then centre the strip on xc
    def place(x0, draw):
        cell = top if draw else gdstk.Cell("scratch")
        placed, x, group = [], x0, None
        for name, nd, pd, g, d, grp in slots:
            if group is not None and grp != group:
                x += 4.0                          # NWells of other nets: NW.b1 1.8 apart
            group = grp
            n = Mos(cell, lib, nd, x + 0.62, y_n, False, name)
            p = Mos(cell, lib, pd, x + 0.62, y_p, True, name)
            placed.append((name, n, p, g, d, grp))
            x = max(n.right, p.right) + 1.3
        return placed, x
    _, width = place(0.0, False)
    placed, x_end = place(xc - width / 2, True)

    tracks = Tracks(top)
    groups = {}
    for name, n, p, g, d, grp in placed:
        lo, hi = groups.get(grp, (n.left, n.right))
        groups[grp] = (min(lo, n.left, p.left), max(hi, n.right, p.right))
        # gate: one Metal2 strap from the NMOS's contact to the PMOS's
        xg = n.g[0]
        via1(top, xg, n.g[1])
        via1(top, xg, p.g[1])
        m2(top, xg, n.g[1], p.g[1])
        # drain: one strap from bus to bus at the first drain strip both have
        xd = max(n.d_x[0], p.d_x[0]) + 0.08
        assert xd <= min(n.d_x[1], p.d_x[1]) - 0.08, name
        via1(top, xd, n.pin_y("d"))
        via1(top, xd, p.pin_y("d"))
        if grp == "C":
            m2(top, xd, n.pin_y("d"), p.pin_y("d"))
        else:
            # a bottom-plate driver's output goes on up to its track
            k = int(d[4:])
            yb = bot_y("B%d" % k)
            m2(top, xd, n.pin_y("d"), yb)
            tracks.via((d,), yb, xd)
        # gate and drain nets on the gate tracks
        if grp == "P":
            tracks.via(("BP", int(g[2:])), y_gate["G" + g[2:]], xg)
        elif grp == "N":
            tracks.via(("BN", int(g[2:])), y_gate["G" + g[2:]], xg)
        elif name.startswith("I2"):
            k = int(name[3:])
            tracks.via(("BP", k), y_gate["G%d" % k], xd)
            tracks.via(("BL", k), y_gate["BL"], xg)
        else:
            k = int(name[3:])
            tracks.via(("BN", k), y_gate["G%d" % k], xd)
            tracks.via(("BL", k), y_gate["BL"], xd)
            label(top, "B%d" % k, xg, (n.g[1] + p.g[1]) / 2, layer=M2, w=0.28)

    # the bottom-plate tracks span their lines' Via3s
    for k in range(10):
        for x in lines["B%d" % k]:
            tracks.extend(("BOTP%d" % k,), bot_y("B%d" % k), x)
            tracks.extend(("BOTN%d" % k,), bot_y("B%d" % k), xn_of(x))

    # rails: NMOS sources at the bottom, PMOS sources at the top, a group each
    rail_n = (y_n - 0.75, y_n - 0.45)
    rail_p = (y_p + 0.45, y_p + 0.75)
    ends = {}
    for grp, (x0, x1) in groups.items():
        nnet, pnet = RAILS[grp]
        reach = 2.6 if grp != "C" else 0.0        # the reference drops beyond the drivers
        a0 = x0 - (reach if grp == "P" else 0.3)
        a1 = x1 + (reach if grp == "N" else 0.3)
        rect(top, M1, a0, rail_n[0], a1, rail_n[1])
        rect(top, M1, x0 - 0.3, rail_p[0], x1 + 0.3, rail_p[1])
        ends[grp] = (a0, a1, x0, x1)
        # n-well over the group's PMOS and its taps, taps every 3 um
        rect(top, NWELL, x0 - 1.0, y_p - h_p - 1.5, x1 + 1.0, y_ntap + 1.3)
        x = x0
        while x < x1 - 1.0:
            top.add(gdstk.Reference(lib["ntap"], (x, y_ntap)))
            rect(top, M1, x + 0.14, rail_p[1], x + 0.64, y_ntap + 0.5)
            x += 3.0
        if grp == "C":
            # the predrivers' sources straight onto the VSS rail
            x = x0
            while x < x1:
                rect(top, M1, x, y_vss, x + 0.4, rail_n[1])
                x += 4.0
    # VSS rail and its ptaps along the whole strip
    xs0 = min(e[0] for e in ends.values()) - 4.0
    xs1 = max(e[1] for e in ends.values()) + 4.0
    rect(top, M1, xs0, y_vss - 0.2, xs1, y_vss + 0.2)
    x = xs0
    while x < xs1 - 0.8:
        top.add(gdstk.Reference(lib["ptap"], (x, y_ptap)))
        rect(top, M1, x + 0.14, y_ptap + 0.39, x + 0.64, y_vss)
        x += 3.0

    # VREFN and VREFP: full-width tracks above, dropped to each drivers'
    # rails, and on over the dummy units' lines
    yvn, yvp = bot_y("VREFN"), bot_y("VREFP")
    for net, x in dummies.items():
        tracks.extend((net,), bot_y(net), x)
    for grp, side in (("P", -1), ("N", 1)):
        a0, a1, x0, x1 = ends[grp]
        xvn = a0 + 0.3 if side < 0 else a1 - 0.3
        xvp = x0 - 0.6 if side < 0 else x1 + 0.6
        rect(top, M1, min(xvp, x0) - 0.3, rail_p[0], max(xvp, x1) + 0.3, rail_p[1])
        via1(top, xvn, sum(rail_n) / 2)
        m2(top, xvn, sum(rail_n) / 2, yvn)
        tracks.via(("VREFN",), yvn, xvn)
        via1(top, xvp, sum(rail_p) / 2)
        m2(top, xvp, sum(rail_p) / 2, yvp)
        tracks.via(("VREFP",), yvp, xvp)
    tracks.finish()
    return {"y_vss": y_vss, "x_vss": (xs0, xs1), "vdd": (ends["C"], rail_p), "y_bottom": y_ptap,
            "y_gate": y_gate, "placed": placed}


class Clash(Exception):
    pass


def draw_reset(top, lib, xc, y0, shift=0.0):
    """Reset switches, their dummies and the boost between the arrays, from y0 up, centred on xc.

    Rows as in the pump: each device's source to the channel on its far side,
    gate and drain to the near one, Metal2 drops onto Metal3 tracks, trunks
    beside the rows joining a net's tracks.
    """
    S, G, D = "s", "g", "d"
    rows = [("A", RESET_ROW, False), ("B", BOOST_N, False), ("C", BOOST_P, True)]
    # nets of the row below first, shared next, the row above's last. The
    # top plates share one track, TOPP left and TOPN right, nearest row A,
    # so that what moves at the release (RSTD, G) lies alike beside both.
    TOPS = ("TOPP", "TOPN")
    ch_nets = {"A0": ["VSS", "VCM", TOPS],
               "AB": [TOPS, "RSTD", "G", "VCM", "VSS", "CBOT", "K"],
               "BC": ["CBOT", "VDD", "K", "RSTB", "G", "RST_TOP", "P", "RSTD", "CTOP"],
               "C1": ["VDD", "CTOP"]}
    below = {"A": "A0", "B": "AB", "C": "BC"}
    above = {"A": "AB", "B": "BC", "C": "C1"}
    # trunks: (net, side, channels); left nets nearer the P array
    # (the top plates outermost, to reach their arrays)
    trunks = [("VCM", -1, ["A0", "AB"]), ("G", -1, ["AB", "BC"]), ("CBOT", -1, ["AB", "BC"]),
              ("VSS", -1, ["A0", "AB"]), ("TOPP", -1, ["A0", "AB"]),
              ("RSTD", 1, ["AB", "BC"]), ("K", 1, ["AB", "BC"]), ("CTOP", 1, ["BC", "C1"]),
              ("VDD", 1, ["BC", "C1"]), ("TOPN", 1, ["A0", "AB"])]

    def widths(devs, gap_after=None):
        cell, x, w = gdstk.Cell("scratch"), 0.0, {}
        for name, dev, _ in devs:
            m = Mos(cell, lib, dev, x + 0.62, 0.0, False, name)
            x = m.right + 1.3 + (3.0 if name == gap_after else 0.0)
        return x - 1.3

    router = Router(top)

    def channel(name, y, nets):
        y1 = router.channel(name, y, [n if isinstance(n, str) else n[0] for n in nets])
        for n in nets:
            if not isinstance(n, str):
                for other in n[1:]:
                    router.tracks[(name, other)] = router.tracks[(name, n[0])]
        return y1

    placed, tops = {}, {}
    y = y0
    # ptaps under row A, dropped onto A0's VSS track
    y_ptap = y
    y += 0.78 + 0.5
    y = channel("A0", y, ch_nets["A0"]) + 0.4
    for key, devs, flip in rows:
        h = max(d[1] for _, d, _ in devs)
        w = widths(devs, "MP3" if key == "C" else None)
        base = y + (h + 1.15 if flip else 0.85)
        x = xc - w / 2 + (shift if key == "B" else 0.0)
        for name, dev, nets in devs:
            m = Mos(top, lib, dev, x + 0.62, base, flip, name)
            m.nets = nets
            placed[name] = m
            x = m.right + 1.3 + (3.0 if name == "MP3" else 0.0)
        y = y + h + 1.9
        if key == "C":
            y_ntap = y + 0.4
            y = y_ntap + 1.0 + 0.5
        y = channel(above[key], y, ch_nets[above[key]]) + 0.4
    y_top = y

    # pins to tracks, gates first
    jobs = []
    for key, devs, flip in rows:
        for name, dev, nets in devs:
            mos_ = placed[name]
            for term in (G, D, S):
                far = (term == S) != flip
                channel = below[key] if far else above[key]
                jobs.append((0 if term == G else 1, channel, nets[term], mos_, term))
    jobs.sort(key=lambda j: j[0])
    for _, channel, net, mos_, term in jobs:
        xs = mos_.pins[term]
        mid = sum(xs) / len(xs)
        order = sorted(range(len(xs)), key=lambda i: abs(xs[i] - mid))
        yp = mos_.pin_y(term)
        ty = router.tracks[(channel, net)]
        for i in order:
            if router.free(xs[i], min(yp, ty) - 0.15, max(yp, ty) + 0.15, net):
                router.pin(channel, net, mos_, term, i)
                break
        else:
            raise Clash("no free place for %s %s of %s" % (net, term, mos_.name))

    xmin = min(m.left for m in placed.values()) - 1.0
    xmax = max(m.right for m in placed.values()) + 1.0
    side_x = {-1: xmin, 1: xmax}
    trunk_x = {}
    for net, side, channels in trunks:
        x = side_x[side]
        side_x[side] += 0.8 * side
        trunk_x[net] = x
        router.trunk(net, x, channels)

    # taps: ptaps under row A onto A0's VSS; ntaps above row C onto C1's
    # VDD or CTOP by well
    ty = router.tracks[("A0", "VSS")]
    x = xmin + 0.5
    while x < xmax - 1.0:
        xcen, ycen = x + 0.39, y_ptap + 0.39
        if router.free(xcen, ycen - 0.15, ty + 0.15, "VSS"):
            top.add(gdstk.Reference(lib["ptap"], (x, y_ptap)))
            via1(top, xcen, ycen)
            router.connect("A0", "VSS", xcen, ycen)
            x += 3.0
        else:
            x += 0.35
    wells = {"CTOP": [placed[n] for n in CTOP_WELL],
             "VDD": [placed[n] for n, _, _ in BOOST_P if n not in CTOP_WELL]}
    for net, ms in wells.items():
        x0, x1 = min(m.left for m in ms), max(m.right for m in ms)
        ty = router.tracks[("C1", net)]
        x = x0
        while x < x1 - 0.8:
            xcen, ycen = x + 0.5, y_ntap + 0.5
            if router.free(xcen, ycen - 0.15, ty + 0.15, net):
                top.add(gdstk.Reference(lib["ntap"], (x, y_ntap)))
                via1(top, xcen, ycen)
                router.connect("C1", net, xcen, ycen)
                x += 3.0
            else:
                x += 0.35
        y_nw0 = min(m.y - m.h for m in ms) - 1.5
        rect(top, NWELL, x0 - 1.0, y_nw0, x1 + 1.0, y_ntap + 1.3)

    # RSTD and G, which step at the release, reach as far each way beside
    # the top plates' track (their trunks lie on one side only)
    for net in ("RSTD", "G"):
        ext = router.extent[("AB", net)]
        ext[0], ext[1] = min(ext[0], 2 * xc - ext[1]), max(ext[1], 2 * xc - ext[0])
    for ch in ("A0", "AB"):
        assert router.extent[(ch, "TOPP")][1] + 0.6 < router.extent[(ch, "TOPN")][0], ch

    bad = router.finish()
    if bad:
        raise Clash("M2 conflicts: %s" % bad[:10])
    return router, trunk_x, (xmin, xmax), y_top


def main(lib=None, shift=0.0):
    os.makedirs(BUILD, exist_ok=True)
    if lib is None:
        lib = make_pcells(all_devices())
    half, ends = draw_array(lib)
    top = gdstk.Cell("petac_cdac")

    # the gap between the arrays holds the reset: its width first
    scratch = gdstk.Cell("scratch")
    _, tx, _, _ = draw_reset(scratch, lib, 0.0, 0.0, shift)
    # the top plates' via stacks over 8 um (Magic's halo) from the outer
    # columns' lines, which lie 5.8 um inside each array
    gap = 2 * (8.5 - 5.8 + max(-tx["TOPP"], tx["TOPN"]))
    gap = 0.5 * int(2 * gap + 1)
    xn = 2 * SIDE + gap                   # the N array: mirror image, x -> xn - x
    xc = SIDE + gap / 2
    top.add(gdstk.Reference(half, (0, 0)))
    top.add(gdstk.Reference(half, (xn, 0), rotation=3.141592653589793, x_reflection=True))

    y_r0 = 5.0
    router, tx, (bx0, bx1), y_r1 = draw_reset(top, lib, xc, y_r0, shift)

    # the top plates: a via stack on each trunk up to TopMetal1, TopMetal1
    # over a ring unit's row into the ring column's strap
    j = 3
    ys = centre(j)
    for net, x_edge in (("TOPP", centre(NCELL - 1)), ("TOPN", xn - centre(NCELL - 1))):
        x = tx[net]
        m2(top, x, router.tracks[("AB", net)], ys)
        via_stack(top, x, ys, 2, 6)
        rect(top, TM1, min(x, x_edge) - 0.95, ys - 0.95, max(x, x_edge) + 0.95, ys + 0.95)
        label(top, net, x, ys, layer=TM1, w=1.0)
    # the boost capacitor above the reset rows: its top plate by TopMetal1
    # and a via stack onto the CTOP trunk, its bottom plate by Metal5 onto
    # the CBOT trunk
    y_cb = y_r1 + 1.5
    top.add(gdstk.Reference(lib["cmim_14u"], (xc - 7.0, y_cb)))
    ys = y_cb + 7.0
    x = tx["CTOP"]
    assert x - 0.35 > xc + 7.6 + 0.24, (x, xc)
    m2(top, x, router.tracks[("C1", "CTOP")], ys)
    via_stack(top, x, ys, 2, 6)
    rect(top, TM1, xc + 6.0, ys - 0.95, x + 0.95, ys + 0.95)
    x = tx["CBOT"]
    m2(top, x, router.tracks[("BC", "CBOT")], ys)
    via_stack(top, x, ys, 2, 5)
    rect(top, M5, x - 0.35, ys - 0.35, xc - 7.0, ys + 0.35)
    # VSS of the reset onto the bottom ring's Metal3
    x = tx["VSS"]
    assert SIDE + 0.3 < x < SIDE + VSS_REACH - 0.3, x
    m2(top, x, router.tracks[("A0", "VSS")], 2.0)
    via_stack(top, x, 2.0, 2, 3)
    # pins, and the boost's output G for the bench's probe
    for net, ch in (("VCM", "A0"), ("RST_TOP", "BC"), ("VSS", "A0"), ("G", "BC")):
        x0, x1 = router.extent[(ch, net)]
        label(top, net, (x0 + x1) / 2, router.tracks[(ch, net)])

    # the strip below the arrays
    strip = draw_strip(top, lib, xc, bot_y("VREFP") - 0.5, ends, lambda x: xn - x,
                       {"VREFN": ends[DUMMY], "VREFP": xn - ends[DUMMY]})
    # each side's dummy unit: P side to VREFN, N side to VREFP
    for net, x in (("VREFN", ends[DUMMY]), ("VREFP", xn - ends[DUMMY])):
        yb = bot_y(net)
        rect(top, M4, x - MIXED_W / 2, yb - 0.15, x + MIXED_W / 2, -0.9)
        rect(top, V3, x - 0.095, yb - 0.095, x + 0.095, yb + 0.095)
        label(top, net, x, yb)
    # VDD of the reset down onto the predrivers' rail
    (a0, a1, c0, c1), rail_p = strip["vdd"]
    x = tx["VDD"]
    assert c0 < x < c1, (c0, x, c1)
    m2(top, x, router.tracks[("C1", "VDD")], sum(rail_p) / 2)
    via1(top, x, sum(rail_p) / 2)
    label(top, "VDD", x, router.tracks[("C1", "VDD")])
    # the strip's VSS onto each bottom ring's Metal3, beyond its ends, on a
    # grid line where no bottom-plate line passes
    xs0, xs1 = strip["x_vss"]
    for x_end, f in ((xs0 + 1.0, lambda v: v), (xs1 - 1.0, lambda v: xn - v)):
        xg = PITCH * int(f(x_end) / PITCH)
        while 15.5 * PITCH < xg < 18.5 * PITCH:      # the middle columns' lines
            xg -= PITCH
        x = f(xg)
        m2(top, x, strip["y_vss"], 2.0)
        via1(top, x, strip["y_vss"])
        via_stack(top, x, 2.0, 2, 3)
        rect(top, M1, min(x, x_end) - 0.2, strip["y_vss"] - 0.2, max(x, x_end) + 0.2, strip["y_vss"] + 0.2)
    return top, lib, gap


if __name__ == "__main__":
    lib = None
    for step in range(20):
        try:
            top, lib, gap = main(lib, 0.35 * step)
            break
        except Clash as clash:
            last = clash
    else:
        raise SystemExit(str(last))
    print("gap %.1f um, row B offset %.2f um" % (gap, 0.35 * step))
    out = gdstk.Library("petac_cdac")
    out.add(top, *top.dependencies(True))
    out.write_gds(OUT)
