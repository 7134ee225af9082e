#!/usr/bin/env python3
"""Spectrum bench: cell currents and the transistor sweep at the sample's seed, then the model on a sine record."""

import os
import subprocess
import sys
from pathlib import Path

from deck_runs import run_decks

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from miyodac_measure.benches import sweep_levels  # noqa: E402
from miyodac_measure.spectrum import model_parameters, read_cells, read_record, sine_codes, spectrum_figures  # noqa: E402

# 41 cycles in 4,096 samples at 100 MS/s is 1.00098 MHz, and 41 is prime to the length
SAMPLES = 4096
CYCLES = 41
MODEL_SOURCES = ("rtl/miyodac_decoder.sv", "model/miyodac_model.sv", "model/miyodac_record_tb.sv")


def deck(template, root, header, netlist):
    title, body = template.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n" + body.replace("$ROOT", str(root))


def run_model(root, folder, name, codes):
    """Clock the codes through the model; return the differential output of each."""
    (folder / f"{name}.codes").write_text("".join(f"{code}\n" for code in codes))
    command = ["vvp", "-n", "record.vvp", "+params=model.params", f"+codes={name}.codes", f"+out={name}.out"]
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text()
    if status != 0 or "FATAL" in text or "ERROR" in text.upper():
        raise RuntimeError(f"the model run {name} failed; see {folder / (name + '.log')}")
    return read_record(folder / f"{name}.out", codes)


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # transistor runs at this seed, one thread each
    decks = {folder / name: deck((root / f"benches/{name}.sp").read_text(), root, header, netlist)
             for name in ("spectrum_cells", "linearity")}
    failed = run_decks(decks, root)
    if failed:
        print(f"spectrum: ngspice failed in {'; '.join(failed)}", file=sys.stderr)
        return 1

    try:
        levels, currents = read_cells(folder / "spectrum_cells/cells.dat")
        parameters, term_ohm, unit_gout = model_parameters(levels, currents)
        (folder / "model.params").write_text("# static model parameters from spectrum_cells at this seed\n" + parameters)
        ip, in_ = sweep_levels(folder / "linearity")

        compile_log = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "miyodac_record_tb", "-o", "record.vvp",
                                      *(str(root / source) for source in MODEL_SOURCES)],
                                     cwd=folder, capture_output=True, text=True)
        if compile_log.returncode != 0:
            raise RuntimeError(f"the model does not compile: {compile_log.stderr.strip()[:300]}")

        codes = sine_codes(SAMPLES, CYCLES)
        sweep = run_model(root, folder, "sweep", list(range(256)))
        record = run_model(root, folder, "sine", codes)
        figures = spectrum_figures(sweep, record, codes, ip - in_)
    except (ValueError, RuntimeError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    full_scale = sum(currents["on_p"])
    figures += [("model_full_scale_ma", full_scale * 1e3), ("term_ohm", term_ohm), ("unit_gout_ns", unit_gout * 1e9)]
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
