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


# droops of bench/droop.sp: level (V), fall, hold and rise (us), one every 70 us from 40 us
DROOP_SHAPES = [(0.2, 5, 10, 10), (0.5, 5, 10, 10), (0.8, 5, 10, 10), (1.0, 5, 10, 10), (0.2, 0.5, 10, 0.5),
                (0.5, 0.5, 10, 0.5), (0.8, 0.5, 10, 0.5), (0.2, 0.5, 1, 0.5), (0.5, 0.5, 10, 10), (0.2, 5, 10, 5)]


def droop_supply(vdd):
    points = [(0, 0), (10e-6, vdd)]
    for index, (level, fall, hold, rise) in enumerate(DROOP_SHAPES):
        start = (40 + 70 * index) * 1e-6
        points += [(start, vdd), (start + fall * 1e-6, level), (start + (fall + hold) * 1e-6, level),
                   (start + (fall + hold + rise) * 1e-6, vdd)]
    return points + [(740e-6, vdd)]


def droop_waves(restarts, vdd=1.62, unit=80e-9, overshoot=0.0, stop=740e-6):
    """A bias droop run. restarts gives, for each droop, when the unit current is back (us after the
    supply passes 1.45 V on its way back), or None for a loop that stays off to the end. The current
    leaves its band halfway down each fall, and may overshoot by a fraction for 2 us on its return."""
    time = np.linspace(0, stop, int(round(stop / 20e-9)) + 1)
    points = droop_supply(vdd)
    current = np.full(len(time), unit)
    for index, ((level, fall, hold, rise), restart) in enumerate(zip(DROOP_SHAPES, restarts)):
        start = (40 + 70 * index) * 1e-6
        back = supply_time(points, 1.45, start + (fall + hold) * 1e-6, start + (fall + hold + rise) * 1e-6)
        off = start + 0.5 * fall * 1e-6
        on = time[-1] + 1 if restart is None else back + restart * 1e-6
        current = np.where((time >= off) & (time < on), 5e-12, current)
        current = np.where((time >= on) & (time < on + 2e-6), unit * (1 + overshoot), current)
    return {"time": time, "v(vdd)": pwl(time, points), "i(vsense)": current}


def deepdroop_supply(vdd):
    return [(0, 0), (10e-6, vdd), (60e-6, vdd), (62e-6, 0.5), (72e-6, 0.5), (77e-6, vdd), (180e-6, vdd)]


def deepdroop_waves(vdd=1.8, assert_lag=0.2e-6, first_code=17, code=17, done=125e-6, release=126.6e-6,
                    glitch=None):
    """A deep droop run of the whole monitor. The second calibration ends at done (None for never) and
    reset is released at release (None for never). glitch is a time at which RESET_N rises for 1 us."""
    time = np.linspace(0, 180e-6, 18001)
    points = deepdroop_supply(vdd)
    supply = pwl(time, points)
    t_assert = supply_time(points, 1.55, 60e-6, 62e-6) + assert_lag
    reset_edges = [45.2e-6, t_assert] + ([] if release is None else [release])
    if glitch is not None:
        reset_edges += [glitch, glitch + 1e-6]
    waves = {
        "time": time,
        "v(vdd)": supply,
        "v(reset_n)": digital(time, supply, sorted(reset_edges)),
        "v(clk)": clock(time, supply),
        "v(xdut.cal_done)": digital(time, supply, [44e-6, 61.5e-6] + ([] if done is None else [done])),
        "v(xdut.por_n)": digital(time, supply, [6.9e-6, 61.5e-6, 82e-6]),
    }
    waves.update(trim(time, supply, [(0, 16), (40e-6, first_code), (61.5e-6, 16), (120e-6, code)]))
    return waves
