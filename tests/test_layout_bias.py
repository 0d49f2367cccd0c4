"""The drawn bias and its three parts against the netlist, and the dummies that the drawing claims."""

import runpy
import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_layout_stage2 import ROOT, drawn, drawn_sizes, netlist_sizes  # noqa: E402

NETLIST = ROOT / "spice" / "ew_bias.spice"
PARTS = ("ew_bias_loop", "ew_bias_start", "ew_bias_cascode")
# dummies drawn beside the netlist's devices: gates of the strip ends, and stripes beside the arrays
DUMMIES = {
    "ew_bias_loop": Counter({("p", 2.0, 4.0): 6, ("n", 1.0, 4.0): 2, ("res", 0.35, 204.0): 2}),
    "ew_bias_start": Counter(),
    "ew_bias_cascode": Counter({("res", 0.35, 204.0): 2}),
}


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    return drawn("layout/ew_bias.py", tmp_path_factory.mktemp("bias"))


@pytest.fixture(scope="module")
def placement(tmp_path_factory):
    output = tmp_path_factory.mktemp("placement") / "ew_bias.gds"
    saved = sys.argv
    sys.argv = ["ew_bias.py", str(output)]
    try:
        return runpy.run_path(str(ROOT / "layout" / "ew_bias.py"))
    finally:
        sys.argv = saved


@pytest.mark.parametrize("part", PARTS)
def test_part_sizes_match_netlist(bias, part):
    assert drawn_sizes(bias, bias.cell(part)) == netlist_sizes(NETLIST, part) + DUMMIES[part]


def test_whole_block_holds_its_parts(bias):
    whole = sum((netlist_sizes(NETLIST, part) + DUMMIES[part] for part in PARTS), Counter())
    assert drawn_sizes(bias, bias.cell("ew_bias")) == whole


def gate_centres(part):
    """x of every drawn gate of a part's strips, by instance name; dummies left out."""
    found = {}
    for _, plan, stack, _ in part.strips:
        for name, box in zip(plan, stack.gate):
            if name != "dummy":
                found[name] = (box[0] + box[2]) / 2
    return found


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def test_ratio_strip_has_dummies_at_its_ends(placement):
    tap, plan, _, _ = next(strip for strip in placement["loop"].strips if strip[0] == "DEGEN")
    assert tap == "DEGEN"
    assert plan[0] == plan[-1] == "dummy"
    assert list(plan[1:-1]) == [f"XMRATIO{k}" for k in range(1, 17)]


def test_resistor_arrays_have_a_dummy_stripe_at_each_side(placement):
    for part in (placement["loop"], placement["cascode"]):
        for chains, stripes in part.arrays:
            units = sum(len(chain) - 1 for chain in chains)
            assert len(stripes) == units + 2
            ys = [stripe.end[0][1] for stripe in stripes]
            assert ys == sorted(ys)
            assert len({round(b - a, 6) for a, b in zip(ys, ys[1:])}) == 1


def test_pmos_diodes_share_the_ratio_units_centroid(placement):
    x = gate_centres(placement["loop"])
    ratio = mean(x[f"XMRATIO{k}"] for k in range(1, 17))
    assert mean(x[name] for name in ("XMDIODE_P1", "XMDIODE_P2")) == pytest.approx(ratio, abs=1e-6)
    # one diode beyond each end of the ratio strip
    assert x["XMDIODE_P1"] < min(x[f"XMRATIO{k}"] for k in range(1, 17))
    assert x["XMDIODE_P2"] > max(x[f"XMRATIO{k}"] for k in range(1, 17))


def test_pmos_diode_strips_are_mirror_images(placement):
    strips = [(stack, nets) for tap, plan, stack, nets in placement["loop"].strips
              if {"XMDIODE_P1", "XMDIODE_P2"} & set(plan)]
    assert len(strips) == 2
    (left, left_nets), (right, right_nets) = sorted(strips, key=lambda strip: strip[0].low[0])
    assert left_nets == right_nets[::-1]
    # the drains face the ratio strip
    assert left_nets == ["VDD", "VDD", "VBP", "VBP"]
    centre = (left.low[0] + right.high[0]) / 2
    for a, b in zip(left.gate, reversed(right.gate)):
        assert (a[0] + a[2]) / 2 + (b[0] + b[2]) / 2 == pytest.approx(2 * centre, abs=1e-6)


def test_nmos_diodes_and_sinks_are_common_centroid(placement):
    tap, plan, _, nets = next(strip for strip in placement["loop"].strips if strip[0] == "VSS")
    devices = [name for name in plan if name != "dummy"]
    assert [name[:-1] for name in devices] == ["XMDIODE_N", "XMSINK", "XMSINK", "XMDIODE_N"]
    x = gate_centres(placement["loop"])
    assert mean(x[name] for name in ("XMDIODE_N1", "XMDIODE_N2")) == \
        pytest.approx(mean(x[name] for name in ("XMSINK1", "XMSINK2")), abs=1e-6)
    assert plan[0] == plan[-1] == "dummy"
    assert nets == ["VBN", "VBN", "VSS", "VBP", "VSS", "VBN", "VBN"]
