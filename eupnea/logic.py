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
           "v(xdut.wait)", "v(xdut.d0)", "v(xdut.d1)", "v(xdut.d2)", "v(xdut.d3)", "v(xdut.d4)",
           "v(vpa)", "v(pa_en)", "v(pa_sel2)", "v(pa_sel1)", "v(pa_sel0)", "v(pa_reset_n)", "v(xdut.cmp2)",
           "v(xdut.cal2)", "v(xdut.cal2_done)", "v(xdut.e0)", "v(xdut.e1)", "v(xdut.e2)", "v(xdut.e3)", "v(xdut.e4)",
           *(f"v(xdut.sel{code})" for code in range(8)))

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

# Counted in clock edges after an input reaches the logic, the edge that first samples it being the first.
# The second search leaves its idle state on the third edge after the later of PA_EN and RESET_N rises,
# so CAL2 rises on the 19th after sixteen cycles for the second bias, and CAL2_DONE on the 48th. A fall of
# either drops the search on the third edge, and PA_TAP takes a new PA_SEL code on the fourth.
SYNC_EDGES = 2
SETTLE2_CYCLES = 16
EDGES_TO_CAL2_DONE = SYNC_EDGES + SETTLE2_CYCLES + BITS * BIT_CYCLES + EXIT_CYCLES + 1
DROP_EDGES = 3
DECODE_EDGES = 4

# reset counts as asserted below this fraction of the supply, and released above RELEASED
ASSERTED = 0.1
RELEASED = 0.9

RAMP = [(0.0, 0.0), (10e-6, 1.8), (STOP, 1.8)]
VPA = 1.8

# a non-one-hot PA_TAP lasting longer than this is a fault, not a sample caught inside one step
TAP_STEP = 2e-9


@dataclasses.dataclass
class Case:
    name: str
    code: int
    kind: str = "search"
    supply: list = dataclasses.field(default_factory=lambda: list(RAMP))
    gate: list = dataclasses.field(default_factory=lambda: [(0.0, 1.0), (STOP, 1.0)])
    window: tuple = None
    # the second channel: its code (None while PA_EN stays low), PA_EN's unit level, PA_SEL's first code
    # and its bit changes as (time, bit, level), and the codes PA_TAP must take in turn
    code2: int = None
    pa_en: list = dataclasses.field(default_factory=lambda: [(0.0, 0.0)])
    sel_start: int = 0
    sel_changes: list = dataclasses.field(default_factory=list)
    taps: list = None
    stop: float = STOP


def os0_for(code, step=PARAMS["step"]):
    """os0 that leaves offset(code) at -step and offset(code + 1) at +step, so zero input sits mid-step."""
    return (30 - 2 * code) * step


def offset(code, os0, step=PARAMS["step"]):
    return os0 + (2 * code - 31) * step


def trips(code):
    """Falling and rising trips of the model with the given code found, in V."""
    residual = offset(code, os0_for(code))
    return (VREF + residual) / PARAMS["ratio_fall"], (VREF + residual) / PARAMS["ratio_rise"]


def steps(points, stop, edge=5e-9):
    """PWL points of a unit level given as (time, level) steps, with 5 ns edges."""
    out = [(0.0, points[0][1])]
    for time, level in points[1:]:
        out += [(time, out[-1][1]), (time + edge, level)]
    return out + [(stop, out[-1][1])]


def sel_levels(case):
    """Unit PWL points of PA_SEL2, PA_SEL1 and PA_SEL0."""
    levels = []
    for bit in (2, 1, 0):
        points = [(0.0, float((case.sel_start >> bit) & 1))]
        points += [(time, float(level)) for time, changed, level in sorted(case.sel_changes) if changed == bit]
        levels.append(steps(points, case.stop))
    return levels


