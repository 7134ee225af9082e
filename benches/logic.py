#!/usr/bin/env python3
"""Compile and run the decoder's logic bench and reset test in Icarus, and print their counts."""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ("model/miyodac_model.sv", "rtl/miyodac_decoder.sv")
PARAMETERS = "tests/cases/ideal_model.params"

# testbench, then the count that it prints
BENCHES = {
    "miyodac_logic_tb": "failures",
    "miyodac_reset_tb": "reset_unknowns",
}


def summary(log, name):
    """The count on the log's one 'name = N' line."""
    found = re.findall(rf"^{name} = (.*)$", log, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise ValueError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def echo(bench, text):
    # The prefix keeps the bench's own lines from being read as figures.
    for line in text.splitlines():
        print(f"{bench}: {line}")


def run(command, bench, log, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, check=False)
    text = done.stdout + done.stderr
    log.write_text(text)
    echo(bench, text)
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with status {done.returncode} on {bench}; see {log}")
    return text


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}
    try:
        for bench, name in BENCHES.items():
            sources = [str(root / "verif" / f"{bench}.sv")] + [str(root / source) for source in SOURCES]
            program = folder / f"{bench}.vvp"
            run(["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(program)] + sources,
                bench, folder / f"{bench}.compile.log", root)
            log = run(["vvp", "-n", str(program), f"+params={root / PARAMETERS}"],
                      bench, folder / f"{bench}.log", folder)
            counts[name] = summary(log, name)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
