"""Crossings, logic edges and windowed figures on sampled waveforms."""

import numpy as np

from .waves import MeasureError


def crossings(time, values, level, rising=None, start=None, stop=None):
    """Times at which values cross level, linearly interpolated, optionally of one direction only."""
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def first_crossing(time, values, level, rising=None, start=None, stop=None, what="signal"):
    found = crossings(time, values, level, rising, start, stop)
    if not len(found):
        sense = {True: "rising", False: "falling", None: ""}[rising]
        raise MeasureError(f"{what} never crosses {level:g} {sense}".rstrip())
    return float(found[0])


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run")
    return float(np.interp(when, time, values))


def ratio_crossing(time, signal, supply, fraction, rising=None, start=None, stop=None, what="signal"):
    """First time signal crosses the given fraction of the supply."""
    return first_crossing(time, signal - fraction * supply, 0.0, rising, start, stop, what)


def logic_edges(time, signal, supply, low=0.1, high=0.9, start=None):
    """Edges of a rail-to-rail signal with hysteresis: below low*supply is 0, above high*supply is 1.

    Returns a list of (time, rising) where time is the crossing of half the supply inside each edge.
    """
    keep = np.ones_like(time, dtype=bool) if start is None else time >= start
    t, x, s = time[keep], signal[keep], supply[keep]
    if len(t) < 2:
        raise MeasureError("no samples to find edges in")
    ratio = x / np.maximum(s, 1e-3)
    state = None
    edges = []
    last_valid = 0
    for i, r in enumerate(ratio):
        level = 1 if r >= high else 0 if r <= low else None
        if level is None:
            continue
        if state is not None and level != state:
            half = crossings(t[last_valid : i + 1], x[last_valid : i + 1] - 0.5 * s[last_valid : i + 1], 0.0, bool(level))
            edges.append((float(half[-1]) if len(half) else float(t[i]), bool(level)))
        state = level
        last_valid = i
    return edges


def first_fall(edges, span, problem):
    """Time of the first falling edge of logic_edges within span; problem is the error when there is none."""
    found = [when for when, rising in edges if not rising and span[0] <= when <= span[1]]
    if not found:
        raise MeasureError(problem)
    return found[0]


def window(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    return (time >= start) & (time <= stop)


def window_max(time, values, start, stop):
    inside = window(time, start, stop)
    if not inside.any():
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    return float(values[inside].max())


def window_mean(time, values, start, stop):
    """Time-weighted mean over a window, so uneven time steps do not bias it."""
    inside = window(time, start, stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def code_at(time, bits, supply, when):
    """The trim code at a time, from the D4..D0 waveforms (most significant first)."""
    level = value_at(time, supply, when)
    code = 0
    for bit in bits:
        code = 2 * code + (value_at(time, bit, when) > 0.5 * level)
    return code
