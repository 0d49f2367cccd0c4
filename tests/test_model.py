import math
import pathlib

import numpy as np
import pytest

from eupnea import model
from eupnea.waves import MeasureError, parse_figures
from synthetic import digital, monitor_waves, pwl

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# figures as the block decks print them, near the tt run
BLOCKS = {
    "divider": {"ratio_fall": 0.58064, "ratio_rise": 0.56989, "i_div": 1.5},
    "comparator": {"offset_mv": 1.2, "msb_step_mv": 0.8, "range_mv": 15.5, "lsb_mv": 0.96,
                   "t_decide_us": 1.2, "iq_core": 2.0, "iq_stage2": 0.4, "offset0_mv": -14.7,
                   "offset4_mv": -10.6, "offset5_mv": -9.7, "offset8_mv": -7.2, "offset24_mv": 8.4,
                   "offset27_mv": 11.5, "offset28_mv": 12.5, "offset31_mv": 16.3},
    "hold": {"vpor_rise": 1.38, "vpor_fall": 1.36},
    "release": {"assert_ns": 3.0, "release_us": 1.5, "por_delay_us": 7.4, "i_hold": 0.5, "i_bias": 0.6},
    "decide": {"t_fall_big_us": 0.5, "t_rise_big_us": 0.6},
    "divider_pa": {**{f"ratio_fall{code}": tap / 432 for code, tap in enumerate((344, 327, 311, 297, 284, 272, 261, 251))},
                   **{f"ratio_rise{code}": tap / 432 for code, tap in enumerate((336, 320, 305, 291, 279, 267, 257, 247))},
                   "i_vpa_ua": 0.9},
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
    assert params["t_por"] == pytest.approx(7.4e-6)
    assert params["iq"] == pytest.approx(5.0e-6)


def test_second_comparator_copies_the_core():
    params = model.parameters(blocks())
    for first, second in (("os0", "os2"), ("step", "step2"), ("os_cal", "os_cal2")):
        assert params[second] == params[first]


def test_pa_taps_and_string_from_the_divider():
    params = model.parameters(blocks(ratio_fall3=0.6871))
    assert params["ratio_fall_pa3"] == 0.6871
    assert params["ratio_rise_pa3"] == pytest.approx(291 / 432)
    assert params["ratio_fall_pa0"] == pytest.approx(344 / 432)
    assert params["ratio_rise_pa7"] == pytest.approx(247 / 432)
    # 0.9 uA at 1.98 V
    assert params["r_string_pa"] == pytest.approx(2.2e6)


def test_pa_rising_tap_above_its_falling_tap_fails():
    with pytest.raises(MeasureError, match="code 5"):
        model.parameters(blocks(ratio_rise5=0.64))


def test_pa_string_without_current_fails():
    with pytest.raises(MeasureError, match="draws"):
        model.parameters(blocks(i_vpa_ua=0.0))


def test_missing_pa_tap_fails():
    missing = blocks()
    del missing["divider_pa"]["ratio_rise6"]
    with pytest.raises(MeasureError, match="ratio_rise6"):
        model.parameters(missing)


def test_por_delay_that_is_not_positive_fails():
    with pytest.raises(MeasureError, match="delay"):
        model.parameters(blocks(por_delay_us=-0.2))


def test_model_card_carries_both_supplies():
    card = model.model_card({"os0": 1e-3, "t_por": 7.4e-6}, 1.62, 1.98)
    assert ".param vdd=1.62 vpa=1.98\n" in card
    assert ".model ew_monitor_card ew_monitor os0=0.001 t_por=7.4e-06\n" in card


def test_calibration_shift_follows_the_measured_step():
    small = model.parameters(blocks(lsb_mv=0.8))
    large = model.parameters(blocks(lsb_mv=1.2))
    assert small["os_cal"] < 0 and large["os_cal"] < small["os_cal"]
    assert small["os_cal"] - large["os_cal"] == pytest.approx(1.5 * 0.4e-3)


# a core whose code step at the input is exactly 1 mV, with its balance between codes 15 and 16
LINEAR_CORE = {code: code - 15.5 for code in model.STATIC_CODES}


def line_offsets(weights=(1, 2, 4, 8, 16), os0=0.0, step=0.5):
    """Offsets (mV) of a model whose DAC has the given bit weights, at OFFSET_CODES."""
    return {code: os0 + (2 * sum(w for bit, w in enumerate(weights) if code >> bit & 1) - 31) * step
            for code in model.OFFSET_CODES}


def test_static_offsets_reads_every_code():
    core = model.static_offsets(BLOCKS["comparator"], model.STATIC_CODES, "comparator.sp")
    assert core[4] == -10.6 and core[28] == 12.5 and sorted(core) == list(model.STATIC_CODES)


def test_static_offsets_needs_every_code():
    comparator = dict(BLOCKS["comparator"])
    del comparator["offset27_mv"]
    with pytest.raises(MeasureError, match="offset27_mv"):
        model.static_offsets(comparator, model.STATIC_CODES, "comparator.sp")


def test_code_step_known_answer():
    assert model.code_step(LINEAR_CORE) == pytest.approx(1.0)
    assert model.code_step({0: -7.75, 31: 7.75}) == pytest.approx(0.5)


def test_code_step_of_a_reversed_core_fails():
    with pytest.raises(MeasureError, match="falls"):
        model.code_step({0: 15.5, 31: -15.5})


def test_offset_error_known_answer():
    assert model.offset_error(line_offsets(), LINEAR_CORE) == pytest.approx(0.0)
    # 0.3 mV off at code 24 on a 1 mV step, then the same on a 0.5 mV step
    assert model.offset_error({**line_offsets(), 24: 8.8}, LINEAR_CORE) == pytest.approx(0.3)
    half_step = {code: 0.5 * offset for code, offset in LINEAR_CORE.items()}
    assert model.offset_error(line_offsets(step=0.25, os0=0.15), half_step) == pytest.approx(0.3)


def test_offset_error_of_a_halved_bit_three():
    # 8.0*b3 written as 4.0*b3 moves codes 8, 24 and 31 down by four code steps
    assert model.offset_error(line_offsets(weights=(1, 2, 4, 4, 16)), LINEAR_CORE) == pytest.approx(4.0)


def test_offset_error_of_a_doubled_step():
    # a model step twice the core's puts code 0 and 31 15.5 code steps away
    assert model.offset_error(line_offsets(step=1.0), LINEAR_CORE) == pytest.approx(15.5)


@pytest.mark.parametrize("first,second", [((0, -0.4), (31, 0.7)), ((31, 0.4), (0, -0.7)),
                                          ((8, 0.7), (24, -0.4)), ((24, -0.7), (8, 0.4))])
def test_offset_error_takes_the_worst_code_either_order(first, second):
    offsets = line_offsets()
    for code, error in (first, second):
        offsets[code] += error
    assert model.offset_error(offsets, LINEAR_CORE) == pytest.approx(0.7)


def test_search_shift_known_answer():
    # halfway between -11.5 and -10.5 mV, less a -1.5 mV shift with CAL high
    assert model.search_shift(LINEAR_CORE, (4, 5), -1.5) == pytest.approx(12.5)
    assert model.search_shift(LINEAR_CORE, (27, 28), -1.5) == pytest.approx(-10.5)


@pytest.mark.parametrize("pair", [(4, 5), (27, 28)])
def test_expected_code_at_the_shift_of_a_pair(pair):
    shift = model.search_shift(LINEAR_CORE, pair, -1.5)
    assert model.expected_code(LINEAR_CORE, -1.5, shift) == pair[0]


def test_expected_code_takes_the_calibration_shift_into_account():
    # With no extra offset the balance sits at 15.5 through the tap, and CAL high lowers the offset by
    # 1.5 code steps, so codes up to 16 read high.
    every_code = {code: code - 15.5 for code in range(32)}
    assert model.expected_code(every_code, -1.5, 0.0) == 16
    assert model.expected_code(every_code, 0.0, 0.0) == 15
    # a larger offset gives a lower code
    assert model.expected_code(every_code, -1.5, 1.2) == 15
    assert model.expected_code(every_code, -1.5, -1.2) == 18


def test_expected_code_at_both_ends():
    assert model.expected_code(LINEAR_CORE, 0.0, 20.0) == 0
    assert model.expected_code(LINEAR_CORE, 0.0, -20.0) == 31


def test_expected_code_between_codes_not_measured_fails():
    # the balance falls between codes 8 and 24, and no code between them was measured
    with pytest.raises(MeasureError, match="codes 8 and 24"):
        model.expected_code(LINEAR_CORE, 0.0, 4.0)


def test_expected_code_of_a_core_that_does_not_rise_fails():
    with pytest.raises(MeasureError, match="code 4 to code 5"):
        model.expected_code({**LINEAR_CORE, 5: -12.0}, 0.0, 12.0)


def test_search_code_reads_the_code_after_calibration():
    assert model.search_code(monitor_waves(code=4)) == 4
    assert model.search_code(monitor_waves(code=27)) == 27


def test_search_code_without_calibration_end_fails():
    waves = monitor_waves(code=4)
    waves["v(xdut.cal_done)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="CAL_DONE"):
        model.search_code(waves)


def test_search_code_after_a_late_calibration_fails():
    with pytest.raises(MeasureError, match="after the code is read"):
        model.search_code(monitor_waves(code=4, done=61e-6))


def test_model_offset_deck_output():
    figures = parse_figures((CASES / "model_offset.log").read_text())
    offsets = model.static_offsets(figures, model.OFFSET_CODES, "model_offset.sp")
    # os0 0.8 mV and a half step of 0.5 mV in the card of that run
    assert offsets == pytest.approx({0: -14.7, 8: -6.7, 24: 9.3, 31: 16.3}, abs=1e-3)


def test_model_offset_deck_out_of_its_bracket_fails():
    figures = parse_figures((CASES / "model_offset_bracket.log").read_text())
    with pytest.raises(MeasureError, match="offset8_mv, offset24_mv, offset31_mv"):
        model.static_offsets(figures, model.OFFSET_CODES, "model_offset.sp")


def test_model_offset_deck_garbled_output_fails():
    text = (CASES / "model_offset.log").read_text().replace("offset24_mv = 9.30024", "offset24_mv = 9.30.024")
    with pytest.raises(MeasureError, match="offset24_mv"):
        model.static_offsets(parse_figures(text), model.OFFSET_CODES, "model_offset.sp")


# bench/model_pa.sp: the supply's 10 us ramp, VPA stepped to 1.34 V and falling at 1 mV/us from 135 us
PA_SUPPLY = [(0, 0), (10e-6, 1.8), (200e-6, 1.8)]
PA_VPA = [(0, 0), (10e-6, 1.8), (130e-6, 1.8), (132e-6, 1.34), (135e-6, 1.34), (195e-6, 1.28), (200e-6, 1.28)]


def pa_waves(trip=1.3094, code=13, done=87.5e-6, release=89.4e-6, select=15.5e-6):
    """A run of bench/model_pa.sp whose PA_RESET_N falls where VPA passes trip."""
    time = np.arange(0, 200e-6, 10e-9)
    vdd = pwl(time, PA_SUPPLY)
    vpa = pwl(time, PA_VPA)
    t_trip = 135e-6 + (1.34 - trip) / 1e3
    waves = {
        "time": time,
        "v(vdd)": vdd,
        "v(vpa)": vpa,
        "v(reset_n)": digital(time, vdd, [46.4e-6]),
        "v(pa_reset_n)": digital(time, vdd, [release, t_trip]),
        "v(xdut.cal_done)": digital(time, vdd, [44.5e-6]),
        "v(xdut.cal2_done)": digital(time, vdd, [done]),
        "v(xdut.sel3)": digital(time, vdd, [select]),
    }
    bits = np.where(time >= 80e-6, code, 16)
    waves.update({f"v(xdut.e{bit})": ((bits >> bit) & 1) * vdd for bit in range(5)})
    return waves


def test_pa_measure_known_answer():
    figures = model.pa_measure(pa_waves())
    assert figures["pa_vtrip3"] == pytest.approx(1.3094, abs=2e-5)
    assert figures["pa_code"] == 13
    assert figures["pa_t_cal2_done_us"] == pytest.approx(87.5, abs=0.02)


def test_pa_measure_after_a_late_second_calibration_fails():
    with pytest.raises(MeasureError, match="after the second code is read"):
        model.pa_measure(pa_waves(done=131e-6, release=132e-6))


def test_pa_measure_with_a_late_release_fails():
    with pytest.raises(MeasureError, match="after the VPA fall begins"):
        model.pa_measure(pa_waves(release=136e-6))


def test_pa_measure_without_a_trip_fails():
    with pytest.raises(MeasureError, match="PA_RESET_N on the VPA fall"):
        model.pa_measure(pa_waves(trip=1.27))


def test_pa_measure_on_another_tap_fails():
    with pytest.raises(MeasureError, match="code 3"):
        model.pa_measure(pa_waves(select=170e-6))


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
