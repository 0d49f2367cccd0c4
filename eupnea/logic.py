"""The logic testbench: ew_cal in d_cosim around the Verilog-A model, checked case by case, and the reset test."""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from .measure import crossings, logic_edges
from .run import ROOT, link_image, run_ngspice, substitute
from .sweep import code_trace
from .waves import MeasureError, read_wrdata

IMAGE = "ew_cal_cosim.vvp"
DECK = ROOT / "bench" / "logic" / "logic.sp"
RESET_BENCH = ROOT / "bench" / "logic" / "ew_cal_reset_tb.sv"
STOP = 100e-6

SIGNALS = ("v(vdd)", "v(reset_n)", "v(clk)", "v(xdut.cal_done)", "v(xdut.por_n)", "v(xdut.cmp)", "v(xdut.cal)",
           "v(xdut.wait)", "v(xdut.d0)", "v(xdut.d1)", "v(xdut.d2)", "v(xdut.d3)", "v(xdut.d4)")

# typical parameters of the model bench, with the calibration's own offset shift left out
PARAMS = {
    "ratio_fall": 0.58064,
    "ratio_rise": 0.56989,
    "step": 0.4696e-3,
    "os_cal": 0.0,
    "v_lin": 4.7e-6,
    "tau": 3.31e-6,
    "v_speed": 0.956e-3,
    "vpor_fall": 1.3586,
    "vpor_rise": 1.3839,
    "t_release": 1.47e-6,
    "iq": 5.0e-6,
}
VREF = 0.9

# thresholds as the logic sees them: the input bridge switches at 0.6 V and the output bridge drives 1.8 V
BRIDGE_IN = 0.6
BRIDGE_OUT = 0.9

# The search starts on the third edge after the first of two high CMP samples in a row, then takes five
# bits of five cycles and four exit cycles, so CAL_DONE rises on the 32nd edge after that first sample.
START_EDGES = 3
BIT_CYCLES = 5
BITS = 5
EXIT_CYCLES = 4
CYCLES_AFTER_CMP = START_EDGES + BITS * BIT_CYCLES + EXIT_CYCLES

# reset counts as asserted below this fraction of the supply
ASSERTED = 0.1

RAMP = [(0.0, 0.0), (10e-6, 1.8), (STOP, 1.8)]


@dataclasses.dataclass
class Case:
    name: str
    code: int
    kind: str = "search"
    supply: list = dataclasses.field(default_factory=lambda: list(RAMP))
    gate: list = dataclasses.field(default_factory=lambda: [(0.0, 1.0), (STOP, 1.0)])
    window: tuple = None


def os0_for(code, step=PARAMS["step"]):
    """os0 that leaves offset(code) at -step and offset(code + 1) at +step, so zero input sits mid-step."""
    return (30 - 2 * code) * step


def offset(code, os0, step=PARAMS["step"]):
    return os0 + (2 * code - 31) * step


def trips(code):
    """Falling and rising trips of the model with the given code found, in V."""
    residual = offset(code, os0_for(code))
    return (VREF + residual) / PARAMS["ratio_fall"], (VREF + residual) / PARAMS["ratio_rise"]


CASES = [Case(f"code_{code:02d}", code) for code in (0, 1, 2, 15, 16, 29, 30, 31)] + [
    # supply below vpor_fall from 21.5 to 25.6 us, in the middle of the first search
    Case("por_pulse", 21, "por",
         supply=[(0.0, 0.0), (10e-6, 1.8), (20e-6, 1.8), (22e-6, 1.2), (25e-6, 1.2), (27e-6, 1.8), (STOP, 1.8)],
         window=(20e-6, 27e-6)),
    # gate closes and opens while the clock is low, so no runt edge reaches the logic
    Case("clock_stop", 10, "clock",
         gate=[(0.0, 1.0), (20.2e-6, 1.0), (20.21e-6, 0.0), (60.2e-6, 0.0), (60.21e-6, 1.0), (STOP, 1.0)],
         window=(20.2e-6, 60.2e-6)),
    # 1.45 V lies below the falling trip and above vpor_fall
    Case("supply_dip", 5, "dip",
         supply=[(0.0, 0.0), (10e-6, 1.8), (50e-6, 1.8), (60e-6, 1.45), (65e-6, 1.45), (85e-6, 1.8), (STOP, 1.8)],
         window=(50e-6, 85e-6)),
]


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def case_card(case):
    values = dict(PARAMS, os0=os0_for(case.code))
    card = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    return (f"* {case.name}: offset at zero input halfway between codes {case.code} and {case.code + 1}\n"
            f".model ew_monitor_card ew_monitor {card}\n"
            f"Vsupply vsup 0 pwl({pwl(case.supply)})\n"
            f"Vgate clk_gate 0 pwl({pwl(case.gate)})\n")


