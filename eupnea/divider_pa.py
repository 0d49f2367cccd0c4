"""Static trips of the power-amplifier divider from the tap ratios that bench/divider_pa.sp prints."""

import os
import sys

from .patrips import nominal_trip
from .waves import parse_figures, print_figures

CODES = 8
REFERENCE = 0.9


def measure(figures):
    """Worst falling trip against its nominal value and the smallest and largest static hysteresis."""
    missing = [f"ratio_{side}{code}" for side in ("fall", "rise") for code in range(CODES)
               if f"ratio_{side}{code}" not in figures]
    if missing:
        raise ValueError(f"the log has no {', '.join(missing)}")
    falls = [REFERENCE / figures[f"ratio_fall{code}"] for code in range(CODES)]
    rises = [REFERENCE / figures[f"ratio_rise{code}"] for code in range(CODES)]
    hysteresis = [rise - fall for fall, rise in zip(falls, rises)]
    return {
        "tap_trip_error_mv": max(abs(fall - nominal_trip(code)) for code, fall in enumerate(falls)) * 1e3,
        "tap_hysteresis_min_mv": min(hysteresis) * 1e3,
        "tap_hysteresis_max_mv": max(hysteresis) * 1e3,
    }


def main(argv=None):
    path = (argv or [None])[0] or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            figures = measure(parse_figures(handle.read()))
    except (OSError, ValueError) as error:
        print(f"divider_pa: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
