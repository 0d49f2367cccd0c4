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
    "ew_bias_loop": Counter({("p", 2.0, 4.0): 4, ("n", 1.0, 4.0): 2, ("res", 0.35, 204.0): 2}),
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


def test_ratio_strip_has_dummies_at_its_ends(placement):
    tap, plan, _ = placement["loop"].strips[0]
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