def case_deck(case):
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    for old, new in ((".include case.spice", f".include {case.name}.spice"), ("logic.dat", f"{case.name}.dat")):
        text = substitute(text, old, new, DECK.name)
    return text


def simulate(folder, case):
    (folder / f"{case.name}.spice").write_text(case_card(case))
    (folder / f"{case.name}.sp").write_text(case_deck(case))
    run_ngspice(folder, f"{case.name}.sp")
    return read_case(folder / f"{case.name}.dat")


def read_case(path):
    return read_wrdata(path, SIGNALS)


# Waveform reading

def model_output(waves, name):
    """A model output, which swings with the supply, less half the supply."""
    return waves[name] - 0.5 * np.maximum(waves["v(vdd)"], 0.2)


def logic_output(waves, name):
    return waves[name] - BRIDGE_OUT


def bridge_events(values, threshold, rising=True):
    """Sample indices at which an input bridge sees values cross threshold.

    The bridge looks at its input only at the simulator's time points, so it sees a crossing at the first
    point past the threshold. Two signals that cross at the same point reach the logic at the same time.
    """
    above = values > threshold
    return 1 + np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]


def clock_events(waves, start=None, stop=None):
    t = waves["time"]
    events = bridge_events(waves["v(clk)"], BRIDGE_IN)
    if start is not None:
        events = events[t[events] >= start]
    if stop is not None:
        events = events[t[events] < stop]
    return events


def start_edges(waves, por_index):
    """Clock edges after the POR_N event up to the first of two edges in a row that sample CMP high.

    Returns (count, problem), count None when that can't be told.
    """
    t, cmp = waves["time"], waves["v(xdut.cmp)"]
    events = bridge_events(waves["v(clk)"], BRIDGE_IN)
    if np.any(events == por_index):
        return None, f"POR_N and the clock reach the logic together at {t[por_index] * 1e6:.3f} us"
    events = events[events > por_index]
    before = cmp[events - 1] > BRIDGE_IN
    at = cmp[events] > BRIDGE_IN
    pairs = np.nonzero(before[:-1] & before[1:])[0]
    if not len(pairs):
        return None, "CMP is never sampled high on two edges in a row after POR_N rises"
    first = int(pairs[0])
    together = np.nonzero(before[:first + 2] != at[:first + 2])[0]
    if len(together):
        return None, f"CMP and the clock reach the logic together at {t[events[together[0]]] * 1e6:.3f} us"
    return first + 1, None


# Checks, each recorded with None when it passes or with what was seen

class Checks:
    def __init__(self, case):
        self.case = case
        self.failed = []
        self.count = 0

    def check(self, name, problem):
        self.count += 1
        if problem:
            self.failed.append(f"{self.case}: {name}: {problem}")


def calibration_checks(checks, waves, code):
    """The exact code, the exact cycle count from the last POR_N rise, reset held until CAL_DONE, code held after."""
    t = waves["time"]
    por_events = bridge_events(waves["v(xdut.por_n)"], BRIDGE_IN)
    if not len(por_events):
        for name in ("done", "cycles", "code", "early_release", "hold", "release"):
            checks.check(name, "POR_N never rises")
        return None
    por_index = int(por_events[-1])
    t_por = float(t[por_index])

    done_rises = crossings(t, logic_output(waves, "v(xdut.cal_done)"), 0.0, rising=True, start=t_por)
    if len(done_rises) != 1:
        checks.check("done", f"CAL_DONE rises {len(done_rises)} times after the last POR_N rise")
        for name in ("cycles", "code", "early_release", "hold", "release"):
            checks.check(name, "no single CAL_DONE rise to measure from")
        return None
    t_done = float(done_rises[0])
    checks.check("done", None)

    events = clock_events(waves, stop=t_done)
    cycles = int(np.sum(events > por_index))
    edges, problem = start_edges(waves, por_index)
    if problem:
        checks.check("cycles", problem)
    elif cycles != edges + CYCLES_AFTER_CMP:
        checks.check("cycles", f"{cycles} clock cycles from POR_N to CAL_DONE, expected {edges + CYCLES_AFTER_CMP} "
                               f"({edges} to the first high CMP sample and {CYCLES_AFTER_CMP} after it)")
    else:
        checks.check("cycles", None)

    codes = code_trace(waves)
    after = t >= t_done
    found = int(codes[after][0])
    checks.check("code", None if found == code else f"code {found} at CAL_DONE, expected {code}")

    changed = sorted(set(int(value) for value in codes[after]))
    cal_high = waves["v(xdut.cal)"][after] > BRIDGE_OUT
    wait_high = waves["v(xdut.wait)"][after] > BRIDGE_OUT
    done_low = waves["v(xdut.cal_done)"][after] < BRIDGE_OUT
    problems = []
    if len(changed) > 1:
        problems.append(f"the code takes {changed} after CAL_DONE")
    if cal_high.any():
        problems.append(f"CAL rises at {t[after][cal_high][0] * 1e6:.2f} us")
    if wait_high.any():
        problems.append(f"WAIT rises at {t[after][wait_high][0] * 1e6:.2f} us")
    if done_low.any():
        problems.append(f"CAL_DONE falls at {t[after][done_low][0] * 1e6:.2f} us")
    checks.check("hold", "; ".join(problems) or None)

    before = t <= t_done
    ratio = waves["v(reset_n)"][before] / np.maximum(waves["v(vdd)"][before], 0.1)
    worst = int(np.argmax(ratio))
    checks.check("early_release", None if ratio[worst] < ASSERTED else
                 f"RESET_N at {ratio[worst]:.2f} of the supply at {t[before][worst] * 1e6:.2f} us, before CAL_DONE at {t_done * 1e6:.2f} us")

    releases = crossings(t, model_output(waves, "v(reset_n)"), 0.0, rising=True, start=t_done)
    checks.check("release", None if len(releases) else "RESET_N is never released after CAL_DONE")
    return t_por, t_done


