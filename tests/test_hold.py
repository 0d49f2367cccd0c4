import pathlib

import numpy as np
import pytest

from eupnea import hold
from eupnea.waves import MeasureError
from synthetic import digital, pwl, write_wrdata

CASES = pathlib.Path(__file__).parent / "cases"

# bench/hold.sp's slow run at 1.8 V: 5 ms up, 20 us at the top, 5 ms down
SUPPLY = [(0, 0), (5e-3, 1.8), (5.02e-3, 1.8), (10.02e-3, 0)]


def rising(volts):
    return volts / 1.8 * 5e-3


def falling(volts):
    return 5.02e-3 + (1.8 - volts) / 1.8 * 5e-3


def hold_waves(edges, stop=10.02e-3):
    """POR_N toggling at edges, following the supply part of the way below 0.3 V as the kit cells do."""
    time = np.arange(0, stop, 20e-9)
    vdd = pwl(time, SUPPLY)
    por = np.where(vdd < 0.3, 0.8 * vdd, digital(time, vdd, edges))
    return {"time": time, "v(vdd)": vdd, "v(por_n)": por}


def test_one_release():
    figures = hold.measure(hold_waves([rising(1.383), falling(1.358)]))
    assert figures["por_rises"] == 1
    assert figures["por_falls_rising"] == 0
    assert figures["vpor_rise_last"] == pytest.approx(1.383, abs=1e-3)


def test_chatter_counts_every_edge():
    # a release every 1.75 mV of supply, each undone 110 ns later, until the eleventh holds
    edges = []
    for k in range(11):
        edges.append(rising(1.383 + k * 1.75e-3))
        if k < 10:
            edges.append(edges[-1] + 110e-9)
    figures = hold.measure(hold_waves(edges + [falling(1.358)]))
    assert figures["por_rises"] == 11
    assert figures["por_falls_rising"] == 10
    assert figures["vpor_rise_last"] == pytest.approx(1.383 + 10 * 1.75e-3, abs=1e-3)


def test_edges_below_the_count_level_are_ignored():
    figures = hold.measure(hold_waves([rising(0.4), rising(0.5), rising(1.383)]))
    assert (figures["por_rises"], figures["por_falls_rising"]) == (1, 0)


def test_fall_at_the_top_counts():
    figures = hold.measure(hold_waves([rising(1.383), 5.01e-3]))
    assert (figures["por_rises"], figures["por_falls_rising"]) == (1, 1)


def test_early_release_shows_as_a_fall():
    # high from 0.5 V, low again at 1.0 V, released at 1.383 V
    figures = hold.measure(hold_waves([rising(0.5), rising(1.0), rising(1.383)]))
    assert (figures["por_rises"], figures["por_falls_rising"]) == (1, 1)


def test_no_release():
    figures = hold.measure(hold_waves([]))
    assert (figures["por_rises"], figures["por_falls_rising"]) == (0, 0)
    assert "vpor_rise_last" not in figures


def test_run_cut_at_the_top_fails():
    with pytest.raises(MeasureError, match="before the supply falls"):
        hold.measure(hold_waves([rising(1.383)], stop=5.01e-3))


def test_low_supply_fails():
    waves = hold_waves([])
    waves["v(vdd)"] = waves["v(vdd)"] * 0.3
    with pytest.raises(MeasureError, match="never crosses"):
        hold.measure(waves)


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "hold.dat"
    write_wrdata(path, hold_waves([rising(1.383), rising(1.39), rising(1.395)]))
    assert hold.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "por_rises = 2" in printed
    assert "por_falls_rising = 1" in printed


@pytest.mark.parametrize("name", ["hold_garbled.dat", "garbled.dat", "no_header.dat"])
def test_garbled_input_fails(name):
    assert hold.main([str(CASES / name)]) == 1


def test_missing_file_fails(tmp_path):
    assert hold.main([str(tmp_path / "hold.dat")]) == 1
