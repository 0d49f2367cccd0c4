"""SKY130 layers, rules and drawing primitives for the hand-drawn analog cells."""

from collections import defaultdict
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "poly_rs": (66, 13), "rpm": (86, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
PINS = {"met1": ((68, 16), (68, 5)), "met2": ((69, 16), (69, 5))}

# rules, um
CONTACT = 0.17          # licon, mcon
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36       # ct.2
SD = 0.34               # source or drain stripe along the channel, contact centred
ENDCAP = 0.13           # poly past diffusion (poly.8)
HEAD = 0.49             # poly past diffusion for a gate contact: 0.235 to pdiff (licon.9), 0.17, 0.08
HEAD_LICON = 0.24       # from the diffusion edge to the gate contact
TAP = 0.34              # tap strip width
WIRE = 0.26             # met1 and met2 width, a via's landing
TRACK_PITCH = 0.48

SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14}

# res_high_po heads: a 0.19 by 2.0 contact slot, 0.08 in from the poly's sides and end
SLOT, SLOT_LENGTH, SLOT_PITCH = 0.19, 2.0, 0.36
RES_HEAD = SLOT_LENGTH + 0.08
RES_PSDM = 0.11         # sets the extracted width
RES_NPC = 0.1
RPM_SIDE, RPM_END = 0.46, 0.2

# cap_mim_m3_1
CAPM_PLATE = 0.14       # met3 beyond capm
CAPM_TOP = 0.195        # met4 inside capm
CAPM_VIA = 0.26         # via3 inside capm, under met4 by 0.065
CAPM_CLEAR = 1.34       # any other met3 from capm (Magic's capm.11)
VIA23, VIA23_PITCH = 0.2, 0.4

# enclosures that neither deck checks
IMPLANT_OVER_DIFF = 0.125
LVTN_OVER_GATE = 0.18
WELL_OVER_PDIFF = 0.18
WELL_TO_NDIFF = 0.34


def nm(value):
    return int(round(value * 200)) * 5


# netlists

def subcircuits(path):
    """{name: (ports, devices)} of a SPICE file, each device (instance, nets, model, values).

    Continuation lines are joined and comments dropped. Parameter names are in lower case, and
    their values are numbers where they read as one.
    """
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    found, current = {}, None
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            current = found[tokens[1]] = (tokens[2:], [])
        elif tokens[0].lower() == ".ends":
            current = None
        elif tokens[0].startswith("."):
            continue
        elif current is None:
            raise ValueError(f"{path}: device outside a subcircuit: {line}")
        else:
            values = {}
            for token in tokens:
                if "=" in token:
                    key, value = token.split("=", 1)
                    try:
                        values[key.lower()] = float(value)
                    except ValueError:
                        values[key.lower()] = value
            plain = [token for token in tokens[1:] if "=" not in token]
            current[1].append((tokens[0], plain[:-1], plain[-1], values))
    return found


def devices(path, name):
    """{instance: (nets, model, values)} of one subcircuit of a SPICE file."""
    return {instance: (nets, model, values) for instance, nets, model, values in subcircuits(path)[name][1]}


