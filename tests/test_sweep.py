import numpy as np
import pytest

from eupnea import cal
from eupnea.sweep import decision_delays, static_code, static_sweep, transitions
from eupnea.waves import MeasureError
from synthetic import clock, digital, trim

STEP = 4e-6
SWEEP = cal.SWEEP_START


def sweep_waves(threshold=19, searched=19, step=STEP, skip=None, cmp_lag=1e-6, vdd=1.62, cmp_high=None):
    """A cal run: search ends at 'searched', then codes 0..31 from the sweep start, CMP high up to threshold.

    cmp_high, a function of the code, replaces that rule (a reversed or stuck comparator)."""
    cmp_high = cmp_high or (lambda code: code <= threshold)
    time = np.arange(0, 200e-6, 10e-9)
    supply = np.where(time < 10e-6, time / 10e-6 * vdd, vdd)
    changes = [(0, 16), (40e-6, searched)]
    cmp_edges = []
    level = True
    codes = [code for code in range(32) if code != skip]
    for index, code in enumerate(codes):
        start = SWEEP + index * step
        changes.append((start, code))
        wanted = cmp_high(code)
        if wanted != level:
            cmp_edges.append(start + cmp_lag)
            level = wanted
    waves = {
        "time": time,
        "v(vdd)": supply,
        "v(clk)": clock(time, supply),
        "v(xdut.cal_done)": digital(time, supply, [44.0e-6]),
        "v(xdut.por_n)": digital(time, supply, [6.9e-6]),
        "v(xdut.cmp)": digital(time, supply, [9e-6] + cmp_edges),
        "v(xdut.cal)": digital(time, supply, [14e-6, 39e-6]),
    }
    waves.update(trim(time, supply, changes))
    return waves


@pytest.mark.parametrize("threshold", [0, 7, 19, 30])
def test_static_code(threshold):
    levels = static_sweep(sweep_waves(threshold=threshold), SWEEP)
    assert static_code(levels) == threshold
    assert transitions(levels) == 1


@pytest.mark.parametrize("level", [False, True])
def test_static_code_fails_when_cmp_never_changes(level):
    with pytest.raises(MeasureError, match="stays"):
        static_code([level] * 32)


@pytest.mark.parametrize("stuck", [False, True])
def test_stuck_comparator_fails_the_cal_measurement(stuck):
    with pytest.raises(MeasureError, match="stays " + ("high" if stuck else "low")):
        cal.measure(sweep_waves(cmp_high=lambda code: stuck))


def test_reversed_trim_shows_in_the_sweep_direction():
    # a reversed trim changes CMP once too, from low to high, and its search ends at 31
    figures = cal.measure(sweep_waves(searched=31, cmp_high=lambda code: code >= 12))
    assert figures["sweep_transitions"] == 1
    assert (figures["cmp_at_code0"], figures["cmp_at_code31"]) == (0, 1)
    assert figures["code_error"] == 0


def test_sweep_direction_of_a_working_trim():
    figures = cal.measure(sweep_waves(threshold=12, searched=12))
    assert (figures["cmp_at_code0"], figures["cmp_at_code31"]) == (1, 0)


def test_nonmonotonic_sweep_counts_transitions():
    levels = [True] * 10 + [False] * 3 + [True] * 4 + [False] * 15
    assert static_code(levels) == 16
    assert transitions(levels) == 3


def test_missing_code_fails():
    with pytest.raises(MeasureError):
        static_sweep(sweep_waves(skip=12), SWEEP)


def test_slow_comparator_is_read_at_the_end_of_each_step():
    # CMP settles 3 us into a 4 us step: still read correctly
    levels = static_sweep(sweep_waves(threshold=19, cmp_lag=3e-6), SWEEP)
    assert static_code(levels) == 19


@pytest.mark.parametrize("searched,threshold,error", [(19, 19, 0), (21, 19, 2), (17, 19, 2)])
def test_code_error_both_signs(searched, threshold, error):
    figures = cal.measure(sweep_waves(threshold=threshold, searched=searched))
    assert figures["code"] == searched
    assert figures["code_static"] == threshold
    assert figures["code_error"] == error
    assert figures["cycles"] == 37


def test_decision_delays():
    time = np.arange(0, 20e-6, 10e-9)
    supply = np.full_like(time, 1.8)
    waves = {"time": time, "v(vdd)": supply, "v(xdut.cmp)": digital(time, supply, [1.7e-6, 7.2e-6], initial=1)}
    waves.update(trim(time, supply, [(0, 16), (5e-6, 24)]))
    delays = decision_delays(waves, 0.5e-6, 15e-6)
    assert delays == pytest.approx([1.2e-6, 2.2e-6], abs=20e-9)


def test_passing_codes_between_steps_are_dropped():
    waves = sweep_waves(threshold=19)
    time = waves["time"]
    # bit 0 of the step from 1 to 2 falls 20 ns late, so code 3 shows for a moment
    late = (time >= SWEEP + 4e-6) & (time < SWEEP + 4.02e-6)
    waves["v(xdut.d0)"] = np.where(late, waves["v(vdd)"], waves["v(xdut.d0)"])
    levels = static_sweep(waves, SWEEP)
    assert static_code(levels) == 19
