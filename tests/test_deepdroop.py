import pathlib

import pytest

from eupnea import deepdroop
from eupnea.waves import MeasureError, read_wrdata
from synthetic import deepdroop_waves, write_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def test_known_run():
    figures, problems = deepdroop.measure(deepdroop_waves())
    assert problems == []
    assert figures["assert_us"] == pytest.approx(0.2, abs=0.02)
    assert figures["hold_ratio"] == pytest.approx(0.0, abs=1e-9)
    assert figures["release_margin_mv"] == pytest.approx(220, abs=0.5)
    assert figures["code_error"] == 0
    # POR_N at 82 us, CAL_DONE at 125 us: clock rises at 82.5, 83.5, ... 124.5 us
    assert figures["cycles"] == 43


def test_assert_sign():
    early, _ = deepdroop.measure(deepdroop_waves(assert_lag=-0.1e-6))
    late, _ = deepdroop.measure(deepdroop_waves(assert_lag=0.6e-6))
    assert early["assert_us"] == pytest.approx(-0.1, abs=0.02)
    assert late["assert_us"] == pytest.approx(0.6, abs=0.02)


def test_release_margin_at_low_supply():
    figures, _ = deepdroop.measure(deepdroop_waves(vdd=1.62))
    assert figures["release_margin_mv"] == pytest.approx(40, abs=0.5)


@pytest.mark.parametrize("first, second, error", [(17, 18, 1), (18, 16, 2), (12, 20, 8)])
def test_code_error_either_way(first, second, error):
    figures, _ = deepdroop.measure(deepdroop_waves(first_code=first, code=second))
    assert figures["first_code"] == first
    assert figures["code"] == second
    assert figures["code_error"] == error


def test_early_release_counts_in_hold():
    figures, problems = deepdroop.measure(deepdroop_waves(release=100e-6))
    assert figures["hold_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert "release_margin_mv" not in figures
    assert problems


def test_glitch_counts_in_hold():
    figures, _ = deepdroop.measure(deepdroop_waves(glitch=95e-6))
    assert figures["hold_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_no_new_calibration_leaves_figures_out():
    figures, problems = deepdroop.measure(deepdroop_waves(done=None, release=None))
    assert figures["assert_us"] == pytest.approx(0.2, abs=0.02)
    for name in ("hold_ratio", "code_error", "release_margin_mv"):
        assert name not in figures
    assert "CAL_DONE" in problems[0]


def test_no_first_release_fails():
    waves = deepdroop_waves()
    waves["v(reset_n)"] = waves["v(reset_n)"] * 0
    with pytest.raises(MeasureError, match="not released before the droop"):
        deepdroop.measure(waves)


def test_main_prints_and_fails_on_bad_input(tmp_path, capsys):
    path = tmp_path / "deepdroop.dat"
    write_wrdata(path, deepdroop_waves())
    assert deepdroop.main([str(path)]) == 0
    assert "code_error = 0" in capsys.readouterr().out
    assert deepdroop.main([str(tmp_path / "absent.dat")]) == 1
    assert deepdroop.main([str(CASES / "garbled.dat")]) == 1
    waves = read_wrdata(path)
    del waves["v(xdut.cal_done)"]
    write_wrdata(path, waves)
    assert deepdroop.main([str(path)]) == 1
