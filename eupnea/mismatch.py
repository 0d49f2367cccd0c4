"""Figures of the mismatch testbench (bench/mismatch.sp), one sample a run."""

import sys

from .measure import code_at, first_fall, logic_edges, value_at
from .monitor import calibration, trim_bits
from .offset import input_offset_mv
from .sweep import static_code, static_sweep, transitions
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
    levels = static_sweep(waves, SWEEP_START)
    expected = static_code(levels)
    return {
        "vtrip_fall": trimmed,
        "offset_after_mv": input_offset_mv(trimmed),
        "cycles": cycles,
        "code": code,
        "code_static": expected,
        "code_error": abs(code - expected),
        "code_margin": min(code, 31 - code),
        "sweep_transitions": transitions(levels),
        "cmp_at_code0": int(levels[0]),
        "cmp_at_code31": int(levels[-1]),
    }


def main(argv=None):
    return post_main("mismatch", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
