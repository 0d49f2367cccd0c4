#!/usr/bin/env python3
"""Draw ew_hold, the reset-hold block, into build/gds/ew_hold.gds."""

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (CONTACT, TAP, WIRE, Band, Canvas, Mim, Resistor, Stack, Wiring,  # noqa: E402
                 drop, edge_pin, spine, strap, subcircuits, wire)

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "ew_hold.spice"
PORTS = "VDD VSS VBP CMP CAL_DONE WAIT POR_N RESET_N TAP_FALL".split()
RAMPS = {"Xdelay": "DELAY", "Xrelease": "RDELAY"}


# netlist

def read_netlist(path=NETLIST):
    """Flat MOSFETs, resistors and capacitors of ew_hold, with the ramps' devices as INSTANCE.NAME."""
    subckts = subcircuits(path)
    devices = {}

    def add(device, prefix, rename):
        instance, nets, model, values = device
        name = prefix + instance
        nets = [rename(net) for net in nets]
        if model.startswith("sky130_fd_pr__pfet") or model.startswith("sky130_fd_pr__nfet"):
            drain, gate, source, body = nets
            devices[name] = {"kind": "p" if "pfet" in model else "n", "drain": drain, "gate": gate,
                             "source": source, "body": body, "w": values["w"], "l": values["l"]}
        elif model.startswith("sky130_fd_pr__res_high_po"):
            devices[name] = {"kind": "r", "ends": nets[:2], "w": values["w"], "l": values["l"]}
        elif model.startswith("sky130_fd_pr__cap_mim_m3_1"):
            devices[name] = {"kind": "c", "top": nets[0], "bottom": nets[1], "w": values["w"], "l": values["l"]}
        else:
            return False
        return True

    for device in subckts["ew_hold"][1]:
        if add(device, "", lambda net: net):
            continue
        instance, nets, child, _ = device
        if child != "ew_hold_ramp":
            raise ValueError(f"{path}: ew_hold holds {child}, which the drawing does not know")
        ports, inner_devices = subckts[child]
        mapping = dict(zip(ports, nets))
        for inner in inner_devices:
            if not add(inner, instance + ".", lambda net, m=mapping, i=instance: m.get(net, f"{i}/{net}")):
                raise ValueError(f"{path}: unknown device in {child}: {inner[0]}")
    return devices


# floorplan
# A row is a list of stacks: devices in series along one diffusion strip, with the nets of its
# contacted stripes. ("at", x) starts the next stack at x, ("gap", d) leaves d more.

OUT_N = {"Xdelay": "BIAS_OK_N", "Xrelease": "RELEASE_N"}


def ramp(instance, kind):
    """One ew_hold_ramp's strips of one type."""
    name, local = f"{instance}.", f"{instance}/"
    if kind == "p":
        return [[[name + "XMCHARGE1", name + "XMCHARGE2"], ["VDD", local + "CHARGE_1", local + "CHARGE_2"]],
                [[name + "XMSWITCH"], [local + "CHARGE_2", RAMPS[instance]]],
                [[name + "XMPA", name + "XMPB"], ["VDD", local + "SCHMITT_P", OUT_N[instance]]],
                [[name + "XMPC"], [local + "SCHMITT_P", "VSS"]]]
    return [[[name + "XMNA", name + "XMNB"], ["VSS", local + "SCHMITT_N", OUT_N[instance]]],
            [[name + "XMNC"], [local + "SCHMITT_N", "VDD"]]]


LOGIC_X = 119.0

# High-impedance nets: mirror gates, nodes fed through the string's megohms, the detectors' inputs
# and the ramps. Their tracks lie on the band's side away from the other band, with a VSS track
# between them and every other net, because a few fF from a logic edge into COPY or SENSE is enough
# to flip the supply detector near its threshold.
QUIET = {"VBP", "REPLICA", "STRING10", "COPY", "SENSE", "BIAS_SENSE", "DELAY", "RDELAY"}
QUIET_CLEAR = 1.05      # a quiet spine from any other column, centre to centre

