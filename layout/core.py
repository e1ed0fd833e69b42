# Bias matched core layout
import math
import os
import sys

# numpy's libraries on one thread, since the machine is shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import numpy
import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
picture = sys.argv[2] if len(sys.argv) > 2 else ""

print("core: drawing on the kit's PCells")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
UM = 1000

LAYERS = {"Activ": (1, 0), "ThickGateOx": (44, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
          "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
          "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
          "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUTS = {("M1", "M2"): ("V1", 0.19, 0.29, 0.05, 0.01),
        ("M2", "M3"): ("V2", 0.19, 0.29, 0.05, 0.01),
        ("M3", "M4"): ("V3", 0.19, 0.29, 0.05, 0.01),
        ("M4", "M5"): ("V4", 0.19, 0.29, 0.05, 0.01),
        ("M5", "TM1"): ("TV1", 0.42, 0.42, 0.42, 0.42),
        ("TM1", "TM2"): ("TV2", 0.9, 1.06, 0.5, 0.5)}

# Kit sheet resistances (Magic extraction deck, typical), ohm/sq and ohm a cut
SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088,
         "TM1": 0.018, "TM2": 0.011}
CUT_OHM = {"V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2, "TV2": 1.1}


def index(name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def grid(value):
    # 5 nm drawing grid
    return int(round(value * 200)) * 5


def box(x1, y1, x2, y2):
    return pya.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))


# Collect metal by net, so that vias go wherever two adjacent metals of one net overlap
metal = {}


def wire(net, layer, x1, y1, x2, y2):
    metal.setdefault((net, layer), pya.Region()).insert(box(x1, y1, x2, y2))


def stack(net, layers, x1, y1, x2, y2):
    for layer in layers:
        wire(net, layer, x1, y1, x2, y2)


