import numpy as np
import pytest

from eupnea import monitor
from eupnea.waves import read_wrdata
from synthetic import monitor_waves, write_wrdata


def test_known_run():
    figures, problems = monitor.measure(monitor_waves())
    assert problems == []
    assert figures["vtrip_fall"] == pytest.approx(1.548, abs=0.2e-3)
    assert figures["vtrip_rise"] == pytest.approx(1.581, abs=0.2e-3)
    assert figures["hysteresis"] == pytest.approx(0.033, abs=0.4e-3)
    assert figures["reset_edges"] == 4
    assert figures["iq"] == pytest.approx(5.0, rel=1e-3)
    assert figures["code"] == 17
    assert figures["hold_ratio"] == pytest.approx(0.0, abs=1e-9)


def test_reset_delay_sign():
    early, _ = monitor.measure(monitor_waves(droop_lag=0.2e-6))
    late, _ = monitor.measure(monitor_waves(droop_lag=0.8e-6))
    # 50 mV at 0.1 V/us is 0.5 us: reset before that crossing is a negative delay
    assert early["reset_delay"] == pytest.approx(-0.3, abs=0.02)
    assert late["reset_delay"] == pytest.approx(0.3, abs=0.02)
    assert early["trip_delay"] == pytest.approx(0.2, abs=0.02)


def test_supply_at_reset_on_the_droop():
    # the droop falls from 1.8 V at 335 us at 0.1 V/us, and the trip at 1.548 V lies 2.52 us into it
    normal, _ = monitor.measure(monitor_waves(droop_lag=0.3e-6))
    early, _ = monitor.measure(monitor_waves(droop_lag=-2.5e-6))
    late, _ = monitor.measure(monitor_waves(droop_lag=2.0e-6))
    assert normal["vdd_droop_assert"] == pytest.approx(1.518, abs=1e-3)
    assert early["vdd_droop_assert"] == pytest.approx(1.798, abs=1e-3)
    assert late["vdd_droop_assert"] == pytest.approx(1.400, abs=2e-3)


def test_no_reset_on_the_droop_is_a_problem():
    waves = monitor_waves()
    time = waves["time"]
    waves["v(reset_n)"] = np.where(time > 335e-6, waves["v(vdd)"], waves["v(reset_n)"])
    figures, problems = monitor.measure(waves)
    assert "vdd_droop_assert" not in figures
    assert any("droop" in problem for problem in problems)


def test_cycles_from_por_to_done():
    # POR_N at 6.9 us, CAL_DONE at 44.0 us: clock rises at 7.5, 8.5, ... 43.5 us
    figures, _ = monitor.measure(monitor_waves(por=6.9e-6, done=44.0e-6))
    assert figures["cal_cycles"] == 37


def test_swapped_trips_are_not_taken():
    # a part that asserts on the rise and releases on the fall gives no trips
    figures, problems = monitor.measure(monitor_waves(trip_fall=1.581, trip_rise=1.548))
    assert "vtrip_fall" in figures
    assert figures["hysteresis"] < 0


def test_early_release_counts_in_hold():
    waves = monitor_waves(release=20e-6, done=44e-6)
    figures, _ = monitor.measure(waves)
    assert figures["hold_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_main_prints_and_fails_on_missing(tmp_path, capsys):
    path = tmp_path / "monitor.dat"
    write_wrdata(path, monitor_waves())
    assert monitor.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "vtrip_fall = 1.548" in out
    assert monitor.main([str(tmp_path / "absent.dat")]) == 1
    waves = read_wrdata(path)
    del waves["v(reset_n)"]
    write_wrdata(path, waves)
    assert monitor.main([str(path)]) == 1


def test_iq_window_opens_after_the_release():
    waves = monitor_waves(release=50.0e-6, iq=5e-6)
    time = waves["time"]
    # a crowbar pulse of 100 uA during the first 1 us after the release
    pulse = (time >= 50.0e-6) & (time < 51.0e-6)
    waves["i(vsupply)"] = np.where(pulse, -100e-6, waves["i(vsupply)"])
    figures, problems = monitor.measure(waves)
    assert problems == []
    assert figures["iq"] == pytest.approx(5.0, rel=1e-3)


def test_late_release_gives_no_iq():
    figures, problems = monitor.measure(monitor_waves(release=58.5e-6, done=57.0e-6))
    assert "iq" not in figures
    assert any("current window" in problem for problem in problems)
