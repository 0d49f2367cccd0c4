import pathlib
import shutil

import numpy as np
import pytest

from eupnea import logic
from eupnea.run import ROOT
from eupnea.waves import MeasureError
from synthetic import clock, digital, pwl, trim, write_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
RTL = ROOT / "rtl" / "ew_cal.sv"
LOGIC_HIGH = 1.8

# POR_N at 7.7 us, CMP high from 9.2 us: the clock edges at 8.5 and 9.5 us come before the start,
# so CAL rises on the 5th edge (12.5 us) and CAL_DONE on the 34th (41.5 us)
POR = 7.7e-6


def edge(number, after=POR):
    """Time of the given clock edge after 'after', for the 1 MHz clock with edges at 0.5 us past each us."""
    return np.floor(after * 1e6 - 0.5) * 1e-6 + 0.5e-6 + number * 1e-6


def second_channel(time, vdd, rail, pa_en=(), pa_reset=(), cal2=(), done2=(), codes2=((0, 16),), taps=((0, 0),),
                   selects=((), (), ()), pa_en_initial=0):
    """The second channel's signals; by default idle with PA_EN low."""
    code = np.zeros(len(time), dtype=int)
    for when, value in codes2:
        code = np.where(time >= when, value, code)
    tap = np.zeros(len(time), dtype=int)
    for when, value in taps:
        tap = np.where(time >= when, value, tap)
    waves = {
        "v(vpa)": np.full(len(time), 1.8),
        "v(pa_en)": digital(time, vdd, list(pa_en), initial=pa_en_initial),
        "v(pa_reset_n)": digital(time, vdd, list(pa_reset)),
        "v(xdut.cmp2)": digital(time, vdd, []),
        "v(xdut.cal2)": digital(time, rail, list(cal2)),
        "v(xdut.cal2_done)": digital(time, rail, list(done2)),
    }
    for bit, edges in zip((2, 1, 0), selects):
        waves[f"v(pa_sel{bit})"] = digital(time, vdd, list(edges))
    waves.update({f"v(xdut.e{bit})": ((code >> bit) & 1) * rail for bit in range(5)})
    waves.update({f"v(xdut.sel{value})": (tap == value) * rail for value in range(8)})
    return waves


def run_waves(code=15, cycles=34, release=None, supply=logic.RAMP, por=(POR,), cmp=(9.2e-6,), cal=None,
              wait=None, done=None, codes=None, reset=None, gate=None, second=None, stop=logic.STOP):
    """A logic run with edges placed by the caller; by default a right search that ends at 'code', with
    the second channel idle unless 'second' gives its signals."""
    time = np.arange(0, stop, 5e-9)
    vdd = pwl(time, supply)
    rail = np.full(len(time), LOGIC_HIGH)
    after = 1e-9
    start = edge(5) + after
    done = [edge(cycles) + after] if done is None else done
    cal = [start, edge(cycles - 4) + after] if cal is None else cal
    release = done[-1] + 1.5e-6 if release is None and done else release
    codes = [(0, 16), (edge(10) + after, code)] if codes is None else codes
    clk = clock(time, vdd)
    if gate is not None:
        clk = clk * pwl(time, gate)
    waves = {
        "time": time,
        "v(vdd)": vdd,
        "v(reset_n)": digital(time, vdd, ([release] if release else []) if reset is None else reset),
        "v(clk)": clk,
        "v(xdut.cal_done)": digital(time, rail, done),
        "v(xdut.por_n)": digital(time, vdd, list(por)),
        "v(xdut.cmp)": digital(time, vdd, list(cmp)),
        "v(xdut.cal)": digital(time, rail, cal),
        "v(xdut.wait)": digital(time, rail, cal[:1] if wait is None else wait, initial=1),
    }
    waves.update(trim(time, rail, codes))
    waves.update(second_channel(time, vdd, rail, **(second or {})))
    return waves


def search_case(code=15):
    return logic.Case("search", code)


def names(failed):
    return sorted(line.split(": ")[1] for line in failed)


# offsets

@pytest.mark.parametrize("code", [0, 1, 15, 16, 30, 31])
def test_offset_sits_mid_step(code):
    step = logic.PARAMS["step"]
    os0 = logic.os0_for(code)
    assert logic.offset(code, os0) == pytest.approx(-step)
    assert logic.offset(code + 1, os0) == pytest.approx(step)