def shape(layer, x1, y1, x2, y2):
    top.shapes(index(layer)).insert(box(x1, y1, x2, y2))


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise SystemExit("PCell %s not found: SG13_dev not loaded" % pcell)
    transform = pya.DCplxTrans(1.0, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return cell


labels = []


def label(net, layer, x, y):
    labels.append((net, layer, x, y))


# Place a MOS and wire its strips
# Strips alternate between the even and odd net, each getting its vias in its own
# band, so that M2 straps across the device pick up one net each.
def mos(kind, x, y, wf, l, ng, gate, even, odd, even_upper=True, gate_top=True):
    place(kind, {"w": "%gu" % (wf * ng), "l": "%gu" % l, "ng": ng}, x, y)
    pitch = l + 0.38
    upper = (y + 0.55 * wf, y + wf - 0.25)
    lower = (y + 0.25, y + 0.45 * wf)
    left, right = x + 0.15, x + 0.15 + ng * pitch
    bands = set()
    strips = []
    for strip in range(ng + 1):
        centre = x + 0.15 + strip * pitch
        net = even if strip % 2 == 0 else odd
        band = upper if (strip % 2 == 0) == even_upper else lower
        bands.add((net, band))
        strips.append((centre, net, band))
        wire(net, "M1", centre - 0.105, band[0], centre + 0.105, band[1])
    if even == odd:
        wire(even, "M1", x + 0.07, upper[0], x + 0.23 + ng * pitch, upper[1])
    for net, band in bands:
        wire(net, "M2", left - 0.2, band[0], right + 0.2, band[1])

    # join the gates in a poly bar
    if gate_top:
        bar = (y + wf + 0.35, y + wf + 0.75)
        reach = (y + wf, bar[1])
    else:
        bar = (y - 0.75, y - 0.35)
        reach = (bar[0], y)
    for finger in range(ng):
        g1 = x + 0.34 + finger * pitch
        shape("GatPoly", g1, reach[0], g1 + l, reach[1])
        middle = g1 + l / 2
        shape("Cont", middle - 0.08, bar[0] + 0.12, middle + 0.08, bar[0] + 0.28)
    shape("GatPoly", x + 0.34, bar[0], x + 0.34 + (ng - 1) * pitch + l, bar[1])
    start = x + 0.34
    if gate == even:
        # dummy: the gate bar runs on to strip 0, which is tied to it in M1
        start = x + 0.07
        if gate_top:
            wire(gate, "M1", x + 0.07, y + wf - 0.3, x + 0.23, bar[1] - 0.05)
        else:
            wire(gate, "M1", x + 0.07, bar[0] + 0.05, x + 0.23, y + 0.3)
    wire(gate, "M1", start, bar[0] + 0.05, x + 0.34 + (ng - 1) * pitch + l, bar[1] - 0.05)
    fingers = [(x + 0.34 + finger * pitch + l / 2, y + wf / 2) for finger in range(ng)]
    return {"left": left, "right": right, "upper": upper, "lower": lower, "bar": bar,
            "width": ng * pitch + 0.3, "y": y, "wf": wf, "ng": ng, "strips": strips, "fingers": fingers}


def gate_strap(net, x1, x2, bar):
    wire(net, "M2", x1, bar[0] - 0.05, x2, bar[1] + 0.05)


# Fill an overlap with cuts, turned for the most cuts
def cuts(region, size, space, long_side, short_side):
    placed = pya.Region()
    pitch = size + space
    for polygon in region.merged().decompose_convex():
        frame = polygon.bbox()
        best = []
        for ex, ey in ((long_side, short_side), (short_side, long_side)):
            x1 = frame.left / UM + ex
            x2 = frame.right / UM - ex
            y1 = frame.bottom / UM + ey
            y2 = frame.top / UM - ey
            nx = int((x2 - x1 - size) / pitch + 1e-6) + 1 if x2 - x1 >= size - 1e-6 else 0
            ny = int((y2 - y1 - size) / pitch + 1e-6) + 1 if y2 - y1 >= size - 1e-6 else 0
            if nx * ny <= len(best):
                continue
            ox = x1 + int((x2 - x1 - (nx - 1) * pitch - size) * 100 + 1e-6) * 0.005
            oy = y1 + int((y2 - y1 - (ny - 1) * pitch - size) * 100 + 1e-6) * 0.005
            best = [box(ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
                    for i in range(nx) for j in range(ny)]
        for b in best:
            placed.insert(b)
    return placed


# Draw the mirror array
# Nine columns of 47.5 um in four tiers of 40 um. The middle column holds the
# references and the replica output, each other slot one output and its cascode.
SX, TY = 47.5, 40.0
XA, YA = 20.0, 140.0
MIRROR_Y, CASCODE_Y, TAP_Y = 21.6, 11.0, 19.6
WF_M, WF_C = 15.0, 7.5
COLUMNS = [0, 1, 2, 3, 5, 6, 7, 8]
CENTRE = XA + 4 * SX + SX / 2
RIGHT_END = XA + 9 * SX


sources = []
# every finger of the matched devices, for their moments about the array's centre
units = {}

# Give each channel two point-symmetric pairs of slots in two columns
# Channel c holds tiers 0 and 2 of one column and tiers 1 and 3 of the mirrored one,
# so its line is two bars and one track, which keeps its wiring capacitance low.
slots = {}
for c in range(8):
    j = COLUMNS[c]
    for k, (t, column) in enumerate([(0, j), (2, j), (1, 8 - j), (3, 8 - j)]):
        slots[(t, column)] = (c, k)
assert len(slots) == 32


def line_bar(t, j):
    # x of the channel bar in column j that serves tier t
    return XA + j * SX + (20.0 if t % 2 == 0 else 26.0)


def track(c):
    return YA + 4 * TY + 3.0 + 3.0 * c


def vdda_column(x1, x2, y_low, y_high):
    # tie a dummy stack's bands to the VDDA strap above it
    wire("VDDA", "M3", x1, y_low, x2, y_high)


def dummy_pair(xm, ngm, xc, ngc, y):
    m = mos("pmosHV", xm, y + MIRROR_Y, WF_M, 1.0, ngm, "VDDA", "VDDA", "VDDA")
    c = mos("pmosHV", xc, y + CASCODE_Y, WF_C, 0.5, ngc, "VDDA", "VDDA", "VDDA", gate_top=False)
    stack("VDDA", ["M3", "M4", "M5"], m["left"] - 0.2, m["upper"][0], m["right"] + 0.2, m["upper"][1])
    middle = (max(m["left"], c["left"]) + min(m["right"], c["right"])) / 2
    vdda_column(middle - 0.6, middle + 0.6, c["upper"][0], m["upper"][1])


# Run the bars over the lower units only
# They are 0.6 um wide at a 1 um pitch, so that the upper units and the parts of XMQO at the centre
# keep their VDDA metal up to the plane.
centre_bars = {"PGL": -5.21, "MR": -4.21, "MQ": -3.21, "SQ": 3.21, "PGR": 4.21, "REPL": 5.21}
keepout = pya.Region()
for net, offset in centre_bars.items():
    wire(net, "M5", CENTRE + offset - 0.3, YA + 10.0, CENTRE + offset + 0.3, YA + 4 * TY + 2.0)
    keepout.insert(box(CENTRE + offset - 0.6, YA, CENTRE + offset + 0.6, YA + 4 * TY + 3.0))
    if net in ("PGL", "PGR", "REPL"):
        label(net, "M5", CENTRE + offset, YA + 4 * TY + 1.5)


def centre_stub(net, x_from, y1, y2):
    bar = CENTRE + centre_bars[net]
    wire(net, "M3", min(x_from, bar - 0.3), y1, max(x_from, bar + 0.3), y2)
    wire(net, "M4", bar - 0.3, y1, bar + 0.3, y2)


# Order the reference units across a tier
# A marks an upper (VDDA-side) unit and B a lower one. Tier 2 holds this row turned about the
# array's centre, so both references keep one centroid. The lower units in slots 3 and 4 sit
# over the cascodes.
REFERENCE_ORDER = ["RA", "QA", "QB", "RB", "QB", "RB", "RA", "QA"]
SLOT = 2.68
FIRST_SLOT = CENTRE - 10.22


def reference_tier(y, order, branch):
    # place one series pair of each reference
    names = {"R": ("PGL", "MR"), "Q": ("PGR", "MQ")}
    run_level = {"R": (25.5, 26.3), "Q": (27.0, 27.8)}
    spans = {}
    for slot, unit in enumerate(order):
        which, part = unit
        gate, node = names[which]
        middle = node + branch
        level = run_level[which]
        xm = FIRST_SLOT + slot * SLOT
        if part == "A":
            m = mos("pmosHV", xm, y + MIRROR_Y, WF_M, 1.0, 1, gate, "VDDA", middle)
            sources.append(("XM" + which, 10e-6, m))
            units.setdefault("XM" + which, []).extend(m["fingers"])
            stack("VDDA", ["M3", "M4", "M5"], m["left"] - 0.2, m["upper"][0], m["right"] + 0.2, m["upper"][1])
            wire(middle, "M3", m["left"] + 0.24, y + level[0], m["right"] - 0.24, y + level[1])
        else:
            m = mos("pmosHV", xm, y + MIRROR_Y, WF_M, 1.0, 1, gate, middle, node)
            units.setdefault("XM" + which, []).extend(m["fingers"])
            wire(middle, "M3", m["left"] + 0.24, y + level[0], m["right"] - 0.24, m["upper"][1])
            stub = (22.0, 23.0) if node == "MR" else (24.0, 25.0)
            centre_stub(node, m["left"] + 0.69, y + stub[0], y + stub[1])
        spans.setdefault(which, []).append(xm)

        # run the gate up to its stub level
        rise = (38.0, 38.5) if gate == "PGL" else (38.9, 39.4)
        xg = xm + 0.34 + 0.5
        wire(gate, "M2", xg - 0.3, m["bar"][0] - 0.05, xg + 0.3, y + rise[1])
        centre_stub(gate, xg, y + rise[0], y + rise[1])

        # place the cascode, its source straight up to the lower unit's drain
        if slot in (3, 4):
            xc = xm + 0.5 if slot == 3 else xm
            c = mos("pmosHV", xc, y + CASCODE_Y, WF_C, 0.5, 1, "VBPC", node, gate, gate_top=False)
            wire(node, "M2", max(m["left"], c["left"]) - 0.2, c["upper"][0],
                 min(m["right"], c["right"]) + 0.2, m["lower"][1])
            drain = (11.5, 12.5) if gate == "PGL" else (13.0, 14.0)
            centre_stub(gate, c["left"] + 0.44, y + drain[0], y + drain[1])

    # join each middle node along the tier
    for which, xs in spans.items():
        level = run_level[which]
        wire(names[which][1] + branch, "M4", min(xs) + 0.39, y + level[0], max(xs) + 1.29, y + level[1])

    # place a part of XMQO beside the references, left in tier 1 and right in tier 2, and close both rows
    # with dummies
    edge = 10.22 + 1.0
    if branch == "1":
        part = replica_part(CENTRE - edge - PART, y)
        centre_stub("SQ", part["left"] - 0.2, y + 23.27, y + 23.73)
        dummy_pair(CENTRE - edge - PART - 1.0 - 4.44, 3, CENTRE - 2.68 - 17.02, 19, y)
        dummy_pair(CENTRE + edge, 6, CENTRE + 2.68, 19, y)
    else:
        part = replica_part(CENTRE + edge, y)
        centre_stub("SQ", part["right"] + 0.2, y + 23.27, y + 23.73)
        dummy_pair(CENTRE - edge - 8.58, 6, CENTRE - 2.68 - 17.02, 19, y)
        dummy_pair(CENTRE + edge + PART + 1.0, 3, CENTRE + 2.68, 19, y)


# Split XMQO into one part a tier
# Each part is two fingers with its drains outside, so that its source strip carries two fingers as the outputs'
# inner strips do. One part in every tier gives XMQO the channels' spread over the tiers, so a gradient along the
# tiers moves the replica's ratio to XMQ as it moves each line's ratio to XMR.
PART = 3.06


def replica_part(x, y):
    m = mos("pmosHV", x, y + MIRROR_Y, WF_M, 1.0, 2, "PGR", "SQ", "VDDA", even_upper=False)
    sources.append(("XMQO", 40e-6, m))
    units.setdefault("XMQO", []).extend(m["fingers"])
    stack("VDDA", ["M3", "M4", "M5"], m["left"] - 0.2, m["upper"][0], m["right"] + 0.2, m["upper"][1])
    xg = x + 0.34 + 0.5
    wire("PGR", "M2", xg - 0.3, m["bar"][0] - 0.05, xg + 0.3, y + 39.4)
    centre_stub("PGR", xg, y + 38.9, y + 39.4)
    return m


def replica_tier(y):
    # an outer tier: a part of XMQO at the centre over half of the replica's cascode
    m = replica_part(CENTRE - PART / 2, y)
    c = mos("pmosHV", CENTRE - 1.91, y + CASCODE_Y, WF_C, 0.5, 4, "VBPC", "SQ", "REPL", gate_top=False)
    wire("SQ", "M2", m["left"] - 0.2, c["upper"][0], m["right"] + 0.2, m["lower"][1])
    centre_stub("REPL", CENTRE, y + 11.5, y + 12.5)
    centre_stub("SQ", CENTRE, y + 22.0, y + 23.0)
    dummy_pair(CENTRE - 2.91 - 1.0 - 16.86, 12, CENTRE - 1.91 - 1.0 - 12.62, 14, y)
    dummy_pair(CENTRE + 2.91 + 1.0, 12, CENTRE + 1.91 + 1.0, 14, y)


for t in range(4):
    y = YA + t * TY

    # place outputs and cascodes
    for j in COLUMNS:
        c, k = slots[(t, j)]
        x = XA + j * SX
        node = "S%d%d" % (c, k)
        bias = "BIAS%d" % c
        m = mos("pmosHV", x + 1.5, y + MIRROR_Y, WF_M, 1.0, 32, "PGC", "VDDA", node)
        sources.append(("XM%d%d" % (c, k), 20.5e-3 / 32, m))
        units.setdefault("XM%d%d" % (c, k), []).extend(m["fingers"])
        cc = mos("pmosHV", x + 9.5, y + CASCODE_Y, WF_C, 0.5, 32, "VBPC", node, bias, gate_top=False)
        stack("VDDA", ["M3", "M4", "M5"], m["left"] - 0.2, m["upper"][0], m["right"] + 0.2, m["upper"][1])
        wire(node, "M2", cc["left"] - 0.2, cc["upper"][0], cc["right"] + 0.2, m["lower"][1])
        bar = line_bar(t, j)
        stack(bias, ["M3", "M4"], bar - 0.5, cc["lower"][0], bar + 0.5, cc["lower"][1])

    # place the references in the middle column
    if t in (0, 3):
        replica_tier(y)
    else:
        order = REFERENCE_ORDER if t == 1 else REFERENCE_ORDER[::-1]
        reference_tier(y, order, str(t))

    # close each row with dummies
    dummy_pair(XA - 5.0, 2, XA - 4.0, 2, y)
    dummy_pair(RIGHT_END + 1.5, 2, RIGHT_END + 2.0, 2, y)

    # run the gate buses, bridging PGC over the middle column
    bar_top = y + MIRROR_Y + WF_M + 0.35
    wire("PGC", "M2", XA - 10.0, bar_top - 0.05, XA + 4 * SX - 0.5, bar_top + 0.45)
    wire("PGC", "M2", XA + 5 * SX + 0.5, bar_top - 0.05, RIGHT_END - 0.5, bar_top + 0.45)
    wire("PGC", "M3", XA + 4 * SX - 2.5, bar_top - 0.05, XA + 5 * SX + 2.5, bar_top + 0.45)
    bar_bottom = y + CASCODE_Y - 0.75
    wire("VBPC", "M2", XA - 8.5, bar_bottom - 0.05, RIGHT_END - 0.5, bar_bottom + 0.45)

    # tie the well across the tier, up to the VDDA plane in every column gap
    length = RIGHT_END + 6.0 - (XA - 7.0)
    place("ntap1", {"w": "1u", "l": "%gu" % length}, RIGHT_END + 6.0, y + TAP_Y, 90)
    for j in range(10):
        gx = XA + j * SX
        wire("VDDA", "M1", gx - 1.2, y + TAP_Y + 0.1, gx + 1.2, y + TAP_Y + 0.9)
        stack("VDDA", ["M2", "M3", "M4", "M5"], gx - 1.2, y + TAP_Y - 0.6, gx + 1.2, y + TAP_Y + 1.6)
    shape("NWell", XA - 7.5, y + CASCODE_Y - 0.8, RIGHT_END + 6.5, y + MIRROR_Y + WF_M + 0.7)

# Join the tiers at the edges
wire("PGC", "M3", XA - 10.0, YA + MIRROR_Y, XA - 9.0, YA + 3 * TY + MIRROR_Y + WF_M + 1.0)
wire("VBPC", "M3", XA - 8.5, 68.0, XA - 7.5, YA + 3 * TY + CASCODE_Y)
label("PGC", "M3", XA - 9.5, YA + 3 * TY + MIRROR_Y + WF_M + 0.5)
label("VBPC", "M3", XA - 8.0, YA + 3 * TY + CASCODE_Y - 0.5)

# Run each channel's bars up to its track above the array
for c in range(8):
    j = COLUMNS[c]
    ends = []
    for t, column in ((0, j), (1, 8 - j)):
        bar = line_bar(t, column)
        wire("BIAS%d" % c, "M5", bar - 0.5, YA + CASCODE_Y, bar + 0.5, track(c) + 0.8)
        keepout.insert(box(bar - 1.0, YA, bar + 1.0, track(c) + 1.0))
        ends.append(bar)
    wire("BIAS%d" % c, "M4", min(ends) - 0.5, track(c), max(ends) + 0.5, track(c) + 0.8)
    label("BIAS%d" % c, "M4", min(ends), track(c) + 0.4)

# Cover the array with VDDA, keeping M5 off the middle column's bars
plane = (XA - 6.0, YA + TAP_Y, RIGHT_END + 4.0, YA + 3 * TY + MIRROR_Y + WF_M)
# The kit asks for slits in top metal over 30 um wide, so TopMetal1 is drawn as
# columns centred on the column gaps and the slots, and TopMetal2 as equal rows of at most 28 um.
# The rows run the array's whole width, and TopMetal2 lines over 5 um wide that run side by side
# for over 50 um stand at least 5 um apart (TM2.bR), so the rows do.
COLUMN = SX / 2 - 2.0
for k in range(19):
    middle = XA + k * SX / 2
    wire("VDDA", "TM1", max(plane[0], middle - COLUMN / 2), plane[1], min(plane[2], middle + COLUMN / 2), plane[3])
ROW_SPACE = 5.0
rows = math.ceil((plane[3] - plane[1] + ROW_SPACE) / (28.0 + ROW_SPACE))
ROW = math.floor((plane[3] - plane[1] - (rows - 1) * ROW_SPACE) / rows * 200) / 200
for r in range(rows):
    y = plane[1] + r * (ROW + ROW_SPACE)
    wire("VDDA", "TM2", plane[0], y, plane[2], plane[3] if r == rows - 1 else y + ROW)
metal[("VDDA", "M5")] = metal[("VDDA", "M5")] - keepout

# Bring VDDA in at one entry
# The entry is a TopMetal2 tab in the middle of the core's top edge, where the supply lands. A tree of TopMetal2
# rows above the channel tracks halves its current three times and drops it onto the plane's top row over the
# middle of every output column. Each column is then fed through the same resistance, so the plane carries
# almost no current from column to column and every channel sees the same plane.
TOP = plane[3]
LEAF = 8.0
TREE_ROWS = [(TOP + 2.0, TOP + 8.0), (TOP + 10.0, TOP + 18.0), (TOP + 20.0, TOP + 32.0)]
ENTRY = (CENTRE - 12.0, TOP + 32.0, CENTRE + 12.0, TOP + 35.0)
nodes = [XA + j * SX + SX / 2 for j in COLUMNS]
below = TOP - 1.0
for low, high in TREE_ROWS:
    for x in nodes:
        wire("VDDA", "TM2", x - LEAF / 2, below, x + LEAF / 2, low + 1.0)
    pairs = list(zip(nodes[0::2], nodes[1::2]))
    for a, b in pairs:
        wire("VDDA", "TM2", a - LEAF / 2, low, b + LEAF / 2, high)
    nodes = [(a + b) / 2 for a, b in pairs]
    below = high - 1.0
assert nodes == [CENTRE]
wire("VDDA", "TM2", ENTRY[0], below, ENTRY[2], ENTRY[3])
entry_pin = box(*ENTRY)
label("VDDA", "TM2", CENTRE, (ENTRY[1] + ENTRY[3]) / 2)


# Draw the PTAT pair
# 8 x 8 grid: XQA in the middle 2 x 2, XQB round it, dummies on the outer ring
NX0, NY0, NPX, NPY = 300.0, 12.0, 7.2, 7.6


def npn_at(col, row):
    return NX0 + col * NPX, NY0 + row * NPY


for row in range(8):
    for col in range(8):
        cx, cy = npn_at(col, row)
        place("npn13G2", {"Nx": 1}, cx, cy)

        # contact the substrate ring
        for side in (-1, 1):
            xc = cx + side * 2.9
            yc = cy - 2.9
            while yc + 0.16 <= cy + 3.4:
                shape("Cont", xc - 0.08, yc, xc + 0.08, yc + 0.16)
                yc += 0.36
            wire("VSS", "M1", xc - 0.15, cy - 3.05, xc + 0.15, cy + 3.45)
        xc = cx - 2.5
        while xc + 0.16 <= cx + 2.5:
            shape("Cont", xc, cy - 2.96, xc + 0.16, cy - 2.80)
            xc += 0.36
        wire("VSS", "M1", cx - 3.05, cy - 3.05, cx + 3.05, cy - 2.71)

        # tie collector to base, and the emitters of XQA and the dummies to VSS
        dummy = row in (0, 7) or col in (0, 7)
        pa = row in (3, 4) and col in (3, 4)
        diode = "VSS" if dummy else ("PA" if pa else "PB")
        wire(diode, "M1", cx + 0.6, cy - 1.26, cx + 0.9, cy + 1.25)
        if dummy or pa:
            wire("VSS", "M1", cx - 2.75, cy - 0.2, cx - 0.35, cy + 0.2)
        if dummy:
            wire("VSS", "M1", cx + 0.9, cy - 0.2, cx + 2.75, cy + 0.2)
            continue
        wire(diode, "M1", cx - 0.6, cy + 1.01, cx + 0.6, cy + 1.25)
        wire(diode, "M2", cx - 0.6, cy + 1.025, cx + 0.6, cy + 1.25)
        if not pa:
            stack("PE", ["M2", "M3"], cx - 0.925, cy - 0.785, cx + 0.925, cy + 0.77)

left_bar = NX0 - 5.0
right_gap = NX0 + 6 * NPX + 3.6
middle_gap = NX0 + 3 * NPX + 3.6
for row in range(1, 7):
    cx, cy = npn_at(0, row)
    line = (cy + 1.025, cy + 1.25)
    if row in (3, 4):
        wire("PB", "M3", left_bar, line[0], npn_at(2, row)[0] + 0.6, line[1])
        wire("PA", "M3", npn_at(3, row)[0] - 0.6, line[0], npn_at(4, row)[0] + 0.6, line[1])
        wire("PB", "M3", npn_at(5, row)[0] - 0.6, line[0], right_gap + 0.5, line[1])
    else:
        wire("PB", "M3", left_bar, line[0], right_gap + 0.5, line[1])
    wire("PE", "M4", npn_at(1, row)[0] - 0.925, cy - 0.785, NX0 + 7 * NPX + 5.0, cy + 0.77)
# join the split rows
for upper, lower in ((2, 3), (5, 4)):
    y1 = npn_at(0, upper)[1] + 1.025
    y2 = npn_at(0, lower)[1] + 1.25
    wire("PB", "M3", right_gap - 0.5, y1, right_gap + 0.5, y2)
y3, y4 = npn_at(0, 3)[1], npn_at(0, 4)[1]
wire("PA", "M3", middle_gap - 0.5, y3 + 1.025, middle_gap + 0.5, y4 + 1.25)
wire("PA", "M4", middle_gap - 0.5, y3 + 3.3, middle_gap + 0.5, y3 + 4.3)
wire("PE", "M4", NX0 + 7 * NPX + 4.0, npn_at(0, 1)[1] - 0.785, NX0 + 7 * NPX + 5.0, npn_at(0, 6)[1] + 0.77)
# tie the rings together in rows and spines
for row in range(8):
    cy = npn_at(0, row)[1]
    wire("VSS", "M1", NX0 - 3.05, cy - 3.05, NX0 + 7 * NPX + 3.05, cy - 2.71)
for side in (0, 7):
    cx = npn_at(side, 0)[0]
    for edge in (-2.9, 2.9):
        wire("VSS", "M1", cx + edge - 0.15, NY0 - 3.05, cx + edge + 0.15, NY0 + 7 * NPY + 3.45)
label("VSS", "M1", NX0 - 2.9, NY0)

# Place R_ptat
RX, RY = 362.0, 15.0
place("rppd", {"w": "2u", "l": "42.4u", "b": 0}, RX, RY)
stack("PE", ["M1", "M2", "M3", "M4"], RX + 0.1, RY + 42.53, RX + 1.9, RY + 42.83)
wire("PE", "M4", NX0 + 7 * NPX + 4.0, RY + 42.0, RX + 1.9, RY + 42.83)
wire("VSS", "M1", RX + 0.02, RY - 0.43, RX + 1.98, RY - 0.13)
wire("VSS", "M1", NX0 + 7 * NPX + 2.75, RY - 0.43, RX + 0.5, RY - 0.13)
wire("VSS", "M1", NX0 - 3.05, NY0 + 7 * NPY, NX0 - 2.75, 77.0)


# Draw the PTAT mirror
# XM1 and XM2 in two halves each (1 2 2 1), cascodes below
PMX, PMY, PCY = 315.0, 100.0, 94.65
for i, net in enumerate(["S1", "S2", "S2", "S1"]):
    mos("pmosHV", PMX + i * 3.88, PMY, 7.5, 2.0, 1, "PG", "VDDA", net)
for i in (-1, 4):
    mos("pmosHV", PMX + i * 3.88, PMY, 7.5, 2.0, 1, "VDDA", "VDDA", "VDDA")
wire("S1", "M3", PMX - 0.05, PMY + 0.3, PMX + 3 * 3.88 + 2.7, PMY + 1.2)
wire("S2", "M3", PMX - 0.05, PMY + 2.2, PMX + 2 * 3.88 + 2.7, PMY + 3.1)
gate_strap("PG", PMX, PMX + 3 * 3.88 + 2.7, (PMY + 7.85, PMY + 8.25))
label("PG", "M2", PMX + 6.0, PMY + 8.05)
c2 = mos("pmosHV", PMX + 0.5, PCY, 3.75, 0.5, 1, "VBP", "S2", "PB", gate_top=False)
c1 = mos("pmosHV", PMX + 8.0, PCY, 3.75, 0.5, 1, "VBP", "S1", "PA", gate_top=False)
gate_strap("VBP", PMX + 0.5, PMX + 9.5, (PCY - 0.75, PCY - 0.35))
label("VBP", "M2", PMX + 5.0, PCY - 0.55)
wire("S1", "M3", PMX + 8.3, c1["upper"][0], PMX + 8.9, PMY + 1.2)
wire("S2", "M3", PMX + 0.6, c2["upper"][0] + 0.05, PMX + 1.6, c2["upper"][1] - 0.05)
wire("S2", "M4", PMX + 0.8, c2["upper"][0] + 0.05, PMX + 1.4, PMY + 3.1)
wire("PB", "M3", left_bar - 0.5, npn_at(0, 1)[1] + 1.025, left_bar + 0.5, PCY + 1.5)
wire("PB", "M3", left_bar - 0.5, PCY + 0.4, PMX + 1.5, PCY + 1.5)
stack("PA", ["M3", "M4", "M5"], PMX + 8.05, PCY + 0.3, PMX + 9.2, PCY + 1.6)
wire("PA", "M5", PMX + 8.05, PCY + 0.3, middle_gap + 0.5, PCY + 1.6)
wire("PA", "M5", middle_gap - 0.5, y3 + 3.3, middle_gap + 0.5, PCY + 1.6)
label("PA", "M5", middle_gap, PCY + 1.0)
label("PB", "M3", left_bar, PCY + 1.0)
for tap in (PMX - 8.0, PMX + 4 * 3.88 + 3.7):
    place("ntap1", {"w": "1u", "l": "12u"}, tap, PCY - 1.0)
    stack("VDDA", ["M1", "M2", "M3"], tap + 0.1, PMY + 4.3, tap + 0.9, PMY + 7.1)
wire("VDDA", "M3", PMX - 7.9, PMY + 4.3, PMX + 4 * 3.88 + 4.6, PMY + 7.1)
stack("VDDA", ["M4", "M5"], PMX + 1.0, PMY + 4.3, PMX + 3 * 3.88 + 1.7, PMY + 7.1)
wire("VDDA", "TM1", PMX - 1.0, PMY + 4.0, PMX + 3 * 3.88 + 3.7, YA + TAP_Y + 6.0)
shape("NWell", PMX - 8.8, PCY - 1.8, PMX + 4 * 3.88 + 5.4, PMY + 8.2)
shape("ThickGateOx", PMX - 8.8, PCY - 1.8, PMX + 4 * 3.88 + 5.4, PMY + 8.2)


# Draw the test pair
# sources (R Z Z R R Z Z R) and sinks in the same order
TPX, TPY, TNX, TNY = 250.0, 100.0, 20.0, 100.0
ORDER = ["R", "Z", "Z", "R", "R", "Z", "Z", "R"]
for i, which in enumerate(ORDER):
    mos("pmosHV", TPX + i * 3.88, TPY, 5.0, 2.0, 1, "TPG", "VDDA", "REP_IN" if which == "R" else "ZQ")
    mos("nmosHV", TNX + i * 23.0, TNY, 5.0, 5.0, 4, "TNG", "VSS", "SINKR" if which == "R" else "SINKZ")
end_p = TPX + 7 * 3.88 + 2.68
end_n = TNX + 7 * 23.0 + 21.82

# close both rows with dummies
first_p, last_p = TPX - 3.88, end_p + 3.88
first_n, last_n = TNX - 6.68, end_n + 6.68
for x in (first_p, end_p + 1.2):
    mos("pmosHV", x, TPY, 5.0, 2.0, 1, "VDDA", "VDDA", "VDDA")
for x in (first_n, end_n + 1.0):
    mos("nmosHV", x, TNY, 5.0, 5.0, 1, "VSS", "VSS", "VSS")
wire("REP_IN", "M3", TPX, TPY + 0.3, end_p, TPY + 1.05)
wire("ZQ", "M3", TPX, TPY + 1.4, end_p, TPY + 2.2)
gate_strap("TPG", TPX, end_p, (TPY + 5.35, TPY + 5.75))
wire("SINKR", "M3", TNX + 3.0, TNY + 0.3, end_n, TNY + 1.05)
wire("SINKZ", "M3", TNX + 3.0, TNY + 1.4, end_n, TNY + 2.2)
gate_strap("TNG", TNX, end_n, (TNY + 5.35, TNY + 5.75))
for net, x, y in (("REP_IN", TPX + 1, TPY + 0.7), ("ZQ", TPX + 1, TPY + 1.8), ("TPG", TPX + 1, TPY + 5.55),
                  ("SINKR", TNX + 5, TNY + 0.7), ("SINKZ", TNX + 5, TNY + 1.8), ("TNG", TNX + 5, TNY + 5.55)):
    label(net, "M3" if net not in ("TPG", "TNG") else "M2", x, y)

# tie the well and substrate over the test pair
place("ntap1", {"w": "1u", "l": "%gu" % (last_p - first_p + 1.0)}, last_p + 0.5, TPY + 6.6, 90)
stack("VDDA", ["M1", "M2", "M3"], first_p, TPY + 6.7, last_p, TPY + 7.5)
wire("VDDA", "M3", first_p - 0.5, TPY + 2.9, last_p + 0.5, TPY + 7.5)
stack("VDDA", ["M4", "M5"], TPX + 1.0, TPY + 3.0, end_p - 1.0, TPY + 7.4)
wire("VDDA", "TM1", TPX + 1.5, TPY + 3.0, end_p - 1.5, YA + TAP_Y + 6.0)
shape("NWell", first_p - 1.3, TPY - 0.8, last_p + 1.5, TPY + 8.3)
shape("ThickGateOx", first_p - 1.3, TPY - 0.8, last_p + 1.5, TPY + 8.3)
shape("ThickGateOx", first_n - 0.6, TNY - 0.8, last_n + 0.6, TNY + 6.2)
place("ptap1", {"w": "1u", "l": "%gu" % (last_n - first_n)}, last_n, TNY + 6.6, 90)
stack("VSS", ["M1", "M2", "M3"], first_n + 1.0, TNY + 6.7, last_n - 1.0, TNY + 7.5)
wire("VSS", "M3", first_n - 0.3, TNY + 2.9, last_n + 0.5, TNY + 7.5)
label("VSS", "M3", TNX + 10.0, TNY + 7.1)

# run VSS from the sinks to the PTAT pair
wire("VSS", "M3", TNX + 0.3, 75.0, TNX + 1.3, TNY + 7.5)
wire("VSS", "M2", TNX + 0.3, 75.0, NX0 - 2.75, 77.0)
wire("VSS", "M1", NX0 - 3.05, 75.0, NX0 - 2.75, 77.0)


# Place the cascode gate decoupling
# top plate VBPC, bottom plate VDDA
CAPX, CAPY = 20.0, 8.0
for i in range(4):
    cx = CAPX + i * 64.0
    place("cmim", {"w": "57.5u", "l": "57.5u"}, cx, CAPY)
    wire("VBPC", "TM1", cx + 20.0, CAPY + 57.0, cx + 37.0, 71.0)
    stack("VBPC", ["M3", "M4", "M5"], cx + 20.0, 68.0, cx + 37.0, 71.0)
    wire("VDDA", "M5", cx - 0.6, 1.5, cx + 58.1, CAPY - 0.6)
wire("VBPC", "M3", XA - 8.5, 68.0, CAPX + 3 * 64.0 + 37.0, 71.0)
wire("VDDA", "TM1", 0.0, 1.5, CAPX + 3 * 64.0 + 58.1, 5.5)
wire("VDDA", "TM1", 0.0, 1.5, XA - 4.0, YA + TAP_Y + 6.0)


# Write vias and metal
nets = sorted({net for net, _ in metal})
for net in nets:
    for lower, upper in CUTS:
        a = metal.get((net, lower))
        b = metal.get((net, upper))
        if a is None or b is None:
            continue
        name, size, space, long_side, short_side = CUTS[(lower, upper)]
        top.shapes(index(name)).insert(cuts(a & b, size, space, long_side, short_side))
for (net, layer), region in metal.items():
    top.shapes(index(layer)).insert(region.merged())

# Report overlaps between nets
for layer in METALS:
    pieces = [(net, metal[(net, layer)].merged()) for net in nets if (net, layer) in metal]
    for i, (net_a, region_a) in enumerate(pieces):
        for net_b, region_b in pieces[i + 1:]:
            if not (region_a & region_b).is_empty():
                print("warning: %s and %s overlap on %s at %s" % (net_a, net_b, layer, (region_a & region_b).bbox()))

for net, layer, x, y in labels:
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 2)).insert(pya.Text(net, round(x * UM), round(y * UM)))


