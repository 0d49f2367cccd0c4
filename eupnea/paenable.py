"""Figures of the PA_EN testbench (bench/paenable.sp)."""

import sys

import numpy as np

from .measure import crossings, logic_edges, ratio_crossing, window_max, window_mean
from .waves import MeasureError, post_main

# schedule of bench/paenable.sp, in seconds
ENABLE = 60e-6
DISABLE = 124e-6
ENABLE_AGAIN = 136e-6
SHORT_DISABLE = 146e-6
# whole clock periods, so every window holds the same clock edges
CURRENT_ON = (114.5e-6, 122.5e-6)
CURRENT_OFF = (130.5e-6, 135.5e-6)
BEFORE_ENABLE = (54.5e-6, 59.5e-6)

SIGNALS = ("v(vdd)", "v(vpa)", "v(pa_en)", "v(reset_n)", "v(pa_reset_n)", "v(clk)", "i(vsupply)", "i(vpa_src)",
           "v(xdut.cal_done)", "v(xdut.cal2_done)", "v(xdut.por_n)")


def measure(waves):
    t, vdd = waves["time"], waves["v(vdd)"]
    pa_reset_n = waves["v(pa_reset_n)"]
    figures = {}
    problems = []

    t_hold = ratio_crossing(t, vdd, np.ones_like(vdd), 1.1, rising=True, what="the supply")
    t_done = ratio_crossing(t, waves["v(xdut.cal_done)"], vdd, 0.5, rising=True, start=t_hold, what="CAL_DONE")
    main_edges = logic_edges(t, waves["v(reset_n)"], vdd, start=t_done)
    releases = [when for when, rising in main_edges if rising]
    if not releases or releases[0] > BEFORE_ENABLE[0]:
        raise MeasureError("RESET_N is not released before the supply current window")

    # the main channel and POR_N through every PA_EN edge
    figures["main_reset_falls"] = sum(1 for when, rising in main_edges if not rising)
    figures["por_falls"] = len(crossings(t, waves["v(xdut.por_n)"] - 0.5 * vdd, 0.0, rising=False, start=t_done))

    # PA_RESET_N held low until the second search has ended after each rise of PA_EN
    first_done2 = ratio_crossing(t, waves["v(xdut.cal2_done)"], vdd, 0.5, rising=True, start=ENABLE,
                                 what="CAL2_DONE after PA_EN rises")
    last_done2 = ratio_crossing(t, waves["v(xdut.cal2_done)"], vdd, 0.5, rising=True, start=ENABLE_AGAIN,
                                what="CAL2_DONE after PA_EN rises again")
    if first_done2 > DISABLE:
        raise MeasureError(f"CAL2_DONE rises at {first_done2 * 1e6:.1f} us, after PA_EN has fallen")
    cycles = crossings(t, waves["v(clk)"] - 0.5 * vdd, 0.0, rising=True, start=ENABLE, stop=first_done2)
    figures["enable_cycles"] = len(cycles)
    ratio = pa_reset_n / np.maximum(vdd, 1e-3)
    figures["hold_ratio"] = max(window_max(t, ratio, t_hold, first_done2), window_max(t, ratio, DISABLE + 0.2e-6, last_done2))
    if last_done2 < SHORT_DISABLE:
        problems.append("the second search after PA_EN rises again ends before PA_EN falls for a moment")

    edges = logic_edges(t, pa_reset_n, vdd, start=ENABLE)
    rises = [when for when, rising in edges if rising]
    falls = [when for when, rising in edges if not rising]
    if not any(first_done2 <= when < DISABLE for when in rises):
        problems.append("PA_RESET_N is not released after the second search")
    if not any(when > last_done2 for when in rises):
        problems.append("PA_RESET_N is not released after the last second search")
    disable_falls = [when for when in falls if when >= DISABLE]
    if not disable_falls:
        problems.append("PA_RESET_N does not fall when PA_EN falls")
    else:
        t_disable = ratio_crossing(t, waves["v(pa_en)"], vdd, 0.5, rising=False, start=DISABLE - 1e-6, what="PA_EN")
        figures["disable_assert_ns"] = (disable_falls[0] - t_disable) * 1e9

    # supply currents: VDD with the channel on against off, VPA on and off
    iq_on = -window_mean(t, waves["i(vsupply)"], *CURRENT_ON)
    iq_off = -window_mean(t, waves["i(vsupply)"], *CURRENT_OFF)
    iq_before = -window_mean(t, waves["i(vsupply)"], *BEFORE_ENABLE)
    figures["iq_on_ua"] = iq_on * 1e6
    figures["iq_off_ua"] = iq_off * 1e6
    figures["iq_delta_ua"] = (iq_on - iq_off) * 1e6
    figures["iq_off_change_na"] = (iq_off - iq_before) * 1e9
    figures["i_vpa_on_ua"] = -window_mean(t, waves["i(vpa_src)"], *CURRENT_ON) * 1e6
    figures["i_vpa_off_na"] = -window_mean(t, waves["i(vpa_src)"], *CURRENT_OFF) * 1e9
    return figures, problems


def main(argv=None):
    return post_main("paenable", __doc__, SIGNALS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
