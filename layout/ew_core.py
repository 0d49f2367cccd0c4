#!/usr/bin/env python3
"""Draw ew_core, the comparator preamplifier and its trim DAC, into build/gds/ew_core.gds."""

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (CONTACT, ENDCAP, HEAD, SD, TAP, TRACK_PITCH, WIRE, Band, Canvas, Stack,  # noqa: E402
                 Wiring, contact, drop, edge_pin, spine, stacked, strap, wire)

canvas = Canvas()
wiring = Wiring(canvas)
connect = wiring.connect

# NMOS unit array
# All 64 W=1 L=4 units and a ring of dummies share one pitch. A column is one diffusion strip with
# a lower and an upper unit on a shared VSS source and a drain at each end; the gates are poly
# bars across the columns. The upper row has VBN (tail and DAC sink) at the sides and UNIT in the
# middle, the lower row DIODE (cascode mirror) at the sides and UNIT in the middle.
# The offset's half unit is the one column wired otherwise: its strip has VSS at the lower end,
# OFFSET_HALF in the middle and OFFSET at the upper end, so its two units are in series.
# Matching: the DAC diodes hold the centre four columns of both rows. Bits 4 and 3 sit at the same
# distances on both sides of them in both rows, so their centroids are the diodes' centre, bit 2
# next to them, and the single units of bits 1 and 0 and the offset unit at the ends of the UNIT
# block, crosswise. The series column is the only one without a mirror image. It closes the UNIT
# block on the right, across the diodes from the offset unit, so the offset's three units are
# spread over both sides. The mirror halves alternate (tap ref tap ref | ref tap ref tap), so
# their centroids coincide too.
UPPER = ("dummy tail tail tail tail tail tail tail "
         "b1 b2 b4 b3 b4 b4 b3 b4 diode diode diode diode b4 b3 b4 b4 b3 b4 b2 b0 half2 "
         "sink tail tail tail tail tail tail dummy").split()
LOWER = ("dummy dummy dummy dummy mirror_tap mirror_ref mirror_tap mirror_ref "
         "offset b2 b4 b3 b4 b4 b3 b4 diode diode diode diode b4 b3 b4 b4 b3 b4 b2 b1 half1 "
         "mirror_ref mirror_tap mirror_ref mirror_tap dummy dummy dummy dummy").split()
# net at the strip end; half1 has its source there and its drain, OFFSET_HALF, in the middle
DRAIN = {"tail": "TAIL", "sink": "MIRROR", "diode": "UNIT", "b4": "BIT4", "b3": "BIT3", "b2": "BIT2",
         "b1": "BIT1", "b0": "BIT0", "offset": "OFFSET", "half1": "VSS", "half2": "OFFSET",
         "mirror_tap": "SINK_TAP", "mirror_ref": "SINK_REF", "dummy": "VSS"}
UNITS = {"tail": 13, "sink": 1, "mirror_tap": 4, "mirror_ref": 4, "diode": 8, "b4": 16, "b3": 8, "b2": 4,
         "b1": 2, "b0": 1, "offset": 1, "half1": 1, "half2": 1}
assert {kind: UPPER.count(kind) + LOWER.count(kind) for kind in UNITS} == UNITS
assert sum(UNITS.values()) == 64 and len(UPPER) == len(LOWER)
SERIES = [c for c, kind in enumerate(LOWER) if kind == "half1"]
assert all(UPPER[c] == "half2" for c in SERIES)
# gate bars: first and last column, net, sides with a gate contact
UPPER_BARS = [(0, 0, "VSS", "low"), (1, 7, "VBN", "high"), (8, 28, "UNIT", "low high"),
              (29, 35, "VBN", "low"), (36, 36, "VSS", "high")]
LOWER_BARS = [(0, 3, "VSS", "low"), (4, 7, "DIODE", "low"), (8, 28, "UNIT", ""),
              (29, 32, "DIODE", "high"), (33, 36, "VSS", "high")]
# gaps widened for bar ends and gate contacts, after these columns
ARRAY_GAPS = {0: 0.47, 3: 0.85, 7: 1.2, 28: 1.2, 32: 0.85, 35: 0.47}
UNIT_W, UNIT_L = 1.0, 4.0
DUMMY_ROW = 2 * SD + UNIT_L

