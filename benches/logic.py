#!/usr/bin/env python3
"""Compile and run the decoder's logic bench and reset test in Icarus, and print their counts."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from miyodac_measure.model import format_header, ideal_static  # noqa: E402

SOURCES = ("model/miyodac_model.sv", "rtl/miyodac_decoder.sv")

# testbench, then the counts that it prints
BENCHES = {
    "miyodac_logic_tb": ("failures", "checks", "checks_planned"),
    "miyodac_reset_tb": ("reset_unknowns",),
}


def summary(log, name):
    """The count on the log's one 'name = N' line."""
    found = re.findall(rf"^{name} = (.*)$", log, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise ValueError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def enough_checks(counts):
    """A stalled clock or a stimulus cut short makes fewer checks than planned."""
    if counts["checks_planned"] < 1:
        raise ValueError("the logic bench plans no checks")
    if counts["checks"] < counts["checks_planned"]:
        raise ValueError(f"the logic bench made {counts['checks']} checks, "
                         f"fewer than the {counts['checks_planned']} that its stimulus plans")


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
        (folder / "miyodac_model_params.svh").write_text(format_header(
            "ideal cells for the logic benches: no output conductance and no dynamics", ideal_static()))
        for bench, names in BENCHES.items():
            sources = [str(root / "verif" / f"{bench}.sv")] + [str(root / source) for source in SOURCES]
            program = folder / f"{bench}.vvp"
            run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", bench, "-o", str(program)] + sources,
                bench, folder / f"{bench}.compile.log", root)
            log = run(["vvp", "-n", str(program)], bench, folder / f"{bench}.log", folder)
            counts.update((name, summary(log, name)) for name in names)
        enough_checks(counts)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