def por_checks(checks, waves, window, times):
    """A POR_N pulse in the search: the search stops, the logic waits again, and CAL_DONE waits for the new search."""
    t = waves["time"]
    falls = t[bridge_events(waves["v(xdut.por_n)"], BRIDGE_IN, rising=False)]
    falls = falls[(falls >= window[0]) & (falls <= window[1])]
    rises = t[bridge_events(waves["v(xdut.por_n)"], BRIDGE_IN)]
    if not len(falls) or rises[-1] < falls[0]:
        for name in ("pulse", "restart", "first_done", "search_again"):
            checks.check(name, "POR_N does not fall and rise again during the supply dip")
        return
    t_fall, t_back = float(falls[0]), float(rises[-1])
    cal_at_fall = np.interp(t_fall, t, waves["v(xdut.cal)"]) > BRIDGE_OUT
    checks.check("pulse", None if cal_at_fall else f"CAL is low when POR_N falls at {t_fall * 1e6:.2f} us, so no search was under way")

    # CAL falls and WAIT rises while POR_N is low, with the trim back at its reset value
    low = (t > t_fall + 0.1e-6) & (t < t_back)
    codes = code_trace(waves)[low]
    problems = []
    if not low.any():
        problems.append("POR_N is low for no sample")
    else:
        if (waves["v(xdut.cal)"][low] > BRIDGE_OUT).any():
            problems.append("CAL stays high while POR_N is low")
        if (waves["v(xdut.wait)"][low] < BRIDGE_OUT).any():
            problems.append("WAIT is low while POR_N is low")
        if (codes != 16).any():
            problems.append(f"the code is {sorted(set(int(c) for c in codes))} while POR_N is low, not 16")
    checks.check("restart", "; ".join(problems) or None)

    early = crossings(t, logic_output(waves, "v(xdut.cal_done)"), 0.0, rising=True, start=0.0, stop=t_back)
    checks.check("first_done", None if not len(early) else f"CAL_DONE rises at {early[0] * 1e6:.2f} us, before POR_N returns")

    again = crossings(t, logic_output(waves, "v(xdut.cal)"), 0.0, rising=True, start=t_back)
    if not len(again):
        checks.check("search_again", "CAL never rises after POR_N returns")
    elif times and again[0] > times[1]:
        checks.check("search_again", "CAL rises after CAL_DONE")
    else:
        checks.check("search_again", None)


def clock_checks(checks, waves, window, times):
    """A stopped clock: nothing finishes and reset stays asserted until it runs again."""
    t = waves["time"]
    inside = clock_events(waves, start=window[0], stop=window[1])
    cal_at_stop = np.interp(window[0], t, waves["v(xdut.cal)"]) > BRIDGE_OUT
    problems = []
    if len(inside):
        problems.append(f"{len(inside)} clock edges while the clock is meant to be stopped")
    if not cal_at_stop:
        problems.append("CAL is low when the clock stops, so no search was under way")
    if not len(clock_events(waves, start=window[1])):
        problems.append("the clock does not run again")
    checks.check("stopped", "; ".join(problems) or None)

    if times is None:
        checks.check("stopped_done", "no single CAL_DONE rise")
    else:
        checks.check("stopped_done", None if times[1] > window[1] else
                     f"CAL_DONE rises at {times[1] * 1e6:.2f} us while the clock is stopped")
    stopped = (t >= window[0]) & (t <= window[1])
    ratio = waves["v(reset_n)"][stopped] / np.maximum(waves["v(vdd)"][stopped], 0.1)
    checks.check("stopped_reset", None if ratio.max() < ASSERTED else
                 f"RESET_N reaches {ratio.max():.2f} of the supply while the clock is stopped")


