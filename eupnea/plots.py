"""The datasheet's plots, made from the run folders of one signoff run of signoff/eupnea.toml."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .sweep import code_trace  # noqa: E402
from .waves import MeasureError, parse_figures, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLE = re.compile(r"^ss_cold_sample_(\d+)$")
STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}


def figures_of(folder):
    """Figures that a run's post script printed, from its post.log."""
    path = pathlib.Path(folder) / "post.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    return parse_figures(text)


def need(figures, name, where):
    if name not in figures:
        raise MeasureError(f"{where} printed no {name}")
    return figures[name]


def samples(spec):
    """(number, folder) of every mismatch sample, in order."""
    found = []
    for folder in (spec / "mismatch").iterdir():
        match = SAMPLE.match(folder.name)
        if match:
            found.append((int(match.group(1)), folder))
    if not found:
        raise MeasureError(f"{spec / 'mismatch'} holds no samples")
    return sorted(found)


def trip_plot(spec, out):
    corner_trips = [need(figures_of(spec / "monitor" / corner), "vtrip_fall", f"monitor {corner}") for corner in CORNERS]
    sample_trips = [need(figures_of(folder), "vtrip_fall", f"mismatch sample {number}")
                    for number, folder in samples(spec)]
    figure, axes = plt.subplots()
    axes.plot(range(len(CORNERS)), corner_trips, "o", color="tab:blue", label="nominal part")
    jitter = np.linspace(-0.25, 0.25, len(sample_trips))
    axes.plot(3 + jitter, sample_trips, ".", color="tab:orange", label=f"{len(sample_trips)} mismatch samples, ss_cold")
    for limit in (1.53, 1.57):
        axes.axhline(limit, color="tab:red", linewidth=0.8)
    axes.axhline(1.55, color="gray", linewidth=0.6, linestyle="--")
    axes.set_xticks(range(4), [*CORNERS, "ss_cold\nmismatch"])
    axes.set_ylabel("falling trip (V)")
    axes.set_ylim(1.525, 1.575)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title("Falling trip after calibration, extracted core")
    figure.tight_layout()
    figure.savefig(out / "trip_corners.png")
    plt.close(figure)


def offset_plot(spec, out):
    before, after = [], []
    for number, folder in samples(spec):
        figures = figures_of(folder)
        before.append(need(figures, "offset_before_mv", f"mismatch sample {number}"))
        after.append(need(figures, "offset_after_mv", f"mismatch sample {number}"))
    figure, axes = plt.subplots()
    bins = np.arange(-8, 8.5, 0.5)
    axes.hist(before, bins=bins, alpha=0.6, label=f"untrimmed (code 01111), sd {np.std(before, ddof=1):.2f} mV")
    axes.hist(after, bins=bins, alpha=0.6, label=f"after trim, sd {np.std(after, ddof=1):.2f} mV")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    axes.set_title(f"Comparator offset over {len(before)} mismatch samples, ss_cold, extracted core")
    figure.tight_layout()
    figure.savefig(out / "offset_trim.png")
    plt.close(figure)


def calibration_plot(spec, out):
    waves = read_wrdata(spec / "monitor" / "tt" / "monitor.dat")
    t = waves["time"] * 1e6
    window = t <= 60
    vdd = waves["v(vdd)"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    top.plot(t[window], vdd[window], label="VDD")
    top.plot(t[window], waves["v(reset_n)"][window], label="RESET_N")
    top.plot(t[window], waves["v(xdut.por_n)"][window], label="POR_N", linestyle="--")
    top.plot(t[window], waves["v(xdut.cmp)"][window], label="CMP", linewidth=0.7)
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=4, loc="lower right")
    bottom.step(t[window], code_trace(waves)[window], where="post", label="TRIM code")
    for name, offset in (("v(xdut.wait)", 34), ("v(xdut.cal)", 32), ("v(xdut.cal_done)", 30)):
        level = waves[name][window] > 0.5 * vdd[window]
        bottom.plot(t[window], offset + 1.5 * level, label=name[7:-1].upper())
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, ncol=4, loc="lower right")
    top.set_title("Power-up and calibration at tt, extracted core")
    figure.tight_layout()
    figure.savefig(out / "calibration.png")
    plt.close(figure)


def droop_plot(spec, out):
    figure, axes = plt.subplots()
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        waves = read_wrdata(spec / "monitor" / corner / "monitor.dat")
        t = waves["time"] * 1e6
        window = (t >= 336.5) & (t <= 339.5)
        axes.plot(t[window], waves["v(vdd)"][window], color=colour, linewidth=0.8, linestyle="--")
        axes.plot(t[window], waves["v(reset_n)"][window], color=colour, label=f"RESET_N, {corner}")
    axes.axhline(1.55, color="gray", linewidth=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.legend(fontsize=8)
    axes.set_title("Droop at 0.1 V/us from 1.8 V (supply dashed), extracted core")
    figure.tight_layout()
    figure.savefig(out / "droop.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/eupnea/spec", help="the run's spec folder")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    spec, out = pathlib.Path(args.spec), pathlib.Path(args.out)
    plt.rcParams.update(STYLE)
    try:
        for plot in (trip_plot, offset_plot, calibration_plot, droop_plot):
            plot(spec, out)
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
