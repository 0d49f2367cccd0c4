"""The mismatch record of both channels (bench/mismatch_pa.sp): both calibrated on one sample, each against its static sweep."""

import argparse
import os
import pathlib
import sys

from .measure import code_at, first_fall, logic_edges, value_at
from .monitor import calibration, trim_bits
from .patrips import nominal_trip
from .run import ROOT, link_image, run_ngspice, substitute
from .sweep import code_figures, static_sweep
from .waves import MeasureError, print_figures, read_wrdata

# schedule of bench/mismatch_pa.sp and ew_cal_sweep_mismatch_pa.vvp, in seconds
TRIMMED_FALL = (133e-6, 193e-6)
PA_FALL = (106e-6, 128e-6)
SWEEP_START = 200e-6
CODE_TIME = 57e-6
PA_CODE_TIME = 104e-6
PA_CODES = 8
IMAGE = "ew_cal_sweep_mismatch_pa.vvp"
DECK = "mismatch_pa.sp"

SIGNALS = ("v(vdd)", "v(vpa)", "v(reset_n)", "v(pa_reset_n)", "v(clk)", "v(xdut.cal_done)", "v(xdut.cal2_done)",
           "v(xdut.por_n)", "v(xdut.cmp)", "v(xdut.cmp2)", "v(xdut.d0)", "v(xdut.d1)", "v(xdut.d2)", "v(xdut.d3)",
           "v(xdut.d4)", "v(xdut.e0)", "v(xdut.e1)", "v(xdut.e2)", "v(xdut.e3)", "v(xdut.e4)")


def pa_code_for(seed):
    """The power-amplifier code of a sample: the samples, numbered from 1, turn through the eight codes."""
    return (seed - 1) % PA_CODES


def measure(waves, pa_code):
    t, vdd = waves["time"], waves["v(vdd)"]
    t_done, _, cycles = calibration(waves)
    if t_done >= CODE_TIME:
        raise MeasureError(f"CAL_DONE rises at {t_done * 1e6:.1f} us, after the code is read")
    t_done2 = [when for when, rising in logic_edges(t, waves["v(xdut.cal2_done)"], vdd, start=t_done) if rising]
    if not t_done2 or t_done2[0] >= PA_CODE_TIME:
        raise MeasureError("CAL2_DONE does not rise before the VPA fall")

    trimmed = value_at(t, vdd, first_fall(logic_edges(t, waves["v(reset_n)"], vdd, start=t_done), TRIMMED_FALL,
                                          "RESET_N does not fall during its slow fall"))
    pa_trip = value_at(t, waves["v(vpa)"], first_fall(logic_edges(t, waves["v(pa_reset_n)"], vdd, start=t_done2[0]),
                                                      PA_FALL, "PA_RESET_N does not fall during its slow fall"))

    code = code_at(t, trim_bits(waves), vdd, CODE_TIME)
    code2 = code_at(t, [waves[f"v(xdut.e{bit})"] for bit in (4, 3, 2, 1, 0)], vdd, PA_CODE_TIME)
    second = code_figures(code2, static_sweep(waves, SWEEP_START, bits="e", cmp="cmp2"))
    return {
        "vtrip_fall": trimmed,
        "cycles": cycles,
        **code_figures(code, static_sweep(waves, SWEEP_START)),
        "pa_code": pa_code,
        "pa_vtrip_fall": pa_trip,
        "pa_trip_error_mv": (pa_trip - nominal_trip(pa_code)) * 1e3,
        "code2": code2,
        "code2_static": second["code_static"],
        "code2_error": second["code_error"],
        "code2_margin": second["code_margin"],
        "sweep2_transitions": second["sweep_transitions"],
    }


def run(folder, pa_code):
    """Run bench/mismatch_pa.sp in folder with the sample's code, and return the path of its waveforms."""
    text = (ROOT / "bench" / DECK).read_text().replace("$ROOT", str(ROOT))
    text = substitute(text, ".param pa_code=0", f".param pa_code={pa_code}", f"bench/{DECK}")
    link_image(folder, IMAGE)
    (folder / DECK).write_text(text)
    run_ngspice(folder, DECK)
    return folder / "mismatch_pa.dat"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="measure this wrdata file instead of running the deck")
    parser.add_argument("--pa-code", type=int, help="the power-amplifier code (default: from $SIGNOFF_SEED)")
    args = parser.parse_args(argv)
    try:
        pa_code = args.pa_code if args.pa_code is not None else pa_code_for(int(os.environ.get("SIGNOFF_SEED", "1")))
        path = args.data or str(run(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")), pa_code))
        figures = measure(read_wrdata(path, SIGNALS), pa_code)
    except MeasureError as error:
        print(f"mismatch_pa: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
