import numpy as np
import pytest

from eupnea import records
from eupnea.waves import MeasureError
from synthetic import digital, pwl, trim

CARD = ".param vdd=1.62\n.model ew_monitor_card ew_monitor ratio_fall=0.58 os0=0.00064 step=0.00042 os_cal=-0.0015\n"


def record_waves(trip, code=19, rate=1e3):
    time = np.arange(0, 300e-6, 10e-9)
    supply = [(0, 0), (10e-6, 1.62), (60e-6, 1.62), (62e-6, 1.60), (70e-6, 1.60), (70e-6 + 0.2 / rate, 1.40), (300e-6, 1.40)]
    vdd = pwl(time, supply)
    t_trip = 70e-6 + (1.60 - trip) / rate
    waves = {"time": time, "v(vdd)": vdd,
             "v(reset_n)": digital(time, vdd, [45e-6, t_trip]),
             "v(xdut.cal_done)": digital(time, vdd, [44e-6])}
    waves.update(trim(time, vdd, [(0, 16), (40e-6, code)]))
    return waves


def test_trip_known_answer():
    trip, code = records.trip_of(record_waves(1.5483, code=19))
    assert trip == pytest.approx(1.5483, abs=0.2e-3)
    assert code == 19


def test_release_is_not_taken_for_the_trip():
    # the release at 45 us is a rising edge; the trip is the falling edge on the fall
    trip, _ = records.trip_of(record_waves(1.5100))
    assert trip == pytest.approx(1.5100, abs=0.2e-3)


def test_no_trip_fails():
    waves = record_waves(1.5)
    waves["v(reset_n)"] = digital(waves["time"], waves["v(vdd)"], [45e-6])
    with pytest.raises(MeasureError):
        records.trip_of(waves)


def test_card_parameters():
    assert records.card_parameter(CARD, "os0") == pytest.approx(0.00064)
    changed = records.set_parameter(CARD, "os0", -0.002)
    assert records.card_parameter(changed, "os0") == pytest.approx(-0.002)
    # os_cal and the rest are left alone
    assert records.card_parameter(changed, "os_cal") == pytest.approx(-0.0015)
    assert records.card_parameter(changed, "step") == pytest.approx(0.00042)


def test_card_without_parameter_fails():
    with pytest.raises(MeasureError, match="tau"):
        records.card_parameter(CARD, "tau")
    with pytest.raises(MeasureError, match="tau"):
        records.set_parameter(CARD, "tau", 1e-6)


def test_summary_in_either_order():
    for values in ([1.549, 1.552, 1.550], [1.552, 1.550, 1.549]):
        stats = records.summary(values)
        assert stats["min"] == pytest.approx(1.549)
        assert stats["max"] == pytest.approx(1.552)
        assert stats["mean"] == pytest.approx(1.550333, abs=1e-6)