ring_left = 0.5
columns = []
x = ring_left + TAP + HEAD + 0.2
for c in range(len(UPPER)):
    columns.append(x)
    x += UNIT_W + ARRAY_GAPS.get(c, 0.27)
ring_right = columns[-1] + UNIT_W + HEAD + 0.2
ring_bottom = 0.3
bottom_dummies = ring_bottom + TAP + 0.27
main_rows = bottom_dummies + DUMMY_ROW + 0.27
top_dummies = main_rows + 3 * SD + 2 * UNIT_L + 0.27
ring_top = top_dummies + DUMMY_ROW + 0.27

canvas.tap("p", ring_left, ring_bottom, ring_right + TAP, ring_bottom + TAP)
canvas.tap("p", ring_left, ring_top, ring_right + TAP, ring_top + TAP)
canvas.tap("p", ring_left, ring_bottom, ring_left + TAP, ring_top + TAP, trim=TAP + 0.2)
canvas.tap("p", ring_right, ring_bottom, ring_right + TAP, ring_top + TAP, trim=TAP + 0.2)

main = [Stack(canvas, "n", x, main_rows, UNIT_W, [UNIT_L, UNIT_L], along="y", poly=False) for x in columns]
dummy_rows = [[Stack(canvas, "n", x, y, UNIT_W, [UNIT_L], along="y", poly=False) for x in columns]
              for y in (bottom_dummies, top_dummies)]
lower_gate = (main_rows + SD, main_rows + SD + UNIT_L)
upper_gate = (main_rows + 2 * SD + UNIT_L, main_rows + 2 * SD + 2 * UNIT_L)
gate_contacts = defaultdict(list)


def bar(first, last, gate, net, sides):
    x0 = columns[first] - (HEAD if "low" in sides else ENDCAP)
    x1 = columns[last] + UNIT_W + (HEAD if "high" in sides else ENDCAP)
    canvas.box("poly", x0, gate[0], x1, gate[1])
    middle = (gate[0] + gate[1]) / 2
    for side, x in (("low", x0 + HEAD - 0.325), ("high", x1 - HEAD + 0.325)):
        if side in sides:
            canvas.poly_contact(x, middle, "x")
            gate_contacts[net].append((x, middle))


for first, last, net, sides in UPPER_BARS:
    bar(first, last, upper_gate, net, sides)
for first, last, net, sides in LOWER_BARS:
    bar(first, last, lower_gate, net, sides)
for y in (bottom_dummies, top_dummies):
    bar(0, len(columns) - 1, (y + SD, y + SD + UNIT_L), "VSS", "low")

# The lower UNIT bar has no contact of its own: poly beside the UNIT block joins it to the upper one.
for x in (columns[8] - HEAD, columns[28] + UNIT_W + 0.1):
    canvas.box("poly", x, lower_gate[0], x + HEAD - 0.1, upper_gate[1])
canvas.box("poly", columns[8] - HEAD, lower_gate[0], columns[8], lower_gate[1])
canvas.box("poly", columns[28] + UNIT_W, lower_gate[0], columns[28] + UNIT_W + HEAD, lower_gate[1])

# VSS in li: shared sources, dummies, their gate contacts, ring
ring_li = (ring_left + TAP / 2 - CONTACT / 2, ring_right + TAP / 2 + CONTACT / 2)
for y in [row[0].sd[k][1] for row in dummy_rows for k in (0, 1)]:
    canvas.li(ring_li[0], y - CONTACT / 2, ring_li[1], y + CONTACT / 2)

# The middle VSS line is broken at each series column, whose middle is OFFSET_HALF, and each piece
# is fed from the ring at its own end. The column's lower end reaches the bottom dummies' VSS line.
middle = main[0].sd[1][1]
ends = [ring_li[0]]
for c in SERIES:
    ends += [columns[c - 1] + UNIT_W + 0.005, columns[c + 1] - 0.005]
ends.append(ring_li[1])
for x0, x1 in zip(ends[::2], ends[1::2]):
    canvas.li(x0, middle - CONTACT / 2, x1, middle + CONTACT / 2)
