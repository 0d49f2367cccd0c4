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
    for name in ("XMCOPY1", "XMCOPY_N", "XMSINK1", "XMSINK2"):
        assert abs(placed[name]["x"] - source["end"]) < 20.0
    # the sinks' SENSE stripe lies under the sources' SENSE stripe
    sinks = placed["XMSINK1"]
    assert abs(sinks["sd_x"][sinks["nets"].index("SENSE")] - source["sd_x"][-1]) < 1.0