PA_STOP = 160e-6
PA_ON = [(0.0, 1.0)]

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
] + [
    # both searches from power-up, PA_EN high throughout
    Case(f"pa_code_{code2:02d}", code, "pa", code2=code2, pa_en=PA_ON, stop=PA_STOP)
    for code, code2 in ((31, 0), (16, 1), (0, 16), (2, 30), (29, 31))
] + [
    # PA_EN rises after the first calibration, falls after the second search and rises again
    Case("pa_enable", 12, "pa_enable", code2=2, pa_en=[(0.0, 0.0), (70e-6, 1.0), (130e-6, 0.0), (140e-6, 1.0)],
         stop=200e-6),
    # dips below the falling trip, the first during the second search and the second after it
    Case("pa_reset_fall", 20, "pa_reset", code2=29, pa_en=PA_ON,
         supply=[(0.0, 0.0), (10e-6, 1.8), (74e-6, 1.8), (76e-6, 1.45), (80e-6, 1.45), (82e-6, 1.8),
                 (145e-6, 1.8), (147e-6, 1.45), (150e-6, 1.45), (152e-6, 1.8), (200e-6, 1.8)],
         stop=200e-6, window=(74e-6, 82e-6)),
    # PA_SEL: one bit, a second bit, two bits falling and one rising across a clock edge, a pulse that
    # one edge samples, and two bits changing together
    Case("pa_select", 7, "pa_select", code2=15, pa_en=PA_ON, stop=150e-6,
         sel_changes=[(100.2e-6, 0, 1), (108.3e-6, 1, 1), (116.3e-6, 2, 1), (116.8e-6, 1, 0), (116.8e-6, 0, 0),
                      (124.2e-6, 0, 1), (124.8e-6, 0, 0), (132.2e-6, 2, 0), (132.2e-6, 1, 1)],
         taps=[0, 1, 3, 4, 2]),
]


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def case_card(case):
    # the second core is the same drawn cell, so it takes the first one's step
    code2 = 16 if case.code2 is None else case.code2
    values = dict(PARAMS, os0=os0_for(case.code), os2=os0_for(code2), step2=PARAMS["step"], os_cal2=0.0)
    card = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    sel2, sel1, sel0 = sel_levels(case)
    lines = [f"* {case.name}: offset at zero input halfway between codes {case.code} and {case.code + 1}",
             f"* and the second core's halfway between codes {code2} and {code2 + 1}",
             f".model ew_monitor_card ew_monitor {card}",
             f"Vsupply vsup 0 pwl({pwl(case.supply)})",
             f"Vpa vpa_src 0 {VPA:g}",
             f"Vgate clk_gate 0 pwl({pwl(case.gate)})",
             f"Vpa_en pa_en_unit 0 pwl({pwl(steps(case.pa_en, case.stop))})",
             f"Vsel2 sel2_unit 0 pwl({pwl(sel2)})",
             f"Vsel1 sel1_unit 0 pwl({pwl(sel1)})",
             f"Vsel0 sel0_unit 0 pwl({pwl(sel0)})"]
    return "\n".join(lines) + "\n"


def case_deck(case):
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    for old, new in ((".include case.spice", f".include {case.name}.spice"), ("logic.dat", f"{case.name}.dat"),
                     ("tran 5n 100u 0 20n", f"tran 5n {case.stop * 1e6:g}u 0 20n")):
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

    # POR_N as the logic sees it, since the model's POR_N rises slowly through half the supply
    por_falls = t[bridge_events(waves["v(xdut.por_n)"], BRIDGE_IN, rising=False)]
    por_falls = por_falls[por_falls > t_por]
    checks.check("por_held", None if not len(por_falls) else f"POR_N falls at {por_falls[0] * 1e6:.2f} us")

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


# The second channel

def input_events(waves, name, rising=True, start=None, stop=None):
    """Sample indices at which the logic sees an input pin rise (or fall) between start and stop."""
    t = waves["time"]
    events = bridge_events(waves[name], BRIDGE_IN, rising)
    if start is not None:
        events = events[t[events] >= start]
    if stop is not None:
        events = events[t[events] <= stop]
    return events


