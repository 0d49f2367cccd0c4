"""The calibration testbench (bench/cal.sp): cycles to CAL_DONE and the code against a static sweep."""

import argparse
import sys

import numpy as np

from .measure import code_at, crossings, ratio_crossing
from .monitor import trim_bits
from .run import run_deck
from .sweep import decision_delays, static_code, static_sweep, transitions
from .waves import MeasureError, print_figures, read_wrdata

# the sweep begins 70 us into bench/cal.sp (ew_cal_sweep_cal.vvp)
SWEEP_START = 70e-6
IMAGE = "ew_cal_sweep_cal.vvp"
SIGNALS = ("v(vdd)", "v(clk)", "v(xdut.cal_done)", "v(xdut.por_n)", "v(xdut.cmp)", "v(xdut.cal)",
           "v(xdut.d0)", "v(xdut.d1)", "v(xdut.d2)", "v(xdut.d3)", "v(xdut.d4)")


def measure(waves, sweep_start=SWEEP_START):
    """Figures of a run that calibrates, perhaps more than once, and sweeps the codes from sweep_start."""
    t, vdd = waves["time"], waves["v(vdd)"]
    # Below 1.1 V the buffers of the logic outputs are not yet driven, so their edges there are noise.
    t_live = ratio_crossing(t, vdd, np.ones_like(vdd), 1.1, rising=True, what="the supply")
    done_rises = crossings(t, waves["v(xdut.cal_done)"] - 0.5 * vdd, 0.0, rising=True, start=t_live, stop=sweep_start)
    if not len(done_rises):
        raise MeasureError("CAL_DONE never rises before the sweep")
    por_rises = crossings(t, waves["v(xdut.por_n)"] - 0.5 * vdd, 0.0, rising=True, start=t_live, stop=done_rises[-1])
    if not len(por_rises):
        raise MeasureError("POR_N never rises before CAL_DONE")
    t_done, t_por = float(done_rises[-1]), float(por_rises[-1])
    cycles = len(crossings(t, waves["v(clk)"] - 0.5 * vdd, 0.0, rising=True, start=t_por, stop=t_done))
    code = code_at(t, trim_bits(waves), vdd, sweep_start - 1e-6)
    levels = static_sweep(waves, sweep_start)
    expected = static_code(levels)
    t_cal = ratio_crossing(t, waves["v(xdut.cal)"], vdd, 0.5, rising=True, start=t_por, what="CAL")
    t_cal_end = crossings(t, waves["v(xdut.cal)"] - 0.5 * vdd, 0.0, rising=False, start=t_cal)
    if not len(t_cal_end):
        raise MeasureError("CAL never falls after the search")
    delays = decision_delays(waves, t_cal, t_cal_end[0])
    figures = {
        "cycles": cycles,
        "code": code,
        "code_static": expected,
        "code_error": abs(code - expected),
        "sweep_transitions": transitions(levels),
        "cmp_at_code0": int(levels[0]),
        "cmp_at_code31": int(levels[-1]),
        "calibrations": len(done_rises),
    }
    if delays:
        figures["decide_max_us"] = max(delays) * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="measure this wrdata file instead of running the deck")
    args = parser.parse_args(argv)
    try:
        path = args.data or str(run_deck("cal.sp", [IMAGE]) / "cal.dat")
        figures = measure(read_wrdata(path, SIGNALS))
    except MeasureError as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