for c in SERIES:
    canvas.li(columns[c] - 0.005, dummy_rows[0][c].sd[1][1] - CONTACT / 2, columns[c] + UNIT_W + 0.005,
              main[c].sd[0][1] + CONTACT / 2)
for end, first, last in ((0, 0, 3), (0, 33, 36), (2, 0, 0), (2, 36, 36)):
    y = main[0].sd[end][1]
    x0 = ring_li[0] if first == 0 else columns[first] - 0.005
    x1 = ring_li[1] if last == len(columns) - 1 else columns[last] + UNIT_W + 0.005
    canvas.li(x0, y - CONTACT / 2, x1, y + CONTACT / 2)
for x, y in gate_contacts.pop("VSS"):
    left = x < columns[10]
    canvas.li(ring_li[0] if left else x, y - CONTACT / 2, x if left else ring_li[1], y + CONTACT / 2)

# VSS rail and port on the bottom ring
canvas.box("met1", ring_left, ring_bottom + TAP / 2 - 0.2, ring_right + TAP, ring_bottom + TAP / 2 + 0.2)
for k in range(int((ring_right - ring_left) / 0.5)):
    canvas.centred("mcon", ring_left + 0.4 + k * 0.5, ring_bottom + TAP / 2, CONTACT, CONTACT)
canvas.pin("VSS", "met1", ring_left, ring_bottom + TAP / 2 - 0.2, ring_left + 1.0, ring_bottom + TAP / 2 + 0.2)

# Source straps
# The shared sources' li line is long and thin, so each column also takes its source straight down
# to the rail on met1, beside the lower drain's strap, which climbs the column on the other side.
# A series column's source is its lower end.
SOURCE_DX = 0.25
canvas.net = "VSS"
source_straps = []
for c, stack in enumerate(main):
    x, y = stack.sd[0 if c in SERIES else 1]
    canvas.mcon(x + SOURCE_DX, y)
    canvas.m1(x + SOURCE_DX, y, ring_bottom + TAP / 2)
    source_straps.append((x + SOURCE_DX, y))
canvas.net = None

# Bands
# NMOS band: tracks that the small devices reach from above lie on top, over those that only the
# UNIT block reaches, so straps from above never meet the array's drain straps.
array_band = Band(ring_top + TAP + 0.6,
                  ["BIT0", "BIT1", "BIT2", "BIT3", "BIT4", "OFFSET", "UNIT", "MIRROR", "VBN",
                   "TAIL", "SINK_TAP", "SINK_REF", "DIODE", "VSS"])
# FTAP and FREF run side by side, each with an empty slot and a VSS track beyond it, so both have
# the same neighbours and OFFSET lies behind the lower VSS track.
local_band = Band(array_band.top + 0.5,
                  ["VCN BIT4", "VTAP BIT3", "VREF BIT2", "GATE_TAP BIT1", "GATE_REF BIT0", "OFFSET", "VSS@3", "",
                   "FTAP", "FREF", "", "VSS@4"])
left_rail = local_band.top + 0.35
n_row = left_rail + TAP + 0.85
# The switches' gate nets need two CAL and two VSS tracks here, so that no strap from the NMOS
# stack below meets one from the PMOS stack above.
zone_band = Band(n_row + 1.5 + 0.5,
                 ["OUT", "VSS@2 D0", "VDD D1", "VSS D2", "CAL@2 D3", "CAL_B D4", "CAL CAL@3"])
p_row = zone_band.top + 0.65
left_well_tap = p_row + 2.0 + 0.85
# CAL reaches the offset slice on the lowest track here, more than 2 um above the input pair, so
# that no logic edge couples into the pair's gates or drains. FTAP and FREF sit between empty slots.
pmos_band = Band(left_well_tap + TAP + 0.45,
                 ["CAL", "VDD", "VCP", "GATE_TAP", "GATE_REF", "", "FTAP", "FREF", "", "MIRROR", "UNIT", "VBP"])

