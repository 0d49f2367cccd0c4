"""POR_N edges of the hold testbench's slow ramp (bench/hold.sp)."""

import sys

import numpy as np

from .measure import crossings, first_crossing
from .waves import MeasureError, post_main

# Below about 0.65 V the kit cells can't drive POR_N, and it follows the supply part of the way.
COUNT_FROM = 0.65
# the ramp up ends when the supply has fallen this far below the highest value it has reached
TOP_DROP = 0.01

SIGNALS = ("v(vdd)", "v(por_n)")


def ramp_up_edges(time, vdd, signal):
    """Rising and falling crossings of half the supply by signal, from the supply's first pass
    through COUNT_FROM to its first fall from the top."""
    start = first_crossing(time, vdd, COUNT_FROM, rising=True, what="the supply")
    below_top = np.maximum.accumulate(vdd) - vdd
    ends = crossings(time, below_top, TOP_DROP, rising=True, start=start)
    if not len(ends):
        raise MeasureError("the run ends before the supply falls from its top")
    half = signal - 0.5 * vdd
    rises = crossings(time, half, 0.0, rising=True, start=start, stop=ends[0])
    falls = crossings(time, half, 0.0, rising=False, start=start, stop=ends[0])
    return rises, falls


def measure(waves):
    t, vdd = waves["time"], waves["v(vdd)"]
    # POR_N is low at 0.65 V in a sound run, so every fall counted here follows a rise
    rises, falls = ramp_up_edges(t, vdd, waves["v(por_n)"])
    figures = {"por_rises": len(rises), "por_falls_rising": len(falls)}
    if len(rises):
        figures["vpor_rise_last"] = float(np.interp(rises[-1], t, vdd))
    return figures


def main(argv=None):
    return post_main("hold", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
