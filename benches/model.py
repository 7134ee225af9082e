#!/usr/bin/env python3
"""Model bench: block runs at the corner give the model its laws, then the model and the transistors make the 127 to 128 step."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from deck_runs import run_decks, with_corner  # noqa: E402
from miyodac_measure.benches import STEP_MARKS, marks_of, step_settling  # noqa: E402
from miyodac_measure.files import read_marks, read_table  # noqa: E402
from miyodac_measure.model import (DIRECTIONS, SIDES, WEIGHTS, edge_laws, format_header, output_tau,  # noqa: E402
                                   skew_figures, switching_columns, tail_capacitances, wake_parameters)
from miyodac_measure.spectrum import read_cells, static_parameters  # noqa: E402

# block runs and the transistor step, each a plain deck of benches/
DECKS = {
    "cells": "benches/spectrum_cells.sp",
    "switching": "benches/model_switching.sp",
    "output": "benches/model_output.sp",
    "wake": "benches/model_wake.sp",
    "transistor": "benches/settling.sp",
}
MODEL_SOURCES = ("model/miyodac_model_tb.sv", "model/miyodac_model.sv", "rtl/miyodac_decoder.sv")

# current steps of benches/model_output.sp, and the release of benches/model_wake.sp
OUTPUT_STEPS = {"p": (1e-9, 5e-9), "n": (5e-9, 9e-9)}
WAKE_RELEASE_S = 20.05e-9
WAKE_FINAL = (170e-9, 199.8e-9)

# the model's record, which follows the stimulus of benches/settling.sp, written from before the last step
SAMPLE_NS = 0.005
START_NS = 85.0
STOP_NS = 106.0
CLOCK_EDGE_NS = 5.05
CLOCK_PERIOD_NS = 10.0
RESET_NS = 3.05
CODE_DELAY_NS = 0.05
STEP_EDGE = 9
OUTPUTS = ("p", "n", "diff")


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# Laws from the block runs

def laws(folder, netlist):
    levels, currents = read_cells(folder / "cells" / "cells.dat")
    static = static_parameters(levels, currents)

    table = read_table(folder / "output" / "output.dat", ["time", "i(vprobe_p)", "i(vprobe_n)"])
    taus = {side: output_tau(table["time"], table[f"i(vprobe_{side})"], *OUTPUT_STEPS[side]) for side in SIDES}
    tau = float(np.mean(list(taus.values())))

    table = read_table(folder / "wake" / "wake.dat", ["time", "i(vprobe)"])
    wake, wake_tau = wake_parameters(table["time"], table["i(vprobe)"], WAKE_RELEASE_S,
                                     (WAKE_RELEASE_S + WAKE_FINAL[0], WAKE_RELEASE_S + WAKE_FINAL[1]))

    capacitance = tail_capacitances(netlist)
    table = read_table(folder / "switching" / "switching.dat", switching_columns())
    edges, coupling, smoothing, left = edge_laws(table, tau, capacitance)
    dynamic = {"output_tau_s": tau, "wake_s": wake, "wake_tau_s": wake_tau, "tail_capacitance": capacitance,
               "edges": edges, "coupling": coupling}
    return static, dynamic, {"taus": taus, "smoothing": smoothing, "left": left}


def without_glitch(dynamic):
    quiet = dict(dynamic)
    quiet["edges"] = {key: dict(law, feed_charge=0.0, recovery_charge=0.0) for key, law in dynamic["edges"].items()}
    return quiet


# The model on the step

def read_codes(path):
    """(time, code) of each line of a d_source code file."""
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if len(fields) != 9 or any(bit not in ("0s", "1s") for bit in fields[1:]):
            raise ValueError(f"{path} line {number}: expected a time and 8 bits such as 1s")
        codes.append((float(fields[0]), sum(1 << k for k, bit in enumerate(fields[1:]) if bit == "1s")))
    return codes


def stimulus(root):
    """Input changes of benches/settling.sp: clock, reset and codes at their 50% points."""
    events = [(0.0, "clk", 0), (0.0, "pd", 0), (0.0, "rst_n", 0), (0.0, "code", 0), (RESET_NS, "rst_n", 1)]
    edge = CLOCK_EDGE_NS
    while edge < STOP_NS:
        events += [(edge, "clk", 1), (edge + CLOCK_PERIOD_NS / 2, "clk", 0)]
        edge += CLOCK_PERIOD_NS
    events += [(time * 1e9 + CODE_DELAY_NS, "code", code) for time, code in read_codes(root / "tests/cases/settling.vec")]
    events.sort(key=lambda event: event[0])
    state = {"clk": 0, "pd": 0, "rst_n": 0, "code": 0}
    lines = []
    for time, name, value in events:
        state[name] = value
        lines.append(f"{time:.4f} {state['clk']} {state['pd']} {state['rst_n']} {state['code']}")
    return "\n".join(lines) + "\n"


def step_marks(folder, lsb):
    """The transistor step's windows, at the model's own 10th rising clk edge."""
    edge = (CLOCK_EDGE_NS + STEP_EDGE * CLOCK_PERIOD_NS) * 1e-9
    text = [f"t_edge = {edge:.6e}", f"t_initial0 = {edge - 3e-9:.6e}", f"t_initial1 = {edge:.6e}",
            f"t_final0 = {edge + 7e-9:.6e}", f"t_final1 = {edge + 9.9e-9:.6e}", f"lsb = {lsb:.7e}"]
    (folder / "settling.marks").write_text("\n".join(text) + "\n")


def run_model(root, folder, header, lsb):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "miyodac_model_params.svh").write_text(header)
    (folder / "stimulus.txt").write_text(stimulus(root))
    step_marks(folder, lsb)
    with open(folder / "run.log", "w") as log:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "miyodac_model_tb", "-o",
                                str(folder / "model.vvp")] + [str(root / source) for source in MODEL_SOURCES],
                               stdout=log, stderr=subprocess.STDOUT).returncode
        if built != 0:
            raise ValueError(f"iverilog could not compile the model in {folder.name} (see its run.log)")
        status = subprocess.run(["vvp", "-n", "model.vvp", "+stimulus=stimulus.txt", "+out=settling.dat",
                                 f"+sample_ns={SAMPLE_NS}", f"+start_ns={START_NS}", f"+stop_ns={STOP_NS}"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    if status != 0 or "FATAL" in text or "ERROR" in text:
        raise ValueError(f"the model failed in {folder.name} (see its run.log)")
    return dict(step_settling(folder, "settling", marks_of(folder, "settling", dict.fromkeys(STEP_MARKS, 1))))


def settling_figures(transistor, model, quiet):
    errors = {name: 100 * (model[f"settle_{name}_ns"] - transistor[f"settle_{name}_ns"])
              / transistor[f"settle_{name}_ns"] for name in OUTPUTS}
    figures = [("settling_error_pct", max(abs(error) for error in errors.values()))]
    figures += [(f"settling_error_{name}_pct", errors[name]) for name in OUTPUTS]
    figures += [("model_settle_ns", model["settle_ns"]), ("transistor_settle_ns", transistor["settle_ns"])]
    for name in OUTPUTS:
        figures += [(f"model_settle_{name}_ns", model[f"settle_{name}_ns"]),
                    (f"transistor_settle_{name}_ns", transistor[f"settle_{name}_ns"]),
                    (f"model_settle_{name}_noglitch_ns", quiet[f"settle_{name}_ns"])]
    return figures


def law_figures(static, dynamic, fit):
    edges = dynamic["edges"]
    figures = []
    for weight in WEIGHTS:
        for direction in DIRECTIONS:
            figures.append((f"edge_{weight}_{direction}_ps",
                            np.mean([edges[(weight, direction, side)]["width"] for side in SIDES]) * 1e12))
    for weight in WEIGHTS:
        for side in SIDES:
            charge = np.mean([edges[(weight, direction, side)]["glitch_charge"] for direction in DIRECTIONS])
            figures.append((f"glitch_{weight}_{side}_fc", charge * 1e15))
    coupling = dynamic["coupling"]
    figures += [(f"coupling_{weight}_mv", np.mean([coupling[(weight, direction)]["volts"] for direction in DIRECTIONS]) * 1e3)
                for weight in WEIGHTS]
    figures += [("coupling_smoothing_ps", fit["smoothing"] * 1e12), ("coupling_left_share", fit["left"]),
                ("output_tau_p_ns", fit["taus"]["p"] * 1e9), ("output_tau_n_ns", fit["taus"]["n"] * 1e9),
                ("wake_ns", dynamic["wake_s"] * 1e9), ("wake_tau_ns", dynamic["wake_tau_s"] * 1e9),
                ("term_ohm", static["term_ohm"]), ("unit_gout_ns", static["unit_gout_s"] * 1e9)]
    units = np.array([(ip / weight, in_ / weight) for (ip, in_), weight
                      in zip(static["cells"], [16] * 15 + [1, 2, 4, 8])]).ravel()
    figures += [("cell_spread_pct", 100 * (units.max() - units.min()) / units.mean()), ("unit_ua", units.mean() * 1e6)]
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        decks = {folder / name: with_corner(ROOT / path, ROOT, header, netlist) for name, path in DECKS.items()}
        failed = run_decks(decks, ROOT)
    except (OSError, ValueError) as error:
        fail(error)
    if failed:
        fail(f"ngspice failed in {'; '.join(failed)}")

    try:
        static, dynamic, fit = laws(folder, Path(netlist).read_text())
        transistor = dict(step_settling(folder / "transistor", "settling",
                                        marks_of(folder / "transistor", "settling", dict.fromkeys(STEP_MARKS, 1))))
        lsb = read_marks(folder / "transistor" / "settling.marks", dict.fromkeys(STEP_MARKS, 1))["lsb"]
        title = f"miyodac model parameters at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, from the model bench's block runs"
        model = run_model(ROOT, folder / "model", format_header(title, static, dynamic), lsb)
        quiet = run_model(ROOT, folder / "model_noglitch",
                          format_header(title + ", glitch pulses left out", static, without_glitch(dynamic)), lsb)
        ramps = {key: (0.0, law["step"], law["delay"], law["width"]) for key, law in dynamic["edges"].items()}
    except (OSError, ValueError) as error:
        fail(error)

    figures = settling_figures(transistor, model, quiet) + skew_figures(ramps) + law_figures(static, dynamic, fit)
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