# Cascodes
# Each pair side by side, PMOS on FTAP and FREF over NMOS on SINK_TAP and SINK_REF, with DIODE and
# OUT straight between them.
CASCODE_X = (1.2, 2.83)
casp = [Stack(canvas, "p", x, p_row, 2.0, [0.5], heads=["high"]) for x in CASCODE_X]
casn = [Stack(canvas, "n", x, n_row, 1.5, [0.5], heads=["low"]) for x in CASCODE_X]
canvas.tap("p", 0.8, left_rail, 11.0, left_rail + TAP)
canvas.tap("n", 0.8, left_well_tap, 11.0, left_well_tap + TAP)

# CAL inverter
# One poly line from the NMOS to the PMOS, which also joins the two CAL tracks.
CAL_X = 4.9
cal_n = Stack(canvas, "n", CAL_X, n_row, 0.42, [0.15], poly=False, sd=0.7)
cal_p = Stack(canvas, "p", CAL_X, p_row, 0.84, [0.15], poly=False, sd=0.7)
cal_gate = [(cal_n.gate[0][0] + 0.075, zone_band.y[track]) for track in ("CAL", "CAL@2")]
canvas.box("poly", cal_gate[0][0] - 0.075, n_row - ENDCAP, cal_gate[0][0] + 0.075, p_row + 0.84 + ENDCAP)
for point in cal_gate:
    canvas.centred("poly", *point, 0.27, CONTACT + 0.16)
    canvas.poly_contact(*point, "y")
cal_out = cal_n.sd[1][0]
canvas.li(cal_out - CONTACT / 2, n_row + 0.03, cal_out + CONTACT / 2, p_row + 0.755)

# Input switches
# Matching: one low-threshold stack a type, terminals VTAP, GATE_TAP, VREF, GATE_REF, VREF and
# devices tap, short, ref, dummy. Each gate node sits between a switch held on and one held off,
# so both see the same junctions. The NMOS and PMOS stacks line up, terminals joined in li.
SWITCH_X = 7.0
switch_n = Stack(canvas, "nlvt", SWITCH_X, n_row, 0.42, [0.5] * 4, heads=["high"] * 4)
switch_p = Stack(canvas, "plvt", SWITCH_X, p_row, 0.84, [0.5] * 4, heads=["low"] * 4)
for x, _ in switch_n.sd:
    canvas.li(x - CONTACT / 2, n_row + 0.03, x + CONTACT / 2, p_row + 0.755)

# Input pair
# Matching: each W=8 device is four W=2 L=1 fingers, ABBA in the upper row over BAAB in the lower
# one (A on GATE_TAP, B on GATE_REF), so both centroids fall on the block's centre. All eight
# sources are one TAIL node between the rows. A dummy finger on VSS closes each row end.
PAIR_X = 13.6
pair_lower = local_band.top + 3.0
pair_upper = pair_lower + 2.8
pair = {}
pair_dummies = []
for row, y, side in (("lower", pair_lower, "low"), ("upper", pair_upper, "high")):
    x = PAIR_X + TAP + 0.27
    left_dummy = Stack(canvas, "n", x, y, 2.0, [1.0], heads=[side])
    pair[row] = Stack(canvas, "n", left_dummy.high[0] + 0.27, y, 2.0, [1.0] * 4, heads=[side] * 4)
    right_dummy = Stack(canvas, "n", pair[row].high[0] + 0.27, y, 2.0, [1.0], heads=[side])
    pair_dummies += [left_dummy, right_dummy]
    for dummy, tap_x in ((left_dummy, PAIR_X), (right_dummy, right_dummy.high[0] + 0.27)):
        head_y = dummy.head[0][1]
        canvas.li(min(tap_x, dummy.low[0]), min(y + 0.2, head_y - 0.18),
                  max(tap_x + TAP, dummy.high[0]), max(y + 1.8, head_y + 0.18))
pair_right = pair["upper"].high[0] + 0.27 + 1.68 + 0.27
# closed ring, clear of the gate contacts above and below the rows
ring_low, ring_high = pair_lower - 0.75 - TAP, pair_upper + 2.0 + 0.75
canvas.tap("p", PAIR_X, ring_low, pair_right + TAP, ring_low + TAP)
canvas.tap("p", PAIR_X, ring_high, pair_right + TAP, ring_high + TAP)
for x in (PAIR_X, pair_right):
    canvas.tap("p", x, ring_low, x + TAP, ring_high + TAP, trim=TAP + 0.2)