def dip_checks(checks, waves, window, times, code):
    """A dip between the falling trip and vpor_fall after calibration: reset asserts and releases, no new search."""
    t, vdd = waves["time"], waves["v(vdd)"]
    fall, rise = trips(code)
    if times is None:
        for name in ("por_held", "dip_assert", "dip_release"):
            checks.check(name, "no single CAL_DONE rise")
        return
    t_por, t_done = times

    por_low = (t > t_por + 0.1e-6) & (model_output(waves, "v(xdut.por_n)") < 0)
    checks.check("por_held", None if not por_low.any() else f"POR_N falls at {t[por_low][0] * 1e6:.2f} us")

    edges = logic_edges(t, waves["v(reset_n)"], vdd, start=t_done)
    asserts = [when for when, up in edges if not up and window[0] <= when <= window[1] + 5e-6]
    if not asserts:
        checks.check("dip_assert", "RESET_N does not assert during the dip")
        checks.check("dip_release", "RESET_N does not assert during the dip")
        return
    level = float(np.interp(asserts[0], t, vdd))
    checks.check("dip_assert", None if level <= fall else
                 f"RESET_N asserts at {level:.4f} V, above the falling trip {fall:.4f} V")

    releases = [when for when, up in edges if up and when > asserts[0]]
    if not releases:
        checks.check("dip_release", "RESET_N is not released after the dip")
        return
    level = float(np.interp(releases[0], t, vdd))
    checks.check("dip_release", None if level >= rise else
                 f"RESET_N releases at {level:.4f} V, below the rising trip {rise:.4f} V")


def check_case(case, waves):
    """Failures of one case as 'case: check: what was seen' lines, and the number of checks made."""
    checks = Checks(case.name)
    times = calibration_checks(checks, waves, case.code)
    if case.kind == "por":
        por_checks(checks, waves, case.window, times)
    elif case.kind == "clock":
        clock_checks(checks, waves, case.window, times)
    elif case.kind == "dip":
        dip_checks(checks, waves, case.window, times, case.code)
    return checks.failed, checks.count


# Reset test in Icarus

def reset_figure(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"the reset test printed {len(found)} readable {name} lines")
    return int(found[0])


def parse_reset_log(text):
    """The reset test's count of unknown output bits, from a log that shows it took samples."""
    if reset_figure(text, "samples") < 1:
        raise MeasureError("the reset test took no samples")
    return reset_figure(text, "unknown_outputs")


def reset_test(folder, sources=(ROOT / "rtl" / "ew_cal.sv",), bench=RESET_BENCH, defines=()):
    """Compile and run the reset test on the given design sources, and return its count of unknown output bits."""
    image = folder / "ew_cal_reset_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", *(f"-D{define}" for define in defines), "-o", str(image),
               *(str(source) for source in sources), str(bench)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / "ew_cal_reset_tb.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed on the reset test: {compiled.stderr.strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "ew_cal_reset_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"vvp stopped with exit {ran.returncode} on the reset test")
    return parse_reset_log(ran.stdout)


def cell_models():
    """The kit's Verilog models of the sky130_fd_sc_hd cells, primitives first."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set, so the kit's cell models can't be found")
    folder = pathlib.Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise MeasureError(f"{model} is missing")
    return models


def gate_reset_test(folder, netlist):
    """The reset test on a routed netlist of ew_cal, with the kit's functional cell models and unit delays."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"{netlist} is missing")
    return reset_test(folder, sources=[*cell_models(), netlist], defines=("FUNCTIONAL", "UNIT_DELAY=#1"))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    status = 0
    try:
        unknown = reset_test(folder)
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        unknown, status = None, 1

    failures = []
    try:
        link_image(folder, IMAGE)
        for case in CASES:
            failed, _ = check_case(case, simulate(folder, case))
            failures += failed
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        failures, status = None, 1

    if failures is not None:
        print(f"failures = {len(failures)}")
        print(f"cases = {len(CASES)}")
        for line in failures:
            print(f"logic: {line}", file=sys.stderr)
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    return status


if __name__ == "__main__":
    sys.exit(main())
