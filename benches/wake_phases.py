#!/usr/bin/env python3
"""Run benches/wake.sp with the release in the high and in the low phase of clk, in parallel, and print the figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

from deck_runs import run_decks

# release times, 2.5 ns after a rising and after a falling edge of clk
RELEASES = {"clk_high": "357.5n", "clk_low": "362.5n"}
RELEASE_LINE = re.compile(r"^\.param release=\S+$", re.M)
BIAS_PROBES = ("ng", "pg", "pcas")


def deck(template, phase, root, header, netlist):
    title, body = template.split("\n", 1)
    if len(RELEASE_LINE.findall(body)) != 1:
        raise ValueError("benches/wake.sp needs exactly one '.param release=' line")
    body = RELEASE_LINE.sub(f".param release={RELEASES[phase]}", body).replace("$ROOT", str(root))
    return f"{title}, release with {phase.replace('_', ' ')}\n.include {header}\n.include {netlist}\n" + body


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
    template = (root / "benches/wake.sp").read_text()
    missing = missing_bias_nodes(Path(netlist).read_text())
    if missing:
        print(f"wake_phases: miyodac_bias has no node {', '.join(missing)}, which the wake bench probes",
              file=sys.stderr)
        return 1

    # one ngspice run, on one thread, for each phase
    try:
        failed = run_decks({folder / phase: deck(template, phase, root, header, netlist) for phase in RELEASES}, root)
    except ValueError as error:
        print(f"wake_phases: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"wake_phases: ngspice failed in {'; '.join(failed)}", file=sys.stderr)
        return 1

    result = subprocess.run([sys.executable, "-m", "miyodac_measure", "wake", "--dir", str(folder)], cwd=root)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
