#!/usr/bin/env python3
"""Draw ew_bias and its three parts (ew_bias_loop, ew_bias_start, ew_bias_cascode) into build/gds/ew_bias.gds."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (CONTACT, TAP, TRACK_PITCH, WIRE, Band, Canvas, Mim, Resistor, Stack,  # noqa: E402
                 Wiring, devices, drop, edge_pin, strap, wire)

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "ew_bias.spice"
KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p", "sky130_fd_pr__pfet_01v8_lvt": "plvt"}


# unit geometry
TAP_GAP = 0.4           # tap strip to the diffusion above it
STRIP_GAP = 3.0         # between strips in a row, so that wells of different nets stay apart
STRIPE_PITCH = 1.0      # resistor stripes
RAIL_GAP = 0.8          # substrate rail to the nearest stripe
COLUMN_PITCH = 0.6      # met1 columns that bring resistor ends down to the band


class Part:
    """One leaf cell: a row of device strips over their taps, a band of met2 tracks above, and
    optionally an array of resistor stripes above the band."""

    def __init__(self, name, tracks):
        self.name = name
        self.devices = devices(NETLIST, name)
        self.canvas = Canvas()
        self.wiring = Wiring(self.canvas)
        self.row = 1.0 + TAP + TAP_GAP
        # an empty slot between tracks keeps the bias lines' coupling low
        self.band = Band(self.row + 2.0 + 1.2, [slot for track in tracks for slot in (track, "")][:-1])
        self.x = 0.0
        self.right = 0.0
        self.used = set()
        self.strips, self.arrays = [], []

    def strip(self, kind, tap, plan, space=STRIP_GAP, mirror=False):
        """A diffusion strip of devices in the order given, each an instance name or "dummy", space to
        the right of the last one. mirror draws the strip right to left.

        Adjacent devices share a stripe, so each is turned so that its terminal on the shared stripe
        matches. A dummy closes an end of the strip: it takes its neighbour's length and has drain,
        gate and source on the net of the stripe that it shares, so that LVS drops it.
        """
        real = [entry for entry in plan if entry != "dummy"]
        assert plan[plan.index(real[0]):plan.index(real[-1]) + 1] == real, "dummies only at the strip's ends"
        width = None
        lengths, gate_nets, stripes = [], [], []
        for k, entry in enumerate(real):
            nodes, model, sizes = self.devices[entry]
            drain, gate, source, body = nodes
            assert KINDS[model] == kind, f"{entry} is not {kind}"
            assert body == (tap if kind != "n" else "VSS"), f"{entry} has its body on {body}"
            assert width in (None, sizes["w"]), f"{entry} is not as wide as its strip"
            width = sizes["w"]
            lengths.append(sizes["l"])
            gate_nets.append(gate)
            shared = self.devices[real[k + 1]][0][:3:2] if k + 1 < len(real) else None
            if stripes:
                assert stripes[-1] in (drain, source), f"{entry} shares no stripe with its neighbour"
                ends = (stripes[-1], source if stripes[-1] == drain else drain)
            elif plan[0] == "dummy" and tap in (drain, source) and \
                    (shared is None or (source if tap == drain else drain) in shared):
                # a leading dummy on the tap's net where the order allows it
                ends = (tap, source if tap == drain else drain)
            elif shared and source in shared:
                ends = (drain, source)
            else:
                ends = (source, drain)
            if not stripes:
                stripes.append(ends[0])
            stripes.append(ends[1])
            self.used.add(entry)
        leading = plan.index(real[0])
        trailing = len(plan) - 1 - plan.index(real[-1])
        stripes = [stripes[0]] * leading + stripes + [stripes[-1]] * trailing
        gate_nets = [stripes[0]] * leading + gate_nets + [stripes[-1]] * trailing
        lengths = [lengths[0]] * leading + lengths + [lengths[-1]] * trailing
        if mirror:
            stripes, gate_nets, lengths = stripes[::-1], gate_nets[::-1], lengths[::-1]
        x = self.x + space
        canvas = self.canvas
        canvas.net = None
        stack = Stack(canvas, kind, x, self.row, width, lengths, heads=["high"] * len(lengths))
        tap_y = self.row - TAP_GAP - TAP
        canvas.tap("p" if kind == "n" else "n", x, tap_y, stack.high[0], tap_y + TAP)
        for point, net in zip(stack.sd, stripes):
            if net == tap:
                canvas.net = net
                canvas.li(point[0] - CONTACT / 2, tap_y + TAP / 2 - CONTACT / 2, point[0] + CONTACT / 2, point[1])
                canvas.net = None
            self.wiring.connect(net, strap(point, self.band))
        for point, net in zip(stack.head, gate_nets):
            self.wiring.connect(net, strap(point, self.band))
        self.x = stack.high[0]
        self.right = max(self.right, stack.high[0])
        self.strips.append((tap, plan[::-1] if mirror else list(plan), stack, stripes))
        return stack

    def resistors(self, chains, x):
        """Stripes along x above the band, bottom to top: a dummy, each chain's units, a dummy.

        A chain lists its nodes in order. Its first unit runs left to right, the next right to left,
        and so on, joined at alternate ends. A chain's end terminals come out sideways to a met1
        column of their own and go down to the band; lower stripes take the inner columns.
        """
        canvas, wiring = self.canvas, self.wiring
        canvas.net = None
        bottom_rail = self.band.top + 0.6
        first = bottom_rail + TAP + RAIL_GAP
        units = sum(len(chain) - 1 for chain in chains)
        stripes = [Resistor(canvas, x, first + k * STRIPE_PITCH, RESISTOR_W, RESISTOR_L, along="x")
                   for k in range(units + 2)]
        top_rail = stripes[-1].high[1] + RAIL_GAP
        x0, x1 = x - 0.3, stripes[0].high[0] + 0.3
        for y in (bottom_rail, top_rail):
            canvas.tap("p", x0, y, x1, y + TAP)

        # dummies: both heads on the rail beside them
        canvas.net = "VSS"
        for stripe, rail in ((stripes[0], bottom_rail), (stripes[-1], top_rail)):
            for end in stripe.end:
                canvas.m1(end[0], end[1], rail + TAP / 2)
        for y in (bottom_rail, top_rail):
            canvas.box("met1", x0, y + TAP / 2 - 0.2, x1, y + TAP / 2 + 0.2)
            for k in range(int((x1 - x0 - 0.7) / 0.5) + 1):
                canvas.centred("mcon", x0 + 0.35 + k * 0.5, y + TAP / 2, CONTACT, CONTACT)
        canvas.net = None
        wiring.connect("VSS", drop((x1 - 1.0, bottom_rail + TAP / 2), self.band))

        # units, and the ends that leave the array
        leaving = []
        k = 1
        for chain in chains:
            for unit, (low, high) in enumerate(zip(chain, chain[1:])):
                stripe = stripes[k]
                near, far = (stripe.end[0], stripe.end[1]) if unit % 2 == 0 else (stripe.end[1], stripe.end[0])
                if unit == 0:
                    leaving.append((low, near, k))
                if unit == len(chain) - 2:
                    leaving.append((high, far, k))
                else:
                    canvas.net = high
                    canvas.m1(far[0], far[1], stripes[k + 1].end[0 if far == stripe.end[0] else 1][1])
                    canvas.net = None
                k += 1

        left = sorted((item for item in leaving if item[1][0] < x + 5), key=lambda item: item[2])
        right = [item for item in leaving if item[1][0] >= x + 5]
        column = x - 1.0 - COLUMN_PITCH * len(left)
        # the top rail takes the outermost column
        wiring.connect("VSS", wire("met1", column - WIRE / 2, top_rail + TAP / 2 - 0.2, x0, top_rail + TAP / 2 + 0.2),
                       drop((column, top_rail + TAP / 2), self.band))
        for rank, (net, end, _) in enumerate(reversed(left)):
            place = column + (rank + 1) * COLUMN_PITCH
            wiring.connect(net, wire("met1", place - WIRE / 2, end[1] - WIRE / 2, end[0], end[1] + WIRE / 2),
                           drop((place, end[1]), self.band))
        for rank, (net, end, _) in enumerate(right):
            place = x1 + 1.0 + rank * COLUMN_PITCH
            wiring.connect(net, wire("met1", end[0], end[1] - WIRE / 2, place + WIRE / 2, end[1] + WIRE / 2),
                           drop((place, end[1]), self.band))
        self.right = max(self.right, x1 + 1.0 + len(right) * COLUMN_PITCH)
        self.top = top_rail + TAP
        for chain in chains:
            for low, high in zip(chain, chain[1:]):
                self.used.update(name for name, (nodes, model, sizes) in self.devices.items()
                                 if model.endswith("res_high_po") and set(nodes[:2]) == {low, high}
                                 and (sizes["w"], sizes["l"]) == (RESISTOR_W, RESISTOR_L))
        self.arrays.append((chains, stripes))
        return stripes

    def draw(self, layout, ports):
        missing = set(self.devices) - self.used
        assert not missing, f"{self.name}: not drawn: {sorted(missing)}"
        for net in ports:
            self.wiring.connect(net, edge_pin(self.band, "left"))
        width = self.right + 1.0
        self.wiring.draw(0.0, width)
        self.canvas.check_routing()
        cell = layout.create_cell(self.name)
        self.canvas.finish(layout, cell)
        return cell


# every poly unit of the block has one size, read from the netlist
UNITS = {(sizes["w"], sizes["l"]) for name in ("ew_bias_loop", "ew_bias_cascode")
         for nodes, model, sizes in devices(NETLIST, name).values() if model.endswith("res_high_po")}
assert len(UNITS) == 1, f"poly units of several sizes: {UNITS}"
(RESISTOR_W, RESISTOR_L), = UNITS
COLUMNS = 1.0 + COLUMN_PITCH * 6    # room left of the array for its columns
layout = db.Layout()
layout.dbu = 0.001
parts = {}

# Loop
# The sixteen ratio units share one strip in their own well on DEGEN, a dummy at each end. The two
# PMOS diodes have a strip each on VDD, mirror images at the same distance from both ends of the
# ratio strip, so their centroid is the ratio units' centroid. The NMOS diodes and sinks share a
# third strip in the order D S S D. Each diode's inner dummy sits on VBP (or VBN) with drain, gate
# and source on that one net, because the diode's drain is the stripe that it shares.
loop = Part("ew_bias_loop", ["VDD", "VSS", "VBN", "VBP", "SINK_GATE", "DEGEN"])
loop.x = COLUMNS + 1.0 - STRIP_GAP
ratio = [f"XMRATIO{k}" for k in range(1, 17)]
loop.strip("p", "VDD", ["dummy", "XMDIODE_P1", "dummy"])
loop.strip("p", "DEGEN", ["dummy", *ratio, "dummy"])
loop.strip("p", "VDD", ["dummy", "XMDIODE_P2", "dummy"], mirror=True)
loop.strip("n", "VSS", ["dummy", "XMDIODE_N1", "XMSINK1", "XMSINK2", "XMDIODE_N2", "dummy"])
loop.resistors([["DEGEN", "DEGEN2", "DEGEN1", "VDD"]], COLUMNS + 1.0)
parts["ew_bias_loop"] = loop.draw(layout, ["VDD", "VSS", "VBN", "VBP", "SINK_GATE"])

# Start-up
start = Part("ew_bias_start", ["VDD", "VSS", "VBN", "VBP", "START", "KICK"])
start.x = 1.0 - STRIP_GAP
start.strip("p", "VDD", ["XMCHARGE"])
start.strip("plvt", "VDD", ["XMDETECT"], space=1.0)
start.strip("n", "VSS", ["XMSENSE"])
start.strip("n", "VSS", ["XMKICK"], space=1.0)
start.strip("n", "VSS", ["XMLIFT"], space=1.0)
nodes, _, sizes = start.devices["XCSTART"]
mim = Mim(start.canvas, start.x + STRIP_GAP, start.band.top + 1.5, sizes["w"], sizes["l"], side="left")
start.wiring.connect(nodes[0], drop(mim.top, start.band))
start.wiring.connect(nodes[1], drop(mim.bottom, start.band))
start.used.add("XCSTART")
start.right = max(start.right, mim.right)
parts["ew_bias_start"] = start.draw(layout, ["VDD", "VSS", "VBN", "VBP"])

# Cascode gate voltages
cascode = Part("ew_bias_cascode", ["VDD", "VSS", "VBN", "VBP", "VCN", "VCP", "FOOT", "HEAD"])
cascode.x = COLUMNS + 1.0 - STRIP_GAP
cascode.strip("p", "VDD", ["XMSOURCE"])
cascode.strip("p", "VDD", ["XMCASC_P"], space=1.0)
cascode.strip("n", "VSS", ["XMCASC_N"])
cascode.strip("n", "VSS", ["XMSINK"], space=1.0)
foot = ["FOOT", *(f"FOOT{k}" for k in range(1, 12)), "VSS"]
head = ["HEAD", *(f"HEAD{k}" for k in range(11, 0, -1)), "VDD"]
cascode.resistors([foot, head], COLUMNS + 1.0)
parts["ew_bias_cascode"] = cascode.draw(layout, ["VDD", "VSS", "VBN", "VBP", "VCN", "VCP"])


# ew_bias: the parts stacked, their ports joined by met1 spines on the left
# Each part's port tracks run out to its left edge. A met2 stub carries each on to its net's spine,
# and the first stub of each net runs on to the cell's edge, where the port is labelled.
PORTS = ["VDD", "VSS", "VBN", "VBP", "VCN", "VCP"]
JOINS = {"SINK_GATE": "VBN"}
SPINE_X = {net: 0.8 + k * TRACK_PITCH * 1.5 for k, net in enumerate(PORTS)}
PART_X = SPINE_X[PORTS[-1]] + 1.5
top = layout.create_cell("ew_bias")
canvas = Canvas()
y = 0.0
reach, labelled = {}, set()
for name, ports in (("ew_bias_loop", ["VDD", "VSS", "VBN", "VBP", "SINK_GATE"]),
                    ("ew_bias_start", ["VDD", "VSS", "VBN", "VBP"]),
                    ("ew_bias_cascode", ["VDD", "VSS", "VBN", "VBP", "VCN", "VCP"])):
    cell = parts[name]
    box = cell.bbox()
    shift = y - box.bottom / 1000
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(round(PART_X * 1000), round(shift * 1000)))))
    band = {"ew_bias_loop": loop, "ew_bias_start": start, "ew_bias_cascode": cascode}[name].band
    for port in ports:
        net = JOINS.get(port, port)
        track = band.y[port] + shift
        canvas.net = net
        start_x = 0.0 if net not in labelled else SPINE_X[net] - 0.175
        canvas.box("met2", start_x, track - WIRE / 2, PART_X + 0.5, track + WIRE / 2)
        canvas.via(SPINE_X[net], track)
        reach.setdefault(net, []).append(track)
        if net not in labelled:
            canvas.pin(net, "met2", 0.0, track - WIRE / 2, 0.5, track + WIRE / 2)
            labelled.add(net)
    y += box.height() / 1000 + 2.0
for net, levels in reach.items():
    canvas.net = net
    canvas.m1(SPINE_X[net], min(levels), max(levels))
canvas.net = None
canvas.check_routing()
canvas.finish(layout, top)

OUTPUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ew_bias.gds")
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
for cell in (*parts.values(), top):
    box = cell.bbox()
    print(f"{cell.name}: {box.width() / 1000:.2f} by {box.height() / 1000:.2f} um")