# Mark the entry as VDDA's pin
top.shapes(layout.layer(LAYERS["TM2"][0], 2)).insert(entry_pin)


# Report the source supply
# VDDA's TopMetal1 and TopMetal2 are solved as two sheets on a grid of GRID um, joined cell by cell by the
# TopVia2 cuts drawn there, with the entry tab held at 0 V. Each mirror device draws its current through the
# TopVia1 cuts over its source strap. Below TopVia1 its path is counted from the drawn cuts: Via4, Via3 and Via2
# over the strap in series, then each source strip on its own, its Via1 cuts feeding its Metal1 along the finger
# and the finger's current leaving through its contacts. The blocks below the array draw tens of microamps and
# are left out, and so is the share of the Metal2 to Metal5 straps in carrying current along the rows.
GRID = 1.0
CONT_OHM = 17.0
M1_STEP = 0.05
ITERATIONS = 50000
print("supply: VDDA enters at one place, the TopMetal2 tab VDDA at x %.2f to %.2f um on the core's top edge (y %.2f)"
      % (ENTRY[0], ENTRY[2], ENTRY[3]))
print("supply: a TopMetal2 tree halves it three times onto the plane's top row over the middle of each output column")

x0, y0 = plane[0] - GRID, plane[1] - GRID
nx = int(math.ceil((plane[2] + GRID - x0) / GRID))
ny = int(math.ceil((ENTRY[3] + GRID - y0) / GRID))


