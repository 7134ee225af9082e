"""python3 -m miyodac_measure BENCH [--dir DIR]"""

import argparse
import os
import sys

from .benches import BENCHES


class Parser(argparse.ArgumentParser):
    # A usage error is a failed measurement too, so it gets status 1 and one line
    def error(self, message):
        fail(message)


def fail(message):
    print(f"miyodac_measure: {' '.join(str(message).split())}", file=sys.stderr)
    sys.exit(1)


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return format(value + 0.0, ".6g")


def main(argv=None):
    parser = Parser(prog="python3 -m miyodac_measure",
                    description="Print the figures of one bench run as 'name = value' lines.")
    parser.add_argument("bench", help=", ".join(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)

    if arguments.bench not in BENCHES:
        fail(f"unknown bench '{arguments.bench}' (known: {', '.join(BENCHES)})")
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR") or "."
    if not os.path.isdir(folder):
        fail(f"{arguments.bench}: run folder {folder} does not exist")

    try:
        figures = BENCHES[arguments.bench](folder)
    except Exception as error:
        fail(f"{arguments.bench}: {error}")

    print("\n".join(f"{name} = {format_value(value)}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
