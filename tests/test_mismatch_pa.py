import numpy as np
import pytest

from eupnea import mismatch_pa as mismatch
from eupnea.waves import MeasureError
from synthetic import clock, digital, pwl, supply_time, trim

SUPPLY = [(0, 0), (10e-6, 1.62), (131e-6, 1.62), (133e-6, 1.58), (193e-6, 1.52), (198e-6, 1.62), (328e-6, 1.62)]
STEP = 4e-6


def vpa_points(pa_code):
    trip = 1.13 + 0.06 * pa_code
    return [(0, 0), (10e-6, 1.62), (102e-6, 1.62), (106e-6, trip + 0.022), (128e-6, trip - 0.022), (131e-6, 1.62),
            (328e-6, 1.62)]


def mismatch_waves(trimmed=1.549, pa_trip_offset=0.004, pa_code=3, searched=19, threshold=19, searched2=14,
                   threshold2=14, cmp_high=None):
    """A mismatch run with chosen trips on both slow falls and static sweeps high up to each threshold,
    or where cmp_high(code) says for the first core."""
    cmp_high = cmp_high or (lambda code: code <= threshold)
    time = np.arange(0, 328e-6, 10e-9)
    vdd = pwl(time, SUPPLY)
    vpa_trace = vpa_points(pa_code)
    vpa = pwl(time, vpa_trace)
    t_fall = supply_time(SUPPLY, trimmed, 133e-6, 193e-6)
    t_pa_fall = supply_time(vpa_trace, 1.13 + 0.06 * pa_code + pa_trip_offset, 106e-6, 128e-6)
    changes, changes2 = [(0, 16), (40e-6, searched)], [(0, 16), (85e-6, searched2)]
    cmp_edges, cmp2_edges = [9e-6], [9e-6]
    level = level2 = True
    for code in range(32):
        start = mismatch.SWEEP_START + code * STEP
        changes.append((start, code))
        changes2.append((start, code))
        if cmp_high(code) != level:
            cmp_edges.append(start + 1e-6)
            level = not level
        if (code <= threshold2) != level2:
            cmp2_edges.append(start + 1e-6)
            level2 = not level2
    waves = {
        "time": time,
        "v(vdd)": vdd,
        "v(vpa)": vpa,
        "v(reset_n)": digital(time, vdd, [45e-6, t_fall, 199e-6]),
        "v(pa_reset_n)": digital(time, vdd, [95e-6, t_pa_fall, 131.5e-6, t_fall, 201e-6]),
        "v(clk)": clock(time, vdd),
        "v(xdut.cal_done)": digital(time, vdd, [44e-6]),
        "v(xdut.cal2_done)": digital(time, vdd, [93e-6]),
        "v(xdut.por_n)": digital(time, vdd, [6.9e-6]),
        "v(xdut.cmp)": digital(time, vdd, cmp_edges),
        "v(xdut.cmp2)": digital(time, vdd, cmp2_edges),
    }
    waves.update(trim(time, vdd, changes))
    second = trim(time, vdd, changes2)
    waves.update({name.replace("xdut.d", "xdut.e"): wave for name, wave in second.items()})
    return waves


def test_known_run():
    figures = mismatch.measure(mismatch_waves(), pa_code=3)
    assert figures["vtrip_fall"] == pytest.approx(1.549, abs=0.2e-3)
    assert figures["code"] == 19
    assert figures["code_static"] == 19
    assert figures["code_margin"] == 12
    assert figures["sweep_transitions"] == 1
    assert (figures["cmp_at_code0"], figures["cmp_at_code31"]) == (1, 0)
    assert figures["pa_vtrip_fall"] == pytest.approx(1.314, abs=0.2e-3)
    assert figures["pa_trip_error_mv"] == pytest.approx(4.0, abs=0.2)
    assert (figures["code2"], figures["code2_static"], figures["code2_error"]) == (14, 14, 0)
    assert figures["sweep2_transitions"] == 1


def test_pa_code_turns_with_the_sample():
    assert [mismatch.pa_code_for(seed) for seed in range(1, 11)] == [0, 1, 2, 3, 4, 5, 6, 7, 0, 1]


def test_low_trip_is_negative():
    figures = mismatch.measure(mismatch_waves(pa_code=0, pa_trip_offset=-0.012), pa_code=0)
    assert figures["pa_trip_error_mv"] == pytest.approx(-12.0, abs=0.2)


def test_reversed_trim_shows_in_the_sweep_direction():
    figures = mismatch.measure(mismatch_waves(searched=31, cmp_high=lambda code: code >= 12), pa_code=3)
    assert figures["sweep_transitions"] == 1
    assert (figures["cmp_at_code0"], figures["cmp_at_code31"]) == (0, 1)


@pytest.mark.parametrize("stuck", [False, True])
def test_stuck_comparator_fails(stuck):
    with pytest.raises(MeasureError, match="stays"):
        mismatch.measure(mismatch_waves(cmp_high=lambda code: stuck), pa_code=3)


@pytest.mark.parametrize("searched,error", [(21, 2), (17, 2)])
def test_code_error_both_signs(searched, error):
    assert mismatch.measure(mismatch_waves(searched=searched), pa_code=3)["code_error"] == error


def test_missing_pa_fall_fails():
    waves = mismatch_waves()
    time = waves["time"]
    waves["v(pa_reset_n)"] = np.where((time > 100e-6) & (time < 131e-6), waves["v(vdd)"], waves["v(pa_reset_n)"])
    with pytest.raises(MeasureError, match="PA_RESET_N"):
        mismatch.measure(waves, pa_code=3)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "mismatch_pa.dat"
    path.write_text("time v(vdd)\n0 0\n1e-9 oops\n")
    assert mismatch.main(["--data", str(path), "--pa-code", "0"]) == 1