def cell(point):
    return int((point.y / UM - y0) / GRID), int((point.x / UM - x0) / GRID)


def raster(region):
    # the cells whose centres lie in the region
    occupied = numpy.zeros((ny, nx), bool)
    for polygon in region.merged().decompose_trapezoids():
        frame = polygon.bbox()
        i1 = max(0, int(math.ceil((frame.left / UM - x0) / GRID - 0.5)))
        i2 = min(nx, int(math.floor((frame.right / UM - x0) / GRID - 0.5)) + 1)
        j1 = max(0, int(math.ceil((frame.bottom / UM - y0) / GRID - 0.5)))
        j2 = min(ny, int(math.floor((frame.top / UM - y0) / GRID - 0.5)) + 1)
        occupied[j1:j2, i1:i2] = True
    return occupied


def centres(name, area):
    return [item.shape().bbox().transformed(item.trans()).center()
            for item in top.begin_shapes_rec_overlapping(index(name), area)]


sheets = ("TM1", "TM2")
occupied = numpy.array([raster(metal[("VDDA", name)]) for name in sheets])
gx = numpy.array([(occupied[k][:, :-1] & occupied[k][:, 1:]) / SHEET[name] for k, name in enumerate(sheets)])
gy = numpy.array([(occupied[k][:-1, :] & occupied[k][1:, :]) / SHEET[name] for k, name in enumerate(sheets)])
whole = box(x0, y0, x0 + nx * GRID, y0 + ny * GRID)
gv = numpy.zeros((ny, nx))
tv2 = 0
for point in centres("TV2", whole):
    j, i = cell(point)
    if occupied[0, j, i] and occupied[1, j, i]:
        gv[j, i] += 1.0 / CUT_OHM["TV2"]
        tv2 += 1
