"""Checks that the drawing kit makes on its own, before DRC and LVS see a cell."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from kit import (RES_HEAD, TAP, WIRE, Band, Canvas, Mim, Resistor, Stack, Wiring, devices, strap,  # noqa: E402
                 subcircuits)


def finished(canvas):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    canvas.finish(layout, cell)
    return layout, cell


def layer(layout, cell, number, datatype):
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))


def test_implant_and_lvtn_margins():
    canvas = Canvas()
    device = Stack(canvas, "nlvt", 1.0, 1.0, 0.42, [0.5], heads=["high"])
    canvas.tap("p", 0.5, 0.0, 3.0, TAP)
    layout, cell = finished(canvas)
    diff = layer(layout, cell, 65, 20)
    assert (diff.sized(125) - layer(layout, cell, 93, 44)).is_empty()
    assert (diff.sized(126) - layer(layout, cell, 93, 44)).area() > 0
    gate = db.Region(db.Box(*(round(v * 1000) for v in device.gate[0])))
    assert (gate.sized(180) - layer(layout, cell, 125, 44)).is_empty()


def test_opposite_diffusions_too_close_fail():
    canvas = Canvas()
    Stack(canvas, "n", 0.0, 0.0, 0.42, [0.15])
    Stack(canvas, "p", 0.0, 0.62, 0.84, [0.15])
    with pytest.raises(ValueError, match="implant margins"):
        finished(canvas)


def test_nets_too_close_fail_in_either_order():
    for first, second in (("A", "B"), ("B", "A")):
        canvas = Canvas()
        wiring = Wiring(canvas)
        band = Band(2.0, [first, second])
        wiring.connect(first, strap((1.0, 0.5), band))
        wiring.connect(second, strap((1.0 + WIRE + 0.1, 0.5), band))
        wiring.draw(0.0, 5.0)
        with pytest.raises(ValueError, match="met1"):
            canvas.check_routing()


def test_straps_apart_pass():
    canvas = Canvas()
    wiring = Wiring(canvas)
    band = Band(2.0, ["A", "B"])
    wiring.connect("A", strap((1.0, 0.5), band))
    wiring.connect("B", strap((1.6, 0.5), band))
    wiring.draw(0.0, 5.0)
    canvas.check_routing()


@pytest.mark.parametrize("width,slots", [(0.35, 1), (1.0, 2), (1.41, 3)])
def test_resistor_body_implants_and_heads(width, slots):
    canvas = Canvas()
    unit = Resistor(canvas, 1.0, 1.0, width, 20.0)
    layout, cell = finished(canvas)
    poly = layer(layout, cell, 66, 20)
    body = layer(layout, cell, 66, 13)
    # poly_rs sets the extracted length: exactly l, between the heads
    assert body.bbox().height() == 20000 and body.bbox().width() == round(width * 1000)
    assert poly.bbox().height() == round((20.0 + 2 * RES_HEAD) * 1000)
    # psdm sets the extracted width, npc opens the contacts, rpm marks the high-resistance poly
    assert (poly.sized(110) - layer(layout, cell, 94, 20)).is_empty()
    assert (poly.sized(100) - layer(layout, cell, 95, 20)).is_empty()
    rpm = layer(layout, cell, 86, 20).bbox()
    assert rpm.width() >= max(1270, round(width * 1000) + 920) and rpm.height() == poly.bbox().height() + 400
    # one slot row across the width at each head, outside the body
    licon = layer(layout, cell, 66, 44)
    assert licon.count() == 2 * slots
    assert (licon & body).is_empty()
    assert unit.end[0][1] < body.bbox().bottom / 1000 < body.bbox().top / 1000 < unit.end[1][1]


def test_mim_plates_and_clearance():
    canvas = Canvas()
    cap = Mim(canvas, 2.0, 2.0, 8.0, 6.0)
    layout, cell = finished(canvas)
    capm = layer(layout, cell, 89, 44)
    assert capm.area() == 8000 * 6000
    met3 = layer(layout, cell, 70, 20)
    plate = met3.interacting(capm)
    assert (capm.sized(140) - plate).is_empty()
    assert (layer(layout, cell, 70, 44) & capm - capm.sized(-140)).is_empty()
    # met4 fills capm to 0.195 um of its edge, and leaves it only as the strap to the island
    met4 = layer(layout, cell, 71, 20)
    assert (capm.sized(-195) - met4).is_empty()
    assert (met4 & capm - capm.sized(-195)).area() <= 500 * 195
    # the island that takes the top plate down keeps Magic's 1.34 um from capm
    island = met3.not_interacting(capm)
    assert not island.is_empty()
    assert (island & capm.sized(1340 - 1)).is_empty()
    assert cap.top[0] > 10.0 and cap.bottom[0] > 10.0


def test_subcircuits_reads_devices_across_continuations(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("* a block\n.subckt block A B VSS\n"
                    "XM1 A G B VSS sky130_fd_pr__nfet_01v8 W=0.42 $ short\n+ L=0.15 ad=0.12\n"
                    "XR1 A B VSS sky130_fd_pr__res_high_po w=1 l=38.6\n.ends block\n")
    ports, found = subcircuits(path)["block"]
    assert ports == ["A", "B", "VSS"]
    assert found[0] == ("XM1", ["A", "G", "B", "VSS"], "sky130_fd_pr__nfet_01v8", {"w": 0.42, "l": 0.15, "ad": 0.12})
    assert devices(path, "block")["XR1"][2] == {"w": 1.0, "l": 38.6}


def test_device_outside_a_subcircuit_fails(tmp_path):
    path = tmp_path / "loose.spice"
    path.write_text("XR1 A B VSS sky130_fd_pr__res_high_po w=1 l=2\n")
    with pytest.raises(ValueError, match="outside a subcircuit"):
        subcircuits(path)