def edges_after(waves, index, when):
    """Clock edges that the logic sees after the input event at sample index and before time when.

    Returns (count, problem), count None when an edge reaches the logic at the same sample as the input.
    """
    t = waves["time"]
    events = bridge_events(waves["v(clk)"], BRIDGE_IN)
    if np.any(events == index):
        return None, f"the input and the clock reach the logic together at {t[index] * 1e6:.3f} us"
    return int(np.sum((events > index) & (t[events] < when))), None


def edge_check(checks, name, waves, index, when, expected, what):
    count, problem = edges_after(waves, index, when)
    if problem:
        checks.check(name, problem)
    else:
        checks.check(name, None if count == expected else
                     f"{what} on edge {count} after the input at {waves['time'][index] * 1e6:.3f} us, expected {expected}")


def por_release(waves):
    """Time of the last POR_N rise that the logic sees, or None."""
    events = bridge_events(waves["v(xdut.por_n)"], BRIDGE_IN)
    return float(waves["time"][events[-1]]) if len(events) else None


def second_codes(waves):
    return code_trace(waves, bits="e")


def second_calibration_checks(checks, waves, code2, start, stop=None, label=""):
    """One second search between start and stop: its single CAL2_DONE rise, the exact code, the exact edge
    count from the later of PA_EN and RESET_N rising, and PA_RESET_N held low until CAL2_DONE, then released."""
    t = waves["time"]
    names = [label + name for name in ("done2", "cycles2", "code2", "pa_early_release", "pa_release")]
    rises = crossings(t, logic_output(waves, "v(xdut.cal2_done)"), 0.0, rising=True, start=start, stop=stop)
    if len(rises) != 1:
        checks.check(names[0], f"CAL2_DONE rises {len(rises)} times from {start * 1e6:.2f} us")
        for name in names[1:]:
            checks.check(name, "no single CAL2_DONE rise to measure from")
        return None
    t_done = float(rises[0])
    checks.check(names[0], None)

    triggers = [input_events(waves, name, stop=t_done) for name in ("v(pa_en)", "v(reset_n)")]
    if not all(len(events) for events in triggers):
        checks.check(names[1], "PA_EN or RESET_N never rises before CAL2_DONE")
    else:
        trigger = max(int(events[-1]) for events in triggers)
        edge_check(checks, names[1], waves, trigger, t_done, EDGES_TO_CAL2_DONE, "CAL2_DONE rises")

    found = int(second_codes(waves)[t >= t_done][0])
    checks.check(names[2], None if found == code2 else f"code {found} at CAL2_DONE, expected {code2}")

    before = (t >= start) & (t <= t_done)
    ratio = waves["v(pa_reset_n)"][before] / np.maximum(waves["v(vdd)"][before], 0.1)
    worst = int(np.argmax(ratio))
    checks.check(names[3], None if ratio[worst] < ASSERTED else
                 f"PA_RESET_N at {ratio[worst]:.2f} of the supply at {t[before][worst] * 1e6:.2f} us, "
                 f"before CAL2_DONE at {t_done * 1e6:.2f} us")

    releases = crossings(t, model_output(waves, "v(pa_reset_n)"), 0.0, rising=True, start=t_done, stop=stop)
    checks.check(names[4], None if len(releases) else "PA_RESET_N is never released after CAL2_DONE")
    return t_done