fixed = numpy.zeros((2, ny, nx), bool)
fixed[1] = raster(pya.Region(entry_pin)) & occupied[1]
diagonal = numpy.zeros((2, ny, nx))
for k in range(2):
    diagonal[k, :, :-1] += gx[k]
    diagonal[k, :, 1:] += gx[k]
    diagonal[k, :-1, :] += gy[k]
    diagonal[k, 1:, :] += gy[k]
    diagonal[k] += gv
free = occupied & ~fixed & (diagonal > 0)


def operator(v):
    out = numpy.zeros_like(v)
    for k in range(2):
        flow = gx[k] * (v[k, :, :-1] - v[k, :, 1:])
        out[k, :, :-1] += flow
        out[k, :, 1:] -= flow
        flow = gy[k] * (v[k, :-1, :] - v[k, 1:, :])
        out[k, :-1, :] += flow
        out[k, 1:, :] -= flow
    flow = gv * (v[0] - v[1])
    out[0] += flow
    out[1] -= flow
    return out * free


# each device draws its current evenly through the TopVia1 cuts over its source strap
load = numpy.zeros((2, ny, nx))
taps = {}
for number, (name, current, m) in enumerate(sources):
    strap = box(m["left"] - 0.2, m["upper"][0], m["right"] + 0.2, m["upper"][1])
    cells = [cell(point) for point in centres("TV1", strap)]
    if not cells:
        raise SystemExit("supply: no TopVia1 cut over the source strap of %s at %s" % (name, strap))
    for j, i in cells:
        if not free[0, j, i]:
            raise SystemExit("supply: a TopVia1 cut of %s lies off the solved TopMetal1" % name)
        load[0, j, i] += current / len(cells)
    taps[number] = cells

