"""Figures of the deep droop testbench (bench/deepdroop.sp): a droop to 0.5 V after calibration."""

import sys

import numpy as np

from .measure import code_at, logic_edges, ratio_crossing, value_at
from .monitor import calibration, trim_bits
from .waves import MeasureError, post_main

# schedule of bench/deepdroop.sp, in seconds
DROOP_START = 60e-6
TRIP_FALL = 1.55
TRIP_RISE = 1.58
HOLD_FROM = 1.1

SIGNALS = ("v(vdd)", "v(reset_n)", "v(clk)", "v(xdut.cal_done)", "v(xdut.por_n)",
           "v(xdut.d0)", "v(xdut.d1)", "v(xdut.d2)", "v(xdut.d3)", "v(xdut.d4)")


def measure(waves):
    t, vdd, reset_n = waves["time"], waves["v(vdd)"], waves["v(reset_n)"]
    supply = np.ones_like(vdd)
    figures = {}
    problems = []

    # first calibration and release
    t_up = ratio_crossing(t, vdd, supply, HOLD_FROM, rising=True, what="the supply")
    t_first, _, _ = calibration(waves, start=t_up)
    if t_first > DROOP_START:
        raise MeasureError("the first calibration ends after the droop begins")
    if not any(rising and t_first <= when <= DROOP_START for when, rising in logic_edges(t, reset_n, vdd, start=t_up)):
        raise MeasureError("RESET_N is not released before the droop")
    figures["first_code"] = code_at(t, trim_bits(waves), vdd, DROOP_START)

    # assertion on the way down
    try:
        t_trip = ratio_crossing(t, vdd, supply, TRIP_FALL, rising=False, start=DROOP_START, what="the drooping supply")
        t_asserted = ratio_crossing(t, reset_n, vdd, 0.1, rising=False, start=DROOP_START, what="RESET_N on the droop")
        figures["assert_us"] = (t_asserted - t_trip) * 1e6
    except MeasureError as error:
        problems.append(str(error))

    # hold from the fall below 1.1 V until the new calibration ends, then the release
    try:
        t_low = ratio_crossing(t, vdd, supply, HOLD_FROM, rising=False, start=DROOP_START, what="the drooping supply")
        t_back = ratio_crossing(t, vdd, supply, HOLD_FROM, rising=True, start=t_low, what="the returning supply")
        t_done, _, cycles = calibration(waves, start=t_back)
        held = (t >= t_low) & (t <= t_done) & (vdd >= HOLD_FROM)
        figures["hold_ratio"] = float(np.max(reset_n[held] / vdd[held]))
        figures["cycles"] = cycles
        figures["code"] = code_at(t, trim_bits(waves), vdd, t_done + 1e-6)
        figures["code_error"] = abs(figures["code"] - figures["first_code"])

        releases = [when for when, rising in logic_edges(t, reset_n, vdd, start=t_back) if rising and when >= t_done]
        if not releases:
            raise MeasureError("RESET_N is not released after the new calibration")
        t_trip_rise = ratio_crossing(t, vdd, supply, TRIP_RISE, rising=True, start=t_low, what="the returning supply")
        figures["release_margin_mv"] = (value_at(t, vdd, releases[0]) - TRIP_RISE) * 1e3
        figures["release_us"] = (releases[0] - t_trip_rise) * 1e6
    except MeasureError as error:
        problems.append(str(error))
    return figures, problems


def main(argv=None):
    return post_main("deepdroop", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
