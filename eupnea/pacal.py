"""Figures of the second search testbench (bench/pacal.sp): a supply sag during it, then a static sweep."""

import sys

import numpy as np

from .measure import code_at, crossings, logic_edges, ratio_crossing, window_max
from .sweep import code_figures, static_sweep
from .waves import MeasureError, post_main

# schedule of bench/pacal.sp and ew_cal_sweep_pacal.vvp, in seconds
SAG = (76e-6, 84e-6)
SWEEP_START = 142e-6

SIGNALS = ("v(vdd)", "v(reset_n)", "v(pa_reset_n)", "v(clk)", "v(xdut.cal_done)", "v(xdut.cal2_done)", "v(xdut.cal2)",
           "v(xdut.cmp2)", "v(xdut.e0)", "v(xdut.e1)", "v(xdut.e2)", "v(xdut.e3)", "v(xdut.e4)", "v(xdut.por_n)")


def second_bits(waves):
    return [waves[f"v(xdut.e{bit})"] for bit in (4, 3, 2, 1, 0)]


def measure(waves):
    t, vdd = waves["time"], waves["v(vdd)"]
    t_hold = ratio_crossing(t, vdd, np.ones_like(vdd), 1.1, rising=True, what="the supply")
    t_done = ratio_crossing(t, waves["v(xdut.cal_done)"], vdd, 0.5, rising=True, start=t_hold, what="CAL_DONE")

    # the sag must catch the second search: it starts, RESET_N falls, and it starts again from the MSB
    starts = crossings(t, waves["v(xdut.cal2)"] - 0.5 * vdd, 0.0, rising=True, start=t_done, stop=SWEEP_START)
    done2 = crossings(t, waves["v(xdut.cal2_done)"] - 0.5 * vdd, 0.0, rising=True, start=t_done, stop=SWEEP_START)
    if not len(done2):
        raise MeasureError("CAL2_DONE never rises before the sweep")
    t_done2 = float(done2[-1])
    main_edges = logic_edges(t, waves["v(reset_n)"], vdd, start=t_done)
    sag_falls = [when for when, rising in main_edges if not rising and SAG[0] <= when <= SAG[1]]
    if not sag_falls:
        raise MeasureError("RESET_N does not fall during the sag")
    figures = {
        "search_starts": len(starts),
        "searches_cut": sum(1 for when in starts if when < sag_falls[0]),
        "por_falls": len(crossings(t, waves["v(xdut.por_n)"] - 0.5 * vdd, 0.0, rising=False, start=t_done)),
        "t_cal2_done_us": t_done2 * 1e6,
        "hold_ratio": window_max(t, waves["v(pa_reset_n)"] / np.maximum(vdd, 1e-3), t_hold, t_done2),
    }

    code = code_at(t, second_bits(waves), vdd, SWEEP_START - 1e-6)
    figures.update(code_figures(code, static_sweep(waves, SWEEP_START, bits="e", cmp="cmp2")))
    return figures


def main(argv=None):
    return post_main("pacal", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