# conjugate gradients, scaled by the diagonal
b = -load * free
v = numpy.zeros_like(b)
scale = numpy.where(free, 1.0 / numpy.where(diagonal > 0, diagonal, 1.0), 0.0)
r = b.copy()
z = r * scale
d = z.copy()
rz = (r * z).sum()
limit = 1e-20 * (b * b).sum()
for iteration in range(ITERATIONS):
    q = operator(d)
    alpha = rz / (d * q).sum()
    v += alpha * d
    r -= alpha * q
    if (r * r).sum() < limit:
        break
    z = r * scale
    new = (r * z).sum()
    d = z + new / rz * d
    rz = new
else:
    raise SystemExit("supply: the plane did not converge in %d iterations" % ITERATIONS)
print("supply: TopMetal1 and TopMetal2 on a %g um grid, %d cells, joined by %d TopVia2 cuts, solved from the entry "
      "in %d iterations" % (GRID, free.sum(), tv2, iteration))


def strip_drop(m, centre, band, current):
    # one source strip: its Via1 cuts feed its Metal1, which loses the current evenly along the finger
    y1, y2 = m["y"], m["y"] + m["wf"]
    count = int(round(m["wf"] / M1_STEP))
    heights = y1 + (numpy.arange(count) + 0.5) * M1_STEP
    width = numpy.where((heights > band[0]) & (heights < band[1]), 0.21, 0.16)
    g = (width[:-1] + width[1:]) / 2 / (SHEET["M1"] * M1_STEP)
    vias = centres("V1", box(centre - 0.105, y1, centre + 0.105, y2))
    contacts = len(centres("Cont", box(centre - 0.08, y1, centre + 0.08, y2)))
    if not vias or not contacts:
        raise SystemExit("supply: a source strip at x %.2f has %d Via1 cuts and %d contacts"
                         % (centre, len(vias), contacts))
    ground = numpy.zeros(count)
    for point in vias:
        ground[min(count - 1, max(0, int((point.y / UM - y1) / M1_STEP)))] += 1.0 / CUT_OHM["V1"]
    # the chain's tridiagonal system, solved from one end to the other
    main = ground.copy()
    main[:-1] += g
    main[1:] += g
    rhs = numpy.full(count, -current / count)
    for k in range(1, count):
        factor = -g[k - 1] / main[k - 1]
        main[k] += factor * g[k - 1]
        rhs[k] -= factor * rhs[k - 1]
    potential = numpy.zeros(count)
    potential[-1] = rhs[-1] / main[-1]
    for k in range(count - 2, -1, -1):
        potential[k] = (rhs[k] + g[k] * potential[k + 1]) / main[k]
    return -potential.mean() + current * CONT_OHM / contacts, len(vias)