# Matching: the replica and source stacks are alike (four W=2 L=4 gates, VDD at the left end) and
# lie side by side in one row, so little gradient lies between them. The copy stack follows. The
# bias-valid inverter and the long leaker come next, the leaker turned so that its drain meets the
# inverter, which keeps BIAS_SENSE and COPY to a few um.
PMOS_ROW = [
    ("at", 2.5),
    [["XMREPLICA1", "XMREPLICA2", "XMREPLICA3", "XMREPLICA4"], ["VDD", "REPLICA_1", "REPLICA_2", "REPLICA_3", "REPLICA"]],
    [["XMSOURCE1", "XMSOURCE2", "XMSOURCE3", "XMSOURCE4"], ["VDD", "SOURCE_1", "SOURCE_2", "SOURCE_3", "SENSE"]],
    [["XMP1"], ["VDD", "SUPPLY_LOW"]],
    [["XMCOPY1", "XMCOPY2"], ["VDD", "COPY_1", "COPY"]],
    [["XMP3"], ["VDD", "BIAS_VALID"]],
    [["XMLEAK4", "XMLEAK3", "XMLEAK2", "XMLEAK1"], ["BIAS_SENSE", "LEAK_3", "LEAK_2", "LEAK_1", "VDD"]],
    ("at", LOGIC_X),
    [["XMP4"], ["VDD", "BIAS_BAD"]],
    [["XMP2"], ["VDD", "SUPPLY_OK"]],
    [["XMP5A", "XMP5B"], ["VDD", "RAW_P", "RAW"]],
    [["XMP6"], ["VDD", "RAW_N"]],
    *ramp("Xdelay", "p"),
    [["XMP8"], ["VDD", "BIAS_OK"]],
    [["XMP9"], ["VDD", "POR_N"]],
    [["XMP10A", "XMP10B", "XMP10C"], ["RESET_B", "VDD", "RESET_B", "VDD"]],
    *ramp("Xrelease", "p"),
    [["XMP11"], ["VDD", "RESET_N"]],
    [["XMP12A", "XMP12B"], ["VDD", "TAP_RISE_P", "TAP_RISE"]],
    [["XMP13"], ["VDD", "TAP_FALL"]],
]
# The sinks' SENSE drain sits under the source stack's drain, so SENSE stays a few um long, and
# XMVALID sits beside the sinks, under the copy stack's drain.
NMOS_ROW = [
    ("at", 2.5),
    [["XMHYST"], ["STRING10", "VSS"]],
    ("at", 21.4),
    [["XMCOPY_N", "XMSINK1", "XMSINK2"], ["COPY", "VSS", "SENSE", "VSS"]],
    [["XMN1"], ["VSS", "SUPPLY_LOW"]],
    [["XMVALID"], ["VSS", "BIAS_SENSE"]],
    [["XMN3"], ["BIAS_VALID", "VSS"]],
    ("at", LOGIC_X),
    [["XMN4"], ["VSS", "BIAS_BAD"]],
    [["XMN2"], ["VSS", "SUPPLY_OK"]],
    [["XMN5A", "XMN5B"], ["RAW", "VSS", "RAW"]],
    [["XMN6"], ["VSS", "RAW_N"]],
    *ramp("Xdelay", "n"),
    [["XMCLEAR"], ["DELAY", "VSS"]],
    [["XMN8"], ["VSS", "BIAS_OK"]],
    [["XMN9"], ["VSS", "POR_N"]],
    [["XMN10A", "XMN10B", "XMN10C"], ["RESET_B", "RESET_S1", "RESET_S2", "VSS"]],
    [["XMRCLEAR"], ["RDELAY", "VSS"]],
    *ramp("Xrelease", "n"),
    [["XMN11", "XMHOLD"], ["RESET_N", "VSS", "RESET_N"]],
    [["XMN12A", "XMN12B"], ["TAP_RISE", "VSS", "TAP_RISE"]],
    [["XMN13"], ["VSS", "TAP_FALL"]],
]
STACK_GAP = 0.45
STRAP_CLEAR = 0.45      # met1 straps of different nets, centre to centre
RES_PITCH = 1.0
RES_X = 2.5
# two met1 columns left of the string bring its taps up to the bands
STRING10_X, REPLICA_X = 0.6, 1.2