def test_cases_cover_the_codes():
    searches = [case.code for case in logic.CASES if case.kind == "search"]
    assert searches == [0, 1, 2, 15, 16, 29, 30, 31]
    card = logic.case_card(logic.CASES[0])
    assert "os_cal=0 " in card and f"os0={30 * logic.PARAMS['step']:.9g}" in card


def test_trips_straddle_the_divider_trips():
    fall, rise = logic.trips(15)
    assert fall == pytest.approx((0.9 - 0.4696e-3) / 0.58064)
    assert rise - fall == pytest.approx(0.0292, abs=0.2e-3)


# the search

def test_right_search_passes():
    failed, count = logic.check_case(search_case(), run_waves())
    assert failed == []
    assert count == 7


def test_wrong_code_fails():
    failed, _ = logic.check_case(search_case(15), run_waves(code=14))
    assert names(failed) == ["code"]
    assert "code 14 at CAL_DONE, expected 15" in failed[0]


def test_search_without_its_lsb_fails():
    # five cycles short
    failed, _ = logic.check_case(search_case(), run_waves(cycles=29))
    assert names(failed) == ["cycles"]
    assert "29 clock cycles" in failed[0] and "expected 34" in failed[0]


def test_long_search_fails():
    failed, _ = logic.check_case(search_case(), run_waves(cycles=35))
    assert names(failed) == ["cycles"]


def test_later_start_moves_the_expected_count():
    # CMP first sampled high at 10.5 us, one edge later, so 35 cycles are right and 34 are not
    failed, _ = logic.check_case(search_case(), run_waves(cmp=(9.7e-6,), cycles=35))
    assert failed == []
    failed, _ = logic.check_case(search_case(), run_waves(cmp=(9.7e-6,), cycles=34))
    assert names(failed) == ["cycles"]


def test_single_high_sample_does_not_start():
    # high at 9.5 us only, then from 11.2 us: two samples in a row first at 11.5 and 12.5 us
    failed, _ = logic.check_case(search_case(), run_waves(cmp=(9.2e-6, 10.2e-6, 11.2e-6), cycles=36))
    assert failed == []


def test_release_before_cal_done_fails():
    # released at 30 us and never asserted again, so there is no release after CAL_DONE either
    failed, _ = logic.check_case(search_case(), run_waves(reset=[30e-6]))
    assert names(failed) == ["early_release", "release"]


def test_glitch_before_cal_done_fails():
    failed, _ = logic.check_case(search_case(), run_waves(reset=[20e-6, 20.5e-6, 43e-6]))
    assert names(failed) == ["early_release"]


def test_no_release_fails():
    failed, _ = logic.check_case(search_case(), run_waves(reset=[]))
    assert names(failed) == ["release"]


def test_code_that_moves_after_cal_done_fails():
    codes = [(0, 16), (edge(10), 15), (60e-6, 14)]
    failed, _ = logic.check_case(search_case(), run_waves(codes=codes))
    assert names(failed) == ["hold"]


def test_missing_cal_done_fails_every_check_after_it():
    failed, count = logic.check_case(search_case(), run_waves(done=[]))
    assert count == 7
    assert names(failed) == ["code", "cycles", "done", "early_release", "hold", "release"]


def test_cmp_on_the_clock_sample_is_in_doubt():
    waves = run_waves()
    t = waves["time"]
    sample = int(np.nonzero(t >= edge(2))[0][0])
    waves["v(xdut.cmp)"] = np.where(np.arange(len(t)) >= sample, waves["v(vdd)"], 0.0)
    failed, _ = logic.check_case(search_case(), waves)
    assert names(failed) == ["cycles"]
    assert "together" in failed[0]


def test_bridge_events_tell_rising_from_falling():
    values = np.array([0, 0, 1, 1, 0, 0, 1])
    assert list(logic.bridge_events(values, 0.6)) == [2, 6]
    assert list(logic.bridge_events(values, 0.6, rising=False)) == [4]


# a POR_N pulse in the search

def case_named(name):
    return next(case for case in logic.CASES if case.name == name)


# POR_N falls at 21.5 us and returns at 25.65 us, and the new search starts on the 5th edge after that
POR_CASE = case_named("por_pulse")
BACK = 25.65e-6


