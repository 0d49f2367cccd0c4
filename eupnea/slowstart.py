"""Figures of the slow start testbench (bench/slowstart.sp)."""

import sys

import numpy as np

from .measure import logic_edges, ratio_crossing, value_at, window_max
from .monitor import calibration
from .waves import MeasureError, post_main

# schedule of bench/slowstart.sp, in seconds
FIRST_RISE = (60e-6, 120e-6)
SECOND_RISE = (127e-6, 250e-6)

SIGNALS = ("v(vdd)", "v(reset_n)", "v(clk)", "v(xdut.cal_done)", "v(xdut.por_n)")


def measure(waves):
    t, vdd, reset_n = waves["time"], waves["v(vdd)"], waves["v(reset_n)"]
    t_hold = ratio_crossing(t, vdd, np.ones_like(vdd), 1.1, rising=True, what="the supply")
    t_done, _, cycles = calibration(waves, start=t_hold)
    edges = logic_edges(t, reset_n, vdd, start=t_hold)
    releases = [when for when, rising in edges if rising]
    if not releases:
        raise MeasureError("RESET_N is never released")
    first = releases[0]
    if first < t_done:
        raise MeasureError("RESET_N is released before CAL_DONE")
    later = [when for when in releases if SECOND_RISE[0] <= when <= SECOND_RISE[1]]
    if not later:
        raise MeasureError("RESET_N is not released on the second slow rise")
    first_release = value_at(t, vdd, first)
    rising_trip = value_at(t, vdd, later[0])
    return {
        "first_release": first_release,
        "vtrip_rise": rising_trip,
        "release_margin_mv": (first_release - rising_trip) * 1e3,
        "hold_ratio": window_max(t, reset_n / np.maximum(vdd, 1e-3), t_hold, first - 1e-6),
        "cycles": cycles,
        "reset_edges": len(edges),
    }


def main(argv=None):
    return post_main("slowstart", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
