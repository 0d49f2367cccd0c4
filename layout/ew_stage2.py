#!/usr/bin/env python3
"""Draw ew_stage2, the comparator's second stage, into build/gds/ew_stage2.gds."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import CONTACT, ENDCAP, SD, TAP, WIRE, Canvas, Stack, devices  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "ew_stage2.spice"


DEVICES = devices(NETLIST, "ew_stage2")


def size(name):
    values = DEVICES[name][2]
    return values["w"], values["l"]


# The gain device and the NMOS half of the buffer share one strip, and the buffer's gate runs
# straight up into its PMOS half, so these sizes must pair up.
GAIN_W, GAIN_L = size("Xgain")
BUFFER_N_W, BUFFER_L = size("Xbuffer_n")
BUFFER_P_W, BUFFER_P_L = size("Xbuffer_p")
LOAD_W, LOAD_L = size("Xload1")
assert GAIN_W == BUFFER_N_W and BUFFER_L == BUFFER_P_L and size("Xload2") == (LOAD_W, LOAD_L)

OUTPUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ew_stage2.gds")
canvas = Canvas()

# rows, bottom to top
X0 = 0.4
substrate_tap = 0.3
n_row = substrate_tap + TAP + 0.85
gap = n_row + GAIN_W + 0.35
p_row = n_row + GAIN_W + 0.7
well_tap = p_row + BUFFER_P_W + 0.3
load_row = well_tap + TAP + 0.35

# NMOS strip: STAGE, gain gate IN, VSS, buffer gate STAGE, CMP
strip = Stack(canvas, "n", X0, n_row, GAIN_W, [GAIN_L, BUFFER_L], heads=["low", None])

# buffer PMOS under the same gate, CMP straight above CMP
buffer_x = strip.gate[1][0] - SD
buffer_p = Stack(canvas, "p", buffer_x, p_row, BUFFER_P_W, [BUFFER_L], poly=False)
gate_x0, gate_x1 = strip.gate[1][0], strip.gate[1][2]
canvas.box("poly", gate_x0, n_row - ENDCAP, gate_x1, p_row + BUFFER_P_W + ENDCAP)
gate_contact = ((gate_x0 + gate_x1) / 2, gap)
canvas.poly_contact(*gate_contact, "y")

# Load PMOS pair with the drains at the ends, so the left drain sits over the gain drain
load = Stack(canvas, "p", X0, load_row, LOAD_W, [LOAD_L, LOAD_L], heads=["high", "high"])
right = load.high[0]

# taps
canvas.tap("p", X0, substrate_tap, strip.high[0], substrate_tap + TAP)
canvas.tap("n", X0 + 0.65, well_tap, right, well_tap + TAP)


def rail(net, y, x0, x1):
    """met1 over a tap strip from x0 to x1, run out to the left edge."""
    canvas.net = net
    canvas.box("met1", 0.0, y - 0.2, x1, y + 0.2)
    for k in range(int((x1 - x0 - 0.7) / 0.5) + 1):
        canvas.centred("mcon", x0 + 0.35 + k * 0.5, y, CONTACT, CONTACT)
    canvas.pin(net, "met1", 0.0, y - 0.2, 0.5, y + 0.2)


def li_line(x0, y0, x1, y1):
    canvas.li(min(x0, x1) - CONTACT / 2, min(y0, y1) - CONTACT / 2,
              max(x0, x1) + CONTACT / 2, max(y0, y1) + CONTACT / 2)


def m1_line(x0, y, x1):
    canvas.box("met1", min(x0, x1), y - WIRE / 2, max(x0, x1), y + WIRE / 2)


# supplies
ground_y = substrate_tap + TAP / 2
supply_y = well_tap + TAP / 2
canvas.net = "VSS"
li_line(strip.sd[1][0], strip.sd[1][1], strip.sd[1][0], ground_y)
rail("VSS", ground_y, X0, strip.high[0])
canvas.net = "VDD"
li_line(buffer_p.sd[0][0], buffer_p.sd[0][1], buffer_p.sd[0][0], supply_y)
li_line(load.sd[1][0], load.sd[1][1], load.sd[1][0], supply_y)
rail("VDD", supply_y, X0 + 0.65, right)

# IN: the gain gate's contact, met1 straight out to the left edge
canvas.net = "IN"
in_point = strip.head[0]
canvas.mcon(*in_point)
m1_line(0.0, in_point[1], in_point[0])
canvas.pin("IN", "met1", 0.0, in_point[1] - WIRE / 2, 0.5, in_point[1] + WIRE / 2)

# STAGE: gain drain, buffer gate, both load drains
canvas.net = "STAGE"
stage_x = strip.sd[0][0]
li_line(stage_x, strip.sd[0][1], stage_x, load.sd[0][1])
li_line(stage_x, gap, gate_contact[0], gap)
stage_y = load.sd[0][1]
canvas.mcon(stage_x, stage_y)
canvas.mcon(load.sd[2][0], stage_y)
m1_line(stage_x, stage_y, load.sd[2][0])

# CMP: both buffer drains in li, met1 out to the left edge across the gap
canvas.net = "CMP"
cmp_x = strip.sd[2][0]
assert abs(cmp_x - buffer_p.sd[1][0]) < 1e-6
li_line(cmp_x, strip.sd[2][1], cmp_x, buffer_p.sd[1][1])
canvas.mcon(cmp_x, gap)
m1_line(0.0, gap, cmp_x)
canvas.pin("CMP", "met1", 0.0, gap - WIRE / 2, 0.5, gap + WIRE / 2)

# VBP: both load gate contacts, met1 out to the left edge
canvas.net = "VBP"
vbp_y = load.head[0][1]
for point in load.head:
    canvas.mcon(*point)
m1_line(0.0, vbp_y, load.head[1][0])
canvas.pin("VBP", "met1", 0.0, vbp_y - WIRE / 2, 0.5, vbp_y + WIRE / 2)
canvas.net = None

canvas.check_routing()
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("ew_stage2")
canvas.finish(layout, cell)
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
box = cell.bbox()
print(f"ew_stage2: {box.width() / 1000:.2f} by {box.height() / 1000:.2f} um")