# Steering and bit inverters
# A slice a bit: the steering pair (FREF, D, BIT, D_B, FTAP) and above the zone band the bit's
# inverter, its gate over the steering gate that it shares and its output over the other one.
# The offset unit's slice is mirrored, since it steers to FTAP while CAL is high.
SLICES = ["offset", "b0", "b1", "b2", "b3", "b4"]
SLICE_X, SLICE_PITCH = 26.0, 2.5
steer_row = local_band.top + 0.5
inverter_rail = zone_band.top + 0.35
inverter_n = inverter_rail + TAP + 0.27
inverter_p = inverter_n + 0.42 + 0.7
inverter_tap = inverter_p + 0.84 + 0.27
slice_end = SLICE_X + len(SLICES) * SLICE_PITCH
canvas.tap("p", SLICE_X - 0.4, inverter_rail, slice_end + 0.4, inverter_rail + TAP)
canvas.tap("n", SLICE_X - 0.4, inverter_tap, slice_end + 0.4, inverter_tap + TAP)
steering, inverters = [], []
for k in range(len(SLICES)):
    x = SLICE_X + k * SLICE_PITCH
    steering.append(Stack(canvas, "n", x, steer_row, 0.42, [0.5, 0.5], heads=["high", "high"]))
    n = Stack(canvas, "n", x - 0.035, inverter_n, 0.42, [0.15], poly=False, sd=0.55)
    Stack(canvas, "p", x - 0.035, inverter_p, 0.84, [0.15], poly=False, sd=0.55)
    gate = (n.gate[0][0] + 0.075, inverter_n + 0.42 + 0.35)
    canvas.box("poly", gate[0] - 0.075, inverter_n - ENDCAP, gate[0] + 0.075, inverter_p + 0.84 + ENDCAP)
    canvas.centred("poly", *gate, 0.27, CONTACT + 0.16)
    canvas.poly_contact(*gate, "y")
    drain_x, source_x = n.sd[1][0], n.sd[0][0]
    canvas.li(drain_x - CONTACT / 2, inverter_n + 0.03, drain_x + CONTACT / 2, inverter_p + 0.755)
    canvas.li(drain_x - CONTACT / 2, gate[1] - CONTACT / 2, drain_x + 0.49 + CONTACT / 2, gate[1] + CONTACT / 2)
    canvas.li(source_x - CONTACT / 2, inverter_rail + 0.1, source_x + CONTACT / 2, inverter_n + 0.3)
    canvas.li(source_x - CONTACT / 2, inverter_p + 0.5, source_x + CONTACT / 2, inverter_tap + 0.2)
    inverters.append({"in": gate, "out": (drain_x + 0.49, gate[1])})

# PMOS row
# Matching: the folding sources in T R R T order five times (T on FTAP, R on FREF), so both halves
# share one centroid, closed at both ends by a dummy at the same pitch, then the DAC mirror as diode,
# output, diode, and a last dummy. All W=2 L=4, sources up to the well tap, drains down to the PMOS
# band. The folding row's dummies share its VBP gate, because a gate of their own would need a
# wider gap than the row's pitch. They are in the schematic, drain and source on VDD.
PMOS = (["fold_dummy"] + "fold_tap fold_ref fold_ref fold_tap".split() * 5
        + ["fold_dummy", "mirror_diode", "mirror_out", "mirror_diode", "dummy"])
PMOS_DRAIN = {"fold_tap": "FTAP", "fold_ref": "FREF", "mirror_diode": "MIRROR", "mirror_out": "UNIT"}
assert [PMOS.count(k) for k in ("fold_tap", "fold_ref", "mirror_diode", "mirror_out", "fold_dummy")] == [10, 10, 2, 1, 2]
PMOS_BARS = [(0, 21, "VBP", "low"), (22, 24, "MIRROR", "low"), (25, 25, "VDD", "high")]
PMOS_GAPS = {21: 0.85, 24: 0.47}
PMOS_W = 2.0
pmos_row = pmos_band.top + 0.5
pmos_columns = []
x = 1.2
for c in range(len(PMOS)):
    pmos_columns.append(x)
    x += PMOS_W + PMOS_GAPS.get(c, 0.27)