class Canvas:
    """Flat collections of shapes, written to one cell at the end."""

    def __init__(self):
        self.shapes = {name: db.Region() for name in LAYERS}
        self.ndiff, self.pdiff = db.Region(), db.Region()
        self.ntap, self.ptap = db.Region(), db.Region()
        self.lvt = db.Region()
        self.rpoly = db.Region()
        self.labels = []
        self.net = None
        self.routed = defaultdict(db.Region)

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.shapes[layer].insert(shape)
        if self.net and layer in SPACING:
            self.routed[layer, self.net].insert(shape)
        return shape

    def centred(self, layer, x, y, width, height):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    # contacts and wires

    def licon_row(self, x0, y0, x1, y1, along):
        """Contacts spread along one side of a box and centred across the other; li over them."""
        span = (x1 - x0) if along == "x" else (y1 - y0)
        count = max(1, int((span - 0.12 - CONTACT) / CONTACT_PITCH) + 1)
        used = CONTACT + (count - 1) * CONTACT_PITCH
        start = ((x0 + x1) if along == "x" else (y0 + y1)) / 2 - used / 2
        middle = (y0 + y1) / 2 if along == "x" else (x0 + x1) / 2
        for k in range(count):
            low = start + k * CONTACT_PITCH
            if along == "x":
                self.box("licon", low, middle - CONTACT / 2, low + CONTACT, middle + CONTACT / 2)
            else:
                self.box("licon", middle - CONTACT / 2, low, middle + CONTACT / 2, low + CONTACT)
        reach = max(used + 0.16, 0.36) / 2
        centre = start + used / 2
        if along == "x":
            self.box("li", centre - reach, middle - CONTACT / 2, centre + reach, middle + CONTACT / 2)
        else:
            self.box("li", middle - CONTACT / 2, centre - reach, middle + CONTACT / 2, centre + reach)

    def poly_contact(self, x, y, along):
        """Gate contact at (x, y) on poly that already covers it; li pad stretched along the poly."""
        self.centred("licon", x, y, CONTACT, CONTACT)
        self.centred("npc", x, y, CONTACT + 0.2, CONTACT + 0.2)
        if along == "x":
            self.centred("li", x, y, CONTACT + 0.19, CONTACT)
        else:
            self.centred("li", x, y, CONTACT, CONTACT + 0.19)

    def mcon(self, x, y):
        self.centred("mcon", x, y, CONTACT, CONTACT)
        self.centred("met1", x, y, WIRE, 0.35)

    def via(self, x, y):
        self.centred("via", x, y, 0.15, 0.15)
        self.centred("met1", x, y, WIRE, 0.32)
        self.centred("met2", x, y, 0.35, WIRE)

    def m1(self, x, y0, y1):
        self.box("met1", x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)

    def li(self, x0, y0, x1, y1):
        self.box("li", x0, y0, x1, y1)

    def tap(self, kind, x0, y0, x1, y1, trim=0.07):
        """Substrate (kind "p") or well (kind "n") tap with contacts along its long side, none in
        trim at either end."""
        shape = self.box("tap", x0, y0, x1, y1)
        (self.ptap if kind == "p" else self.ntap).insert(shape)
        if x1 - x0 > y1 - y0:
            self.licon_row(x0 + trim, y0, x1 - trim, y1, "x")
        else:
            self.licon_row(x0, y0 + trim, x1, y1 - trim, "y")

    def via2(self, x, y):
        """met2 to met3, on met1 pad and via so that a strap can reach it from the bands."""
        self.centred("via2", x, y, VIA23, VIA23)
        self.centred("met2", x, y, 0.4, 0.4)
        self.centred("met3", x, y, 0.4, 0.4)
        self.centred("via", x, y, 0.15, 0.15)
        self.centred("met1", x, y, WIRE, 0.32)

    def pin(self, net, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.labels.append((net, layer, x0, y0, x1, y1))

    def check_routing(self):
        """Wires of different nets must keep their spacing; a short here would only show in LVS."""
        problems = []
        for layer, spacing in SPACING.items():
            mine = {net: region.merged() for (each, net), region in self.routed.items() if each == layer}
            for net, region in mine.items():
                others = db.Region()
                for other, shapes in mine.items():
                    if other != net:
                        others += shapes
                near = region.sized(nm(spacing) - 1) & others
                if not near.is_empty():
                    box = near.bbox()
                    problems.append(f"{layer} of {net} too near another net at "
                                    f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f})")
            every = db.Region()
            for (each, _), region in self.routed.items():
                if each == layer:
                    every += region
            for pair in every.merged().space_check(nm(spacing)).each():
                box = pair.bbox()
                problems.append(f"{layer} notch at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f})")
        if problems:
            raise ValueError("\n".join(sorted(set(problems))))

    # implants, wells and thresholds

    def finish(self, layout, cell):
        """Grow the implants, lvtn and n-wells from the devices, check their margins, write the cell."""
        def grown(region, margin):
            return region.sized(nm(margin))

        def closed(region, gap):
            return region.sized(nm(gap / 2)).sized(-nm(gap / 2))

        p_type = grown(self.pdiff + self.ptap, IMPLANT_OVER_DIFF) + grown(self.rpoly, RES_PSDM)
        n_type = grown(self.ndiff + self.ntap, IMPLANT_OVER_DIFF)
        if not (p_type & n_type).is_empty():
            raise ValueError("n and p diffusions closer than their implant margins")
        psdm = closed(p_type, 0.38) - n_type
        nsdm = closed(n_type, 0.38) - psdm
        # taps get 0.25 um, so a well round a tap strip alone is 0.84 um wide (nwell.1)
        well = closed(grown(self.pdiff, WELL_OVER_PDIFF) + grown(self.ntap, 0.25), 1.27)
        lvtn = closed(grown(self.lvt, LVTN_OVER_GATE), 0.38)
        for inner, outer, what in ((grown(self.pdiff + self.ptap, IMPLANT_OVER_DIFF), psdm, "psdm"),
                                   (grown(self.ndiff + self.ntap, IMPLANT_OVER_DIFF), nsdm, "nsdm"),
                                   (grown(self.lvt, LVTN_OVER_GATE), lvtn, "lvtn")):
            if not (inner - outer).is_empty():
                raise ValueError(f"{what} misses its margin at {(inner - outer).bbox()}")
        if not (well & grown(self.ndiff + self.ptap, WELL_TO_NDIFF - 0.001)).is_empty():
            raise ValueError(f"n-well too near n diffusion at {(well & grown(self.ndiff, WELL_TO_NDIFF)).bbox()}")
        self.shapes["psdm"] += psdm
        self.shapes["nsdm"] += nsdm
        self.shapes["nwell"] += well
        self.shapes["lvtn"] += lvtn
        self.shapes["npc"] = closed(self.shapes["npc"], 0.27)
        self.shapes["rpm"] = closed(self.shapes["rpm"], 0.84)
        for name, region in self.shapes.items():
            cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
        for net, layer, x0, y0, x1, y1 in self.labels:
            pin, text = PINS[layer]
            cell.shapes(layout.layer(*pin)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
            cell.shapes(layout.layer(*text)).insert(db.Text(net, db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2))))