def second_hold_check(checks, waves, start, stop=None, name="hold2"):
    """Between start and stop the second code holds, CAL2 stays low and CAL2_DONE high."""
    t = waves["time"]
    inside = (t >= start) & (t <= (t[-1] if stop is None else stop))
    codes = sorted(set(int(code) for code in second_codes(waves)[inside]))
    problems = []
    if len(codes) > 1:
        problems.append(f"the second code takes {codes}")
    if (waves["v(xdut.cal2)"][inside] > BRIDGE_OUT).any():
        problems.append(f"CAL2 rises at {t[inside][waves['v(xdut.cal2)'][inside] > BRIDGE_OUT][0] * 1e6:.2f} us")
    if (waves["v(xdut.cal2_done)"][inside] < BRIDGE_OUT).any():
        problems.append(f"CAL2_DONE falls at {t[inside][waves['v(xdut.cal2_done)'][inside] < BRIDGE_OUT][0] * 1e6:.2f} us")
    checks.check(name, "; ".join(problems) or None)


def second_idle_problems(waves, inside, what):
    """What shows that the second channel is not idle (CAL2 and CAL2_DONE low, code 16, PA_RESET_N low)."""
    t = waves["time"]
    problems = []
    if not inside.any():
        return [f"no sample {what}"]
    for name, label in (("v(xdut.cal2)", "CAL2"), ("v(xdut.cal2_done)", "CAL2_DONE")):
        high = waves[name][inside] > BRIDGE_OUT
        if high.any():
            problems.append(f"{label} high at {t[inside][high][0] * 1e6:.2f} us {what}")
    codes = second_codes(waves)[inside]
    if (codes != 16).any():
        problems.append(f"the second code is {sorted(set(int(c) for c in codes))} {what}, not 16")
    ratio = waves["v(pa_reset_n)"][inside] / np.maximum(waves["v(vdd)"][inside], 0.1)
    if ratio.max() >= ASSERTED:
        problems.append(f"PA_RESET_N at {ratio.max():.2f} of the supply {what}")
    return problems


def second_off_checks(checks, waves):
    """PA_EN low throughout: the second channel never leaves its reset state once POR_N has released."""
    t_por = por_release(waves)
    if t_por is None:
        checks.check("pa_off", "POR_N never rises")
        return
    inside = waves["time"] >= t_por
    checks.check("pa_off", "; ".join(second_idle_problems(waves, inside, "with PA_EN low")) or None)


def second_search_checks(checks, waves, case):
    """Both searches from power-up: the second one once, exact, then held with PA_RESET_N released."""
    t_por = por_release(waves)
    if t_por is None:
        for name in ("done2", "cycles2", "code2", "pa_early_release", "pa_release", "hold2"):
            checks.check(name, "POR_N never rises")
        return
    t_done = second_calibration_checks(checks, waves, case.code2, t_por)
    if t_done is None:
        checks.check("hold2", "no single CAL2_DONE rise")
    else:
        second_hold_check(checks, waves, t_done)


def enable_checks(checks, waves, case):
    """PA_EN rising after the first calibration, falling after the second search and rising again."""
    t = waves["time"]
    t_por = por_release(waves)
    rises = input_events(waves, "v(pa_en)", start=t_por or 0.0)
    falls = input_events(waves, "v(pa_en)", rising=False, start=t_por or 0.0)
    names = ("pa_idle", "done2", "cycles2", "code2", "pa_early_release", "pa_release", "hold2", "drop",
             "pa_low", "again_done2", "again_cycles2", "again_code2", "again_pa_early_release",
             "again_pa_release", "again_hold2")
    if t_por is None or len(rises) != 2 or len(falls) != 1 or not t[rises[0]] < t[falls[0]] < t[rises[1]]:
        for name in names:
            checks.check(name, "PA_EN does not rise, fall and rise again after POR_N")
        return
    t_rise, t_fall, t_again = (float(t[index]) for index in (rises[0], falls[0], rises[1]))

    before = (t >= t_por) & (t < t_rise)
    checks.check("pa_idle", "; ".join(second_idle_problems(waves, before, "before PA_EN rises")) or None)

    t_done = second_calibration_checks(checks, waves, case.code2, t_rise, t_fall)
    if t_done is None:
        checks.check("hold2", "no single CAL2_DONE rise")
    else:
        second_hold_check(checks, waves, t_done, t_fall)

    drops = crossings(t, logic_output(waves, "v(xdut.cal2_done)"), 0.0, rising=False, start=t_fall, stop=t_again)
    if len(drops) != 1:
        checks.check("drop", f"CAL2_DONE falls {len(drops)} times while PA_EN is low")
        t_drop = t_fall
    else:
        t_drop = float(drops[0])
        edge_check(checks, "drop", waves, int(falls[0]), t_drop, DROP_EDGES, "CAL2_DONE falls")
    low = (t > t_drop + 0.1e-6) & (t < t_again)
    checks.check("pa_low", "; ".join(second_idle_problems(waves, low, "while PA_EN is low")) or None)

    t_done = second_calibration_checks(checks, waves, case.code2, t_again, label="again_")
    if t_done is None:
        checks.check("again_hold2", "no single CAL2_DONE rise")
    else:
        second_hold_check(checks, waves, t_done, name="again_hold2")