def por_waves(**changes):
    settings = dict(
        code=21, supply=POR_CASE.supply, por=(POR, 21.5e-6, BACK), cmp=(9.2e-6, 21.4e-6, 27.2e-6),
        cal=[edge(5) + 1e-9, 21.502e-6, edge(5, BACK) + 1e-9, edge(30, BACK) + 1e-9],
        wait=[edge(5) + 1e-9, 21.502e-6, edge(5, BACK) + 1e-9],
        done=[edge(34, BACK) + 1e-9], codes=[(0, 16), (17.5e-6, 24), (21.502e-6, 16), (edge(10, BACK), 21)])
    settings.update(changes)
    return run_waves(**settings)


def test_right_por_pulse_passes():
    failed, count = logic.check_case(POR_CASE, por_waves())
    assert failed == []
    assert count == 11


def test_search_that_runs_on_through_por_fails():
    waves = por_waves(cal=[edge(5) + 1e-9, edge(30) + 1e-9], wait=[edge(5) + 1e-9],
                      codes=[(0, 16), (17.5e-6, 24), (30e-6, 21)])
    failed, _ = logic.check_case(POR_CASE, waves)
    assert "restart" in names(failed) and "search_again" in names(failed)


def test_cycles_count_from_the_last_por_rise():
    cal = [edge(5) + 1e-9, 21.502e-6, edge(5, BACK) + 1e-9, edge(25, BACK) + 1e-9]
    failed, _ = logic.check_case(POR_CASE, por_waves(cal=cal, done=[edge(29, BACK) + 1e-9]))
    assert names(failed) == ["cycles"]


# a stopped clock

STOP_CASE = case_named("clock_stop")


def stop_waves(done=81.5e-6 + 1e-9, **changes):
    # 40 edges missing while stopped, so CAL falls and CAL_DONE rises 40 us later than with a running clock
    return run_waves(code=10, gate=STOP_CASE.gate, done=[done], cal=[edge(5) + 1e-9, 77.5e-6 + 1e-9],
                     codes=[(0, 16), (edge(10), 10)], release=83e-6, **changes)


def test_right_clock_stop_passes():
    failed, count = logic.check_case(STOP_CASE, stop_waves())
    assert failed == []
    assert count == 10


def test_cal_done_while_stopped_fails():
    failed, _ = logic.check_case(STOP_CASE, stop_waves(done=40e-6))
    assert "stopped_done" in names(failed)


def test_clock_that_never_stops_fails():
    waves = stop_waves()
    waves["v(clk)"] = clock(waves["time"], waves["v(vdd)"])
    failed, _ = logic.check_case(STOP_CASE, waves)
    assert "stopped" in names(failed)


# a dip after calibration

DIP_CASE = case_named("supply_dip")


def supply_time(level, start, stop):
    time = np.linspace(start, stop, 200001)
    values = pwl(time, DIP_CASE.supply)
    return float(time[np.nonzero(np.diff(np.sign(values - level)))[0][0]])


def dip_waves(assert_at=1.50, release_at=1.63, **changes):
    t_assert = supply_time(assert_at, 50e-6, 60e-6)
    t_release = supply_time(release_at, 65e-6, 85e-6)
    return run_waves(code=5, supply=DIP_CASE.supply, codes=[(0, 16), (edge(10), 5)],
                     reset=[43e-6, t_assert, t_release], **changes)


def test_right_dip_passes():
    failed, count = logic.check_case(DIP_CASE, dip_waves())
    assert failed == []
    assert count == 10


def test_release_below_the_rising_trip_fails():
    failed, _ = logic.check_case(DIP_CASE, dip_waves(release_at=1.56))
    assert names(failed) == ["dip_release"]


def test_assert_above_the_falling_trip_fails():
    failed, _ = logic.check_case(DIP_CASE, dip_waves(assert_at=1.57))
    assert names(failed) == ["dip_assert"]


def test_por_fall_in_the_dip_fails():
    failed, _ = logic.check_case(DIP_CASE, dip_waves(por=(POR, 58e-6, 70e-6)))
    assert "por_held" in names(failed)


def test_slow_por_rise_is_held():
    # the model's POR_N passes the bridge threshold well before half the supply
    waves = dip_waves()
    t = waves["time"]
    waves["v(xdut.por_n)"] = np.where(t >= POR, np.minimum(1.8, 0.61 + (t - POR) * 0.1e6), 0.0)
    failed, _ = logic.check_case(DIP_CASE, waves)
    assert failed == []