class Stack:
    """A diffusion strip crossed by gates, with a contacted stripe before, between and after them.

    Along "x" the strip runs left to right (gates are vertical poly) and width is its height;
    along "y" it runs bottom to top. sd[k] is the centre of stripe k, gate[k] the box of gate k
    over the diffusion, head[k] the centre of its contact if it has one. heads[k] is "low",
    "high" or None; poly=False leaves the gates to be drawn as bars across several strips.
    """

    def __init__(self, canvas, kind, x, y, width, lengths, along="x", heads=None, poly=True, sd=SD):
        self.canvas, self.kind, self.along, self.width = canvas, kind, along, width
        heads = heads or [None] * len(lengths)
        size = sum(lengths) + sd * (len(lengths) + 1)
        self.low = (x, y)
        self.high = (x + size, y + width) if along == "x" else (x + width, y + size)
        diff = canvas.box("diff", x, y, *self.high)
        (canvas.pdiff if kind.startswith("p") else canvas.ndiff).insert(diff)
        self.sd, self.gate, self.head = [], [], []
        position = x if along == "x" else y
        for k in range(len(lengths) + 1):
            if along == "x":
                canvas.licon_row(position, y, position + sd, y + width, "y")
                self.sd.append((position + sd / 2, y + width / 2))
            else:
                canvas.licon_row(x, position, x + width, position + sd, "x")
                self.sd.append((x + width / 2, position + sd / 2))
            position += sd
            if k == len(lengths):
                break
            length = lengths[k]
            box = ((position, y, position + length, y + width) if along == "x"
                   else (x, position, x + width, position + length))
            self.gate.append(box)
            if kind.endswith("lvt"):
                canvas.lvt.insert(db.Box(*(nm(v) for v in box)))
            self.head.append(self._poly(box, heads[k]) if poly else None)
            position += length

    def _poly(self, box, head):
        x0, y0, x1, y1 = box
        low = HEAD if head == "low" else ENDCAP
        high = HEAD if head == "high" else ENDCAP
        canvas = self.canvas
        if self.along == "x":
            canvas.box("poly", x0, y0 - low, x1, y1 + high)
            if head is None:
                return None
            cx = (x0 + x1) / 2
            cy = y0 - HEAD_LICON - CONTACT / 2 if head == "low" else y1 + HEAD_LICON + CONTACT / 2
            if x1 - x0 < 0.27:
                canvas.centred("poly", cx, cy, 0.27, CONTACT + 0.16)
            canvas.poly_contact(cx, cy, "y")
        else:
            canvas.box("poly", x0 - low, y0, x1 + high, y1)
            if head is None:
                return None
            cy = (y0 + y1) / 2
            cx = x0 - HEAD_LICON - CONTACT / 2 if head == "low" else x1 + HEAD_LICON + CONTACT / 2
            if y1 - y0 < 0.27:
                canvas.centred("poly", cx, cy, CONTACT + 0.16, 0.27)
            canvas.poly_contact(cx, cy, "x")
        return (cx, cy)


