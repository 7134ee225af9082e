#!/usr/bin/env python3
"""Run the four wake decks in parallel and print the figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

from deck_runs import run_decks

CASES = ("clk_high_running", "clk_high_drained", "clk_low_running", "clk_low_drained")
BIAS_PROBES = ("ng", "gt", "pg", "pcas", "link", "link2")


def deck(root, case, header, netlist):
    title, body = (root / f"benches/wake_{case}.sp").read_text().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n" + body.replace("$ROOT", str(root))


def missing_bias_nodes(netlist):
    """Probed nodes that the bias block lacks, so a wrong bias fails before the long runs start."""
    block = re.search(r"^\.subckt\s+miyodac_bias\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not block:
        return list(BIAS_PROBES)
    nodes = set()
    for line in block.group(1).splitlines():
        fields = line.split(";")[0].lower().split()
        if fields and fields[0][0] in "xmrcvle":
            nodes.update(fields[1:])
    return [node for node in BIAS_PROBES if node not in nodes]


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    missing = missing_bias_nodes(Path(netlist).read_text())
    if missing:
        print(f"wake: miyodac_bias has no node {', '.join(missing)}, which the wake bench probes", file=sys.stderr)
        return 1

    # one ngspice run, on one thread, for each case
    try:
        failed = run_decks({folder / case: deck(root, case, header, netlist) for case in CASES}, root)
    except (OSError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"wake: ngspice failed in {'; '.join(failed)}", file=sys.stderr)
        return 1

    result = subprocess.run([sys.executable, "-m", "miyodac_measure", "wake", "--dir", str(folder)], cwd=root)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