def reset_fall_checks(checks, waves, case):
    """RESET_N falling during the second search drops it and a new one runs from the MSB once RESET_N is back;
    a later fall keeps the finished code."""
    t = waves["time"]
    names = ("abandon_in_search", "abandon", "abandoned", "done2", "cycles2", "code2", "pa_early_release",
             "pa_release", "late_fall", "hold2")
    t_por = por_release(waves)
    falls = input_events(waves, "v(reset_n)", rising=False, start=case.window[0], stop=case.window[1])
    if t_por is None or not len(falls):
        for name in names:
            checks.check(name, "RESET_N does not fall in the dip during the second search")
        return
    fall = int(falls[0])
    t_fall = float(t[fall])
    checks.check("abandon_in_search", None if np.interp(t_fall, t, waves["v(xdut.cal2)"]) > BRIDGE_OUT else
                 f"CAL2 is low when RESET_N falls at {t_fall * 1e6:.2f} us, so no second search was under way")

    drops = crossings(t, logic_output(waves, "v(xdut.cal2)"), 0.0, rising=False, start=t_fall)
    if not len(drops):
        checks.check("abandon", "CAL2 never falls after RESET_N falls")
        checks.check("abandoned", "CAL2 never falls after RESET_N falls")
    else:
        edge_check(checks, "abandon", waves, fall, float(drops[0]), DROP_EDGES, "CAL2 falls")
        restart = crossings(t, logic_output(waves, "v(xdut.cal2)"), 0.0, rising=True, start=float(drops[0]))
        until = float(restart[0]) if len(restart) else t[-1]
        between = (t > drops[0] + 0.1e-6) & (t < until - 0.1e-6)
        problems = []
        codes = second_codes(waves)[between]
        if (codes != 16).any():
            problems.append(f"the second code is {sorted(set(int(c) for c in codes))} before the new search, not 16")
        if (waves["v(xdut.cal2_done)"][between] > BRIDGE_OUT).any():
            problems.append("CAL2_DONE rises before the new search")
        if not len(restart):
            problems.append("CAL2 never rises again")
        checks.check("abandoned", "; ".join(problems) or None)

    # the whole run has one CAL2_DONE, timed from the RESET_N rise after the dip
    t_done = second_calibration_checks(checks, waves, case.code2, t_por)
    if t_done is None:
        checks.check("late_fall", "no single CAL2_DONE rise")
        checks.check("hold2", "no single CAL2_DONE rise")
        return
    late = input_events(waves, "v(reset_n)", rising=False, start=t_done)
    checks.check("late_fall", None if len(late) else "RESET_N does not fall after CAL2_DONE")
    second_hold_check(checks, waves, t_done)


def tap_trace(waves):
    """PA_TAP's code at each sample, or -1 where not exactly one select line is high."""
    high = np.array([waves[f"v(xdut.sel{code})"] > BRIDGE_OUT for code in range(8)])
    return np.where(high.sum(axis=0) == 1, np.argmax(high, axis=0), -1)


