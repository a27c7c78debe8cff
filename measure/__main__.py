"""Print a bench's figures as 'name = value' lines for signoff."""

import argparse
import os
import sys

from .figures import BENCHES
from .spectrum import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder with the bench's tables (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        print("measure: no run folder; give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    print(f"measure: reading {arguments.bench} tables in {arguments.dir}", file=sys.stderr)
    try:
        figures = BENCHES[arguments.bench](arguments.dir)
    except MeasureError as error:
        print(f"measure: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
