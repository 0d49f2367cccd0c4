"""The model testbench: block simulations give the Verilog-A model's parameters, then the model and the transistors run the slow fall."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import monitor
from .measure import code_at, ratio_crossing, value_at
from .run import ROOT, check_log, link_image, run_ngspice, substitute
from .waves import MeasureError, parse_figures, print_figures, read_wrdata

IMAGE = "ew_cal_cosim.vvp"
BIG_OVERDRIVE = 5e-3
SWEEP_LINE = re.compile(r"^sweep\s+(\d+)\s+(\S+)\s*$")

# the transistors run bench/monitor.sp up to the end of its slow fall
FALL_STOP = "185u"

# the shifted model runs stop once the code has been read
SEARCH_STOP = "62u"

# power-amplifier threshold codes, and the VPA at which bench/divider_pa.sp takes the string's current
PA_CODES = range(8)
PA_STRING_TEST = 1.98

# schedule of bench/model_pa.sp, in seconds: the second code is read before VPA leaves its
# corner level, and the code-3 trip is searched on the slow fall
PA_CODE_TIME = 130e-6
PA_FALL = (135e-6, 195e-6)
PA_SIGNALS = ("v(vdd)", "v(vpa)", "v(reset_n)", "v(pa_reset_n)", "v(xdut.cal_done)", "v(xdut.cal2_done)",
              "v(xdut.sel3)", "v(xdut.e0)", "v(xdut.e1)", "v(xdut.e2)", "v(xdut.e3)", "v(xdut.e4)")


def require(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasureError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def fit_comparator(small, t_small, big, t_big):
    """tau and v_speed that give decision time t_small at overdrive small and t_big at overdrive big.

    With v_lin far below both overdrives the lag runs from one rail towards the other, and reaches
    half the supply after ln 2 tau / (1 + overdrive / v_speed). A comparator that is no faster with
    the larger overdrive gets no speed-up (v_speed of 1 kV), and one whose time falls faster than
    1 / overdrive gets the smallest v_speed that we allow, a hundredth of the small overdrive.
    """
    if not 0 < small < big or t_small <= 0 or t_big <= 0:
        raise MeasureError("decision times or overdrives out of order")
    ratio = t_small / t_big
    if ratio <= 1.0:
        v_speed = 1e3
    else:
        v_speed = max((big - ratio * small) / (ratio - 1.0), 0.01 * small)
    tau = t_small * (1.0 + small / v_speed) / math.log(2.0)
    return tau, v_speed


def parameters(blocks):
    """Model parameters from the block figures, keyed by deck.

    os0 is the offset at zero correction, halfway between codes 15 and 16, and step is half a code
    step, (offset at 31 - offset at 0)/62, which is positive because a rising code drives CMP low.
    The comparator's DC transfer is a step far narrower than a code step, so v_lin is 1 % of the
    step and only keeps the model smooth. It decides faster with a larger overdrive, and the
    decision times after a one-code step and after a 5 mV step set tau and v_speed (fit_comparator).

    The trim DAC moves one and a half units of offset current from FTAP to FREF when CAL drops, so the
    offset during the search is not the one that bench/comparator.sp finds through the tap. os_cal is
    that shift, one and a half measured code steps (lsb_mv, from codes 8 and 24) lower while CAL is
    high, so the model's search finds its own code and the model bench can hold it against the
    transistors' code.

    The power-amplifier channel's comparator is a second copy of the drawn core, so it takes the
    same offset, step and shift. Its sixteen tap ratios come from bench/divider_pa.sp, each taken with
    VPA at that tap's own trip, and the string's resistance from its current at 1.98 V.
    t_por is POR_N's delay after the supply passes vpor_rise on the 10 us ramp of the model bench.
    """
    ratio_fall, ratio_rise, i_div = require(blocks["divider"], ["ratio_fall", "ratio_rise", "i_div"], "divider.sp")
    offset16, msb_step, half_range, lsb, t_decide, iq_core, iq_stage2 = require(
        blocks["comparator"],
        ["offset_mv", "msb_step_mv", "range_mv", "lsb_mv", "t_decide_us", "iq_core", "iq_stage2"],
        "comparator.sp")
    vpor_rise, vpor_fall = require(blocks["hold"], ["vpor_rise", "vpor_fall"], "hold.sp")
    assert_ns, release_us, por_delay_us, i_hold, i_bias = require(
        blocks["release"], ["assert_ns", "release_us", "por_delay_us", "i_hold", "i_bias"], "model_hold.sp")

    step = half_range / 31.0 * 1e-3
    os0 = (offset16 - 0.5 * msb_step) * 1e-3
    if step <= 0 or lsb <= 0:
        raise MeasureError(f"the trim range is {2 * half_range:.3g} mV, so the code does not lower CMP")
    if t_decide <= 0 or release_us <= 0 or assert_ns <= 0 or por_delay_us <= 0:
        raise MeasureError("a delay is not positive")
    if vpor_rise <= vpor_fall:
        raise MeasureError(f"POR_N rises at {vpor_rise:.4g} V, not above its fall at {vpor_fall:.4g} V")
    t_fall_big, t_rise_big = require(blocks["decide"], ["t_fall_big_us", "t_rise_big_us"], "model_decide.sp")
    names = [f"ratio_{side}{code}" for side in ("fall", "rise") for code in PA_CODES]
    taps = dict(zip(names, require(blocks["divider_pa"], names, "divider_pa.sp")))
    (i_vpa,) = require(blocks["divider_pa"], ["i_vpa_ua"], "divider_pa.sp")
    if i_vpa <= 0:
        raise MeasureError(f"the power-amplifier string draws {i_vpa:.3g} uA from VPA")
    for code in PA_CODES:
        if not 0 < taps[f"ratio_rise{code}"] < taps[f"ratio_fall{code}"] < 1:
            raise MeasureError(f"the rising tap of code {code} does not sit below its falling tap")
    tau, v_speed = fit_comparator(2.0 * step, t_decide * 1e-6, BIG_OVERDRIVE, max(t_fall_big, t_rise_big) * 1e-6)
    os_cal = -1.5 * lsb * 1e-3
    return {
        "ratio_fall": ratio_fall,
        "ratio_rise": ratio_rise,
        "os0": os0,
        "step": step,
        "os_cal": os_cal,
        "os2": os0,
        "step2": step,
        "os_cal2": os_cal,
        "v_lin": 0.01 * step,
        "tau": tau,
        "v_speed": v_speed,
        "vpor_fall": vpor_fall,
        "vpor_rise": vpor_rise,
        "t_por": por_delay_us * 1e-6,
        "tau_assert": assert_ns * 1e-9 / math.log(2.0),
        "t_release": release_us * 1e-6,
        "iq": (i_div + iq_core + iq_stage2 + i_hold + i_bias) * 1e-6,
        **{f"ratio_{side}_pa{code}": taps[f"ratio_{side}{code}"] for side in ("fall", "rise") for code in PA_CODES},
        "r_string_pa": PA_STRING_TEST / (i_vpa * 1e-6),
    }


# codes at which the model's offset is held against the core's
OFFSET_CODES = (0, 8, 24, 31)

# The shifted searches put the core's balance with CAL high halfway between each pair's offsets.
SHIFT_PAIRS = {"low": (4, 5), "high": (27, 28)}

# codes of bench/comparator.sp's static offsets, leaving out 15 and 16, which it prints under other names
STATIC_CODES = (0, 4, 5, 8, 24, 27, 28, 31)


def static_offsets(figures, codes, deck):
    """Offsets in mV keyed by code, from the offsetN_mv figures of a deck."""
    return dict(zip(codes, require(figures, [f"offset{code}_mv" for code in codes], deck)))


def code_step(core):
    """The core's mean code step at the input (mV), from codes 0 and 31."""
    step = (core[31] - core[0]) / 31.0
    if step <= 0:
        raise MeasureError(f"the core's offset falls from {core[0]:.4g} mV at code 0 to {core[31]:.4g} mV at code 31")
    return step


