"""Reset test of the logic on the flow's routed netlist, with the kit's cell models in Icarus."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from eupnea.logic import gate_reset_test  # noqa: E402
from eupnea.waves import MeasureError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="the routed netlist, 6_final.v")
    parser.add_argument("--folder", required=True, help="folder for the compiled test and its logs")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown = gate_reset_test(folder, args.netlist)
    except MeasureError as error:
        print(f"gate_reset: {error}", file=sys.stderr)
        return 1
    print(f"gate_reset_unknown = {unknown}")
    if unknown:
        print(f"gate_reset: {unknown} unknown output bits on the routed netlist, see {folder}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
