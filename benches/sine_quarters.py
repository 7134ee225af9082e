#!/usr/bin/env python3
"""Run benches/sine.sp once for each quarter of the sine period, in parallel, and print the figures."""

import os
import subprocess
import sys
from pathlib import Path

QUARTERS = 4


def deck(template, quarter, root, header, netlist):
    body = template.split("\n", 1)[1]
    body = body.replace("sine_q0", f"sine_q{quarter}").replace("$ROOT", str(root))
    title = f"* miyodac sine, quarter {quarter} of the period\n"
    return title + f".include {header}\n.include {netlist}\n" + body


def wait(run, failed):
    part, log, process = run
    if process.wait() != 0:
        failed.append(part.name)
    log.close()


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    template = (root / "benches/sine.sp").read_text()

    # one ngspice run, on one thread, for each quarter, at most MIYODAC_JOBS of them at once
    jobs = int(os.environ.get("MIYODAC_JOBS", QUARTERS))
    if jobs < 1:
        print(f"sine_quarters: MIYODAC_JOBS must be 1 or more, got {jobs}", file=sys.stderr)
        return 1
    # included files such as benches/sources.spice name the project root as $ROOT
    environment = os.environ | {"ROOT": str(root)}
    runs, failed = [], []
    for quarter in range(QUARTERS):
        part = folder / f"quarter{quarter}"
        part.mkdir(parents=True, exist_ok=True)
        (part / "run.sp").write_text(deck(template, quarter, root, header, netlist))
        if quarter >= jobs:
            wait(runs[quarter - jobs], failed)
        log = open(part / "run.log", "w")
        runs.append((part, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=part, stdout=log,
                                                 stderr=subprocess.STDOUT, env=environment)))
    for run in runs[max(0, QUARTERS - jobs):]:
        wait(run, failed)

    for part, _, _ in runs:
        text = (part / "run.log").read_text()
        if "rror" in text.replace("OSDI(debug)", ""):
            failed.append(part.name)
    if failed:
        print(f"sine_quarters: ngspice failed in {', '.join(sorted(set(failed)))}", file=sys.stderr)
        return 1

    result = subprocess.run([sys.executable, "-m", "miyodac_measure", "sine_quarters", "--dir", str(folder)],
                            cwd=root)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
