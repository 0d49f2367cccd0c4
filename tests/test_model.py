import math

import pytest

from eupnea import model
from eupnea.waves import MeasureError, parse_figures

# figures as the block decks print them, near the tt run
BLOCKS = {
    "divider": {"ratio_fall": 0.58064, "ratio_rise": 0.56989, "i_div": 1.5},
    "comparator": {"offset_mv": 1.2, "msb_step_mv": 0.8, "range_mv": 15.5, "lsb_mv": 0.96,
                   "t_decide_us": 1.2, "iq_core": 2.0, "iq_stage2": 0.4, "offset0_mv": -14.7,
                   "offset8_mv": -7.2, "offset24_mv": 8.4, "offset31_mv": 16.3},
    "hold": {"vpor_rise": 1.38, "vpor_fall": 1.36},
    "release": {"assert_ns": 3.0, "release_us": 1.5, "i_hold": 0.5, "i_bias": 0.6},
    "decide": {"t_fall_big_us": 0.5, "t_rise_big_us": 0.6},
}


def blocks(**changes):
    copy = {deck: dict(figures) for deck, figures in BLOCKS.items()}
    for name, value in changes.items():
        for figures in copy.values():
            if name in figures:
                figures[name] = value
    return copy


def test_parameters_known_answer():
    params = model.parameters(blocks())
    # half a code step: (offset at 31 - offset at 0)/62 with range_mv = (offset 31 - offset 0)/2
    assert params["step"] == pytest.approx(0.5e-3)
    assert params["os0"] == pytest.approx(0.8e-3)
    # one and a half measured code steps lower while CAL is high
    assert params["os_cal"] == pytest.approx(-1.44e-3)
    # the fitted comparator gives back both decision times
    for overdrive, time in ((2 * params["step"], 1.2e-6), (5e-3, 0.6e-6)):
        delay = math.log(2.0) * params["tau"] / (1 + overdrive / params["v_speed"])
        assert delay == pytest.approx(time, rel=1e-6)
    # 1 mV and 5 mV: 1.2 us against 0.6 us gives v_speed = (5 - 2 x 1) / (2 - 1) mV
    assert params["v_speed"] == pytest.approx(3e-3)
    assert params["t_release"] == pytest.approx(1.5e-6)
    assert params["iq"] == pytest.approx(5.0e-6)


def test_calibration_shift_follows_the_measured_step():
    small = model.parameters(blocks(lsb_mv=0.8))
    large = model.parameters(blocks(lsb_mv=1.2))
    assert small["os_cal"] < 0 and large["os_cal"] < small["os_cal"]
    assert small["os_cal"] - large["os_cal"] == pytest.approx(1.5 * 0.4e-3)


def test_offset_error_known_answer():
    # os0 0.8 mV, half step 0.5 mV: the model gives -14.7, -6.7, 9.3 and 16.3 mV at codes 0, 8, 24, 31
    comparator = blocks()["comparator"]
    params = model.parameters(blocks())
    assert model.offset_error(params, comparator) == pytest.approx(0.9)


@pytest.mark.parametrize("code,shift", [(0, -2.0), (31, 2.0), (8, 1.5), (24, -1.2)])
def test_offset_error_takes_the_worst_code_either_sign(code, shift):
    comparator = dict(blocks()["comparator"], offset8_mv=-6.7, offset24_mv=9.3)
    comparator[f"offset{code}_mv"] += shift
    params = model.parameters(blocks())
    assert model.offset_error(params, comparator) == pytest.approx(abs(shift) / 1.0)


def test_offset_error_needs_every_code():
    comparator = blocks()["comparator"]
    del comparator["offset24_mv"]
    with pytest.raises(MeasureError, match="offset24_mv"):
        model.offset_error(model.parameters(blocks()), comparator)


def test_fit_in_either_order_of_edges():
    slow_fall = model.parameters(blocks(t_fall_big_us=0.6, t_rise_big_us=0.5))
    slow_rise = model.parameters(blocks(t_fall_big_us=0.5, t_rise_big_us=0.6))
    assert slow_fall["v_speed"] == pytest.approx(slow_rise["v_speed"])
    assert slow_fall["tau"] == pytest.approx(slow_rise["tau"])


def test_fit_without_speed_up():
    tau, v_speed = model.fit_comparator(1e-3, 1e-6, 5e-3, 1e-6)
    assert v_speed >= 1e3
    assert tau == pytest.approx(1e-6 / math.log(2.0), rel=1e-5)


def test_fit_faster_than_slewing_is_bounded():
    tau, v_speed = model.fit_comparator(1e-3, 1e-6, 5e-3, 0.1e-6)
    assert v_speed == pytest.approx(1e-5)


def test_fit_with_overdrives_swapped_fails():
    with pytest.raises(MeasureError):
        model.fit_comparator(5e-3, 0.6e-6, 1e-3, 1.2e-6)


def test_trim_that_runs_backwards_fails():
    with pytest.raises(MeasureError, match="does not lower CMP"):
        model.parameters(blocks(range_mv=-15.5))


def test_swapped_por_thresholds_fail():
    with pytest.raises(MeasureError, match="POR_N"):
        model.parameters(blocks(vpor_rise=1.36, vpor_fall=1.38))


def test_missing_figure_fails():
    missing = blocks()
    del missing["comparator"]["lsb_mv"]
    with pytest.raises(MeasureError, match="lsb_mv"):
        model.parameters(missing)


def test_parse_figures_reads_echo_and_print():
    text = "offset_mv = 1.14778\nvpor_rise           =  1.383887e+00\nNo. of Data Rows : 23514\nratio = nan\n"
    assert parse_figures(text) == {"offset_mv": 1.14778, "vpor_rise": 1.383887}


def sweep_text(levels):
    return "\n".join(f"sweep {code} {0.9 if high else 0.1}" for code, high in enumerate(levels))


def test_sweep_high_to_low():
    levels = model.sweep_levels(sweep_text([True] * 17 + [False] * 15))
    assert model.sweep_changes(levels) == (1, 0)


def test_sweep_that_runs_backwards():
    levels = model.sweep_levels(sweep_text([False] * 17 + [True] * 15))
    assert model.sweep_changes(levels) == (1, 1)


def test_sweep_with_a_glitch():
    levels = [True] * 10 + [False] + [True] * 6 + [False] * 15
    assert model.sweep_changes(levels) == (3, 1)


def test_short_sweep_fails():
    with pytest.raises(MeasureError, match="31 of 32"):
        model.sweep_levels(sweep_text([True] * 31))