pmos = [Stack(canvas, "p", x, pmos_row, PMOS_W, [UNIT_L], along="y", poly=False) for x in pmos_columns]
pmos_gate = (pmos_row + SD, pmos_row + SD + UNIT_L)
well_tap = pmos_row + 2 * SD + UNIT_L + 0.27
width = pmos_columns[-1] + PMOS_W + HEAD + 1.0
height = well_tap + TAP + 0.3
canvas.tap("n", 0.6, well_tap, width - 0.6, well_tap + TAP)
pmos_contacts = defaultdict(list)
for first, last, net, side in PMOS_BARS:
    x0 = pmos_columns[first] - (HEAD if side == "low" else ENDCAP)
    x1 = pmos_columns[last] + PMOS_W + (HEAD if side == "high" else ENDCAP)
    canvas.box("poly", x0, pmos_gate[0], x1, pmos_gate[1])
    point = (x0 + HEAD - 0.325 if side == "low" else x1 - HEAD + 0.325, sum(pmos_gate) / 2)
    canvas.poly_contact(*point, "x")
    pmos_contacts[net].append(point)

# VDD in li: sources, dummies, their gate contacts, well tap
canvas.li(pmos_columns[0] - 0.015, pmos[0].sd[1][1] - CONTACT / 2, pmos_columns[-1] + PMOS_W + 0.015,
          well_tap + 0.2)
# drain to source across each dummy, kept clear of the VBP gate contact beside the first one
for c, name in enumerate(PMOS):
    if name.endswith("dummy"):
        canvas.li(pmos_columns[c] + 0.25, pmos[c].sd[0][1] - CONTACT / 2, pmos_columns[c] + PMOS_W - 0.25,
                  pmos[c].sd[1][1])
for x, y in pmos_contacts.pop("VDD"):
    canvas.li(x - CONTACT / 2, y, x + CONTACT / 2, well_tap + 0.2)
    column = pmos_columns[0] if x < pmos_columns[0] else pmos_columns[-1] + PMOS_W
    canvas.li(min(x, column), y - CONTACT / 2, max(x, column), y + CONTACT / 2)

# VDD rail and port on the well tap
canvas.box("met1", 0.6, well_tap + TAP / 2 - 0.2, width - 0.6, well_tap + TAP / 2 + 0.2)
for k in range(int((width - 1.6) / 0.5)):
    canvas.centred("mcon", 1.1 + k * 0.5, well_tap + TAP / 2, CONTACT, CONTACT)
canvas.pin("VDD", "met1", 0.6, well_tap + TAP / 2 - 0.2, 1.6, well_tap + TAP / 2 + 0.2)


# Net list
def top(stack, k):
    return (stack.sd[k][0], stack.high[1] - 0.25)


def bottom(stack, k):
    return (stack.sd[k][0], stack.low[1] + 0.25)


# array drains and gates
for c in range(len(columns)):
    lower, upper = DRAIN[LOWER[c]], DRAIN[UPPER[c]]
    if lower != "VSS":
        connect(lower, strap(main[c].sd[0], array_band, dx=-0.25))
    if upper != "VSS":
        connect(upper, strap(main[c].sd[2], array_band, dx=0.25))
for net, points in gate_contacts.items():
    connect(net, *(strap(point, array_band) for point in points))
for x in (ring_left + TAP / 2, ring_right + TAP / 2):
    connect("VSS", strap((x, ring_top - 0.6), array_band))
connect("VBN", edge_pin(array_band, "left"))

# DAC nets past the array's right end, up to the local band and the PMOS band
SPINE_X = ring_right + 1.5
for k, net in enumerate(["BIT4", "BIT3", "BIT2", "BIT1", "BIT0", "OFFSET"]):
    connect(net, spine(SPINE_X + k * TRACK_PITCH, array_band, local_band))
connect("MIRROR", spine(pmos_columns[-1] + 0.5, array_band, pmos_band))
connect("UNIT", spine(pmos_columns[-1] + 1.0, array_band, pmos_band))