def tap_runs(time, codes, start):
    """(code, first time, end time) of each run of one PA_TAP value from start on."""
    index = int(np.nonzero(time >= start)[0][0])
    changes = index + 1 + np.nonzero(codes[index + 1:] != codes[index:-1])[0]
    bounds = [index, *changes.tolist(), len(time) - 1]
    return [(int(codes[first]), float(time[first]), float(time[end])) for first, end in zip(bounds, bounds[1:])]


def select_checks(checks, waves, case):
    """PA_SEL changes after the second search: each taken on the fourth edge, never a third code, nothing else moves."""
    t = waves["time"]
    t_por = por_release(waves)
    names = ("done2", "cycles2", "code2", "pa_early_release", "pa_release", "hold2", "tap_onehot", "tap_codes",
             "tap_edges", "pa_steady")
    if t_por is None:
        for name in names:
            checks.check(name, "POR_N never rises")
        return
    t_done = second_calibration_checks(checks, waves, case.code2, t_por)
    if t_done is None:
        checks.check("hold2", "no single CAL2_DONE rise")
    else:
        second_hold_check(checks, waves, t_done)

    runs = tap_runs(t, tap_trace(waves), t_por)
    broken = [(first, end) for code, first, end in runs if code < 0 and end - first > TAP_STEP]
    checks.check("tap_onehot", None if not broken else
                 f"PA_TAP is not one-hot for {(broken[0][1] - broken[0][0]) * 1e9:.1f} ns at {broken[0][0] * 1e6:.3f} us")
    codes = [code for code, _, _ in runs if code >= 0]
    codes = [code for number, code in enumerate(codes) if not number or code != codes[number - 1]]
    checks.check("tap_codes", None if codes == case.taps else f"PA_TAP takes codes {codes}, expected {case.taps}")

    pins = np.sort(np.concatenate([bridge_events(waves[f"v(pa_sel{bit})"], BRIDGE_IN, rising)
                                   for bit in (2, 1, 0) for rising in (True, False)]))
    changes = [first for code, first, _ in runs[1:] if code >= 0]
    problems = []
    for when in changes:
        before = pins[t[pins] < when]
        if not len(before):
            problems.append(f"PA_TAP changes at {when * 1e6:.3f} us with no PA_SEL change before it")
            continue
        count, problem = edges_after(waves, int(before[-1]), when)
        if problem:
            problems.append(problem)
        elif count != DECODE_EDGES:
            problems.append(f"PA_TAP changes on edge {count} after PA_SEL at {t[before[-1]] * 1e6:.3f} us, "
                            f"expected {DECODE_EDGES}")
    checks.check("tap_edges", "; ".join(problems) or None)

    # VPA sits above both trips of every code, so no change may assert PA_RESET_N
    ratio = waves["v(pa_reset_n)"] / np.maximum(waves["v(vdd)"], 0.1)
    released = np.nonzero((ratio > RELEASED) & (t > (t_done or t[-1])))[0]
    if not len(released):
        checks.check("pa_steady", "PA_RESET_N is not released after a single CAL2_DONE rise")
    else:
        after = t > t[released[0]]
        ratio = waves["v(pa_reset_n)"][after] / np.maximum(waves["v(vdd)"][after], 0.1)
        worst = int(np.argmin(ratio))
        checks.check("pa_steady", None if ratio[worst] > RELEASED else
                     f"PA_RESET_N at {ratio[worst]:.2f} of the supply at {t[after][worst] * 1e6:.2f} us")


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
    elif case.kind == "pa":
        second_search_checks(checks, waves, case)
    elif case.kind == "pa_enable":
        enable_checks(checks, waves, case)
    elif case.kind == "pa_reset":
        reset_fall_checks(checks, waves, case)
    elif case.kind == "pa_select":
        select_checks(checks, waves, case)
    if case.code2 is None:
        second_off_checks(checks, waves)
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