def test_new_search_in_the_dip_fails():
    waves = dip_waves(cal=[edge(5) + 1e-9, edge(30) + 1e-9, 62e-6, 63e-6])
    failed, _ = logic.check_case(DIP_CASE, waves)
    assert names(failed) == ["hold"]


# the second channel

# RESET_N rises at 43 us, 1.5 us after CAL_DONE
RELEASE = 43e-6
# outputs change 10 ns after their edge, clear of the 5 ns sample grid
LATER = 10e-9


def case_of(kind, code2=21, **changes):
    return logic.Case(kind, 15, kind, code2=code2, **changes)


# edges after the trigger at which the second search's CAL2 rises, its code first moves, CAL2 falls and
# CAL2_DONE rises
CAL2_RISE = logic.SYNC_EDGES + logic.SETTLE2_CYCLES + 1
CODE2_MOVES = CAL2_RISE + logic.BIT_CYCLES
CAL2_FALL = logic.EDGES_TO_CAL2_DONE - logic.EXIT_CYCLES
DONE2 = logic.EDGES_TO_CAL2_DONE


def second_search(trigger, code2, done_edges=DONE2):
    """CAL2, CAL2_DONE, code and PA_RESET_N edges of a right second search after the trigger's input edge."""
    done = edge(done_edges, trigger) + LATER
    return dict(cal2=[edge(CAL2_RISE, trigger) + LATER, edge(CAL2_FALL, trigger) + LATER], done2=[done],
                codes2=[(0, 16), (edge(CODE2_MOVES, trigger), code2)], pa_reset=[done + 1.5e-6])


def pa_waves(code2=21, stop=logic.STOP, **changes):
    second = dict(second_search(RELEASE, code2), pa_en_initial=1)
    second.update(changes)
    return run_waves(second=second, stop=stop)


def test_right_second_search_passes():
    failed, count = logic.check_case(case_of("pa"), pa_waves())
    assert failed == []
    assert count == 12


def test_second_cases_cover_the_codes():
    codes = [case.code2 for case in logic.CASES if case.kind == "pa"]
    assert 0 in codes and 1 in codes and 30 in codes and 31 in codes
    card = logic.case_card(case_named("pa_code_31"))
    assert f"os2={-32 * logic.PARAMS['step']:.9g}" in card and f"step2={logic.PARAMS['step']:.9g}" in card
    assert "Vpa_en pa_en_unit 0 pwl(0 1 " in card


def test_second_cases_drive_pa_sel_bit_by_bit():
    sel2, sel1, sel0 = logic.sel_levels(case_named("pa_select"))
    # bit 2 rises at 116.3 us, bits 1 and 0 fall half a cycle later
    assert np.interp(116.5e-6, *zip(*sel2)) == 1.0 and np.interp(116.5e-6, *zip(*sel1)) == 1.0
    assert np.interp(117e-6, *zip(*sel1)) == 0.0 and np.interp(117e-6, *zip(*sel0)) == 0.0
    assert sel0[0] == (0.0, 0.0) and sel0[-1][0] == case_named("pa_select").stop


def test_wrong_second_code_fails():
    failed, _ = logic.check_case(case_of("pa", code2=20), pa_waves(code2=21))
    assert names(failed) == ["code2"]
    assert "code 21 at CAL2_DONE, expected 20" in failed[0]


@pytest.mark.parametrize("done_edges", [DONE2 - 1, DONE2 + 1])
def test_second_search_one_edge_off_fails(done_edges):
    failed, _ = logic.check_case(case_of("pa"), pa_waves(**second_search(RELEASE, 21, done_edges)))
    assert names(failed) == ["cycles2"]
    assert f"edge {done_edges} after" in failed[0] and f"expected {DONE2}" in failed[0]


def test_second_search_counts_from_the_later_input():
    # PA_EN rises after RESET_N, so the search is timed from PA_EN
    waves = pa_waves(pa_en=[50.2e-6], pa_en_initial=0, **second_search(50.2e-6, 21), stop=120e-6)
    failed, _ = logic.check_case(case_of("pa"), waves)
    assert failed == []
    waves = pa_waves(pa_en=[50.2e-6], pa_en_initial=0, stop=120e-6)
    failed, _ = logic.check_case(case_of("pa"), waves)
    assert "cycles2" in names(failed)


