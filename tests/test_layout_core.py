"""Matching of the drawn core, computed from the drawing script's own placement."""

import importlib.util
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "ew_core.py"
sys.path.insert(0, str(SCRIPT.parent))
import kit  # noqa: E402


@pytest.fixture(scope="module")
def core():
    spec = importlib.util.spec_from_file_location("ew_core_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def centre(box):
    x0, y0, x1, y1 = box
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def centroid(points):
    points = list(points)
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def region(*boxes):
    result = db.Region()
    for x0, y0, x1, y1 in boxes:
        result.insert(db.Box(*(round(v * 1000) for v in (x0, y0, x1, y1))))
    return result


def test_input_pair_is_common_centroid(core):
    upper, lower = core.pair["upper"], core.pair["lower"]
    tap = [centre(upper.gate[k]) for k in (0, 3)] + [centre(lower.gate[k]) for k in (1, 2)]
    ref = [centre(upper.gate[k]) for k in (1, 2)] + [centre(lower.gate[k]) for k in (0, 3)]
    assert centroid(tap) == pytest.approx(centroid(ref), abs=1e-6)


def test_input_pair_rows_end_in_dummies_at_the_finger_pitch(core):
    for row in ("lower", "upper"):
        fingers = core.pair[row]
        left = [d for d in core.pair_dummies if d.low[1] == fingers.low[1] and d.high[0] < fingers.low[0]]
        right = [d for d in core.pair_dummies if d.low[1] == fingers.low[1] and d.low[0] > fingers.high[0]]
        assert len(left) == len(right) == 1
        assert fingers.low[0] - left[0].high[0] == pytest.approx(right[0].low[0] - fingers.high[0])


def test_input_pair_sits_in_a_closed_tap_ring(core):
    pair = region(*(stack.low + stack.high for stack in [core.pair["upper"], core.pair["lower"], *core.pair_dummies]))
    ring = core.canvas.ptap.merged()
    assert not ring.holes().is_empty()
    assert (pair - ring.holes()).is_empty()


def test_cal_keeps_2um_from_the_input_pair(core):
    pair = region(*(stack.low + stack.high for stack in [core.pair["upper"], core.pair["lower"], *core.pair_dummies]))
    cal = db.Region()
    for (layer, net), shapes in core.canvas.routed.items():
        if net == "CAL":
            cal += shapes
    assert not cal.is_empty()
    assert (cal.sized(2000 - 1) & pair).is_empty()


def test_folding_halves_share_a_centroid_between_dummies(core):
    columns = {name: [core.pmos_columns[c] for c, each in enumerate(core.PMOS) if each == name]
               for name in ("fold_tap", "fold_ref")}
    assert sum(columns["fold_tap"]) / 10 == pytest.approx(sum(columns["fold_ref"]) / 10, abs=1e-6)
    folds = [c for c, each in enumerate(core.PMOS) if each.startswith("fold_") and not each.endswith("dummy")]
    first, last = min(folds), max(folds)
    assert core.PMOS[first - 1] == core.PMOS[last + 1] == "fold_dummy"
    pitch = core.pmos_columns[first + 1] - core.pmos_columns[first]
    assert core.pmos_columns[first] - core.pmos_columns[first - 1] == pytest.approx(pitch)
    assert core.pmos_columns[last + 1] - core.pmos_columns[last] == pytest.approx(pitch)


def unit_points(core, kind):
    lower_y = sum(core.lower_gate) / 2
    upper_y = sum(core.upper_gate) / 2
    width = core.UNIT_W
    return ([(core.columns[c] + width / 2, lower_y) for c, each in enumerate(core.LOWER) if each == kind]
            + [(core.columns[c] + width / 2, upper_y) for c, each in enumerate(core.UPPER) if each == kind])


def test_mirror_halves_share_a_centroid(core):
    tap, ref = unit_points(core, "mirror_tap"), unit_points(core, "mirror_ref")
    assert len(tap) == len(ref) == 4
    assert centroid(tap) == pytest.approx(centroid(ref), abs=1e-6)


@pytest.mark.parametrize("bit", ["b4", "b3", "b2"])
def test_upper_dac_bits_centre_on_the_diodes(core, bit):
    assert centroid(unit_points(core, bit)) == pytest.approx(centroid(unit_points(core, "diode")), abs=1e-6)


def test_unit_array_ends_in_dummies(core):
    assert core.UPPER[0] == core.UPPER[-1] == "dummy"
    assert core.LOWER[0] == core.LOWER[-1] == "dummy"


def test_ftap_and_fref_have_only_each_other_as_neighbours(core):
    met2 = {net: shapes.merged() for (layer, net), shapes in core.canvas.routed.items() if layer == "met2"}
    others = db.Region()
    for net, shapes in met2.items():
        if net not in ("FTAP", "FREF"):
            others += shapes
    for net in ("FTAP", "FREF"):
        # one empty track pitch on each side, less the wire
        assert (met2[net].sized(500) & others).is_empty(), net


def netlist_devices():
    """(type, W, L) of every MOSFET in the preamplifier and trim DAC netlists."""
    found = []
    for name in ("ew_preamp", "ew_trimdac"):
        for nets, model, values in kit.devices(SCRIPT.parents[1] / "spice" / f"{name}.spice", name).values():
            kind = ("p" if "pfet" in model else "n") + ("lvt" if model.endswith("_lvt") else "")
            found.append((kind, values["w"], values["l"]))
    return found


def drawn_gates(layout, cell):
    def shapes(number, datatype):
        return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()

    diff, poly = shapes(65, 20), shapes(66, 20)
    psdm, lvtn = shapes(94, 20), shapes(125, 44)
    gates = []
    for gate in (poly & diff).each():
        box = gate.bbox()
        probe = db.Region(db.Box(box.left - 10, box.bottom + 1, box.left, box.top - 1))
        across_x = not (probe & diff).is_empty()
        length, width = (box.width(), box.height()) if across_x else (box.height(), box.width())
        region = db.Region(box)
        kind = ("p" if not (region & psdm).is_empty() else "n") + ("lvt" if not (region & lvtn).is_empty() else "")
        gates.append((kind, width / 1000, length / 1000))
    return gates


def test_drawn_sizes_match_the_netlist(core):
    expected = Counter(netlist_devices())
    # each W=8 input device is four W=2 fingers
    expected[("n", 8.0, 1.0)] -= 2
    expected[("n", 2.0, 1.0)] += 8
    # dummies that LVS drops: unit array ring and ends, input pair row ends, last PMOS
    dummies = (core.UPPER + core.LOWER).count("dummy") + 2 * len(core.columns)
    expected[("n", core.UNIT_W, core.UNIT_L)] += dummies
    expected[("n", 2.0, 1.0)] += len(core.pair_dummies)
    expected[("p", core.PMOS_W, core.UNIT_L)] += core.PMOS.count("dummy")
    assert Counter(drawn_gates(core.layout, core.layout.top_cell())) == +expected


def routed(core, net, layer):
    shapes = db.Region()
    for (each_layer, each_net), region in core.canvas.routed.items():
        if each_net == net and each_layer == layer:
            shapes += region
    return shapes.merged()


def test_every_array_source_has_a_met1_strap_to_the_rail(core):
    vss = routed(core, "VSS", "met1")
    rail = core.ring_bottom + kit.TAP / 2
    assert len(core.source_straps) == len(core.columns)
    for c, (x, y) in enumerate(core.source_straps):
        # on the column's source stripe (the lower end of a series column), down to the rail
        stripe = core.main[c].sd[0 if c in core.SERIES else 1]
        assert y == pytest.approx(stripe[1]) and abs(x - stripe[0]) < core.UNIT_W / 2
        assert (region((x - 0.05, rail, x + 0.05, y)) - vss).is_empty(), c
    # the straps are separate wires, not a short across the drains' straps
    drains = db.Region()
    for net in set(core.DRAIN.values()) - {"VSS"}:
        drains += routed(core, net, "met1")
    assert (vss.sized(139) & drains).is_empty()


def crossings(core, aggressor, victim):
    """Places where one net's met2 and the other's met1 cross, either way round."""
    found = (routed(core, aggressor, "met2") & routed(core, victim, "met1")) + \
        (routed(core, aggressor, "met1") & routed(core, victim, "met2"))
    return found.merged().count()


@pytest.mark.parametrize("aggressor", ["CAL", "OFFSET"])
def test_cal_and_offset_cross_ftap_and_fref_alike(core, aggressor):
    assert crossings(core, aggressor, "FTAP") == crossings(core, aggressor, "FREF") > 0


def test_crossings_count_each_strap_over_a_track():
    canvas = kit.Canvas()
    wiring = kit.Wiring(canvas)
    band = kit.Band(2.0, ["D", "A", "C"])
    wiring.connect("A", kit.strap((1.0, 0.5), band), kit.strap((4.0, 0.5), band))
    # C climbs past A's track twice, D stops below it
    wiring.connect("C", kit.strap((2.0, 0.5), band), kit.strap((3.0, 0.5), band))
    wiring.connect("D", kit.strap((2.5, 0.5), band))
    wiring.draw(0.0, 5.0)
    placement = type("Placement", (), {"canvas": canvas})
    assert crossings(placement, "A", "C") == 2
    assert crossings(placement, "A", "D") == 0


def test_cal_climbs_behind_a_shield(core):
    cal = routed(core, "CAL", "met1")
    slice_box = region(core.steering[0].low + core.steering[0].high).sized(600)
    for net in ("FTAP", "FREF"):
        near = (cal.sized(500) & routed(core, net, "met1")) - slice_box
        assert near.is_empty(), net


def test_ftap_and_fref_see_the_same_tracks_in_the_local_band(core):
    band = core.local_band
    pitch = kit.TRACK_PITCH
    ftap, fref = band.y["FTAP"], band.y["FREF"]
    assert fref - ftap == pytest.approx(pitch)
    below = {net for net, y in band.y.items() if y == pytest.approx(ftap - 2 * pitch)}
    above = {net for net, y in band.y.items() if y == pytest.approx(fref + 2 * pitch)}
    assert {net.split("@")[0] for net in below} == {net.split("@")[0] for net in above} == {"VSS"}
    assert not {net for net, y in band.y.items() if y == pytest.approx(ftap - pitch) or y == pytest.approx(fref + pitch)}
    # the shields cover FTAP and FREF wherever OFFSET runs beside them
    def track(net, y):
        return (routed(core, net, "met2") & region((0, y - 0.05, 1000, y + 0.05))).bbox()

    offset, victim = track("OFFSET", band.y["OFFSET"]), track("FTAP", ftap)
    left, right = max(offset.left, victim.left) / 1000, min(offset.right, victim.right) / 1000
    assert right - left > 5
    shields = routed(core, "VSS", "met2")
    for y in (ftap - 2 * pitch, fref + 2 * pitch):
        assert (region((left, y - 0.05, right, y + 0.05)) - shields).is_empty()
