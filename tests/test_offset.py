import numpy as np
import pytest

from eupnea import offset
from eupnea.waves import MeasureError
from synthetic import clock, digital, pwl, supply_time, trim

SUPPLY = [(0, 0), (10e-6, 1.62), (58e-6, 1.62), (60e-6, 1.58), (120e-6, 1.52), (125e-6, 1.70), (133e-6, 1.70),
          (136e-6, 1.59), (176e-6, 1.51), (181e-6, 1.70), (189e-6, 1.70), (192e-6, 1.59), (232e-6, 1.51),
          (237e-6, 1.62), (240e-6, 1.62)]


def offset_waves(trimmed=1.549, zero=1.557, reset_code=1.5535, searched=19):
    """An offset record run with chosen trips on the three falls."""
    time = np.arange(0, 240e-6, 10e-9)
    vdd = pwl(time, SUPPLY)
    falls = [supply_time(SUPPLY, trimmed, 60e-6, 120e-6), supply_time(SUPPLY, zero, 136e-6, 176e-6),
             supply_time(SUPPLY, reset_code, 192e-6, 232e-6)]
    rises = [123e-6, 179e-6, 235e-6]
    waves = {
        "time": time,
        "v(vdd)": vdd,
        "v(reset_n)": digital(time, vdd, sorted([45e-6, *falls, *rises])),
        "v(clk)": clock(time, vdd),
        "v(xdut.cal_done)": digital(time, vdd, [44e-6]),
        "v(xdut.por_n)": digital(time, vdd, [6.9e-6]),
    }
    waves.update(trim(time, vdd, [(0, 16), (40e-6, searched)]))
    return waves


def test_known_run():
    figures = offset.measure(offset_waves())
    assert figures["vtrip_fall"] == pytest.approx(1.549, abs=0.2e-3)
    assert figures["vtrip_untrimmed"] == pytest.approx(1.557, abs=0.2e-3)
    assert figures["vtrip_reset_code"] == pytest.approx(1.5535, abs=0.2e-3)
    # input-referred: 54/93 of the supply less 0.9 V
    assert figures["offset_after_mv"] == pytest.approx(-0.581, abs=0.15)
    assert figures["offset_before_mv"] == pytest.approx(4.065, abs=0.15)
    assert figures["offset_reset_code_mv"] == pytest.approx(2.032, abs=0.15)
    assert figures["code"] == 19


def test_falls_are_not_mixed_up():
    # the zero-correction fall trips below the reset-code fall here, the other way round from above
    figures = offset.measure(offset_waves(zero=1.541, reset_code=1.5455))
    assert figures["offset_before_mv"] < figures["offset_reset_code_mv"]
    assert figures["vtrip_untrimmed"] == pytest.approx(1.541, abs=0.2e-3)


def test_missing_fall_fails():
    waves = offset_waves()
    time = waves["time"]
    # reset never asserts on the reset-code fall
    waves["v(reset_n)"] = np.where((time > 185e-6) & (time < 236e-6), waves["v(vdd)"], waves["v(reset_n)"])
    with pytest.raises(MeasureError):
        offset.measure(waves)