stack_cuts = [("TV1", "M5"), ("V4", "M4"), ("V3", "M3"), ("V2", "M2")]
path = {}
via1 = {}
for number, (name, current, m) in enumerate(sources):
    plane_drop = -numpy.mean([v[0, j, i] for j, i in taps[number]])
    strap = box(m["left"] - 0.2, m["upper"][0], m["right"] + 0.2, m["upper"][1])
    cut_drop = 0.0
    for cut, _ in stack_cuts:
        count = len(centres(cut, strap))
        if count == 0:
            raise SystemExit("supply: no %s cut over the source strap of %s at %s" % (cut, name, strap))
        cut_drop += current * CUT_OHM[cut] / count
    # every finger sees the strip on its source side, which carries one finger at an end and two inside
    finger = current / m["ng"]
    strips = m["strips"]
    drops = []
    for f in range(m["ng"]):
        k = f if strips[f][1] == "VDDA" else f + 1
        carried = (k > 0) + (k < m["ng"])
        drop, cuts_here = strip_drop(m, strips[k][0], strips[k][2], carried * finger)
        drops.append(drop)
        via1.setdefault(name, []).append((cuts_here, carried * finger))
    path.setdefault(name, []).append(numpy.array([plane_drop, cut_drop, numpy.mean(drops)]))