def offset_error(model_offsets, core):
    """Largest distance between the model's offset and the core's at OFFSET_CODES, in the core's code
    steps. Both are static offsets with CAL low, found by bisection of the tap against VREF."""
    step = code_step(core)
    return max(abs(model_offsets[code] - core[code]) for code in OFFSET_CODES) / step


def search_shift(core, pair, os_cal_mv):
    """Extra input offset (mV) that puts the core's balance with CAL high halfway between the offsets
    of the two codes in pair."""
    lower, upper = pair
    return -0.5 * (core[lower] + core[upper]) - os_cal_mv


def expected_code(core, os_cal_mv, shift_mv):
    """The code that the core's static offsets give for an extra input offset of shift_mv.

    With CAL high both gates sit on VREF and the offset moves by os_cal, so CMP reads high wherever
    offset + os_cal + shift is negative. The search ends on the largest such code. It is located only
    when the next code up was measured too, or at either end of the range.
    """
    codes = sorted(core)
    for lower, upper in zip(codes, codes[1:]):
        if core[upper] <= core[lower]:
            raise MeasureError(f"the core's offset does not rise from code {lower} to code {upper}")
    high = [code for code in codes if core[code] + os_cal_mv + shift_mv < 0]
    if not high:
        if codes[0] != 0:
            raise MeasureError(f"CMP is low at code {codes[0]}, and code 0 was not measured")
        return 0
    code = high[-1]
    if code != 31 and code + 1 not in core:
        above = codes[codes.index(code) + 1]
        raise MeasureError(f"the search ends between codes {code} and {above}, which the static offsets do not locate")
    return code