# cascodes
connect("VCP", *(strap(device.head[0], pmos_band) for device in casp), edge_pin(pmos_band, "left"))
connect("VCN", *(strap(device.head[0], local_band) for device in casn), edge_pin(local_band, "left"))
connect("FTAP", strap(top(casp[0], 0), pmos_band))
connect("FREF", strap(top(casp[1], 0), pmos_band))
connect("SINK_TAP", strap(bottom(casn[0], 0), array_band))
connect("SINK_REF", strap(bottom(casn[1], 0), array_band))
diode_x, out_x = casn[0].sd[1][0], casn[1].sd[1][0]
connect("DIODE", strap(bottom(casn[0], 1), array_band), contact(top(casp[0], 1)),
        wire("met1", diode_x - WIRE / 2, n_row, diode_x + WIRE / 2, p_row + 1.75))
connect("OUT", contact(bottom(casn[1], 1)), contact(top(casp[1], 1)), spine(out_x, zone_band, zone_band),
        wire("met1", out_x - WIRE / 2, n_row, out_x + WIRE / 2, p_row + 1.75), edge_pin(zone_band, "left"))

# supplies of the left side
connect("VSS", strap((4.4, left_rail + TAP / 2), array_band), spine(4.4, array_band, zone_band),
        spine(4.4, zone_band, zone_band, "VSS", "VSS@2"))
connect("VDD", strap((4.4, left_well_tap + TAP / 2), pmos_band), spine(6.75, zone_band, pmos_band))

# CAL inverter
connect("CAL", stacked(cal_gate[0], zone_band), stacked(cal_gate[1], zone_band, "CAL@2"),
        edge_pin(zone_band, "left"))
connect("CAL_B", stacked((cal_out, zone_band.y["CAL_B"]), zone_band))
connect("VSS", strap(cal_n.sd[0], zone_band, track="VSS@2"))
connect("VDD", strap(cal_p.sd[0], zone_band))

# input switches: gates to the zone band, terminals down to the local band
for k, (n_gate, p_gate) in enumerate([("CAL_B", "CAL"), ("CAL@2", "CAL_B"), ("VDD", "VSS"), ("VSS@2", "VDD")]):
    connect(n_gate.split("@")[0], strap(switch_n.head[k], zone_band, track=n_gate))
    connect(p_gate.split("@")[0], strap(switch_p.head[k], zone_band, track=p_gate))
for k, net in enumerate(["VTAP", "GATE_TAP", "VREF", "GATE_REF", "VREF"]):
    connect(net, strap(switch_n.sd[k], local_band))
connect("VTAP", edge_pin(local_band, "left"))
connect("VREF", edge_pin(local_band, "left"))

# input pair, its two bands joined on its left, with CAL's climb to the PMOS band beside them
for k, net in enumerate(["FTAP", "FREF", "GATE_TAP", "GATE_REF"]):
    connect(net, spine(pmos[4].sd[0][0] + (k + 1) * TRACK_PITCH, local_band, pmos_band))
# CAL climbs one track further out, behind a VDD stub that shields the FTAP spine from it. On its
# way to the offset slice CAL's track is crossed by the FTAP and FREF spines and the upper row's
# drain straps, two FTAP and one FREF, so it also runs back left over FREF's cascode strap, which
# gives both nets the same crossings.
CAL_CLIMB_X = pmos[4].sd[0][0] - TRACK_PITCH
connect("CAL", spine(CAL_CLIMB_X, zone_band, pmos_band),
        wire("met2", casp[1].sd[0][0] - 0.5, pmos_band.y["CAL"] - WIRE / 2, CAL_CLIMB_X, pmos_band.y["CAL"] + WIRE / 2))