class Resistor:
    """A straight res_high_po body of width w and body length l, heads at both ends.

    Along "y" the body runs bottom to top from (x, y), along "x" left to right. end[0] and end[1]
    are the centres of the low and high heads' li and met1 pads, where a strap lands.
    """

    def __init__(self, canvas, x, y, w, l, along="y"):
        self.canvas, self.along, self.w, self.l = canvas, along, w, l
        size = l + 2 * RES_HEAD

        def box(layer, u0, v0, u1, v1):
            # u runs along the body, v across it
            if along == "y":
                return canvas.box(layer, x + v0, y + u0, x + v1, y + u1)
            return canvas.box(layer, x + u0, y + v0, x + u1, y + v1)

        canvas.rpoly.insert(box("poly", 0, 0, size, w))
        box("poly_rs", RES_HEAD, 0, RES_HEAD + l, w)
        box("npc", -RES_NPC, -RES_NPC, size + RES_NPC, w + RES_NPC)
        box("rpm", -RPM_END, -RPM_SIDE, size + RPM_END, w + RPM_SIDE)
        slots = max(1, int((w - 0.16 - SLOT) / SLOT_PITCH + 1e-6) + 1)
        used = SLOT + (slots - 1) * SLOT_PITCH
        first = w / 2 - used / 2
        self.end = []
        for u0 in (0.08, size - 0.08 - SLOT_LENGTH):
            for k in range(slots):
                v = first + k * SLOT_PITCH
                box("licon", u0, v, u0 + SLOT_LENGTH, v + SLOT)
            box("li", u0 - 0.08, first, u0 + SLOT_LENGTH + 0.08, first + used)
            middle = w / 2
            box("met1", u0 - 0.03, middle - WIRE / 2, u0 + SLOT_LENGTH + 0.03, middle + WIRE / 2)
            # an odd count puts one mcon on the pad's centre, where a strap lands its own
            count = int((SLOT_LENGTH - CONTACT) / MCON_PITCH) // 2 * 2 + 1
            start = u0 + SLOT_LENGTH / 2 - (CONTACT + (count - 1) * MCON_PITCH) / 2
            for k in range(count):
                box("mcon", start + k * MCON_PITCH, middle - CONTACT / 2,
                    start + k * MCON_PITCH + CONTACT, middle + CONTACT / 2)
            centre = u0 + SLOT_LENGTH / 2
            self.end.append((x + middle, y + centre) if along == "y" else (x + centre, y + middle))
        self.high = (x + w, y + size) if along == "y" else (x + size, y + w)


class Mim:
    """A cap_mim_m3_1 of w by l from (x, y): capm with its met3 bottom plate and met4 top plate.

    The top plate reaches a met3 island through a met4 strap, and both plates drop to met2 and
    met1 through vias, so top and bottom are met1 landings like any device contact. side is where
    the island and the bottom plate's tab lie, "left" or "right".
    """

    def __init__(self, canvas, x, y, w, l, side="right"):
        self.canvas = canvas
        canvas.box("capm", x, y, x + w, y + l)
        canvas.box("met3", x - CAPM_PLATE, y - CAPM_PLATE, x + w + CAPM_PLATE, y + l + CAPM_PLATE)
        canvas.box("met4", x + CAPM_TOP, y + CAPM_TOP, x + w - CAPM_TOP, y + l - CAPM_TOP)
        across = int((w - 2 * CAPM_VIA - VIA23) / VIA23_PITCH + 1e-6) + 1
        along = int((l - 2 * CAPM_VIA - VIA23) / VIA23_PITCH + 1e-6) + 1
        x0 = x + w / 2 - (VIA23 + (across - 1) * VIA23_PITCH) / 2
        y0 = y + l / 2 - (VIA23 + (along - 1) * VIA23_PITCH) / 2
        for i in range(across):
            for j in range(along):
                canvas.box("via3", x0 + i * VIA23_PITCH, y0 + j * VIA23_PITCH,
                           x0 + i * VIA23_PITCH + VIA23, y0 + j * VIA23_PITCH + VIA23)
        # bottom plate tab on the chosen side, low; top plate strap on the same side, high
        middle = y + l / 2
        if side == "right":
            edge, out = x + w + CAPM_PLATE, 1
        else:
            edge, out = x - CAPM_PLATE, -1
        tab = edge + out * 0.4
        canvas.box("met3", edge, y - CAPM_PLATE, tab + out * 0.2, y - CAPM_PLATE + 0.7)
        canvas.via2(tab, y - CAPM_PLATE + 0.35)
        self.bottom = (tab, y - CAPM_PLATE + 0.35)
        island = (x + w if side == "right" else x) + out * (CAPM_CLEAR + 0.35)
        strap_y = y + l - CAPM_TOP - 0.5
        inner = x + w - CAPM_TOP if side == "right" else x + CAPM_TOP
        canvas.box("met4", inner, strap_y, island + out * 0.3, strap_y + 0.5)
        canvas.centred("met3", island, strap_y + 0.25, 0.6, 1.3)
        canvas.centred("via3", island, strap_y + 0.25, VIA23, VIA23)
        canvas.via2(island, strap_y - 0.25)
        self.top = (island, strap_y - 0.25)
        self.right = max(x + w + CAPM_PLATE, tab + 0.2, island + 0.3) if side == "right" else x + w + CAPM_PLATE
        self.left = min(x - CAPM_PLATE, tab - 0.2, island - 0.3) if side == "left" else x - CAPM_PLATE


