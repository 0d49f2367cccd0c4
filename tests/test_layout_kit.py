"""Checks that the drawing kit makes on its own, before DRC and LVS see a cell."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from kit import TAP, WIRE, Band, Canvas, Stack, Wiring, strap  # noqa: E402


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
