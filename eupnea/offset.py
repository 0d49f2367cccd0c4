"""Figures of the offset record (bench/offset.sp): trips with the search's code, zero correction and the reset code."""

import sys

from .measure import code_at, first_fall, logic_edges, value_at
from .monitor import calibration, trim_bits
from .waves import MeasureError, post_main

# schedule of bench/offset.sp and ew_cal_sweep_offset.vvp, in seconds
TRIMMED_FALL = (60e-6, 120e-6)
ZERO_FALL = (136e-6, 176e-6)
RESET_CODE_FALL = (192e-6, 232e-6)
CODE_TIME = 57e-6
REFERENCE = 0.9
FALL_RATIO = 54 / 93

SIGNALS = ("v(vdd)", "v(reset_n)", "v(clk)", "v(xdut.cal_done)", "v(xdut.por_n)",
           "v(xdut.d0)", "v(xdut.d1)", "v(xdut.d2)", "v(xdut.d3)", "v(xdut.d4)")


def input_offset_mv(trip):
    """Input-referred offset from a falling trip: the tap less the reference when reset asserts."""
    return (trip * FALL_RATIO - REFERENCE) * 1e3


def measure(waves):
    t, vdd = waves["time"], waves["v(vdd)"]
    t_done, _, _ = calibration(waves)
    if t_done >= CODE_TIME:
        raise MeasureError(f"CAL_DONE rises at {t_done * 1e6:.1f} us, after the trimmed fall has begun")
    edges = logic_edges(t, waves["v(reset_n)"], vdd, start=t_done)

    def trip(span, name):
        return value_at(t, vdd, first_fall(edges, span, f"RESET_N does not fall during the {name} fall"))

    trimmed = trip(TRIMMED_FALL, "trimmed")
    zero = trip(ZERO_FALL, "zero-correction")
    reset_code = trip(RESET_CODE_FALL, "reset-code")
    return {
        "code": code_at(t, trim_bits(waves), vdd, CODE_TIME),
        "vtrip_fall": trimmed,
        "vtrip_untrimmed": zero,
        "vtrip_reset_code": reset_code,
        "offset_before_mv": input_offset_mv(zero),
        "offset_reset_code_mv": input_offset_mv(reset_code),
        "offset_after_mv": input_offset_mv(trimmed),
    }


def main(argv=None):
    return post_main("offset", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
