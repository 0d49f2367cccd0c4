import numpy as np
import pytest

from eupnea.measure import (code_at, crossings, first_crossing, logic_edges, value_at, window_max,
                            window_mean)
from eupnea.waves import MeasureError
from synthetic import digital, trim

TIME = np.linspace(0, 10e-6, 1001)


def test_crossing_interpolates():
    ramp = TIME / 10e-6 * 2.0
    assert first_crossing(TIME, ramp, 0.5) == pytest.approx(2.5e-6)


def test_crossing_direction():
    wave = np.sin(2 * np.pi * TIME / 4e-6)
    rising = crossings(TIME, wave, 0.0, rising=True)
    falling = crossings(TIME, wave, 0.0, rising=False)
    assert rising[0] == pytest.approx(4e-6, abs=1e-9)
    assert falling[0] == pytest.approx(2e-6, abs=1e-9)


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        first_crossing(TIME, np.zeros_like(TIME), 0.5)


def test_value_outside_run_fails():
    with pytest.raises(MeasureError):
        value_at(TIME, TIME, 20e-6)


def test_logic_edges_order_and_sense():
    supply = np.full_like(TIME, 1.8)
    wave = digital(TIME, supply, [2e-6, 5e-6, 7e-6])
    edges = logic_edges(TIME, wave, supply)
    assert [rising for _, rising in edges] == [True, False, True]
    assert [when for when, _ in edges] == pytest.approx([2e-6, 5e-6, 7e-6], abs=20e-9)


def test_logic_edges_ignore_a_glitch_inside_the_band():
    supply = np.full_like(TIME, 1.8)
    wave = np.where((TIME > 3e-6) & (TIME < 3.5e-6), 0.8, 0.0)
    assert logic_edges(TIME, wave, supply) == []


@pytest.mark.parametrize("first,second", [(0.3, 0.7), (0.7, 0.3)])
def test_window_max_finds_the_larger_in_either_order(first, second):
    wave = np.where(TIME < 5e-6, first, second)
    assert window_max(TIME, wave, 0, 10e-6) == pytest.approx(0.7)


def test_window_mean_weights_time():
    # uneven sampling: many points in the first microsecond must not bias the mean
    time = np.concatenate((np.linspace(0, 1e-6, 1000, endpoint=False), np.linspace(1e-6, 10e-6, 10)))
    wave = np.where(time < 1e-6, 10.0, 1.0)
    assert window_mean(time, wave, 0, 10e-6) == pytest.approx(1.9, rel=0.02)


def test_window_outside_run_fails():
    with pytest.raises(MeasureError):
        window_mean(TIME, TIME, 5e-6, 20e-6)


@pytest.mark.parametrize("code", [0, 1, 16, 22, 31])
def test_code_at_weights(code):
    supply = np.full_like(TIME, 1.8)
    bits = trim(TIME, supply, [(0, code)])
    wave = [bits[f"v(xdut.d{bit})"] for bit in (4, 3, 2, 1, 0)]
    assert code_at(TIME, wave, supply, 5e-6) == code
