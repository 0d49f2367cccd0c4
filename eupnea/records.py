"""Records on the Verilog-A model: the trimmed trip over 1,000 drawn offsets, and the trip over supply fall rates."""

import argparse
import concurrent.futures
import pathlib
import re
import shutil
import sys

import numpy as np

from .measure import code_at, ratio_crossing, value_at
from .run import ROOT, link_image, run_ngspice, substitute
from .waves import MeasureError, read_wrdata

IMAGE = "ew_cal_cosim.vvp"
FALL_START = 70e-6
CODE_TIME = 65e-6
SIGNALS = ("v(vdd)", "v(reset_n)", "v(xdut.cal_done)", "v(xdut.d0)", "v(xdut.d1)", "v(xdut.d2)", "v(xdut.d3)",
           "v(xdut.d4)")
RATES = (0.01e6, 0.02e6, 0.05e6, 0.1e6, 0.2e6, 0.5e6, 1e6)
TRIP_LIMITS = (1.525, 1.575)


def set_parameter(card, name, value):
    """The model card with one parameter replaced."""
    pattern = re.compile(rf"(\s{name}=)(\S+)")
    if not pattern.search(card):
        raise MeasureError(f"the model card has no {name}")
    return pattern.sub(lambda match: f"{match.group(1)}{value:.9g}", card, count=1)


def card_parameter(card, name):
    match = re.search(rf"\s{name}=(\S+)", card)
    if not match:
        raise MeasureError(f"the model card has no {name}")
    return float(match.group(1))


def trip_of(waves):
    """Supply at which RESET_N falls through half the supply on the fall, and the code held then."""
    t, vdd = waves["time"], waves["v(vdd)"]
    t_trip = ratio_crossing(t, waves["v(reset_n)"], vdd, 0.5, rising=False, start=FALL_START, what="RESET_N on the fall")
    bits = [waves[f"v(xdut.d{bit})"] for bit in (4, 3, 2, 1, 0)]
    return value_at(t, vdd, t_trip), code_at(t, bits, vdd, CODE_TIME)


def run_one(folder, card, rate):
    """One model run in its own folder; returns (trip, code)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_card.spice").write_text(card)
    (folder / ".spiceinit").write_text(f"osdi {ROOT / 'build' / 'ew_monitor.osdi'}\n")
    link_image(folder, IMAGE)
    stop = FALL_START + 0.2 / rate + 10e-6
    deck = (ROOT / "bench" / "model_record.sp").read_text().replace("$ROOT", str(ROOT))
    deck = substitute(deck, ".param fall_rate=1e3", f".param fall_rate={rate:.9g}", "bench/model_record.sp")
    # The step follows the fall, 5 mV at most, but stays at 5 ns or more: at 2 ns a run at 1 V/us
    # stalled with the logic in d_cosim before the fall began.
    step = min(20e-9, max(5e-9, 0.005 / rate))
    deck = substitute(deck, "tran 5n 290u 0 20n", f"tran 5n {stop:.9g} 0 {step:.3g}", "bench/model_record.sp")
    (folder / "record.sp").write_text(deck)
    run_ngspice(folder, "record.sp", timeout=600)
    return trip_of(read_wrdata(folder / "record.dat", SIGNALS))


def summary(values):
    values = np.asarray(values, dtype=float)
    return {"min": float(values.min()), "mean": float(values.mean()), "max": float(values.max()),
            "sd": float(values.std(ddof=1)) if len(values) > 1 else 0.0}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("card", help="model_card.spice written by the model testbench at the corner")
    parser.add_argument("--out", default="build/records/model", help="folder for the runs and the results")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--offset-sd-mv", type=float, required=True,
                        help="sd of the untrimmed input offset that the transistors show")
    parser.add_argument("--seed", type=int, default=2026)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    try:
        card = pathlib.Path(args.card).read_text()
        os0 = card_parameter(card, "os0")
    except (OSError, MeasureError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    offsets = os0 + np.random.default_rng(args.seed).normal(0.0, args.offset_sd_mv * 1e-3, args.samples)
    jobs = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for number, offset in enumerate(offsets):
            jobs[pool.submit(run_one, out / f"sample{number:04d}", set_parameter(card, "os0", offset), 1e3)] = ("sample", number, offset)
        for rate in RATES:
            jobs[pool.submit(run_one, out / f"rate{rate:.0f}", card, rate)] = ("rate", rate, os0)
        results = {}
        for job in concurrent.futures.as_completed(jobs):
            kind, key, offset = jobs[job]
            try:
                results[(kind, key)] = (offset, *job.result())
            except MeasureError as error:
                failures.append(f"{kind} {key}: {error}")

    with open(out / "samples.csv", "w") as handle:
        handle.write("sample,os0_mv,code,vtrip_fall\n")
        for number in range(args.samples):
            if ("sample", number) in results:
                offset, trip, code = results[("sample", number)]
                handle.write(f"{number},{offset * 1e3:.4f},{code},{trip:.6f}\n")
    with open(out / "rates.csv", "w") as handle:
        handle.write("rate_v_per_us,vtrip_fall,code\n")
        for rate in RATES:
            if ("rate", rate) in results:
                _, trip, code = results[("rate", rate)]
                handle.write(f"{rate * 1e-6:g},{trip:.6f},{code}\n")

    trips = [results[key][1] for key in results if key[0] == "sample"]
    codes = [results[key][2] for key in results if key[0] == "sample"]
    print(f"samples run = {len(trips)} of {args.samples}")
    if trips:
        stats = summary(trips)
        outside = sum(1 for trip in trips if not TRIP_LIMITS[0] <= trip <= TRIP_LIMITS[1])
        print(f"vtrip_fall min = {stats['min']:.5f} mean = {stats['mean']:.5f} max = {stats['max']:.5f} sd = {stats['sd'] * 1e3:.3f} mV")
        print(f"outside {TRIP_LIMITS[0]}-{TRIP_LIMITS[1]} V = {outside}")
        print(f"codes at 0 or 31 = {sum(1 for code in codes if code in (0, 31))}, lowest code = {min(codes)}, highest = {max(codes)}")
    for rate in RATES:
        if ("rate", rate) in results:
            _, trip, code = results[("rate", rate)]
            print(f"rate {rate * 1e-6:g} V/us: vtrip_fall = {trip:.5f} V, code {code}")
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
