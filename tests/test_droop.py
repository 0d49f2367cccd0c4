import pathlib

import pytest

from eupnea import droop
from eupnea.waves import MeasureError, read_wrdata
from synthetic import droop_waves, write_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def test_known_run():
    figures, failed = droop.measure(droop_waves([1, 2, 3, 1, 7, 1, 1, 1, 1, 1]))
    assert failed == []
    assert figures["restart_us_fast_200"] == pytest.approx(7, abs=0.05)
    assert figures["restart_us_slow_500"] == pytest.approx(2, abs=0.05)
    assert figures["restart_us"] == pytest.approx(7, abs=0.05)


@pytest.mark.parametrize("delays", [[2, 8], [8, 2]])
def test_worst_in_either_order(delays):
    figures, _ = droop.measure(droop_waves([1] * 4 + delays + [1] * 4))
    assert figures["restart_us"] == pytest.approx(8, abs=0.05)


def test_early_return_is_negative():
    # back in the band 2 us before the supply passes 1.45 V on the slow rises, 0.2 us on the others
    figures, _ = droop.measure(droop_waves([-2, -2, -2, -2, -0.2, -0.2, -0.2, -0.2, -2, -2]))
    assert figures["restart_us_slow_800"] == pytest.approx(-2, abs=0.05)
    assert figures["restart_us"] == pytest.approx(-0.2, abs=0.05)


def test_overshoot_counts_until_settled():
    # 50% above the settled current for 2 us after the return
    figures, _ = droop.measure(droop_waves([3] * 10, overshoot=0.5))
    assert figures["restart_us"] == pytest.approx(5, abs=0.05)


def test_late_restart_is_measured():
    figures, failed = droop.measure(droop_waves([1, 1, 1, 1, 1, 1, 1, 1, 40, 1]))
    assert failed == []
    assert figures["restart_us"] == pytest.approx(40, abs=0.05)


def test_no_restart_gives_no_worst():
    figures, failed = droop.measure(droop_waves([1, None] + [1] * 8))
    assert failed[0] == "slow_500"
    assert "restart_us" not in figures
    assert figures["restart_us_slow_200"] == pytest.approx(1, abs=0.05)


def test_dead_loop_fails():
    waves = droop_waves([1] * 10, unit=5e-12)
    with pytest.raises(MeasureError, match="did not start"):
        droop.measure(waves)


def test_short_run_fails():
    with pytest.raises(MeasureError, match="ends at"):
        droop.measure(droop_waves([1] * 10, stop=400e-6))


def test_main_prints_and_fails_on_bad_input(tmp_path, capsys):
    path = tmp_path / "droop.dat"
    write_wrdata(path, droop_waves([1, 1, 1, 1, 4.5, 1, 1, 1, 1, 1]))
    assert droop.main([str(path)]) == 0
    assert "restart_us = 4.5" in capsys.readouterr().out
    write_wrdata(path, droop_waves([None] * 10))
    assert droop.main([str(path)]) == 0
    assert "restart_us =" not in capsys.readouterr().out
    assert droop.main([str(tmp_path / "absent.dat")]) == 1
    assert droop.main([str(CASES / "garbled.dat")]) == 1
    waves = read_wrdata(path)
    del waves["i(vsense)"]
    write_wrdata(path, waves)
    assert droop.main([str(path)]) == 1
