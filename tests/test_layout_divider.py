"""Placement of the drawn divider against its netlist."""

import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import ew_divider  # noqa: E402

NETLIST = ROOT / "spice" / "ew_divider.spice"


@pytest.fixture(scope="module")
def netlist():
    text = NETLIST.read_text()
    units = re.findall(r"^XR(\d+) (\S+) (\S+) VSS sky130_fd_pr__res_high_po w=(\S+) l=(\S+)$", text, re.M)
    taps = dict(re.findall(r"^XMN[FR] (TAP\d+) (TAP_FALL|TAP_FALL_B) VTAP ", text, re.M))
    assert units and len(taps) == 2
    fall = next(int(tap[3:]) for tap, gate in taps.items() if gate == "TAP_FALL")
    rise = next(int(tap[3:]) for tap, gate in taps.items() if gate == "TAP_FALL_B")
    return {"count": len(units), "sizes": {(float(w), float(l)) for *_, w, l in units}, "fall": fall, "rise": rise}


@pytest.fixture(scope="module")
def plan():
    return ew_divider.Plan(ew_divider.Divider(NETLIST))


def test_sizes_and_taps_follow_the_netlist(plan, netlist):
    divider = plan.divider
    assert netlist["sizes"] == {(divider.w, divider.l)}
    assert (divider.count, divider.fall, divider.rise) == (netlist["count"], netlist["fall"], netlist["rise"])
    assert sorted(plan.index) == list(range(1, netlist["count"] + 1))
    lower = [index for index, kind in zip(plan.index, plan.kinds) if kind == "lower"]
    assert sorted(lower) == list(range(1, netlist["fall"] + 1))


def test_lower_and_upper_units_share_one_centroid(plan):
    middle = (plan.centre[0] + plan.centre[-1]) / 2
    lower, upper = plan.centroid("lower"), plan.centroid("upper")
    assert plan.kinds.count("lower") == plan.divider.fall
    assert lower == pytest.approx(middle, abs=1e-9)
    assert upper == pytest.approx(middle, abs=1e-9)


def test_dummies_close_the_row_on_both_sides(plan):
    middle = (plan.centre[0] + plan.centre[-1]) / 2
    assert plan.dummy_x == [plan.centre[0], plan.centre[-1]]
    assert sum(plan.dummy_x) / 2 == pytest.approx(middle, abs=1e-9)
    units = sorted(plan.unit_x.values())
    assert plan.dummy_x[0] < units[0] and plan.dummy_x[1] > units[-1]


def test_both_taps_lie_at_the_mux_end(plan):
    # the units on either side of both taps are among the last few columns, next to the mux
    divider = plan.divider
    right = max(plan.unit_x.values())
    for index in {divider.rise, divider.rise + 1, divider.fall, divider.fall + 1}:
        assert right - plan.unit_x[index] <= 3 * plan.pitch


def test_drawn_bodies_match_the_netlist(plan, netlist, tmp_path):
    output = tmp_path / "ew_divider.gds"
    ew_divider.draw(output)
    layout = db.Layout()
    layout.read(str(output))
    cell = layout.top_cell()
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(66, 13))).merged()
    (w, l), = netlist["sizes"]
    boxes = [polygon.bbox() for polygon in bodies.each()]
    assert len(boxes) == netlist["count"] + 2
    assert {(box.width() / 1000, box.height() / 1000) for box in boxes} == {(w, l)}
    centres = sorted((box.left + box.right) / 2000 for box in boxes)
    assert centres == pytest.approx(plan.centre, abs=1e-3)