def search_code(waves):
    """Trim code that a model run leaves after its calibration, at the monitor's code time."""
    t, vdd = waves["time"], waves["v(vdd)"]
    t_hold = ratio_crossing(t, vdd, np.ones_like(vdd), 1.1, rising=True, what="the supply")
    t_done, _, _ = monitor.calibration(waves, start=t_hold)
    if t_done > monitor.CODE_TIME:
        raise MeasureError(f"CAL_DONE rises at {t_done * 1e6:.1f} us, after the code is read")
    return code_at(t, monitor.trim_bits(waves), vdd, monitor.CODE_TIME)


def model_card(params, vdd, vpa):
    values = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return (f"* model parameters from the block simulations\n.param vdd={vdd} vpa={vpa}\n"
            f".model ew_monitor_card ew_monitor {values}\n")


def pa_measure(waves):
    """The second code, read before the VPA fall, and VPA where PA_RESET_N falls on it, from bench/model_pa.sp."""
    t, vdd = waves["time"], waves["v(vdd)"]
    t_hold = ratio_crossing(t, vdd, np.ones_like(vdd), 1.1, rising=True, what="the supply")
    t_done = ratio_crossing(t, waves["v(xdut.cal2_done)"], vdd, 0.5, rising=True, start=t_hold, what="CAL2_DONE")
    if t_done > PA_CODE_TIME:
        raise MeasureError(f"CAL2_DONE rises at {t_done * 1e6:.1f} us, after the second code is read")
    t_release = ratio_crossing(t, waves["v(pa_reset_n)"], vdd, 0.5, rising=True, start=t_done, what="PA_RESET_N")
    if t_release > PA_FALL[0]:
        raise MeasureError(f"PA_RESET_N is released at {t_release * 1e6:.1f} us, after the VPA fall begins")
    t_trip = ratio_crossing(t, waves["v(pa_reset_n)"], vdd, 0.5, rising=False, start=PA_FALL[0], stop=PA_FALL[1],
                            what="PA_RESET_N on the VPA fall")
    if value_at(t, waves["v(xdut.sel3)"], t_trip) < 0.5 * value_at(t, vdd, t_trip):
        raise MeasureError("the tap of code 3 is not selected when PA_RESET_N falls")
    bits = [waves[f"v(xdut.e{bit})"] for bit in (4, 3, 2, 1, 0)]
    return {
        "pa_t_cal2_done_us": t_done * 1e6,
        "pa_code": code_at(t, bits, vdd, PA_CODE_TIME),
        "pa_vtrip3": value_at(t, waves["v(vpa)"], t_trip),
    }


def sweep_levels(text):
    """CMP over the 32 codes of bench/model_sweep.sp, True where high."""
    levels = {}
    for line in text.splitlines():
        match = SWEEP_LINE.match(line.strip())
        if match:
            levels[int(match.group(1))] = float(match.group(2)) > 0.5
    if sorted(levels) != list(range(32)):
        raise MeasureError(f"the model's sweep printed {len(levels)} of 32 codes")
    return [levels[code] for code in range(32)]


def sweep_changes(levels):
    """(changes, low-to-high changes) of CMP over the codes."""
    pairs = list(zip(levels, levels[1:]))
    return sum(1 for a, b in pairs if a != b), sum(1 for a, b in pairs if b and not a)


