"""Figures of the mismatch testbench (bench/mismatch.sp), one sample a run."""

import sys

from .measure import code_at, first_fall, logic_edges, value_at
from .monitor import calibration, trim_bits
from .offset import input_offset_mv
from .sweep import code_figures, static_sweep
from .waves import MeasureError, post_main

# schedule of bench/mismatch.sp and ew_cal_sweep_mismatch.vvp, in seconds
TRIMMED_FALL = (60e-6, 120e-6)
SWEEP_START = 130e-6
CODE_TIME = 57e-6

SIGNALS = ("v(vdd)", "v(reset_n)", "v(clk)", "v(xdut.cal_done)", "v(xdut.por_n)", "v(xdut.cmp)",
           "v(xdut.d0)", "v(xdut.d1)", "v(xdut.d2)", "v(xdut.d3)", "v(xdut.d4)")


def measure(waves):
    t, vdd = waves["time"], waves["v(vdd)"]
    t_done, _, cycles = calibration(waves)
    if t_done >= CODE_TIME:
        raise MeasureError(f"CAL_DONE rises at {t_done * 1e6:.1f} us, after the trimmed fall has begun")
    edges = logic_edges(t, waves["v(reset_n)"], vdd, start=t_done)

    def trip(span, name):
        return value_at(t, vdd, first_fall(edges, span, f"RESET_N does not fall during the {name} fall"))

    code = code_at(t, trim_bits(waves), vdd, CODE_TIME)
    trimmed = trip(TRIMMED_FALL, "trimmed")
    return {
        "vtrip_fall": trimmed,
        "offset_after_mv": input_offset_mv(trimmed),
        "cycles": cycles,
        **code_figures(code, static_sweep(waves, SWEEP_START)),
    }


def main(argv=None):
    return post_main("mismatch", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
