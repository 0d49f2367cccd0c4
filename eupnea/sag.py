"""Figures of the sag testbench (bench/sag.sp): slow power-up and a sag, with no reference below 1.2 V."""

import sys

import numpy as np

from . import cal
from .hold import ramp_up_edges
from .measure import code_at, crossings, ratio_crossing
from .monitor import trim_bits
from .waves import MeasureError, post_main

# the sweep begins 580 us into bench/sag.sp (ew_cal_sweep_sag.vvp)
SWEEP_START = 580e-6
HOLD_BELOW = 1.5
REFERENCE_LOST = (1.0, 1.2)
SIGNALS = cal.SIGNALS + ("v(reset_n)",)


def measure(waves):
    t, vdd = waves["time"], waves["v(vdd)"]
    figures = cal.measure(waves, SWEEP_START)
    t_hold = ratio_crossing(t, vdd, np.ones_like(vdd), 1.1, rising=True, what="the supply")
    first_done = crossings(t, waves["v(xdut.cal_done)"] - 0.5 * vdd, 0.0, rising=True, start=t_hold, stop=SWEEP_START)[0]
    first_code = code_at(t, trim_bits(waves), vdd, first_done + 1e-6)
    figures["first_code"] = first_code
    figures["first_code_error"] = abs(first_code - figures["code_static"])
    low = (t >= t_hold) & (vdd < HOLD_BELOW)
    figures["hold_ratio"] = float(np.max(waves["v(reset_n)"][low] / vdd[low]))
    lost = (vdd > REFERENCE_LOST[0]) & (vdd < REFERENCE_LOST[1])
    if not lost.any():
        raise MeasureError("the supply never lies between 1.0 and 1.2 V")
    figures["por_ratio_low"] = float(np.max(waves["v(xdut.por_n)"][lost] / vdd[lost]))
    rises, _ = ramp_up_edges(t, vdd, waves["v(xdut.por_n)"])
    figures["por_rises"] = len(rises)
    return figures


def main(argv=None):
    return post_main("sag", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
