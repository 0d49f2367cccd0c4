"""Figures of the dip testbench (bench/caldip.sp): a supply dip to 1.1 V during the search."""

import argparse
import os
import sys

import numpy as np

from . import cal
from .measure import crossings, ratio_crossing, window_max
from .waves import MeasureError, print_figures, read_wrdata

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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/caldip.dat)")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "caldip.dat")
    try:
        figures = measure(read_wrdata(path, SIGNALS))
    except MeasureError as error:
        print(f"caldip: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
