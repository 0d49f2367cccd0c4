import pytest

from eupnea import plots
from eupnea.waves import MeasureError


def test_figures_of_post_log(tmp_path):
    (tmp_path / "post.log").write_text("vtrip_fall = 1.5505\nmonitor: RESET_N is late\noffset_after_mv = -0.25\n")
    assert plots.figures_of(tmp_path) == {"vtrip_fall": 1.5505, "offset_after_mv": -0.25}


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.figures_of(tmp_path)


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="vtrip_fall"):
        plots.need({"code": 16}, "vtrip_fall", "monitor tt")


def test_samples_in_numeric_order(tmp_path):
    for number in (10, 2, 1):
        (tmp_path / "mismatch" / f"ss_cold_sample_{number}").mkdir(parents=True)
    (tmp_path / "mismatch" / "tt").mkdir()
    assert [number for number, _ in plots.samples(tmp_path)] == [1, 2, 10]


def test_no_samples_fails(tmp_path):
    (tmp_path / "mismatch").mkdir()
    with pytest.raises(MeasureError):
        plots.samples(tmp_path)