def test_pa_release_before_cal2_done_fails():
    failed, _ = logic.check_case(case_of("pa"), pa_waves(pa_reset=[70e-6]))
    assert names(failed) == ["pa_early_release", "pa_release"]


def test_no_pa_release_fails():
    failed, _ = logic.check_case(case_of("pa"), pa_waves(pa_reset=[]))
    assert names(failed) == ["pa_release"]


def test_second_search_again_after_cal2_done_fails():
    search = second_search(RELEASE, 21)
    failed, _ = logic.check_case(case_of("pa"), pa_waves(cal2=search["cal2"] + [90e-6, 95e-6]))
    assert names(failed) == ["hold2"]


def test_missing_cal2_done_fails_every_second_check():
    failed, count = logic.check_case(case_of("pa"), pa_waves(done2=[]))
    assert count == 12
    assert names(failed) == ["code2", "cycles2", "done2", "hold2", "pa_early_release", "pa_release"]


def test_second_search_with_pa_en_low_fails():
    waves = run_waves(second=dict(cal2=[60e-6, 85e-6]))
    failed, _ = logic.check_case(search_case(), waves)
    assert names(failed) == ["pa_off"]


def test_pa_reset_with_pa_en_low_fails():
    waves = run_waves(second=dict(pa_reset=[60e-6]))
    failed, _ = logic.check_case(search_case(), waves)
    assert names(failed) == ["pa_off"]


# PA_EN off and on

ENABLE = (50.2e-6, 110.2e-6, 120.2e-6)
ENABLE_CASE = case_of("pa_enable", pa_en=[(0.0, 0.0), (ENABLE[0], 1.0), (ENABLE[1], 0.0), (ENABLE[2], 1.0)],
                      stop=200e-6)


def enable_waves(drop_edges=3, code2=21, **changes):
    rise, fall, again = ENABLE
    first, second = second_search(rise, code2), second_search(again, code2)
    drop = edge(drop_edges, fall) + LATER
    settings = dict(
        pa_en=list(ENABLE), cal2=first["cal2"] + second["cal2"], done2=first["done2"] + [drop] + second["done2"],
        codes2=first["codes2"] + [(drop, 16), (edge(CODE2_MOVES, again), code2)],
        pa_reset=first["pa_reset"] + [fall + 10e-9] + second["pa_reset"])
    settings.update(changes)
    return run_waves(second=settings, stop=200e-6)


def test_right_enable_passes():
    failed, count = logic.check_case(ENABLE_CASE, enable_waves())
    assert failed == []
    assert count == 21


def test_late_drop_fails():
    failed, _ = logic.check_case(ENABLE_CASE, enable_waves(drop_edges=4))
    assert names(failed) == ["drop"]


def test_cal2_done_held_while_pa_en_low_fails():
    waves = enable_waves()
    t = waves["time"]
    low = (t > edge(3, ENABLE[1])) & (t < edge(DONE2, ENABLE[2]))
    waves["v(xdut.cal2_done)"] = np.where(low, LOGIC_HIGH, waves["v(xdut.cal2_done)"])
    failed, _ = logic.check_case(ENABLE_CASE, waves)
    assert "drop" in names(failed) and "pa_low" in names(failed)


def test_no_search_after_pa_en_returns_fails():
    rise, fall, again = ENABLE
    first = second_search(rise, 21)
    drop = edge(3, fall) + LATER
    waves = enable_waves(cal2=first["cal2"], done2=first["done2"] + [drop],
                         codes2=first["codes2"] + [(drop, 16)], pa_reset=first["pa_reset"] + [fall + 10e-9])
    failed, _ = logic.check_case(ENABLE_CASE, waves)
    assert "again_done2" in names(failed) and "pa_low" not in names(failed)


def test_search_before_pa_en_rises_fails():
    waves = enable_waves()
    t = waves["time"]
    early = (t > 45e-6) & (t < 48e-6)
    waves["v(xdut.cal2)"] = np.where(early, LOGIC_HIGH, waves["v(xdut.cal2)"])
    failed, _ = logic.check_case(ENABLE_CASE, waves)
    assert names(failed) == ["pa_idle"]


# RESET_N falling during the second search

