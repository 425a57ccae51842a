"""Edge faults of the periods that follow the power-up bench's reset pulse."""

import argparse
import os
import sys

from measure.nodewave import COLUMNS, PERIOD, WaveError, one_period, period_faults, wave_from_file


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/powerup.txt)")
    parser.add_argument("--vin", type=float, help="default: $SIGNOFF_VIN")
    parser.add_argument("--starts", type=float, nargs="+", required=True, help="start of each period in s")
    args = parser.parse_args(argv)
    try:
        path = args.file or os.path.join(os.environ["SIGNOFF_DIR"], "powerup.txt")
        vin = args.vin if args.vin is not None else float(os.environ["SIGNOFF_VIN"])
    except (KeyError, ValueError) as error:
        print(f"powerup: missing input {error}", file=sys.stderr)
        return 2
    try:
        wave = wave_from_file(path, COLUMNS)
        faults = 0
        for start in args.starts:
            count, reasons, notes = period_faults(one_period(wave, start, PERIOD), vin)
            faults += count
            for reason in reasons:
                print(f"powerup: period at {start * 1e9:.0f} ns: edge fault: {reason}")
            for note in notes:
                print(f"powerup: period at {start * 1e9:.0f} ns: not judged: {note}")
    except WaveError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    print(f"edge_faults = {faults}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
