"""Figures of the power-amplifier trip testbench (bench/patrips.sp)."""

import sys

import numpy as np

from .measure import crossings, logic_edges, ratio_crossing, value_at, window_max
from .waves import MeasureError, post_main

TRIP_OFFSET = 0.05


# schedule of bench/patrips.sp, in seconds
CODES = 8
FIRST_CODE = 110e-6
CODE_PERIOD = 40e-6
SLOW_FALL = (3e-6, 19e-6)
SLOW_RISE = (22e-6, 38e-6)
LOOP_END = 430e-6
DROOP_START = 435e-6
CLOCK_STOP_AFTER = 446e-6


def nominal_trip(code):
    """Falling trip of a code: 1.55 V at code 7, 60 mV lower for each code below."""
    return 1.55 - 0.06 * (7 - code)


SIGNALS = ("v(vdd)", "v(vpa)", "v(reset_n)", "v(pa_reset_n)", "v(clk)", "v(xdut.cal_done)", "v(xdut.cal2_done)",
           "v(xdut.cal2)", "v(xdut.sel7)")


def measure(waves):
    t, vdd, vpa = waves["time"], waves["v(vdd)"], waves["v(vpa)"]
    pa_reset_n = waves["v(pa_reset_n)"]
    figures = {}
    problems = []

    t_hold = ratio_crossing(t, vdd, np.ones_like(vdd), 1.1, rising=True, what="the supply")
    t_done = ratio_crossing(t, waves["v(xdut.cal_done)"], vdd, 0.5, rising=True, start=t_hold, what="CAL_DONE")
    t_done2 = ratio_crossing(t, waves["v(xdut.cal2_done)"], vdd, 0.5, rising=True, start=t_done, what="CAL2_DONE")
    if t_done2 >= FIRST_CODE + SLOW_FALL[0]:
        raise MeasureError(f"CAL2_DONE rises at {t_done2 * 1e6:.1f} us, after the first code's fall has begun")
    figures["t_cal2_done_us"] = t_done2 * 1e6
    figures["hold_ratio"] = window_max(t, pa_reset_n / np.maximum(vdd, 1e-3), t_hold, t_done2)

    # the main channel through the second search and every PA_SEL change
    main_edges = logic_edges(t, waves["v(reset_n)"], vdd, start=t_done)
    releases = [when for when, rising in main_edges if rising]
    if not releases:
        raise MeasureError("RESET_N is not released after calibration")
    figures["main_reset_falls"] = sum(1 for when, rising in main_edges if not rising and when > releases[0])

    edges = logic_edges(t, pa_reset_n, vdd, start=t_done2)
    falls = [when for when, rising in edges if not rising]
    rises = [when for when, rising in edges if rising]

    errors, hysteresis, expected_falls = [], [], []
    for code in range(CODES):
        start = FIRST_CODE + code * CODE_PERIOD
        fall = [when for when in falls if start + SLOW_FALL[0] <= when <= start + SLOW_FALL[1]]
        rise = [when for when in rises if start + SLOW_RISE[0] <= when <= start + SLOW_RISE[1]]
        if not fall:
            problems.append(f"PA_RESET_N does not fall during the slow fall at code {code}")
            continue
        expected_falls.append(fall[0])
        trip = value_at(t, vpa, fall[0])
        figures[f"vtrip_fall{code}"] = trip
        errors.append(trip - nominal_trip(code))
        if not rise:
            problems.append(f"PA_RESET_N does not rise during the slow rise at code {code}")
            continue
        figures[f"vtrip_rise{code}"] = value_at(t, vpa, rise[0])
        figures[f"hysteresis{code}"] = figures[f"vtrip_rise{code}"] - trip
        hysteresis.append(figures[f"hysteresis{code}"])
    if len(errors) == CODES:
        figures["trip_error_mv"] = max(abs(error) for error in errors) * 1e3
    if len(hysteresis) == CODES:
        figures["hysteresis_min"] = min(hysteresis)
        figures["hysteresis_max"] = max(hysteresis)

    # a PA_SEL change with VPA above both trips must not assert
    figures["false_resets"] = sum(1 for when in falls if FIRST_CODE <= when < LOOP_END and when not in expected_falls)

    # assertion on a 0.1 V/us fall, from VPA 50 mV below this part's own trip at code 7
    if "vtrip_fall7" in figures:
        droop = [when for when in falls if DROOP_START <= when <= DROOP_START + 5e-6]
        if not droop:
            problems.append("PA_RESET_N does not fall on the 0.1 V/us fall")
        else:
            below = ratio_crossing(t, vpa, np.ones_like(vpa), figures["vtrip_fall7"] - TRIP_OFFSET, rising=False,
                                   start=DROOP_START, what="the falling VPA")
            figures["reset_delay"] = (droop[0] - below) * 1e6

    # PA_SEL into a trip above VPA: the decode register takes code 7, the clock stops, reset must follow
    t_sel = ratio_crossing(t, waves["v(xdut.sel7)"], vdd, 0.5, rising=True, start=CLOCK_STOP_AFTER, what="SEL7")
    sel_falls = [when for when in falls if when > t_sel]
    if not sel_falls:
        problems.append("PA_RESET_N does not fall after PA_SEL changes into a trip above VPA")
    else:
        figures["sel_assert_us"] = (sel_falls[0] - t_sel) * 1e6
        figures["sel_assert_clock_edges"] = len(crossings(t, waves["v(clk)"] - 0.5 * vdd, 0.0, rising=True,
                                                          start=t_sel, stop=sel_falls[0]))
    return figures, problems


def main(argv=None):
    return post_main("patrips", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
