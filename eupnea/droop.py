"""Figures of the bias droop testbench (bench/droop.sp): restart of ew_bias after each droop."""

import sys

import numpy as np

from .measure import crossings, value_at
from .waves import MeasureError, post_main

# droops of bench/droop.sp, by name and start, 70 us apart
DROOPS = ("slow_200", "slow_500", "slow_800", "slow_1000", "fast_200", "fast_500", "fast_800", "brief_200",
          "fall_500", "rise_200")
FIRST_DROOP = 40e-6
DROOP_PERIOD = 70e-6
RETURN_LEVEL = 1.45
BAND = 0.1
RUNNING = 20e-9

SIGNALS = ("v(vdd)", "i(vsense)")


def restart_times(waves):
    """Time from the supply passing 1.45 V on its way back to the unit current's last entry into its band.

    The band is 10% around the current settled before the first droop. A droop after which the current
    is still outside the band when the next droop begins has no time.
    """
    t, vdd, current = waves["time"], waves["v(vdd)"], waves["i(vsense)"]
    end = FIRST_DROOP + len(DROOPS) * DROOP_PERIOD
    if t[-1] < end - 1e-9:
        raise MeasureError(f"the run ends at {t[-1] * 1e6:g} us, before the last droop's window ends")

    settled = value_at(t, current, FIRST_DROOP)
    # A loop that never started settles at a leakage current, and its band would mean nothing.
    if settled < RUNNING:
        raise MeasureError(f"the unit current before the first droop is {settled * 1e9:.3g} nA: the loop did not start")
    band = np.abs(current / settled - 1)

    times = {}
    for index, name in enumerate(DROOPS):
        start = FIRST_DROOP + index * DROOP_PERIOD
        stop = start + DROOP_PERIOD
        returns = crossings(t, vdd, RETURN_LEVEL, rising=True, start=start, stop=stop)
        if len(returns) != 1:
            raise MeasureError(f"droop {name}: the supply passes {RETURN_LEVEL} V rising {len(returns)} times, not once")
        if value_at(t, band, stop) > BAND:
            times[name] = None
            continue
        entries = crossings(t, band, BAND, rising=False, start=start, stop=stop)
        entered = entries[-1] if len(entries) else start
        times[name] = (entered - returns[0]) * 1e6
    return times


def measure(waves):
    times = restart_times(waves)
    figures = {f"restart_us_{name}": value for name, value in times.items()}
    failed = [name for name, value in times.items() if value is None]
    if not failed:
        figures["restart_us"] = max(times.values())
    return figures, failed


def report(waves):
    figures, failed = measure(waves)
    reasons = [f"after droop {name} the bias is not back in its band when the next droop begins" for name in failed]
    return figures, reasons


def main(argv=None):
    return post_main("droop", __doc__, SIGNALS, report, argv)


if __name__ == "__main__":
    sys.exit(main())
