import pathlib

import numpy as np
import pytest

from eupnea import sag
from synthetic import clock, digital, pwl, supply_time, trim, write_wrdata

CASES = pathlib.Path(__file__).parent / "cases"

# bench/sag.sp at 1.8 V: up in 400 us, a sag to 1.1 V from 450 us, back at 504 us, sweep from 580 us
SUPPLY = [(0, 0), (400e-6, 1.8), (450e-6, 1.8), (457e-6, 1.1), (497e-6, 1.1), (504e-6, 1.8), (710e-6, 1.8)]
STEP = 4e-6
CODE = 17


def sag_waves(por_rises=(1.42,), recovery=(507.4e-6,)):
    """A sag run whose POR_N rises on the way up at each supply level in por_rises, low again 150 ns
    after each but the last, then low through the sag and toggling at the times in recovery."""
    time = np.arange(0, 710e-6, 10e-9)
    vdd = pwl(time, SUPPLY)
    por_edges = []
    for index, volts in enumerate(por_rises):
        por_edges.append(supply_time(SUPPLY, volts, 0, 400e-6))
        if index < len(por_rises) - 1:
            por_edges.append(por_edges[-1] + 150e-9)
    por_edges += [455.6e-6, *recovery]
    changes = [(0, 16), (349e-6, CODE), (539e-6, CODE)]
    cmp_edges = []
    for code in range(32):
        changes.append((sag.SWEEP_START + code * STEP, code))
        if code == CODE + 1:
            cmp_edges.append(sag.SWEEP_START + code * STEP + 1e-6)
    waves = {
        "time": time,
        "v(vdd)": vdd,
        "v(reset_n)": digital(time, vdd, [352e-6, 455.8e-6, 541e-6]),
        "v(clk)": clock(time, vdd),
        "v(xdut.cal_done)": digital(time, vdd, [350e-6, 455.7e-6, 540e-6]),
        "v(xdut.por_n)": digital(time, vdd, por_edges),
        "v(xdut.cmp)": digital(time, vdd, [320e-6] + cmp_edges),
        "v(xdut.cal)": digital(time, vdd, [330e-6, 349e-6, 510e-6, 539e-6]),
    }
    waves.update(trim(time, vdd, changes))
    return waves


def test_one_rise_on_the_way_up():
    figures = sag.measure(sag_waves())
    assert figures["por_rises"] == 1
    assert figures["first_code_error"] == 0
    assert figures["calibrations"] == 2


def test_chatter_counts_every_rise():
    figures = sag.measure(sag_waves(por_rises=(1.419, 1.432, 1.446)))
    assert figures["por_rises"] == 3


def test_rises_after_the_sag_are_not_counted():
    figures = sag.measure(sag_waves(recovery=(505.5e-6, 505.65e-6, 507.4e-6)))
    assert figures["por_rises"] == 1


def test_main_prints_the_count(tmp_path, capsys):
    path = tmp_path / "sag.dat"
    write_wrdata(path, sag_waves(por_rises=(1.419, 1.446)))
    assert sag.main([str(path)]) == 0
    assert "por_rises = 2" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "hold_garbled.dat"])
def test_garbled_input_fails(name):
    assert sag.main([str(CASES / name)]) == 1
