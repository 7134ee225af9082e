#!/usr/bin/env python3
"""Spectrum bench: cell currents, transistor sweep and switching laws at the sample's seed, then the model on a sine record."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from deck_runs import run_decks, with_corner

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from miyodac_measure.benches import sweep_levels  # noqa: E402
from miyodac_measure.bowl import bowl_factors, bowl_static  # noqa: E402
from miyodac_measure.files import read_table  # noqa: E402
from miyodac_measure.model import edge_laws, format_header, output_tau, switching_columns, tail_capacitances  # noqa: E402
from miyodac_measure.signals import endpoint_dnl_inl  # noqa: E402
from miyodac_measure.spectrum import read_cells, read_record, sine_codes, spectrum_figures, static_parameters  # noqa: E402

# 41 cycles in 4,096 samples at 100 MS/s is 1.00098 MHz, and 41 is prime to the length
SAMPLES = 4096
CYCLES = 41
DECKS = ("spectrum_cells", "linearity", "model_switching", "model_output")
MODEL_SOURCES = ("rtl/miyodac_decoder.sv", "model/miyodac_model.sv", "model/miyodac_record_tb.sv")

# current steps of benches/model_output.sp
OUTPUT_STEPS = {"p": (1e-9, 5e-9), "n": (5e-9, 9e-9)}


def parameters(folder, netlist):
    """The model's include at this seed: static cells, output pole and switching laws, no wake."""
    levels, currents = read_cells(folder / "spectrum_cells/cells.dat")
    static = static_parameters(levels, currents)
    table = read_table(folder / "model_output/output.dat", ["time", "i(vprobe_p)", "i(vprobe_n)"])
    tau = float(np.mean([output_tau(table["time"], table[f"i(vprobe_{side})"], *OUTPUT_STEPS[side])
                         for side in ("p", "n")]))
    capacitance = tail_capacitances(netlist)
    table = read_table(folder / "model_switching/switching.dat", switching_columns())
    edges, coupling, _, _ = edge_laws(table, tau, capacitance)
    dynamic = {"output_tau_s": tau, "tail_capacitance": capacitance, "edges": edges, "coupling": coupling}
    return static, dynamic


def run_model(folder, name, codes):
    """Clock the codes through the model; return its settled and mean differential output for each."""
    (folder / f"{name}.codes").write_text("".join(f"{code}\n" for code in codes))
    command = ["vvp", "-n", "record.vvp", f"+codes={name}.codes", f"+out={name}.out"]
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text()
    if status != 0 or "FATAL" in text or "ERROR" in text.upper():
        raise RuntimeError(f"the model run {name} failed; see {folder / (name + '.log')}")
    return read_record(folder / f"{name}.out", codes)


def compile_model(root, folder):
    """The record bench, built in folder with the parameter header written there."""
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "miyodac_record_tb",
                               "-o", "record.vvp", *(str(root / source) for source in MODEL_SOURCES)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"the model does not compile: {compiled.stderr.strip()[:300]}")


def bowl_inl(root, folder, static):
    """Worst static model INL at this seed, every cell scaled by a 1% bowl at its units' places."""
    bowl = folder / "bowl"
    bowl.mkdir(exist_ok=True)
    (bowl / "miyodac_model_params.svh").write_text(
        format_header("static parameters of this seed under a 1% bowl", bowl_static(static, bowl_factors())))
    compile_model(root, bowl)
    sweep, _ = run_model(bowl, "sweep", list(range(256)))
    _, inl, _ = endpoint_dnl_inl(sweep)
    return float(max(abs(inl)))


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # transistor runs at this seed, one thread each
    decks = {folder / name: with_corner(root / f"benches/{name}.sp", root, header, netlist) for name in DECKS}
    failed = run_decks(decks, root)
    if failed:
        print(f"spectrum: ngspice failed in {'; '.join(failed)}", file=sys.stderr)
        return 1

    try:
        static, dynamic = parameters(folder, Path(netlist).read_text())
        title = f"miyodac model parameters of seed {os.environ.get('SIGNOFF_SEED') or 'none'}, from the spectrum bench's block runs"
        (folder / "miyodac_model_params.svh").write_text(format_header(title, static, dynamic))
        ip, in_ = sweep_levels(folder / "linearity")

        compile_model(root, folder)

        codes = sine_codes(SAMPLES, CYCLES)
        sweep, _ = run_model(folder, "sweep", list(range(256)))
        settled, mean = run_model(folder, "sine", codes)
        figures = spectrum_figures(sweep, settled, mean, codes, ip - in_)
        figures.append(("model_bowl_inl_lsb", bowl_inl(root, folder, static)))
    except (ValueError, RuntimeError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    full_scale = sum(ip for ip, _ in static["cells"])
    figures += [("model_full_scale_ma", full_scale * 1e3), ("term_ohm", static["term_ohm"]),
                ("unit_gout_ns", static["unit_gout_s"] * 1e9), ("output_tau_ns", dynamic["output_tau_s"] * 1e9)]
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