class Band:
    """Horizontal met2 tracks listed bottom to top. A slot may hold several tracks that never
    overlap; a second track of one net is named NET@2."""

    def __init__(self, bottom, slots):
        self.y = {}
        for k, slot in enumerate(slots):
            for track in slot.split():
                self.y[track] = bottom + WIRE / 2 + k * TRACK_PITCH
        self.top = bottom + WIRE + (len(slots) - 1) * TRACK_PITCH


# wiring segments

def strap(point, band, dx=0.0, track=None):
    """mcon on a contact, met1 straight up or down to the net's track, via."""
    return ("strap", point[0] + dx, point[1], band, track)


def drop(point, band):
    """met1 from a rail already on met1 straight to the net's track, via."""
    return ("drop", point[0], point[1], band, None)


def stacked(point, band, track=None):
    """mcon and via on each other, on a contact that lies under the net's track."""
    return ("stacked", point[0], point[1], band, track)


def spine(x, band, other, track=None, other_track=None):
    """met1 joining the net's tracks in two bands, or two tracks of one band."""
    return ("spine", x, band, other, track, other_track)


def contact(point):
    """mcon and its met1 pad."""
    return ("contact", *point)


def wire(layer, x0, y0, x1, y1):
    return ("wire", layer, x0, y0, x1, y1)


def edge_pin(band, side, track=None):
    """The net's track runs to the cell's left or right edge, where the port is labelled."""
    return ("pin", band, side, track)


class Wiring:
    """Segments listed net by net. Each track runs between the outermost segments that reach it."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.nets = defaultdict(list)

    def connect(self, net, *segments):
        self.nets[net].extend(segments)

    def draw(self, left, right):
        canvas = self.canvas
        for net, segments in self.nets.items():
            canvas.net = net
            reach = defaultdict(list)
            for kind, *values in segments:
                if kind in ("strap", "drop", "stacked"):
                    x, y, band, track = values
                    level = band.y[track or net]
                    if kind != "drop":
                        canvas.mcon(x, y)
                    canvas.m1(x, y, level)
                    canvas.via(x, level)
                    reach[track or net, band].append(x)
                elif kind == "spine":
                    x, band, other, track, other_track = values
                    ends = ((band, track or net), (other, other_track or net))
                    canvas.m1(x, *(each.y[name] for each, name in ends))
                    for each, name in ends:
                        canvas.via(x, each.y[name])
                        reach[name, each].append(x)
                elif kind == "contact":
                    canvas.mcon(*values)
                elif kind == "wire":
                    canvas.box(*values)
                elif kind == "pin":
                    band, side, track = values
                    y = band.y[track or net]
                    edge = left if side == "left" else right
                    reach[track or net, band].append(edge)
                    x0 = edge if side == "left" else edge - 0.5
                    canvas.pin(net, "met2", x0, y - WIRE / 2, x0 + 0.5, y + WIRE / 2)
            for (track, band), xs in reach.items():
                low, high = min(xs), max(xs)
                canvas.box("met2", low - (0 if low == left else 0.175), band.y[track] - WIRE / 2,
                           high + (0 if high == right else 0.175), band.y[track] + WIRE / 2)
        canvas.net = None
