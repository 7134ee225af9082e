#!/usr/bin/env python3
"""Run benches/sine.sp once for each quarter of the sine period, in parallel, and print the figures."""

import os
import subprocess
import sys
from pathlib import Path

from deck_runs import run_decks

QUARTERS = 4


def deck(template, quarter, root, header, netlist):
    body = template.split("\n", 1)[1]
    body = body.replace("sine_q0", f"sine_q{quarter}").replace("$ROOT", str(root))
    title = f"* miyodac sine, quarter {quarter} of the period\n"
    return title + f".include {header}\n.include {netlist}\n" + body


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    template = (root / "benches/sine.sp").read_text()

    # one ngspice run, on one thread, for each quarter
    parts = {folder / f"quarter{quarter}": deck(template, quarter, root, header, netlist) for quarter in range(QUARTERS)}
    try:
        failed = run_decks(parts, root)
    except ValueError as error:
        print(f"sine_quarters: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"sine_quarters: ngspice failed in {'; '.join(failed)}", file=sys.stderr)
        return 1

    result = subprocess.run([sys.executable, "-m", "miyodac_measure", "sine_quarters", "--dir", str(folder)],
                            cwd=root)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