def sd_width(lengths):
    # a gate contact's strap must clear the stripe straps beside it
    return max(0.34, round(0.85 - min(lengths), 2))


class Plan:
    """Stacks of one row with their x positions, before anything is drawn."""

    def __init__(self, row, devices, kind):
        self.stacks = []
        x = 0.0
        for entry in row:
            if entry[0] == "at":
                x = entry[1]
                continue
            names, nets = entry
            found = [devices[name] for name in names]
            widths = {device["w"] for device in found}
            if len(widths) != 1 or any(device["kind"] != kind for device in found):
                raise ValueError(f"{names}: one strip needs one device type and one width")
            rail = "VSS" if kind == "n" else "VDD"
            for k, device in enumerate(found):
                if {device["drain"], device["source"]} != {nets[k], nets[k + 1]} or device["body"] != rail:
                    raise ValueError(f"{names[k]} is not between {nets[k]} and {nets[k + 1]} on a {rail} body")
            lengths = [device["l"] for device in found]
            sd = sd_width(lengths)
            stack = {"names": names, "nets": nets, "gates": [device["gate"] for device in found],
                     "w": widths.pop(), "lengths": lengths, "sd": sd, "x": x}
            stack["sd_x"] = [x + sd / 2 + k * sd + sum(lengths[:k]) for k in range(len(lengths) + 1)]
            stack["gate_x"] = [x + (k + 1) * sd + sum(lengths[:k]) + lengths[k] / 2 for k in range(len(lengths))]
            x += sum(lengths) + sd * (len(lengths) + 1)
            stack["end"] = x
            self.stacks.append(stack)
            x += STACK_GAP
        self.end = max(stack["end"] for stack in self.stacks)
        for previous, stack in zip(self.stacks, self.stacks[1:]):
            if stack["x"] < previous["end"] + 0.27:
                raise ValueError(f"{stack['names'][0]} overlaps {previous['names'][-1]}")


def fill(extents):
    """Tracks into as few slots as can hold them; extents are net: (left, right)."""
    slots = []
    for net, (left, right) in sorted(extents.items(), key=lambda item: item[1]):
        for slot in slots:
            if slot["right"] + 0.6 < left:
                slot["nets"].append(net)
                slot["right"] = right
                break
        else:
            slots.append({"nets": [net], "right": right})
    return slots


def pack(extents, quiet_side):
    """Slots of one band, bottom to top: the quiet nets' slots at the quiet_side edge ("bottom" or
    "top"), then VSS alone, then the rest.

    The ports' tracks run from the left edge across most of the cell, so each is put between two
    slots of local nets, which stop short of the ports' long run, to keep the ports' coupling low.
    """
    quiet = fill({net: span for net, span in extents.items() if net in QUIET})
    slots = fill({net: span for net, span in extents.items() if net not in QUIET and net != "VSS"})
    ports = [slot for slot in slots if set(slot["nets"]) & set(PORTS)]
    local = [slot for slot in slots if slot not in ports]
    order = []
    for k, slot in enumerate(ports):
        order += local[k:k + 1] + [slot]
    order += local[len(ports):]
    order = [" ".join(slot["nets"]) for slot in order]
    quiet = [" ".join(slot["nets"]) for slot in quiet]
    if quiet_side == "bottom":
        return quiet + ["VSS"] + order
    return order[::-1] + ["VSS"] + quiet[::-1]


