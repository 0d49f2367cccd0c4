#!/usr/bin/env python3
"""Draw ew_divider, the res_high_po string and its tap mux, into build/gds/ew_divider.gds."""

import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (CONTACT, ENDCAP, RES_HEAD, TAP, Band, Canvas, Resistor, Stack,  # noqa: E402
                 Wiring, edge_pin, spine, stacked, strap, subcircuits)

NETLIST = Path(__file__).resolve().parents[1] / "spice" / "ew_divider.spice"

GAP = 0.5               # between unit bodies
RING_GAP = 1.0          # ring to the dummies' bodies, over the 0.48 of poly.9
TRACK_CLEAR = 0.3       # between two tracks' ends in one slot
MUX_SD = 0.7            # wide stripes keep a gate strap clear of the stripe's strap


def read_netlist(path=NETLIST):
    """Units, their size and the mux devices of the ew_divider subcircuit."""
    units, devices = {}, {}
    for instance, nets, model, values in subcircuits(path)["ew_divider"][1]:
        if re.fullmatch(r"XR\d+", instance) and model == "sky130_fd_pr__res_high_po":
            high, low, body = nets
            units[int(instance[2:])] = {"high": high, "low": low, "body": body, "w": values["w"], "l": values["l"]}
        elif model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
            drain, gate, source, body = nets
            devices[instance] = {"kind": "n" if "nfet" in model else "p", "drain": drain, "gate": gate,
                                 "source": source, "body": body, "w": values["w"], "l": values["l"]}
        else:
            raise ValueError(f"{path}: device not understood: {instance} {model}")
    return units, devices


def node(index, count):
    if index == 0:
        return "VSS"
    return "VDD" if index == count else f"TAP{index}"


def height(net, count):
    """Units between VSS and the node."""
    if net in ("VSS", "VDD"):
        return 0 if net == "VSS" else count
    return int(net[3:])


class Divider:
    """What the drawing takes from the netlist: unit size and count, taps and mux devices."""

    def __init__(self, path=NETLIST):
        units, devices = read_netlist(path)
        self.count = len(units)
        if sorted(units) != list(range(1, self.count + 1)):
            raise ValueError("units are not numbered 1 to N")
        for index, unit in units.items():
            if (unit["low"], unit["high"]) != (node(index - 1, self.count), node(index, self.count)):
                raise ValueError(f"XR{index} is not in series order")
        sizes = {(unit["w"], unit["l"]) for unit in units.values()}
        if len(sizes) != 1:
            raise ValueError(f"units of more than one size: {sorted(sizes)}")
        self.w, self.l = sizes.pop()

        inverter = [d for d in devices.values() if d["drain"] == "TAP_FALL_B"]
        switches = [d for d in devices.values() if "VTAP" in (d["drain"], d["source"])]
        if len(inverter) != 2 or len(switches) != 4 or len(devices) != 6:
            raise ValueError("the mux is not one inverter and two transmission gates")
        self.inverter = {d["kind"]: d for d in inverter}
        self.switch = {}
        for device in switches:
            tap = device["source"] if device["drain"] == "VTAP" else device["drain"]
            self.switch.setdefault(tap, {})[device["kind"]] = device
        # the falling tap is the one passed while TAP_FALL is high
        fall = [tap for tap, pair in self.switch.items() if pair["n"]["gate"] == "TAP_FALL"]
        if len(fall) != 1 or len(self.switch) != 2:
            raise ValueError("no single falling tap")
        self.fall_net = fall[0]
        self.rise_net = next(tap for tap in self.switch if tap != self.fall_net)
        self.fall = int(self.fall_net[3:])
        self.rise = int(self.rise_net[3:])


