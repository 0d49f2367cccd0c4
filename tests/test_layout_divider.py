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
    for kind, first, last in (("lower", 1, netlist["rise"]), ("hysteresis", netlist["rise"] + 1, netlist["fall"]),
                              ("upper", netlist["fall"] + 1, netlist["count"])):
        units = [index for index, each in zip(plan.index, plan.kinds) if each == kind]
        assert sorted(units) == list(range(first, last + 1)), kind


def group_centroid(plan, first, last):
    xs = [plan.unit_x[index] for index in range(first, last + 1)]
    return sum(xs) / len(xs)


def test_both_taps_split_the_string_into_groups_of_one_centroid(plan, netlist):
    middle = (plan.centre[0] + plan.centre[-1]) / 2
    count = netlist["count"]
    for tap in (netlist["fall"], netlist["rise"]):
        assert group_centroid(plan, 1, tap) == pytest.approx(middle, abs=1e-9), tap
        assert group_centroid(plan, tap + 1, count) == pytest.approx(middle, abs=1e-9), tap


def test_hysteresis_unit_sits_in_the_middle(plan, netlist):
    middle = (plan.centre[0] + plan.centre[-1]) / 2
    units = range(netlist["rise"] + 1, netlist["fall"] + 1)
    assert [plan.unit_x[index] for index in units] == [pytest.approx(middle, abs=1e-9)]


@pytest.mark.parametrize("rise,fall", [(53, 54), (53, 55), (52, 54), (40, 41)])
def test_arrangement_centres_every_group(rise, fall):
    kinds = ew_divider.arrangement(93, rise, fall)
    offsets = [position - 46 for position in range(93)]
    for kind, size in (("lower", rise), ("hysteresis", fall - rise), ("upper", 93 - fall)):
        assert kinds.count(kind) == size
        assert sum(offset for offset, each in zip(offsets, kinds) if each == kind) == 0, kind
    index = ew_divider.order(kinds)
    assert sorted(index) == list(range(1, 94))


def test_arrangement_without_a_centre_fails():
    with pytest.raises(ValueError, match="odd hysteresis"):
        ew_divider.arrangement(92, 50, 51)


def test_series_nodes_stay_short(plan, netlist):
    # every node between neighbours in the series, the two beside the hysteresis unit included,
    # spans a few columns, so no node adds a long wire to one group
    count = netlist["count"]
    spans = [abs(plan.unit_x[index + 1] - plan.unit_x[index]) for index in range(1, count)]
    assert max(spans) <= 8 * plan.pitch
    for index in (netlist["rise"], netlist["fall"]):
        assert abs(plan.unit_x[index + 1] - plan.unit_x[index]) <= 2 * plan.pitch


def test_wiring_below_both_taps_is_alike(plan, netlist):
    count, fall, rise = netlist["count"], netlist["fall"], netlist["rise"]

    def wire(first, last):
        return sum(abs(plan.unit_x[index + 1] - plan.unit_x[index]) for index in range(first, last))

    # wire below a tap beyond the units' share of the string's wire: small, and alike at both taps,
    # so the track resistance moves both ratios together
    total = wire(1, count)
    excess = {tap: wire(1, tap) - tap / count * total for tap in (fall, rise)}
    assert all(abs(value) < 0.1 * total for value in excess.values()), excess
    assert abs(excess[fall] - excess[rise]) < 2 * total / count, excess


def test_dummies_close_the_row_on_both_sides(plan):
    middle = (plan.centre[0] + plan.centre[-1]) / 2
    assert plan.dummy_x == [plan.centre[0], plan.centre[-1]]
    assert sum(plan.dummy_x) / 2 == pytest.approx(middle, abs=1e-9)
    units = sorted(plan.unit_x.values())
    assert plan.dummy_x[0] < units[0] and plan.dummy_x[1] > units[-1]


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
