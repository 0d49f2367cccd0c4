"""ew_hold's drawing against its netlist."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import ew_hold  # noqa: E402


@pytest.fixture(scope="module")
def drawing():
    return ew_hold.build()


def shapes(drawing, layer):
    layout, cell = drawing["layout"], drawing["cell"]
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def um(value):
    return value / 1000


def test_every_mosfet_drawn_once_at_its_size(drawing):
    devices = drawing["devices"]
    mosfets = {name for name, device in devices.items() if device["kind"] in "np"}
    assert set(drawing["placed"]) == mosfets
    gates = shapes(drawing, (66, 20)) & shapes(drawing, (65, 20))
    boxes = sorted((um(box.left), um(box.bottom), um(box.width()), um(box.height()))
                   for box in (polygon.bbox() for polygon in gates.merged().each()))
    expected = []
    for stack in drawing["pmos"].stacks + drawing["nmos"].stacks:
        for name, x in zip(stack["names"], stack["gate_x"]):
            device = devices[name]
            assert stack["w"] == device["w"]
            expected.append((round(x - device["l"] / 2, 3), round(stack["y"], 3), device["l"], device["w"]))
    assert len(boxes) == len(expected) == len(mosfets)
    for box, want in zip(boxes, sorted(expected)):
        assert box == pytest.approx(want, abs=0.003)


def test_resistor_units_and_capacitors(drawing):
    devices = drawing["devices"]
    units = [device for device in devices.values() if device["kind"] == "r"]
    bodies = [polygon.bbox() for polygon in shapes(drawing, (66, 13)).merged().each()]
    # the string's units and a dummy at each side, all straight and alike
    assert len(bodies) == len(units) + 2
    for body in bodies:
        assert (um(body.width()), um(body.height())) == pytest.approx((units[0]["l"], units[0]["w"]), abs=0.001)
    assert {(device["w"], device["l"]) for device in units} == {(units[0]["w"], units[0]["l"])}
    caps = sorted((device["w"], device["l"]) for device in devices.values() if device["kind"] == "c")
    drawn = sorted((um(box.width()), um(box.height()))
                   for box in (polygon.bbox() for polygon in shapes(drawing, (89, 44)).merged().each()))
    assert [value for size in drawn for value in size] == pytest.approx([value for size in caps for value in size])


def test_replica_and_source_side_by_side(drawing):
    placed = drawing["placed"]
    replica, source = placed["XMREPLICA1"], placed["XMSOURCE1"]
    assert all(placed[f"XMREPLICA{k}"] is replica and placed[f"XMSOURCE{k}"] is source for k in range(1, 5))
    # one row, one height, the same strip from the same end
    assert replica["y"] == source["y"] and replica["w"] == source["w"]
    assert replica["lengths"] == source["lengths"] and replica["sd"] == source["sd"]
    assert replica["nets"][0] == source["nets"][0] == "VDD"
    # neighbours, with no other strip between them
    row = drawing["pmos"].stacks
    assert row.index(source) == row.index(replica) + 1
    assert source["x"] - replica["end"] == pytest.approx(ew_hold.STACK_GAP)


def test_copy_devices_near_the_stacks(drawing):
    placed = drawing["placed"]
    source = placed["XMSOURCE4"]
    for name in ("XMCOPY1", "XMCOPY_N", "XMSINK1", "XMSINK2", "XMVALID"):
        assert abs(placed[name]["x"] - source["end"]) < 20.0
    # the sinks' SENSE stripe lies under the sources' SENSE stripe
    sinks = placed["XMSINK1"]
    assert abs(sinks["sd_x"][sinks["nets"].index("SENSE")] - source["sd_x"][-1]) < 1.0


# quiet nets: mirror gates, nodes fed through the string, the detectors' inputs and the ramps
QUIET = ("VBP", "REPLICA", "STRING10", "COPY", "SENSE", "BIAS_SENSE", "DELAY", "RDELAY")
# Tracks closer than two track pitches less a track's width are neighbours, or next but one.
NEAR = 0.75
# Side by side for less than this is a device's own straps meeting its band.
RUN = 1.0
# every met2 shape is a track, and a met1 shape this long is a spine or a drop across a band
SPINE = 5.0


def nm(value):
    return int(round(value * 1000))


def tracks(region, layer):
    found = db.Region()
    for polygon in region.each():
        box = polygon.bbox()
        if layer == "met2" or max(box.width(), box.height()) >= nm(SPINE):
            found.insert(box)
    return found


def unshielded(quiet, other, shield):
    """Lengths over which quiet and other face each other closer than NEAR with no shield between."""
    found = []
    pairs = quiet.separation_check(other, nm(NEAR), False, db.Metrics.Projection, None, None, None, False)
    for pair in pairs.each():
        box = pair.bbox()
        along_x = pair.first.dy() == 0
        low, high = (box.left, box.right) if along_x else (box.bottom, box.top)
        covered = sorted((piece.left, piece.right) if along_x else (piece.bottom, piece.top)
                         for piece in (polygon.bbox() for polygon in (shield & db.Region(box)).each()))
        longest, reach = 0, low
        for start, stop in covered:
            longest = max(longest, start - reach)
            reach = max(reach, stop)
        longest = max(longest, high - reach)
        if longest >= nm(RUN):
            found.append(um(longest))
    return found


def quiet_neighbours(routed):
    """(layer, quiet net, other net, length) for every quiet track beside another net without VSS between."""
    found = []
    for layer in ("met1", "met2"):
        nets = {net: region.merged() for (each, net), region in routed.items() if each == layer}
        quiet_tracks = {net: tracks(routed[layer, net], layer).merged() for net in QUIET if net in nets}
        shield = nets.get("VSS", db.Region())
        for net, mine in quiet_tracks.items():
            for other, region in nets.items():
                if other in QUIET or other == "VSS":
                    continue
                found += [(layer, net, other, length) for length in unshielded(mine, region, shield)]
    return found


def boxes(*shapes):
    return {(layer, net): db.Region(db.Box(*(nm(value) for value in box))) for layer, net, box in shapes}


def test_quiet_nets_drawn_on_tracks(drawing):
    routed = drawing["routed"]
    for net in QUIET:
        assert not routed[("met2", net)].is_empty(), net


def test_quiet_nets_kept_from_other_nets(drawing):
    assert quiet_neighbours(drawing["routed"]) == []


@pytest.mark.parametrize("copy_y, por_y", [(0.0, 0.48), (0.48, 0.0)])
def test_track_beside_a_port_is_found(copy_y, por_y):
    routed = boxes(("met2", "COPY", (21.4, copy_y, 114.5, copy_y + 0.26)),
                   ("met2", "POR_N", (0.0, por_y, 150.0, por_y + 0.26)))
    found = quiet_neighbours(routed)
    assert [(layer, net, other) for layer, net, other, _ in found] == [("met2", "COPY", "POR_N")]
    assert found[0][3] == pytest.approx(93.1, abs=0.01)


def test_vss_track_between_shields():
    routed = boxes(("met2", "COPY", (21.4, 0.0, 114.5, 0.26)), ("met2", "VSS", (0.0, 0.48, 150.0, 0.74)),
                   ("met2", "POR_N", (0.0, 0.96, 150.0, 1.22)))
    assert quiet_neighbours(routed) == []


def test_other_track_between_does_not_shield():
    routed = boxes(("met2", "COPY", (21.4, 0.0, 114.5, 0.26)), ("met2", "VDD", (0.0, 0.48, 150.0, 0.74)),
                   ("met2", "POR_N", (0.0, 0.96, 150.0, 1.22)))
    found = quiet_neighbours(routed)
    assert sorted((net, other) for _, net, other, _ in found) == [("COPY", "POR_N"), ("COPY", "VDD")]


def test_short_shield_leaves_the_rest_exposed():
    routed = boxes(("met2", "SENSE", (20.0, 0.0, 60.0, 0.26)), ("met2", "VSS", (20.0, 0.48, 40.0, 0.74)),
                   ("met2", "CMP", (0.0, 0.96, 150.0, 1.22)))
    found = quiet_neighbours(routed)
    assert [(net, other) for _, net, other, _ in found] == [("SENSE", "CMP")]
    assert found[0][3] == pytest.approx(20.0, abs=0.01)


def test_far_or_short_neighbours_pass():
    routed = boxes(("met2", "DELAY", (0.0, 0.0, 50.0, 0.26)), ("met2", "RESET_B", (0.0, 1.24, 50.0, 1.5)),
                   ("met2", "RAW_N", (60.0, 0.0, 60.8, 0.26)), ("met2", "RDELAY", (60.0, 0.48, 60.8, 0.74)))
    assert quiet_neighbours(routed) == []


def test_spine_beside_a_strap_is_found():
    # a COPY spine 10 um tall, with POR_N's strap beside it for 3 um
    routed = boxes(("met1", "COPY", (36.24, 20.0, 36.5, 30.0)), ("met1", "POR_N", (36.69, 24.0, 36.95, 27.0)))
    found = quiet_neighbours(routed)
    assert [(layer, net, other) for layer, net, other, _ in found] == [("met1", "COPY", "POR_N")]
    assert found[0][3] == pytest.approx(3.0, abs=0.01)
