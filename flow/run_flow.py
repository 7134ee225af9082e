#!/usr/bin/env python3
"""Take the decoder through the stock flow into WORK, check it and print its figures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from miyodac_measure.flow import flow_figures, write_manifest  # noqa: E402
from scripts.gen_vectors import sine_codes  # noqa: E402

PLATFORM = "ihp-sg13g2"


def run(command, work, log_name, environment, output=None):
    with open(work / log_name, "w") as log:
        status = subprocess.run(command, cwd=work, env=environment, stdout=output or log,
                                stderr=log if output else subprocess.STDOUT).returncode
    if status != 0:
        raise RuntimeError(f"{command[0]} stopped with status {status}, see {work / log_name}")


def activity_script(codes):
    """Toggles per clock period and time high of every code pin over one period of the sine."""
    lines = []
    for bit in range(8):
        levels = [(code >> bit) & 1 for code in codes]
        toggles = sum(level != levels[index - 1] for index, level in enumerate(levels))
        lines.append(f"set_power_activity -input_ports [get_ports {{code[{bit}]}}] "
                     f"-activity {toggles / len(codes):.4f} -duty {sum(levels) / len(codes):.4f}")
    lines.append("set_power_activity -input_ports [get_ports pd] -activity 0 -duty 0")
    lines.append("set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        print("usage: run_flow.py WORK", file=sys.stderr)
        return 2
    work = Path(sys.argv[1]).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        print(f"run_flow: no stock flow at {flow_home}", file=sys.stderr)
        return 1

    # A fresh work folder, so that no stage is taken over from an older run.
    # Yosys's abc hangs with a long TMPDIR.
    for stale in ("results", "logs", "reports", "objects", "report.txt", "drc.lyrdb", "activity.tcl",
                  "manifest.txt"):
        path = work / stale
        if path.is_dir():
            shutil.rmtree(path)
        elif path.exists():
            path.unlink()
    work.mkdir(parents=True, exist_ok=True)
    environment = os.environ | {"FLOW_HOME": str(flow_home), "TMPDIR": "/tmp",
                                "NUM_CORES": os.environ.get("NUM_CORES", "2")}
    results = work / "results" / PLATFORM / "miyodac_decoder" / "base"

    try:
        # The sources are hashed before the flow starts, so an edit during the run shows as stale
        sources = write_manifest(work, ROOT)

        # stock flow, RTL to routed and filled layout
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
             f"WORK_HOME={work}", "finish"], work, "flow.log", environment)

        # timing, power, port loads and cells, read back from the final database
        (work / "activity.tcl").write_text(activity_script(sine_codes()))
        with open(work / "report.txt", "w") as report:
            run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow/report.tcl")],
                work, "report.log", environment | {"FLOW_RESULTS": str(results),
                                                   "FLOW_ACTIVITY": str(work / "activity.tcl")},
                output=report)

        write_manifest(work, ROOT, sources)
        figures = flow_figures(work)
    except (RuntimeError, ValueError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print("\n".join(f"{name} = {value}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