def build():
    devices = read_netlist()
    mosfets = {name for name, device in devices.items() if device["kind"] in "np"}
    pmos, nmos = Plan(PMOS_ROW, devices, "p"), Plan(NMOS_ROW, devices, "n")
    drawn = [name for plan in (pmos, nmos) for stack in plan.stacks for name in stack["names"]]
    if sorted(drawn) != sorted(mosfets):
        raise ValueError(f"drawn and listed MOSFETs differ: {sorted(set(drawn) ^ mosfets)}")

    # which terminals need a wire: nets seen more than once, and every port
    seen = defaultdict(int)
    for plan in (pmos, nmos):
        for stack in plan.stacks:
            for net in stack["nets"] + stack["gates"]:
                seen[net] += 1
    for net in ("REPLICA", "STRING10", "DELAY", "RDELAY"):
        seen[net] += 1

    def wired(net, rail):
        return net != rail and (seen[net] > 1 or net in PORTS)

    # straps and their x, band by band
    straps = {"lower": defaultdict(list), "upper": defaultdict(list)}
    for plan, band, rail in ((nmos, "lower", "VSS"), (pmos, "upper", "VDD")):
        for stack in plan.stacks:
            for net, x in zip(stack["nets"], stack["sd_x"]):
                if wired(net, rail):
                    straps[band][net].append(x)
            for net, x in zip(stack["gates"], stack["gate_x"]):
                straps[band][net].append(x)

    # resistor string, horizontal stripes: a dummy, RD1 to RD11 from the top down, a dummy
    resistors = sorted((name for name, device in devices.items() if device["kind"] == "r"),
                       key=lambda name: int(name[3:]))
    unit = devices[resistors[0]]
    if any((devices[name]["w"], devices[name]["l"]) != (unit["w"], unit["l"]) for name in resistors):
        raise ValueError("the string's units differ in size")
    stripes = len(resistors) + 2
    res_length = unit["l"] + 2 * 2.08
    res_right = RES_X + res_length

    # capacitors beside the rows, their landings on the right
    caps = {devices[name]["top"]: devices[name] for name, device in devices.items() if device["kind"] == "c"}
    mim_x = {"DELAY": max(pmos.end, nmos.end) + 1.5}
    mim_x["RDELAY"] = mim_x["DELAY"] + caps["DELAY"]["w"] + 4.5
    landing_x = {net: mim_x[net] + caps[net]["w"] + 1.69 for net in caps}
    bottom_x = {net: mim_x[net] + caps[net]["w"] + 0.54 for net in caps}

    # spines between the bands and drops from the rails, at free columns
    # A spine crosses both bands, so a quiet one keeps QUIET_CLEAR from every other net's column.
    used = [(x, net, False) for band in straps.values() for net, xs in band.items() for x in xs]
    used += [(STRING10_X, "STRING10", False), (REPLICA_X, "REPLICA", False)]
    used += [(x, net, False) for net, x in landing_x.items()] + [(x, "VSS", False) for x in bottom_x.values()]
    spines, rail_drops = {}, {}

    def clear(net, spine, other, other_spine):
        apart = (net in QUIET) != (other in QUIET) and "VSS" not in (net, other)
        return QUIET_CLEAR if apart and (spine or other_spine) else STRAP_CLEAR

    def free(near, net, spine=False):
        near = round(near / 0.05) * 0.05
        for step in range(4000):
            for x in (near + step * 0.05, near - step * 0.05):
                x = round(x, 3)
                if x > 2.0 and all(abs(x - other) >= clear(net, spine, name, other_spine)
                                   for other, name, other_spine in used):
                    used.append((x, net, spine))
                    return x
        raise ValueError(f"no free column near {near}")

    straps["upper"]["REPLICA"].append(REPLICA_X)
    straps["lower"]["STRING10"].append(STRING10_X)
    for net in caps:
        straps["upper"][net].append(landing_x[net])
    for net, rail in (("VDD", "upper"), ("VSS", "lower")):
        other = "lower" if rail == "upper" else "upper"
        if straps[other].get(net) and not straps[rail].get(net):
            straps[rail][net] = []
    straps["lower"].setdefault("VSS", [])
    straps["upper"].setdefault("VSS", [])
    both = sorted(set(straps["lower"]) & set(straps["upper"]), key=lambda net: (net not in QUIET, net))
    for net in both:
        xs = straps["lower"][net] + straps["upper"][net]
        x = free((min(xs) + max(xs)) / 2, net, spine=True)
        spines[net] = x
        straps["lower"][net].append(x)
        straps["upper"][net].append(x)
    for net, band in (("VDD", "upper"), ("VSS", "lower")):
        if straps[band].get(net):
            xs = straps[band][net]
            rail_drops[net] = free(min(xs), net)
            straps[band][net].append(rail_drops[net])

    pins = {}
    for net in PORTS[2:]:
        band = "lower" if net in straps["lower"] else "upper"
        pins[net] = band
        straps[band][net].append(0.0)

    # the VSS track of each band runs the whole length of the band's quiet tracks
    shield = {}
    for band, nets in straps.items():
        xs = [x for net, each in nets.items() if net in QUIET for x in each]
        if xs:
            shield[band] = (max(0.0, min(xs) - 0.2), max(xs) + 0.2)
            nets["VSS"] += shield[band]

    slots = {band: pack({net: (min(xs) - 0.2, max(xs) + 0.2) for net, xs in straps[band].items()},
                        "bottom" if band == "lower" else "top")
             for band in straps}

    # heights, bottom up
    canvas = Canvas()
    wiring = Wiring(canvas)
    connect = wiring.connect
    bottom_rail = 0.3
    res_y = bottom_rail + TAP + 1.2
    res_top = res_y + (stripes - 1) * RES_PITCH + unit["w"]
    n_rail = res_top + 1.2
    n_top = n_rail + TAP + 0.27 + max(stack["w"] for stack in nmos.stacks)
    lower_band = Band(n_top + 0.75, slots["lower"])
    upper_band = Band(lower_band.top + 0.6, slots["upper"])
    bands = {"lower": lower_band, "upper": upper_band}
    p_bottom = upper_band.top + 0.75
    p_rail = p_bottom + max(stack["w"] for stack in pmos.stacks) + 0.27
    # Mim puts the top landing 0.945 below the top edge and the bottom one 0.21 above the bottom
    # edge; the capacitors are raised until no track passes under or beside a landing.

    def crossed(y):
        for net, cap in caps.items():
            for landing in ((landing_x[net], y + cap["l"] - 0.945), (bottom_x[net], y + 0.21)):
                for name, band in straps.items():
                    for track, xs in band.items():
                        # the owner's own track too: a via beside the landing's pad leaves a notch
                        if (min(xs) - 0.4 <= landing[0] <= max(xs) + 0.4
                                and abs(bands[name].y[track] - landing[1]) < 0.6):
                            return True
        return False

    mim_y = n_rail + TAP + 0.6
    while crossed(mim_y):
        mim_y += 0.25
    width = max(res_right + 1.6, landing_x["RDELAY"] + 1.0)
    height = max(p_rail + TAP + 0.3, mim_y + caps["DELAY"]["l"] + 0.5)

    # rails: substrate below the string and below the NMOS row, well tap over the PMOS row
    def rail(kind, x0, x1, y, metal_from):
        canvas.tap(kind, x0, y, x1, y + TAP)
        canvas.box("met1", metal_from, y + TAP / 2 - 0.2, x1, y + TAP / 2 + 0.2)
        for k in range(int((x1 - x0 - 0.6) / 0.5) + 1):
            canvas.centred("mcon", x0 + 0.3 + k * 0.5, y + TAP / 2, CONTACT, CONTACT)

    rail("p", 0.3, width - 0.3, bottom_rail, 0.0)
    rail("p", 2.0, width - 0.3, n_rail, 2.0)
    rail("n", 0.3, max(pmos.end + 0.5, 10.0), p_rail, 0.0)
    canvas.pin("VSS", "met1", 0.0, bottom_rail + TAP / 2 - 0.2, 1.0, bottom_rail + TAP / 2 + 0.2)
    canvas.pin("VDD", "met1", 0.0, p_rail + TAP / 2 - 0.2, 1.0, p_rail + TAP / 2 + 0.2)
    tie_x = res_right + 1.0
    canvas.box("met1", tie_x - WIRE / 2, bottom_rail + TAP / 2, tie_x + WIRE / 2, n_rail + TAP / 2)

    # devices
    placed = {}
    for plan, kind, band in ((nmos, "n", "lower"), (pmos, "p", "upper")):
        rail_net = "VSS" if kind == "n" else "VDD"
        for stack in plan.stacks:
            # PMOS strips hang from the well tap, so one well covers them all
            y = n_top - stack["w"] if kind == "n" else p_rail - 0.27 - stack["w"]
            head = "high" if kind == "n" else "low"
            device = Stack(canvas, kind, stack["x"], y, stack["w"], stack["lengths"],
                           heads=[head] * len(stack["lengths"]), sd=stack["sd"])
            stack["y"] = y
            for name in stack["names"]:
                placed[name] = stack
            for net, point in zip(stack["nets"], device.sd):
                if net == rail_net:
                    to = n_rail + TAP / 2 if kind == "n" else p_rail + TAP / 2
                    canvas.li(point[0] - CONTACT / 2, min(point[1], to), point[0] + CONTACT / 2, max(point[1], to))
                elif wired(net, rail_net):
                    connect(net, strap(point, bands[band]))
            for net, point in zip(stack["gates"], device.head):
                connect(net, strap(point, bands[band]))

    # resistor string
    units = []
    for k in range(stripes):
        units.append(Resistor(canvas, RES_X, res_y + k * RES_PITCH, unit["w"], unit["l"], along="x"))
    top_dummy, bottom_dummy = units[-1], units[0]
    string = list(reversed(units[1:-1]))          # RD1 first

    def join(first, second, end):
        x, y0 = first.end[end]
        y1 = second.end[end][1]
        canvas.box("met1", x - 0.5, min(y0, y1) - WIRE / 2, x + 0.5, max(y0, y1) + WIRE / 2)

    for k in range(len(string) - 1):
        join(string[k], string[k + 1], 1 if k % 2 == 0 else 0)
    last_end = 1 if len(string) % 2 else 0
    join(string[-1], bottom_dummy, last_end)
    for end in (0, 1):
        x, y = bottom_dummy.end[end]
        canvas.box("met1", x - WIRE / 2, bottom_rail + TAP / 2, x + WIRE / 2, y)
        x, y = top_dummy.end[end]
        canvas.box("met1", x - WIRE / 2, y, x + WIRE / 2, n_rail + TAP / 2)
    # the string's taps leave sideways, clear of the other heads
    x, y = string[0].end[0]
    connect("REPLICA", wire("met1", REPLICA_X - WIRE / 2, y - WIRE / 2, x, y + WIRE / 2),
            drop((REPLICA_X, y), upper_band))
    x, y = string[10].end[0]
    connect("STRING10", wire("met1", STRING10_X - WIRE / 2, y - WIRE / 2, x, y + WIRE / 2),
            drop((STRING10_X, y), lower_band))

    # capacitors; the bottom plates go straight down to the substrate rail
    mims = {}
    for net, cap in caps.items():
        mim = Mim(canvas, mim_x[net], mim_y, cap["w"], cap["l"], side="right")
        mims[net] = mim
        connect(net, drop(mim.top, upper_band))
        x, y = mim.bottom
        canvas.box("met1", x - WIRE / 2, n_rail + TAP / 2, x + WIRE / 2, y)
        if abs(mim.top[1] - (mim_y + cap["l"] - 0.945)) > 1e-6 or abs(mim.bottom[1] - (mim_y + 0.21)) > 1e-6:
            raise ValueError("the kit's MIM landings moved")

    # spines, rail drops and pins
    for net, x in spines.items():
        connect(net, spine(x, lower_band, upper_band))
    if "VDD" in rail_drops:
        connect("VDD", drop((rail_drops["VDD"], p_rail + TAP / 2), upper_band))
    if "VSS" in rail_drops:
        connect("VSS", drop((rail_drops["VSS"], n_rail + TAP / 2), lower_band))
    for net, band in pins.items():
        connect(net, edge_pin(bands[band], "left"))
    for band, (left, right) in shield.items():
        y = bands[band].y["VSS"]
        connect("VSS", wire("met2", left, y - WIRE / 2, right, y + WIRE / 2))

    wiring.draw(0.0, width)
    canvas.check_routing()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ew_hold")
    canvas.finish(layout, cell)
    return {"layout": layout, "cell": cell, "devices": devices, "placed": placed, "pmos": pmos, "nmos": nmos,
            "units": units, "string": string, "mims": mims, "width": width, "height": height,
            "bands": bands, "routed": canvas.routed}


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ew_hold.gds")
    drawing = build()
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing["layout"].write(str(output))
    print(f"ew_hold: {drawing['width']:.2f} by {drawing['height']:.2f} um")


if __name__ == "__main__":
    main()
