import numpy as np
import pytest

from eupnea import mismatch
from eupnea.waves import MeasureError
from synthetic import clock, digital, pwl, supply_time, trim

SUPPLY = [(0, 0), (10e-6, 1.62), (58e-6, 1.62), (60e-6, 1.58), (120e-6, 1.52), (125e-6, 1.62), (260e-6, 1.62)]
STEP = 4e-6


def mismatch_waves(trimmed=1.549, searched=19, threshold=19, cmp_high=None):
    """A mismatch run with a chosen trip on the slow fall and a static sweep high up to 'threshold',
    or where cmp_high(code) says."""
    cmp_high = cmp_high or (lambda code: code <= threshold)
    time = np.arange(0, 260e-6, 10e-9)
    vdd = pwl(time, SUPPLY)
    falls = [supply_time(SUPPLY, trimmed, 60e-6, 120e-6)]
    rises = [123e-6]
    changes = [(0, 16), (40e-6, searched)]
    cmp_edges = [9e-6]
    level = True
    for code in range(32):
        start = mismatch.SWEEP_START + code * STEP
        changes.append((start, code))
        if cmp_high(code) != level:
            cmp_edges.append(start + 1e-6)
            level = not level
    waves = {
        "time": time,
        "v(vdd)": vdd,
        "v(reset_n)": digital(time, vdd, sorted([45e-6, *falls, *rises])),
        "v(clk)": clock(time, vdd),
        "v(xdut.cal_done)": digital(time, vdd, [44e-6]),
        "v(xdut.por_n)": digital(time, vdd, [6.9e-6]),
        "v(xdut.cmp)": digital(time, vdd, cmp_edges),
    }
    waves.update(trim(time, vdd, changes))
    return waves


def test_known_run():
    figures = mismatch.measure(mismatch_waves())
    assert figures["vtrip_fall"] == pytest.approx(1.549, abs=0.2e-3)
    # input-referred: 54/93 of the supply less 0.9 V
    assert figures["offset_after_mv"] == pytest.approx(-0.581, abs=0.15)
    assert figures["code"] == 19
    assert figures["code_static"] == 19
    assert figures["code_margin"] == 12
    assert figures["sweep_transitions"] == 1
    assert (figures["cmp_at_code0"], figures["cmp_at_code31"]) == (1, 0)


def test_reversed_trim_shows_in_the_sweep_direction():
    figures = mismatch.measure(mismatch_waves(searched=31, cmp_high=lambda code: code >= 12))
    assert figures["sweep_transitions"] == 1
    assert (figures["cmp_at_code0"], figures["cmp_at_code31"]) == (0, 1)


@pytest.mark.parametrize("stuck", [False, True])
def test_stuck_comparator_fails(stuck):
    with pytest.raises(MeasureError, match="stays"):
        mismatch.measure(mismatch_waves(cmp_high=lambda code: stuck))


@pytest.mark.parametrize("searched,error", [(21, 2), (17, 2)])
def test_code_error_both_signs(searched, error):
    assert mismatch.measure(mismatch_waves(searched=searched))["code_error"] == error


def test_missing_fall_fails():
    waves = mismatch_waves()
    time = waves["time"]
    # reset never asserts on the slow fall
    waves["v(reset_n)"] = np.where((time > 58e-6) & (time < 124e-6), waves["v(vdd)"], waves["v(reset_n)"])
    with pytest.raises(MeasureError):
        mismatch.measure(waves)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "mismatch.dat"
    path.write_text("time v(vdd)\n0 0\n1e-9 oops\n")
    assert mismatch.main([str(path)]) == 1