def mean_path(name):
    return numpy.mean(path[name], axis=0)


GM_ID = 10.0
reference = mean_path("XMR")
replica_reference = mean_path("XMQ")
print("supply: XMR's and XMQ's upper units tap the plane in the middle column of tiers 1 and 2 through their own "
      "stacks; that is not a Kelvin connection, and their sources sit on the plane that carries the outputs' current")
for name, value in (("XMR", reference), ("XMQ", replica_reference)):
    print("supply: %s source %.2f uV below the entry: tree and plane %.2f, TopVia1 to Via2 %.2f, Via1, Metal1 and "
          "contacts %.2f" % ((name,) + tuple(numpy.append(value.sum(), value) * 1e6)))


def strip_summary(name):
    return " and ".join("%d at %.0f uA" % (cuts, current * 1e6)
                        for cuts, current in sorted(set(via1[name]), key=lambda item: -item[1]))


print("supply: Via1 cuts on a source strip and the strip's current: outputs %s (the end strips carry one finger), "
      "XMQO %s, XMR %s, XMQ %s" % tuple(strip_summary(name) for name in ("XM00", "XMQO", "XMR", "XMQ")))
print("supply: each output's source below XMR's, by part, as a resistance at its own current and as line current "
      "it loses")
print("%-6s %9s %9s %9s %9s %10s %10s" % ("output", "plane_uv", "cuts_uv", "strips_uv", "drop_uv", "path_mohm",
                                          "error_pct"))
worst = 0.0
worst_line = 0.0
replica = mean_path("XMQO") - replica_reference
lines = []
for c in range(8):
    for k in range(4):
        name = "XM%d%d" % (c, k)
        parts = mean_path(name) - reference
        value = parts.sum()
        current = [item for item in sources if item[0] == name][0][1]
        worst = max(worst, abs(value))
        print("%-6s %9.2f %9.2f %9.2f %9.2f %10.2f %10.4f" % ((name,) + tuple(parts * 1e6) + (
            value * 1e6, value / current * 1e3, GM_ID * value * 100)))
    channel = numpy.mean([mean_path("XM%d%d" % (c, k)).sum() for k in range(4)]) - reference.sum()
    worst_line = max(worst_line, abs(channel))
    lines.append(channel)
    print("BIAS%d  line current error %.4f %%, against the replica %.4f %%"
          % (c, GM_ID * channel * 100, GM_ID * (channel - replica.sum()) * 100))
print("XMQO   source %.2f uV below XMQ's (plane %.2f, cuts %.2f, strips %.2f), error %.4f %%"
      % ((replica.sum() * 1e6,) + tuple(replica * 1e6) + (GM_ID * replica.sum() * 100,)))
print("supply: worst output %.2f uV below XMR, %.4f %% of line current; worst line %.4f %%, lines spread %.4f %%"
      % (worst * 1e6, GM_ID * worst * 100, GM_ID * worst_line * 100, GM_ID * (max(lines) - min(lines)) * 100))


# Report the devices' moments
# A gradient across the array moves each device by the mean of its units' offsets, and a quadratic one by their
# second moments about the centre. The line-to-replica ratio carries (channel - XMR) - (XMQO - XMQ), printed for
# a gradient that moves a unit by 1 % at 100 um from the centre, along the rows (x) and across the tiers (y).
centre_x, centre_y = numpy.mean(units["XMR"], axis=0)


def moments(points):
    offset = numpy.array(points) - (centre_x, centre_y)
    return numpy.array([offset[:, 0].mean(), offset[:, 1].mean(), (offset[:, 0] ** 2).mean(),
                        (offset[:, 1] ** 2).mean(), (offset[:, 0] * offset[:, 1]).mean()])


groups = [("XMR", units["XMR"]), ("XMQ", units["XMQ"]), ("XMQO", units["XMQO"])]
groups += [("BIAS%d" % c, sum((units["XM%d%d" % (c, k)] for k in range(4)), [])) for c in range(8)]
moment = {name: moments(points) for name, points in groups}
print("moments: each device's fingers about XMR's centroid (x %.2f, y %.2f um): mean offset in um, second moments "
      "in um2," % (centre_x, centre_y))
print("moments: and the residue of a quadratic gradient of 1 % at 100 um in the ratio to its reference (XMQO to XMQ) "
      "and in the line-to-replica ratio (channels)")
print("%-6s %8s %8s %9s %9s %9s %9s %9s" % ("device", "dx", "dy", "xx", "yy", "xy", "res_x_pct", "res_y_pct"))
replica_moment = moment["XMQO"] - moment["XMQ"]
for name, _ in groups:
    row = moment[name]
    if name.startswith("BIAS"):
        residue = (row - moment["XMR"]) - replica_moment
    elif name == "XMQO":
        residue = replica_moment
    else:
        residue = None
    tail = "%9.4f %9.4f" % (residue[2] * 1e-4, residue[3] * 1e-4) if residue is not None else ""
    print("%-6s %8.3f %8.3f %9.1f %9.1f %9.1f %s" % ((name,) + tuple(row) + (tail,)))


# Write the GDS
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
print("core: writing %s" % out)
layout.write(out)
frame = top.dbbox()
print("core: %.1f x %.1f um, area %.4g um2" % (frame.width(), frame.height(), frame.width() * frame.height()))

if picture:
    view = pya.LayoutView()
    view.load_layout(out, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 900, 600)
    print("core: picture %s" % picture)