FALL, BACK_AGAIN, LATE = 66.2e-6, 72.2e-6, (130.2e-6, 140.2e-6)
RESET_CASE = case_of("pa_reset", window=(61e-6, 71e-6), stop=200e-6)


def reset_fall_waves(abandon_edges=3, code2=21, late=LATE, **changes):
    drop = edge(abandon_edges, FALL) + LATER
    search = second_search(BACK_AGAIN, code2)
    settings = dict(
        pa_en_initial=1, cal2=[edge(CAL2_RISE, RELEASE) + LATER, drop] + search["cal2"], done2=search["done2"],
        codes2=[(0, 16), (edge(CODE2_MOVES, RELEASE), 16 + 8), (drop, 16)] + search["codes2"][1:],
        pa_reset=search["pa_reset"] + [late[0] + 10e-9, late[1] + 1.5e-6])
    settings.update(changes)
    return run_waves(reset=[RELEASE, FALL, BACK_AGAIN, *late], second=settings, stop=200e-6)


def test_right_reset_fall_passes():
    failed, count = logic.check_case(RESET_CASE, reset_fall_waves())
    assert failed == []
    assert count == 16


def test_late_abandon_fails():
    failed, _ = logic.check_case(RESET_CASE, reset_fall_waves(abandon_edges=4))
    assert names(failed) == ["abandon"]


def test_search_that_keeps_its_bits_fails():
    waves = reset_fall_waves(codes2=[(0, 16), (edge(CODE2_MOVES, RELEASE), 24)] + second_search(BACK_AGAIN, 21)["codes2"][1:])
    failed, _ = logic.check_case(RESET_CASE, waves)
    assert names(failed) == ["abandoned"]


def test_search_that_runs_through_reset_fails():
    search = second_search(RELEASE, 21)
    waves = reset_fall_waves(cal2=search["cal2"], done2=search["done2"], codes2=search["codes2"])
    failed, _ = logic.check_case(RESET_CASE, waves)
    assert "abandon" in names(failed) and "cycles2" in names(failed)


def test_no_late_fall_fails():
    waves = reset_fall_waves(late=(210e-6, 220e-6))
    failed, _ = logic.check_case(RESET_CASE, waves)
    assert names(failed) == ["late_fall"]


def test_code_lost_on_a_late_fall_fails():
    search = second_search(BACK_AGAIN, 21)
    waves = reset_fall_waves()
    t = waves["time"]
    lost = (t > LATE[0] + 2e-6) & (t < LATE[1])
    waves["v(xdut.cal2_done)"] = np.where(lost, 0.0, waves["v(xdut.cal2_done)"])
    failed, _ = logic.check_case(RESET_CASE, waves)
    assert "hold2" in names(failed)
    assert search["done2"][0] < LATE[0]


# PA_SEL changes

SELECT = [(90.2e-6, 0, 1), (100.3e-6, 2, 1), (100.8e-6, 0, 0)]
SELECT_CASE = case_of("pa_select", sel_changes=SELECT, taps=[0, 1, 4], stop=120e-6)


def select_waves(taps=None, selects=None, **changes):
    taps = [(0, 0), (edge(4, 90.2e-6) + LATER, 1), (edge(4, 100.8e-6) + LATER, 4)] if taps is None else taps
    selects = ([100.3e-6], [], [90.2e-6, 100.8e-6]) if selects is None else selects
    second = dict(second_search(RELEASE, 21), pa_en_initial=1, taps=taps, selects=selects)
    second.update(changes)
    return run_waves(second=second, stop=120e-6)


def test_right_select_passes():
    failed, count = logic.check_case(SELECT_CASE, select_waves())
    assert failed == []
    assert count == 16


def test_third_code_fails():
    taps = [(0, 0), (edge(4, 90.2e-6) + LATER, 1), (edge(3, 100.8e-6) + LATER, 5), (edge(4, 100.8e-6) + LATER, 4)]
    failed, _ = logic.check_case(SELECT_CASE, select_waves(taps=taps))
    assert names(failed) == ["tap_codes", "tap_edges"]


def test_decode_on_the_third_edge_fails():
    taps = [(0, 0), (edge(3, 90.2e-6) + LATER, 1), (edge(4, 100.8e-6) + LATER, 4)]
    failed, _ = logic.check_case(SELECT_CASE, select_waves(taps=taps))
    assert names(failed) == ["tap_edges"]
    assert "edge 3 after PA_SEL at 90.2" in failed[0]


