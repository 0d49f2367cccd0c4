"""Figures of the monitor testbench (bench/monitor.sp)."""

import sys

import numpy as np

from .measure import code_at, crossings, logic_edges, ratio_crossing, value_at, window_max, window_mean
from .waves import MeasureError, post_main

# schedule of bench/monitor.sp, in seconds
IQ_WINDOW = (50e-6, 60e-6)
IQ_SETTLE = 2e-6
CODE_TIME = 60e-6
SLOW_FALL = (70e-6, 180e-6)
SLOW_RISE = (180e-6, 310e-6)
DROOP_START = 335e-6
TRIP_OFFSET = 0.05

SIGNALS = ("v(vdd)", "v(reset_n)", "v(clk)", "i(vsupply)", "v(xdut.cal_done)", "v(xdut.por_n)",
           "v(xdut.d0)", "v(xdut.d1)", "v(xdut.d2)", "v(xdut.d3)", "v(xdut.d4)")


def trim_bits(waves, prefix="xdut."):
    return [waves[f"v({prefix}d{bit})"] for bit in (4, 3, 2, 1, 0)]


def calibration(waves, start=0.0):
    """Calibration end, the trim code then, and clock cycles from the logic leaving reset."""
    t, vdd = waves["time"], waves["v(vdd)"]
    t_done = ratio_crossing(t, waves["v(xdut.cal_done)"], vdd, 0.5, rising=True, start=start, what="CAL_DONE")
    por_rises = crossings(t, waves["v(xdut.por_n)"] - 0.5 * vdd, 0.0, rising=True, start=start, stop=t_done)
    if not len(por_rises):
        raise MeasureError("POR_N never rises before CAL_DONE")
    clock_rises = crossings(t, waves["v(clk)"] - 0.5 * vdd, 0.0, rising=True, start=por_rises[-1], stop=t_done)
    return t_done, float(por_rises[-1]), len(clock_rises)


def measure(waves):
    t, vdd, reset_n = waves["time"], waves["v(vdd)"], waves["v(reset_n)"]
    figures = {}
    problems = []

    t_hold = ratio_crossing(t, vdd, np.ones_like(vdd), 1.1, rising=True, what="the supply")
    t_done, _, cycles = calibration(waves, start=t_hold)
    figures["t_cal_done_us"] = t_done * 1e6
    figures["cal_cycles"] = cycles
    figures["code"] = code_at(t, trim_bits(waves), vdd, CODE_TIME)
    figures["hold_ratio"] = window_max(t, reset_n / np.maximum(vdd, 1e-3), t_hold, t_done)

    edges = logic_edges(t, reset_n, vdd, start=t_hold)
    figures["reset_edges"] = len(edges)

    # The release filter's Schmitt trigger draws a short crowbar current while its ramp passes through,
    # so the window opens a little after the first release.
    releases = [when for when, rising in edges if rising and when >= t_done]
    if not releases:
        problems.append("RESET_N is not released after calibration")
    else:
        iq_start = max(IQ_WINDOW[0], releases[0] + IQ_SETTLE)
        if IQ_WINDOW[1] - iq_start < IQ_SETTLE:
            problems.append(f"RESET_N is released at {releases[0] * 1e6:.1f} us, too late for the current window")
        else:
            figures["iq"] = -window_mean(t, waves["i(vsupply)"], iq_start, IQ_WINDOW[1]) * 1e6

    def edge_in(span, rising):
        found = [when for when, up in edges if up == rising and span[0] <= when <= span[1]]
        return found[0] if found else None

    t_fall = edge_in(SLOW_FALL, False)
    t_rise = edge_in(SLOW_RISE, True)
    if t_fall is None:
        problems.append("RESET_N does not fall during the slow fall")
    else:
        figures["vtrip_fall"] = value_at(t, vdd, t_fall)
    if t_rise is None:
        problems.append("RESET_N does not rise during the slow rise")
    else:
        figures["vtrip_rise"] = value_at(t, vdd, t_rise)
    if t_fall is not None and t_rise is not None:
        figures["hysteresis"] = figures["vtrip_rise"] - figures["vtrip_fall"]

    # an early false reset on the droop passes the delay figures, which are negative when reset comes first
    t_droop = edge_in((DROOP_START, t[-1]), False)
    if t_droop is None:
        problems.append("RESET_N does not fall on the droop")
    else:
        figures["vdd_droop_assert"] = value_at(t, vdd, t_droop)

    if t_fall is not None:
        try:
            # The delay is taken from the supply crossing 50 mV below this part's own falling trip, so
            # it is negative when reset asserts before the supply gets there.
            t_asserted = ratio_crossing(t, reset_n, vdd, 0.1, rising=False, start=DROOP_START, what="RESET_N on the droop")
            t_below = ratio_crossing(t, vdd, np.ones_like(vdd), figures["vtrip_fall"] - TRIP_OFFSET, rising=False,
                                     start=DROOP_START, what="the drooping supply")
            t_trip = ratio_crossing(t, vdd, np.ones_like(vdd), figures["vtrip_fall"], rising=False, start=DROOP_START,
                                    what="the drooping supply")
            figures["reset_delay"] = (t_asserted - t_below) * 1e6
            figures["trip_delay"] = (t_asserted - t_trip) * 1e6
        except MeasureError as error:
            problems.append(str(error))
    return figures, problems


def main(argv=None):
    return post_main("monitor", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
