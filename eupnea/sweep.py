"""The calibration search and the static code sweep, read from D4..D0, CAL and CMP."""

import numpy as np

from .measure import crossings
from .waves import MeasureError

CODES = 32


def code_trace(waves, prefix="xdut.", bits="d"):
    """The trim code at every sample, from the buffered D4..D0 (E4..E0 for the second core) against half the supply."""
    half = 0.5 * waves["v(vdd)"]
    code = np.zeros(len(half), dtype=int)
    for bit in (4, 3, 2, 1, 0):
        code = 2 * code + (waves[f"v({prefix}{bits}{bit})"] > half)
    return code


def code_segments(time, code, start, shortest=0.5e-6):
    """(code, first index, end index) of each run of one code after start that lasts at least 'shortest'.

    Bits of a new code cross half the supply a few ns apart, so a change can pass through a code that
    is there for only a moment. Such passing codes are dropped.
    """
    after = np.nonzero(time >= start)[0]
    if not len(after):
        raise MeasureError("the sweep starts after the run ends")
    index = after[0]
    changes = index + 1 + np.nonzero(code[index + 1:] != code[index:-1])[0]
    bounds = [index, *changes.tolist(), len(time)]
    segments = []
    for first, end in zip(bounds, bounds[1:]):
        if time[end - 1] - time[first] >= shortest or end == len(time):
            segments.append((int(code[first]), first, end))
    return segments


def static_sweep(waves, start, prefix="xdut.", bits="d", cmp="cmp"):
    """CMP at the end of each code step of the sweep that begins after start.

    Returns a list of 32 booleans, CMP high at codes 0 to 31. Each code is read at its last sample
    before the next code appears, so the comparator has had the whole step to settle.
    """
    t = waves["time"]
    code = code_trace(waves, prefix, bits)
    cmp_high = waves[f"v({prefix}{cmp})"] > 0.5 * waves["v(vdd)"]
    segments = code_segments(t, code, start)
    zero = [number for number, (value, _, _) in enumerate(segments) if value == 0]
    if not zero:
        raise MeasureError("the sweep never reaches code 0")
    sweep = segments[zero[0]:zero[0] + CODES]
    for expected, (value, _, _) in enumerate(sweep):
        if value != expected:
            raise MeasureError(f"the sweep shows code {value} where {expected} was due")
    if len(sweep) != CODES:
        raise MeasureError(f"the sweep ends after {len(sweep)} codes")
    return [bool(cmp_high[end - 1]) for _, _, end in sweep]


def static_code(levels):
    """The code that the search should find: the largest code with CMP high.

    A sweep on which CMP never changes has no such code: a comparator stuck at either level, or a
    trim with no effect, would otherwise give 0 or 31 and pass a code check.
    """
    if all(levels) or not any(levels):
        raise MeasureError(f"CMP stays {'high' if levels[0] else 'low'} over the whole static sweep")
    return max(code for code, level in enumerate(levels) if level)


def transitions(levels):
    return sum(1 for a, b in zip(levels, levels[1:]) if a != b)


def code_figures(code, levels):
    """A searched code against the static sweep of the same circuit, and the sweep's own checks."""
    expected = static_code(levels)
    return {
        "code": code,
        "code_static": expected,
        "code_error": abs(code - expected),
        "code_margin": min(code, 31 - code),
        "sweep_transitions": transitions(levels),
        "cmp_at_code0": int(levels[0]),
        "cmp_at_code31": int(levels[-1]),
    }


def decision_delays(waves, start, stop, prefix="xdut."):
    """Time from each trim change during the search to the CMP edge that follows it, within one bit period."""
    t = waves["time"]
    code = code_trace(waves, prefix)
    inside = np.nonzero((t > start) & (t < stop))[0]
    changes = [t[i] for i in inside if code[i] != code[i - 1]]
    cmp_wave = waves[f"v({prefix}cmp)"] - 0.5 * waves["v(vdd)"]
    delays = []
    for when in [start, *changes]:
        edges = crossings(t, cmp_wave, 0.0, start=when, stop=min(when + 5e-6, stop))
        if len(edges):
            delays.append(float(edges[0] - when))
    return delays
