"""Synthetic waveforms with known answers for the measurement tests."""

import numpy as np


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def clock(time, supply, period=1e-6, delay=0.5e-6):
    phase = ((time - delay) % period) / period
    return np.where((time >= delay) & (phase < 0.5), supply, 0.0)


def digital(time, supply, edges, initial=0):
    """A rail signal that starts at initial and toggles at each time in edges."""
    level = np.full(len(time), initial, dtype=float)
    for when in edges:
        level = np.where(time >= when, 1 - level, level)
    return level * supply


def trim(time, supply, changes):
    """D4..D0 from a list of (time, code), most significant first."""
    code = np.zeros(len(time), dtype=int)
    for when, value in changes:
        code = np.where(time >= when, value, code)
    return {f"v(xdut.d{bit})": ((code >> bit) & 1) * supply for bit in range(5)}


MONITOR_SUPPLY = [(0, 0), (10e-6, 1.8), (60e-6, 1.8), (62e-6, 1.60), (70e-6, 1.60), (180e-6, 1.49),
                  (310e-6, 1.62), (315e-6, 1.8), (335e-6, 1.8), (339e-6, 1.40), (345e-6, 1.40)]


def supply_time(points, volts, start, stop):
    """When a piecewise-linear supply passes volts between start and stop."""
    grid = np.linspace(start, stop, 200001)
    values = pwl(grid, points)
    index = np.nonzero(np.diff(np.sign(values - volts)))[0][0]
    return float(grid[index])


def monitor_waves(trip_fall=1.548, trip_rise=1.581, droop_lag=0.3e-6, iq=5e-6, code=17, release=45.2e-6,
                  por=6.9e-6, done=44.0e-6):
    """A monitor run with a falling trip, a rising trip and a droop delay chosen by the caller."""
    time = np.arange(0, 345e-6, 10e-9)
    vdd = pwl(time, MONITOR_SUPPLY)
    t_fall = supply_time(MONITOR_SUPPLY, trip_fall, 70e-6, 180e-6)
    t_rise = supply_time(MONITOR_SUPPLY, trip_rise, 180e-6, 310e-6)
    t_droop = supply_time(MONITOR_SUPPLY, trip_fall, 335e-6, 339e-6) + droop_lag
    waves = {
        "time": time,
        "v(vdd)": vdd,
        "v(reset_n)": digital(time, vdd, [release, t_fall, t_rise, t_droop]),
        "v(clk)": clock(time, vdd),
        "i(vsupply)": np.full(len(time), -iq),
        "v(xdut.cal_done)": digital(time, vdd, [done]),
        "v(xdut.por_n)": digital(time, vdd, [por]),
        "v(xdut.cmp)": digital(time, vdd, [9e-6]),
        "v(xdut.cal)": digital(time, vdd, [12e-6, 37e-6]),
        "v(xdut.wait)": digital(time, vdd, [12e-6], initial=1),
    }
    waves.update(trim(time, vdd, [(0, 16), (40e-6, code)]))
    return waves


def write_wrdata(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
