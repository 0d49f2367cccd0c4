"""Figures of the dip testbench (bench/caldip.sp): a supply dip to 1.1 V during the search."""

import sys

import numpy as np

from . import cal
from .measure import crossings, ratio_crossing, window_max
from .waves import post_main

# the sweep begins 110 us into bench/caldip.sp (ew_cal_sweep_dip.vvp)
SWEEP_START = 110e-6
SIGNALS = cal.SIGNALS + ("v(reset_n)",)


def measure(waves):
    t, vdd = waves["time"], waves["v(vdd)"]
    figures = cal.measure(waves, SWEEP_START)
    t_hold = ratio_crossing(t, vdd, np.ones_like(vdd), 1.1, rising=True, what="the supply")
    t_done = crossings(t, waves["v(xdut.cal_done)"] - 0.5 * vdd, 0.0, rising=True, start=t_hold, stop=SWEEP_START)[-1]
    figures["hold_ratio"] = window_max(t, waves["v(reset_n)"] / np.maximum(vdd, 1e-3), t_hold, t_done)
    figures["por_pulses"] = len(crossings(t, waves["v(xdut.por_n)"] - 0.5 * vdd, 0.0, rising=False, start=t_hold))
    return figures


def main(argv=None):
    return post_main("caldip", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