def test_tap_without_a_line_fails():
    waves = select_waves()
    t = waves["time"]
    gap = (t >= 95e-6) & (t < 95.02e-6)
    waves["v(xdut.sel1)"] = np.where(gap, 0.0, waves["v(xdut.sel1)"])
    failed, _ = logic.check_case(SELECT_CASE, waves)
    assert "tap_onehot" in names(failed)


def test_false_pa_reset_on_a_change_fails():
    search = second_search(RELEASE, 21)
    waves = select_waves(pa_reset=search["pa_reset"] + [101e-6, 101.5e-6])
    failed, _ = logic.check_case(SELECT_CASE, waves)
    assert names(failed) == ["pa_steady"]


def test_tap_runs_split_at_each_change():
    time = np.arange(6) * 1e-9
    runs = logic.tap_runs(time, np.array([0, 0, -1, 3, 3, 3]), 0.0)
    assert [code for code, _, _ in runs] == [0, -1, 3]
    assert runs[1][2] - runs[1][1] == pytest.approx(1e-9)


# inputs

def test_garbled_run_fails():
    with pytest.raises(MeasureError):
        logic.read_case(CASES / "logic_garbled.dat")


def test_run_without_cmp_fails(tmp_path):
    waves = run_waves()
    del waves["v(xdut.cmp)"]
    write_wrdata(tmp_path / "run.dat", waves)
    with pytest.raises(MeasureError):
        logic.read_case(tmp_path / "run.dat")


def test_written_run_reads_back(tmp_path):
    write_wrdata(tmp_path / "run.dat", run_waves())
    failed, _ = logic.check_case(search_case(), logic.read_case(tmp_path / "run.dat"))
    assert failed == []


def test_reset_log():
    assert logic.parse_reset_log("samples = 281\nunknown_outputs = 3\n") == 3


@pytest.mark.parametrize("name", ["logic_reset_no_line.log", "logic_reset_garbled.log"])
def test_bad_reset_log_fails(name):
    with pytest.raises(MeasureError):
        logic.parse_reset_log((CASES / name).read_text())


def test_reset_log_without_samples_fails():
    with pytest.raises(MeasureError):
        logic.parse_reset_log("samples = 0\nunknown_outputs = 0\n")


# the reset test itself, in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")


@needs_icarus
def test_reset_test_is_clean_on_the_rtl(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def without_reset_line(text, block, register):
    """The RTL with the register's line taken out of the POR_N branch of the block under the given label."""
    lines = text.splitlines()
    start = lines.index("    if (!POR_N) begin", lines.index(f"  // {block}"))
    stop = next(number for number in range(start + 1, len(lines)) if lines[number].strip().startswith("end"))
    kept = [line for number, line in enumerate(lines)
            if not (start < number < stop and line.strip().startswith(f"{register} "))]
    assert len(kept) == len(lines) - 1
    return "\n".join(kept) + "\n"


@needs_icarus
@pytest.mark.parametrize("block, register", [
    ("Sequencer", "WAIT"), ("Sequencer", "TRIM"), ("Second search", "TRIM2"), ("Second search", "CAL2_DONE"),
    ("Threshold code", "PA_TAP"),
])
def test_register_left_out_of_reset_counts(tmp_path, block, register):
    rtl = tmp_path / "ew_cal.sv"
    rtl.write_text(without_reset_line(RTL.read_text(), block, register))
    assert logic.reset_test(tmp_path, sources=[rtl]) > 0


@needs_icarus
def test_reset_test_that_does_not_compile_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb; initial begin $display(\"unknown_outputs = 0\") end endmodule\n")
    with pytest.raises(MeasureError):
        logic.reset_test(tmp_path, bench=bench)


def test_crashed_run_prints_no_failures(tmp_path, monkeypatch, capsys):
    def crash(folder, case):
        raise MeasureError("ngspice failed")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "reset_test", lambda folder: 0)
    monkeypatch.setattr(logic, "link_image", lambda folder, image: None)
    monkeypatch.setattr(logic, "simulate", crash)
    assert logic.main() == 1
    out = capsys.readouterr().out
    assert "failures" not in out
    assert "unknown_outputs = 0" in out