def arrangement(count, rise, fall):
    """Kinds along the row: "lower" (VSS to the rising tap), "hysteresis" (between the taps) and
    "upper" (the falling tap to VDD), each with the row's middle as its centroid.

    The hysteresis units take the middle. Every other position pairs with its mirror image and both
    take one kind, except where the lower and upper counts left are both odd: then three pairs next
    to the hysteresis units are split crosswise, the lower kind at offsets +c, -a and -b and the
    upper kind at -c, +a and +b with c = a + b. The upper pairs are spread evenly through each half.
    """
    lower, hysteresis, upper = rise, fall - rise, count - fall
    if min(lower, hysteresis, upper) < 1:
        raise ValueError("the taps do not split the string into three groups")
    kinds = [None] * count
    middle = count // 2 if count % 2 else None
    # pairs from the middle outwards
    pairs = [(p, count - 1 - p) for p in range(count // 2 - 1, -1, -1)]

    # hysteresis units in the middle
    if hysteresis % 2:
        if middle is None:
            raise ValueError("an odd hysteresis group in an even row has no centre position")
        kinds[middle] = "hysteresis"
    for left, right in pairs[:hysteresis // 2]:
        kinds[left] = kinds[right] = "hysteresis"
    pairs = pairs[hysteresis // 2:]

    if middle is not None and kinds[middle] is None:
        if lower % 2 == upper % 2:
            raise ValueError("the lower and upper groups can't share the middle position")
        kinds[middle] = "lower" if lower % 2 else "upper"
        lower -= lower % 2
        upper -= upper % 2
    elif lower % 2 and upper % 2:
        if count % 2 == 0:
            raise ValueError("two odd groups in an even row have no common centroid")
        # the two innermost free pairs are a and b steps from the middle, and c = a + b
        step = hysteresis // 2 + 1
        a, b, c = pairs[0], pairs[1], pairs[step + 1]
        (a_left, a_right), (b_left, b_right), (c_left, c_right) = a, b, c
        kinds[c_right] = kinds[a_left] = kinds[b_left] = "lower"
        kinds[c_left] = kinds[a_right] = kinds[b_right] = "upper"
        pairs = [pair for pair in pairs if pair not in (a, b, c)]
        lower -= 3
        upper -= 3

    # mirrored pairs, left to right
    pairs.sort()
    spread = upper // 2
    chosen = {int((k + 0.5) * len(pairs) / spread) for k in range(spread)}
    for k, (left, right) in enumerate(pairs):
        kinds[left] = kinds[right] = "upper" if k in chosen else "lower"
    return kinds


def order(kinds):
    """Unit index at each position: the lower units from VSS, then the hysteresis units left to
    right, then the upper units to VDD.

    Each of the lower and upper groups goes out from the middle and back on the right half, then on
    the left half, over every other unit of its kind each way. Both groups then end and start next
    to the middle, so the nodes that carry the string's current to and from the hysteresis units
    are as short as the rest, and the wiring adds about as much to each group as its units do.
    """
    middle = (len(kinds) - 1) / 2
    index = [0] * len(kinds)
    count = 0

    def sweep(kind):
        right = sorted((p for p, each in enumerate(kinds) if each == kind and p >= middle), key=lambda p: p - middle)
        left = sorted((p for p, each in enumerate(kinds) if each == kind and p < middle), key=lambda p: middle - p)
        return right[0::2] + right[1::2][::-1] + left[1::2] + left[0::2][::-1]

    hysteresis = [p for p, each in enumerate(kinds) if each == "hysteresis"]
    for position in sweep("lower") + hysteresis + sweep("upper"):
        count += 1
        index[position] = count
    if sorted(index) != list(range(1, len(kinds) + 1)):
        raise ValueError("a position of the row has no unit")
    return index


def side(index):
    """Head of node index: odd nodes at the top, so that unit k has its low end at the bottom
    when k is odd and the string folds from one end of the row to the other."""
    return "top" if index % 2 else "bottom"


def slots(intervals, first=()):
    """Tracks in as few slots as overlap allows; nets in first get a slot of their own."""
    rows = [[net] for net in first]
    ends = [float("inf")] * len(rows)
    for net, (low, high) in sorted(intervals.items(), key=lambda item: item[1]):
        if net in first:
            continue
        for k, end in enumerate(ends):
            if low - 0.175 > end + 0.175 + TRACK_CLEAR:
                rows[k].append(net)
                ends[k] = high
                break
        else:
            rows.append([net])
            ends.append(high)
    return [" ".join(row) for row in rows]


class Plan:
    """Placement of the string: columns, unit at each column, x of every head strap."""

    def __init__(self, divider):
        self.divider = divider
        count = divider.count
        self.pitch = divider.w + GAP
        self.kinds = arrangement(count, divider.rise, divider.fall)
        self.index = order(self.kinds)
        self.ring_left = 0.3
        first = self.ring_left + TAP + RING_GAP
        # column 0 and the last column hold the dummies
        self.left = [first + c * self.pitch for c in range(count + 2)]
        self.centre = [x + divider.w / 2 for x in self.left]
        self.ring_right = self.left[-1] + divider.w + RING_GAP
        self.unit_x = {self.index[p]: self.centre[p + 1] for p in range(count)}
        self.dummy_x = [self.centre[0], self.centre[-1]]

    def centroid(self, kind):
        xs = [self.centre[p + 1] for p, each in enumerate(self.kinds) if each == kind]
        return sum(xs) / len(xs)


def draw(output):
    divider = Divider()
    plan = Plan(divider)
    count, w, l = divider.count, divider.w, divider.l
    canvas = Canvas()
    wiring = Wiring(canvas)
    connect = wiring.connect

    # mux columns, right of the ring
    spine_x = [plan.ring_right + TAP + 0.6, plan.ring_right + TAP + 1.2]
    inverter_x = spine_x[1] + 1.0
    inverter_n, inverter_p = divider.inverter["n"], divider.inverter["p"]
    inverter_width = 2 * MUX_SD + inverter_n["l"]
    switch_x = inverter_x + inverter_width + 1.0
    # node k lies k units above VSS, at the high end of unit k
    taps = [node(divider.fall, count), node(divider.rise, count)]
    pairs = [divider.switch[divider.fall_net], divider.switch[divider.rise_net]]
    for kind in "np":
        if pairs[0][kind]["w"] != pairs[1][kind]["w"]:
            raise ValueError("the two switches of one type share a strip and need one width")
    switch_width = 3 * MUX_SD + pairs[0]["n"]["l"] + pairs[1]["n"]["l"]
    width = switch_x + switch_width + 1.0
    vdd_x = inverter_x + inverter_width / 2

    # bands above and below the row
    reach = {}
    for index in range(1, count):
        reach[node(index, count)] = [plan.unit_x[index], plan.unit_x[index + 1]]
    reach["VSS"] = [0.0, plan.unit_x[1], plan.ring_right + TAP - 0.6]
    reach["VDD"] = [0.0, plan.unit_x[count], vdd_x]
    for tap, x in zip(taps, spine_x):
        reach[tap].append(x)
    intervals = {net: (min(xs), max(xs)) for net, xs in reach.items()}
    bottom_nets = {net: span for net, span in intervals.items() if side(height(net, count)) == "bottom"}
    top_nets = {net: span for net, span in intervals.items() if net not in bottom_nets}

    ring_bottom = 0.3
    bottom_band = Band(ring_bottom + TAP + 0.4, slots(bottom_nets, first=["VSS"]))
    row_y = bottom_band.top + 0.6
    row_top = row_y + l + 2 * RES_HEAD
    top_slots = slots(top_nets, first=["VDD"])
    top_band = Band(row_top + 0.6, top_slots[::-1])
    ring_top = top_band.top + 0.4

    # substrate ring, the one tie of the bodies
    ring_left, ring_right = plan.ring_left, plan.ring_right
    canvas.tap("p", ring_left, ring_bottom, ring_right + TAP, ring_bottom + TAP)
    canvas.tap("p", ring_left, ring_top, ring_right + TAP, ring_top + TAP)
    canvas.tap("p", ring_left, ring_bottom, ring_left + TAP, ring_top + TAP, trim=TAP + 0.2)
    canvas.tap("p", ring_right, ring_bottom, ring_right + TAP, ring_top + TAP, trim=TAP + 0.2)
    for x in (ring_left + 0.6, ring_right + TAP - 0.6):
        connect("VSS", strap((x, ring_bottom + TAP / 2), bottom_band))
    connect("VSS", edge_pin(bottom_band, "left"))

    # string
    # Matching: the hysteresis unit between the taps sits in the middle of the row, and the lower
    # and upper units around it have the middle as their centroid too, so the groups on both sides
    # of either tap share one centroid. A dummy closes each end of the row. Metal joins the units
    # in series: unit k has its low end at the bottom when k is odd, so each node is one short
    # track segment at one end of the row between two nearby units.
    for p in range(count):
        index = plan.index[p]
        unit = Resistor(canvas, plan.left[p + 1], row_y, w, l)
        low_end, high_end = (unit.end[0], unit.end[1]) if index % 2 else (unit.end[1], unit.end[0])
        for point, each in ((low_end, index - 1), (high_end, index)):
            band = top_band if side(each) == "top" else bottom_band
            connect(node(each, count), strap(point, band))

    # dummies, both heads on the ring
    for column, ring_x in ((0, ring_left + TAP / 2), (count + 1, ring_right + TAP / 2)):
        dummy = Resistor(canvas, plan.left[column], row_y, w, l)
        for x, y in dummy.end:
            canvas.li(min(ring_x, x) - CONTACT / 2, y - 0.4, max(ring_x, x) + CONTACT / 2, y + 0.4)

    # mux
    # NMOS over the mux's substrate tap, which joins the ring, then the mux band, the PMOS and the
    # well tap. Gate nets have an NMOS track below the taps' tracks and a PMOS track (NET@2) above.
    mux_tap = row_y + l / 2 - 2.5
    n_row = mux_tap + TAP + 0.3
    gate_n = [pair["n"]["gate"] for pair in pairs]
    gate_p = [pair["p"]["gate"] + "@2" for pair in pairs]
    mux_band = Band(n_row + pairs[0]["n"]["w"] + 0.6,
                    ["TAP_FALL", "TAP_FALL_B", taps[0], "VTAP", taps[1], "TAP_FALL@2", "TAP_FALL_B@2"])
    p_row = mux_band.top + 0.6
    well_tap = p_row + pairs[0]["p"]["w"] + 0.3
    canvas.tap("p", ring_right, mux_tap, width - 0.6, mux_tap + TAP, trim=TAP + 0.2)
    canvas.tap("n", inverter_x - 0.4, well_tap, width - 0.6, well_tap + TAP)

    # taps' spines from the row's bands
    for tap, x in zip(taps, spine_x):
        band = top_band if side(height(tap, count)) == "top" else bottom_band
        connect(tap, spine(x, band, mux_band))

    # inverter: one poly line joins the two TAP_FALL tracks, its drain the two TAP_FALL_B tracks
    inv_n = Stack(canvas, "n", inverter_x, n_row, inverter_n["w"], [inverter_n["l"]], poly=False, sd=MUX_SD)
    inv_p = Stack(canvas, "p", inverter_x, p_row, inverter_p["w"], [inverter_p["l"]], poly=False, sd=MUX_SD)
    if (inverter_n["gate"], inverter_p["gate"], inverter_n["source"], inverter_p["source"]) != \
            ("TAP_FALL", "TAP_FALL", "VSS", "VDD"):
        raise ValueError("the inverter is not TAP_FALL to TAP_FALL_B between the rails")
    gate_x = inv_n.gate[0][0] + inverter_n["l"] / 2
    canvas.box("poly", gate_x - inverter_n["l"] / 2, n_row - ENDCAP, gate_x + inverter_n["l"] / 2,
               p_row + inverter_p["w"] + ENDCAP)
    for track in ("TAP_FALL", "TAP_FALL@2"):
        point = (gate_x, mux_band.y[track])
        canvas.centred("poly", *point, 0.27, CONTACT + 0.16)
        canvas.poly_contact(*point, "y")
        connect("TAP_FALL", stacked(point, mux_band, track))
    drain_x, source_x = inv_n.sd[1][0], inv_n.sd[0][0]
    canvas.li(drain_x - CONTACT / 2, n_row + 0.085, drain_x + CONTACT / 2, p_row + inverter_p["w"] - 0.085)
    for track in ("TAP_FALL_B", "TAP_FALL_B@2"):
        connect("TAP_FALL_B", stacked((drain_x, mux_band.y[track]), mux_band, track))
    canvas.li(source_x - CONTACT / 2, mux_tap + 0.1, source_x + CONTACT / 2, n_row + inverter_n["w"] / 2)
    canvas.li(source_x - CONTACT / 2, p_row + inverter_p["w"] / 2, source_x + CONTACT / 2, well_tap + 0.2)

    # transmission gates: falling tap, VTAP, rising tap on one strip a type, terminals joined in li
    lengths = [pair["n"]["l"] for pair in pairs]
    switch_n = Stack(canvas, "n", switch_x, n_row, pairs[0]["n"]["w"], lengths, heads=["high"] * 2, sd=MUX_SD)
    switch_p = Stack(canvas, "p", switch_x, p_row, pairs[0]["p"]["w"], [pair["p"]["l"] for pair in pairs],
                     heads=["low"] * 2, sd=MUX_SD)
    for x, _ in switch_n.sd:
        canvas.li(x - CONTACT / 2, n_row + 0.085, x + CONTACT / 2, p_row + pairs[0]["p"]["w"] - 0.085)
    for k, net in enumerate([taps[0], "VTAP", taps[1]]):
        connect(net, strap(switch_n.sd[k], mux_band))
    for k in range(2):
        connect(gate_n[k], strap(switch_n.head[k], mux_band))
        connect(gate_p[k].split("@")[0], strap(switch_p.head[k], mux_band, track=gate_p[k]))

    # ports; the well tap reaches VDD on the top band
    connect("VDD", strap((vdd_x, well_tap + TAP / 2), top_band), edge_pin(top_band, "left"))
    connect("VTAP", edge_pin(mux_band, "right"))
    connect("TAP_FALL", edge_pin(mux_band, "right"))

    wiring.draw(0.0, width)
    canvas.check_routing()
    layout = db.Layout()
    layout.dbu = 0.001
    canvas.finish(layout, layout.create_cell("ew_divider"))
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"ew_divider: {width:.2f} by {ring_top + TAP + 0.3:.2f} um")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ew_divider.gds"))
