"""Reading ngspice wrdata files."""

import argparse
import math
import os
import re
import sys

import numpy as np


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class MeasureError(Exception):
    """A waveform or a figure that cannot be measured."""


def parse_figures(text):
    """'name = number' lines of a log, as printed by ngspice or a post script, as a dict of floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def read_wrdata(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no wrdata header starting with 'time'")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} columns, the header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    waves = {name.lower(): data[:, column] for column, name in enumerate(header)}
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    missing = [name for name in required if name.lower() not in waves]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return waves


def print_figures(figures, out=None):
    """Print figures as 'name = value' lines, the form that signoff reads."""
    out = out or sys.stdout
    for name, value in figures.items():
        if value is None or (isinstance(value, float) and not math.isfinite(value)):
            continue
        out.write(f"{name} = {value:.6g}\n")


def post_main(bench, description, signals, measure, argv=None):
    """Command line of a testbench's post script: measure $SIGNOFF_DIR/BENCH.dat, or a named file.

    measure returns the figures, or the figures and the reasons for those that it could not give.
    A figure left out fails its row as missing, and its reason goes to stderr.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("data", nargs="?", help=f"wrdata file (default: $SIGNOFF_DIR/{bench}.dat)")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.dat")
    try:
        result = measure(read_wrdata(path, signals))
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    figures, problems = result if isinstance(result, tuple) else (result, [])
    print_figures(figures)
    for problem in problems:
        print(f"{bench}: {problem}", file=sys.stderr)
    return 0