connect("VDD", drop((pmos[4].sd[0][0], zone_band.y["CAL"] - WIRE / 2), pmos_band))
upper, lower = pair["upper"], pair["lower"]
# upper row ABBA: outer drains on FTAP, middle drain on FREF
connect("FTAP", strap(top(upper, 0), pmos_band), strap(top(upper, 4), pmos_band))
connect("FREF", strap(top(upper, 2), pmos_band))
connect("GATE_TAP", strap(upper.head[0], pmos_band), strap(upper.head[3], pmos_band))
connect("GATE_REF", strap(upper.head[1], pmos_band), strap(upper.head[2], pmos_band))
# lower row BAAB: outer drains on FREF, middle drain on FTAP
connect("FREF", strap(bottom(lower, 0), local_band), strap(bottom(lower, 4), local_band))
connect("FTAP", strap(bottom(lower, 2), local_band))
connect("GATE_REF", strap(lower.head[0], local_band), strap(lower.head[3], local_band))
connect("GATE_TAP", strap(lower.head[1], local_band), strap(lower.head[2], local_band))
# one tail node between the rows, then down to the tail units
gap = pair_lower + 2.4
connect("TAIL", strap(bottom(upper, 1), array_band), contact(top(lower, 1)),
        contact(bottom(upper, 3)), contact(top(lower, 3)),
        wire("met1", upper.sd[1][0] - WIRE / 2, gap - WIRE / 2, upper.sd[3][0] + WIRE / 2, gap + WIRE / 2),
        wire("met1", upper.sd[3][0] - WIRE / 2, pair_lower + 1.75, upper.sd[3][0] + WIRE / 2, pair_upper + 0.25))
for x in (PAIR_X + TAP / 2, pair_right + TAP / 2):
    connect("VSS", strap((x, pair_lower + 0.5), array_band))
# the shields beside FTAP and FREF, fed where VSS straps cross the local band
for x in (PAIR_X + TAP / 2, pair_right + TAP / 2, slice_end + 0.1):
    connect("VSS", spine(x, local_band, array_band, "VSS@3", "VSS"), spine(x, local_band, array_band, "VSS@4", "VSS"))

# steering and bit inverters
# source, control and its complement; the DAC has a CAL inverter of its own
CONTROL = {"offset": ("OFFSET", "CAL", "TRIM_CAL_B"), "b0": ("BIT0", "D0", "D0_B"), "b1": ("BIT1", "D1", "D1_B"),
           "b2": ("BIT2", "D2", "D2_B"), "b3": ("BIT3", "D3", "D3_B"), "b4": ("BIT4", "D4", "D4_B")}
for name, stack, inverter in zip(SLICES, steering, inverters):
    source, control, complement = CONTROL[name]
    first, last = ("FTAP", "FREF") if name == "offset" else ("FREF", "FTAP")
    connect(first, strap(stack.sd[0], local_band))
    connect(source, strap(stack.sd[1], local_band))
    connect(last, strap(stack.sd[2], local_band))
    if control == "CAL":
        # the offset slice takes CAL from the PMOS band, down a spine over its own straps
        connect("CAL", strap(stack.head[0], zone_band, track="CAL@3"), strap(inverter["in"], zone_band, track="CAL@3"),
                spine(stack.head[0][0], zone_band, pmos_band, "CAL@3", "CAL"))
    else:
        connect(control, strap(stack.head[0], zone_band), strap(inverter["in"], zone_band),
                edge_pin(zone_band, "right"))
    x, y = stack.head[1]
    connect(complement, contact(inverter["out"]), contact(stack.head[1]),
            wire("met1", x - WIRE / 2, y, x + WIRE / 2, inverter["out"][1]))
connect("VSS", strap((slice_end + 0.1, inverter_rail + TAP / 2), array_band))
connect("VDD", strap((slice_end + 0.1, inverter_tap + TAP / 2), pmos_band))

# PMOS row; a drain strap may slide along its 2 um contact, here onto the pair's FREF strap below
PMOS_SHIFT = {7: 0.34}
for c, name in enumerate(PMOS):
    if not name.endswith("dummy"):
        connect(PMOS_DRAIN[name], strap(pmos[c].sd[0], pmos_band, dx=PMOS_SHIFT.get(c, 0.0)))
for net, points in pmos_contacts.items():
    connect(net, *(strap(point, pmos_band) for point in points))
connect("VBP", edge_pin(pmos_band, "left"))
connect("VDD", drop((width - 0.9, well_tap + TAP / 2), pmos_band))

wiring.draw(0.0, width)
canvas.check_routing()
layout = db.Layout()
layout.dbu = 0.001
canvas.finish(layout, layout.create_cell("ew_core"))

if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ew_core.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"ew_core: {width:.2f} by {height:.2f} um")