class Folder:
    """The run folder, where each deck is written with the corner's header and netlist."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        self.header = os.environ.get("SIGNOFF_HEADER", str(self.path / "header.spice"))
        self.netlist = os.environ.get("SIGNOFF_NETLIST", str(self.path / "cells.spice"))
        link_image(self.path, IMAGE)

    def write(self, deck, name, cells=True, replace=()):
        lines = (ROOT / "bench" / deck).read_text().splitlines()
        body = "\n".join(lines[1:])
        body = body.replace(".include spice/", f".include {ROOT}/spice/")
        body = body.replace(f"$ROOT/build/{IMAGE}", IMAGE).replace("$ROOT", str(ROOT))
        for old, new in replace:
            body = substitute(body, old, new, f"bench/{deck}")
        includes = f".include {self.header}\n.include {self.netlist}\n" if cells else ""
        (self.path / name).write_text(f"{lines[0]}\n{includes}{body}\n")
        return name

    def start(self, name):
        log = open(self.path / (pathlib.Path(name).stem + ".log"), "w")
        return subprocess.Popen(["ngspice", "-b", name], cwd=self.path, stdout=log, stderr=subprocess.STDOUT), log

    def finish(self, started):
        process, log = started
        code = process.wait()
        log.close()
        text = pathlib.Path(log.name).read_text()
        check_log(text, code, log.name)
        return text

    def run(self, name):
        return run_ngspice(self.path, name)


def model_checks(folder, params, core, vdd, vpa):
    """The model's own offsets against the core's, and its searches with os0 shifted towards both
    ends of the range against the codes that the core's offsets give for the same shift.

    Returns the figures and the reasons for those that could not be measured.
    """
    figures = {}
    problems = []
    os_cal_mv = params["os_cal"] * 1e3

    tap = vdd * params["ratio_rise"]
    try:
        text = folder.run(folder.write("model_offset.sp", "model_offset.sp", cells=False,
                                       replace=[(".param tap=0.9", f".param tap={tap:.9g}")]))
        model_offsets = static_offsets(parse_figures(text), OFFSET_CODES, "model_offset.sp")
        figures.update({f"model_offset{code}_mv": offset for code, offset in model_offsets.items()})
        figures["offset_error_lsb"] = offset_error(model_offsets, core)
    except MeasureError as error:
        problems.append(f"model offsets: {error}")

    for end, pair in SHIFT_PAIRS.items():
        shift = search_shift(core, pair, os_cal_mv)
        figures[f"shift_{end}_mv"] = shift
        card = f"model_card_{end}.spice"
        (folder.path / card).write_text(model_card(dict(params, os0=params["os0"] + shift * 1e-3), vdd, vpa))
        try:
            folder.run(folder.write("model.sp", f"model_{end}.sp", cells=False,
                                    replace=[(".include model_card.spice", f".include {card}"),
                                             ("tran 5n 345u", f"tran 5n {SEARCH_STOP}"),
                                             ("model.dat", f"model_{end}.dat")]))
            figures[f"shift_{end}_code"] = search_code(read_wrdata(folder.path / f"model_{end}.dat", monitor.SIGNALS))
            figures[f"shift_{end}_expected"] = expected_code(core, os_cal_mv, shift)
        except MeasureError as error:
            problems.append(f"search with os0 shifted {shift:+.3f} mV: {error}")
            continue
        figures[f"shift_{end}_error"] = abs(figures[f"shift_{end}_code"] - figures[f"shift_{end}_expected"])
    return figures, problems


def measure(folder, vdd, vpa):
    fall = folder.start(folder.write("monitor.sp", "transistor_fall.sp",
                                     replace=[("tran 5n 345u", f"tran 5n {FALL_STOP}"),
                                              ("monitor.dat", "transistor_fall.dat")]))
    blocks = {}
    try:
        blocks["divider"] = parse_figures(folder.run(folder.write("divider.sp", "divider.sp")))
        blocks["divider_pa"] = parse_figures(folder.run(folder.write("divider_pa.sp", "divider_pa.sp")))
        blocks["comparator"] = parse_figures(folder.run(folder.write("comparator.sp", "comparator.sp")))
        (threshold,) = require(blocks["comparator"], ["offset_mv"], "comparator.sp")
        blocks["decide"] = parse_figures(folder.run(folder.write(
            "model_decide.sp", "model_decide.sp",
            replace=[(".param threshold=0.9 overdrive=5m",
                      f".param threshold={0.9 + threshold * 1e-3:.9g} overdrive={BIG_OVERDRIVE:g}")])))
        blocks["hold"] = parse_figures(folder.run(folder.write("hold.sp", "hold.sp")))
        (vpor_rise,) = require(blocks["hold"], ["vpor_rise"], "hold.sp")
        blocks["release"] = parse_figures(folder.run(folder.write(
            "model_hold.sp", "model_hold.sp", replace=[("set vpor = 1.38", f"set vpor = {vpor_rise:.9g}")])))
        params = parameters(blocks)

        (folder.path / "model_card.spice").write_text(model_card(params, vdd, vpa))
        folder.run(folder.write("model.sp", "model.sp", cells=False))
        folder.run(folder.write("model_pa.sp", "model_pa.sp", cells=False))
        levels = sweep_levels(folder.run(folder.write("model_sweep.sp", "model_sweep.sp", cells=False)))
        core = static_offsets(blocks["comparator"], STATIC_CODES, "comparator.sp")
        checks, check_problems = model_checks(folder, params, core, vdd, vpa)
        folder.finish(fall)
    finally:
        if fall[0].poll() is None:
            fall[0].kill()
            fall[0].wait()

    model_figures, problems = monitor.measure(read_wrdata(folder.path / "model.dat", monitor.SIGNALS))
    try:
        pa_figures = pa_measure(read_wrdata(folder.path / "model_pa.dat", PA_SIGNALS))
    except MeasureError as error:
        pa_figures = {}
        problems.append(f"power-amplifier channel: {error}")
    transistor_figures, _ = monitor.measure(read_wrdata(folder.path / "transistor_fall.dat", monitor.SIGNALS))
    if "vtrip_fall" not in transistor_figures:
        raise MeasureError(f"the transistors do not trip on the slow fall; see {folder.path}/transistor_fall.log")
    changes, rises = sweep_changes(levels)

    figures = {name: model_figures.get(name) for name in ("vtrip_fall", "vtrip_rise", "hysteresis", "code", "cal_cycles", "iq")}
    figures["sweep_transitions"] = changes
    figures["sweep_rises"] = rises
    figures["transistor_vtrip_fall"] = transistor_figures["vtrip_fall"]
    figures["transistor_code"] = transistor_figures["code"]
    if figures["code"] is not None:
        figures["code_error"] = abs(figures["code"] - transistor_figures["code"])
    figures.update(checks)
    figures.update(pa_figures)
    problems = problems + check_problems
    if figures["vtrip_fall"] is not None:
        figures["trip_error"] = abs(figures["vtrip_fall"] - transistor_figures["vtrip_fall"]) * 1e3
    figures.update({
        "param_ratio_fall": params["ratio_fall"],
        "param_ratio_rise": params["ratio_rise"],
        "param_os0_mv": params["os0"] * 1e3,
        "param_step_mv": params["step"] * 1e3,
        "param_os_cal_mv": params["os_cal"] * 1e3,
        "param_v_lin_uv": params["v_lin"] * 1e6,
        "param_tau_us": params["tau"] * 1e6,
        "param_v_speed_mv": params["v_speed"] * 1e3,
        "param_vpor_fall": params["vpor_fall"],
        "param_vpor_rise": params["vpor_rise"],
        "param_t_por_us": params["t_por"] * 1e6,
        "param_t_release_us": params["t_release"] * 1e6,
        "param_iq_ua": params["iq"] * 1e6,
        "param_ratio_fall_pa3": params["ratio_fall_pa3"],
        "param_ratio_rise_pa3": params["ratio_rise_pa3"],
        "param_r_string_pa_mohm": params["r_string_pa"] * 1e-6,
    })
    return figures, problems


def main():
    folder_path = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    vpa = os.environ.get("SIGNOFF_VPA")
    try:
        if vdd is None or vpa is None:
            raise MeasureError("SIGNOFF_VDD or SIGNOFF_VPA is not set")
        figures, problems = measure(Folder(folder_path), float(vdd), float(vpa))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    for problem in problems:
        print(f"model: {problem}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
