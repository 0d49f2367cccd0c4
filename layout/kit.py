"""SKY130 layers, rules and drawing primitives for the hand-drawn analog cells."""

from collections import defaultdict

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
PINS = {"met1": ((68, 16), (68, 5)), "met2": ((69, 16), (69, 5))}

# rules, um
CONTACT = 0.17          # licon, mcon
CONTACT_PITCH = 0.34
SD = 0.34               # source or drain stripe along the channel, contact centred
ENDCAP = 0.13           # poly past diffusion (poly.8)
HEAD = 0.49             # poly past diffusion for a gate contact: 0.235 to pdiff (licon.9), 0.17, 0.08
HEAD_LICON = 0.24       # from the diffusion edge to the gate contact
TAP = 0.34              # tap strip width
WIRE = 0.26             # met1 and met2 width, a via's landing
TRACK_PITCH = 0.48

SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14}

# enclosures that neither deck checks
IMPLANT_OVER_DIFF = 0.125
LVTN_OVER_GATE = 0.18
WELL_OVER_PDIFF = 0.18
WELL_TO_NDIFF = 0.34


def nm(value):
    return int(round(value * 200)) * 5


class Canvas:
    """Flat collections of shapes, written to one cell at the end."""

    def __init__(self):
        self.shapes = {name: db.Region() for name in LAYERS}
        self.ndiff, self.pdiff = db.Region(), db.Region()
        self.ntap, self.ptap = db.Region(), db.Region()
        self.lvt = db.Region()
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

        p_type = grown(self.pdiff + self.ptap, IMPLANT_OVER_DIFF)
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
