#!/usr/bin/env python3
"""Model bench: block runs at the corner give the model its parameters, then the model and the transistors make the 127 to 128 step."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from deck_runs import run_decks  # noqa: E402
from miyodac_measure.benches import STEP_MARKS, marks_of, step_settling  # noqa: E402
from miyodac_measure.files import read_marks, read_table  # noqa: E402
from miyodac_measure.model import (CELLS, WEIGHTS, cell_weight, format_params, output_tau,  # noqa: E402
                                   switching_edge, wake_parameters)

ARRAY = "vbn vcas " + " ".join(f"tm{i}" for i in range(15)) + " " + " ".join(f"tb{i}" for i in range(4))
TAILS = [f"tm{i}" for i in range(15)] + [f"tb{i}" for i in range(4)]

# the cells that the 127 to 128 step switches, one of each weight
STEP_CELLS = {16: 7, 8: 18, 4: 17, 2: 16, 1: 15}

# output range of the macro, vdda - 0.135 V to vdda, spanned by the cell sweep
VOUT_OFFSETS = (0.1, 0.05, 0.0)
MIDSCALE_A = 0.5e-3
TAU_STEP_A = 40e-6
GLITCH_BIN_S = 50e-12
GLITCH_BINS = 100
STEP_WINDOWS = (-3e-9, 0.0, 7e-9, 9.9e-9)
WAKE_RELEASE_S = 20e-9
WAKE_FINAL = (170e-9, 200e-9)

# model record
SAMPLE_NS = 0.005
STOP_NS = 106.0
CLOCK_EDGE_NS = 5.05
CLOCK_PERIOD_NS = 10.0
RESET_NS = 3.05
CODE_DELAY_NS = 0.05


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def header_parameter(header, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", header, re.M)
    if len(found) != 1:
        raise ValueError(f"the corner header must set .param {name} once")
    return float(found[0])


def core_wiring(root):
    """Estimated wire capacitors of the core, so the block runs see the same loads."""
    core = (root / "ip/miyodac_core.spice").read_text()
    wiring = {}
    for name, node in (("cwoutp", "outp"), ("cwoutn", "outn"), ("cwclk", "clk")):
        found = re.findall(rf"^{name}\s+{node}\s+vss\s+(\S+)\s*$", core, re.M)
        if len(found) != 1:
            raise ValueError(f"ip/miyodac_core.spice has no single '{name} {node} vss' capacitor")
        wiring[node] = found[0]
    return wiring


def control(saves, table, analysis):
    return f"""
.control
set num_threads=1
save {saves}
{analysis}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {table} {saves}
.endc
.end
"""


def cell_sweep_deck(vdd, vddd):
    """Every cell steered to each side in turn, each output held at three voltages."""
    lines = ["vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", ".include $ROOT/benches/reference.spice",
             "vsupply_ref vddref 0 {vdd}", "xref refout vddref 0 miyodac_reference", "vprobe_ref refout iref 0",
             "xbias iref vbn vcas pd vdda 0 miyodac_bias", "vpd pd 0 0",
             f"xarray {ARRAY} 0 miyodac_array",
             "vvout vo 0 {vdd}", "vvsel selp 0 0", "esel seln vddd selp 0 -1"]
    saves = ["v(vo)", "v(selp)"]
    for cell, tail in enumerate(TAILS):
        lines += [f"xsw{cell} {tail} selp seln op{cell} on{cell} 0 miyodac_switch weight={cell_weight(cell)}",
                  f"vp{cell} vo op{cell} 0", f"vn{cell} vo on{cell} 0"]
        saves += [f"i(vp{cell})", f"i(vn{cell})"]

    # termination at the midscale current
    lines += ["xterm vdda tterm 0 miyodac_term", f"iterm tterm 0 {MIDSCALE_A}"]
    saves.append("v(tterm)")
    low, high = vdd - VOUT_OFFSETS[0], vdd - VOUT_OFFSETS[-1]
    step = VOUT_OFFSETS[0] - VOUT_OFFSETS[1]
    analysis = f"dc vvout {low:.6f} {high + step / 10:.6f} {step:.6f} vvsel 0 {vddd:.6f} {vddd:.6f}"
    return "\n".join(lines), control(" ".join(saves), "cells.dat", analysis)


def switching_deck(wiring):
    """One cell of each weight switched by its own driver from the real clock, outputs held.

    The 16-unit cell turns on when the binary cells turn off, as in the 127 to
    128 step, and the next clock edge turns them back.
    """
    lines = [".model code_sequence d_source(input_file=\"$ROOT/tests/cases/settling.vec\")",
             ".param cref=0.2p", ".include $ROOT/benches/sources.spice", "vpd pdsrc 0 0",
             "xbias iref vbn vcas pd vdda 0 miyodac_bias", f"xarray {ARRAY} 0 miyodac_array",
             f"cwclk clk 0 {wiring['clk']}", "vhold vo 0 {vdd-0.05}",
             # d changes 0.2 ns after each falling clk edge, like the decoder's register
             "vdon don 0 pulse(0 {vddd} 10.2n 100p 100p 9.9n 20n)",
             "vdoff doff 0 pulse({vddd} 0 10.2n 100p 100p 9.9n 20n)"]
    stepped = set(STEP_CELLS.values())
    saves = ["v(clk)"]
    for cell, tail in enumerate(TAILS):
        weight = cell_weight(cell)
        if cell not in stepped:
            gates = "vddd 0" if cell < 7 else "0 vddd"
            lines.append(f"xsw{cell} {tail} {gates} vo vo 0 miyodac_switch weight={weight}")
            continue
        data = "don" if weight == 16 else "doff"
        lines += [f"xdrv{cell} {data} clk pd gp{cell} gn{cell} vddd 0 miyodac_driver",
                  f"xsw{cell} {tail} gp{cell} gn{cell} op{cell} on{cell} 0 miyodac_switch weight={weight}",
                  f"vp{cell} vo op{cell} 0", f"vn{cell} vo on{cell} 0"]
        if weight < 16:
            lines.append(f"xdum{cell} 0 gp{cell} gn{cell} 0 0 0 miyodac_switch weight={16 - weight}")
        saves += [f"i(vp{cell})", f"i(vn{cell})"]
    return "\n".join(lines), control(" ".join(saves), "switching.dat", "tran 50p 35n")


def output_deck(wiring):
    """Both terminations with their loads and every switch drain at code 128, and a current step on each."""
    lines = [".model code_sequence d_source(input_file=\"$ROOT/tests/cases/settling.vec\")",
             ".param cref=0.2p", ".include $ROOT/benches/sources.spice", "vpd pdsrc 0 0",
             "xbias iref vbn vcas pd vdda 0 miyodac_bias", f"xarray {ARRAY} 0 miyodac_array",
             "vprobe_p vdda tp 0", "vprobe_n vdda tn 0",
             "xtermp tp outp 0 miyodac_term", "xtermn tn outn 0 miyodac_term",
             "cloadp outp 0 2p", "cloadn outn 0 2p",
             f"cwoutp outp 0 {wiring['outp']}", f"cwoutn outn 0 {wiring['outn']}",
             f"istepp outp 0 pulse(0 {TAU_STEP_A} 1n 10p 10p 20n 40n)",
             f"istepn outn 0 pulse(0 {TAU_STEP_A} 5n 10p 10p 20n 40n)"]
    for cell, tail in enumerate(TAILS):
        gates = "vddd 0" if cell < 8 else "0 vddd"
        lines.append(f"xsw{cell} {tail} {gates} outp outn 0 miyodac_switch weight={cell_weight(cell)}")
    return "\n".join(lines), control("i(vprobe_p) i(vprobe_n)", "output.dat", "tran 10p 9n")


def wake_deck():
    """Bias and array released from power-down, every cell steered to a held outp."""
    lines = [".model code_sequence d_source(input_file=\"$ROOT/tests/cases/settling.vec\")",
             ".param cref=0.2p", ".include $ROOT/benches/sources.spice",
             f"vpd pdsrc 0 pwl(0 {{vddd}} {WAKE_RELEASE_S} {{vddd}} {WAKE_RELEASE_S + 0.1e-9} 0)",
             "xbias iref vbn vcas pd vdda 0 miyodac_bias", f"xarray {ARRAY} 0 miyodac_array",
             "vhold hold 0 {vdd-0.05}", "vprobe hold vo 0"]
    for cell, tail in enumerate(TAILS):
        lines.append(f"xsw{cell} {tail} vddd 0 vo vo 0 miyodac_switch weight={cell_weight(cell)}")
    stop = WAKE_RELEASE_S + WAKE_FINAL[1]
    return "\n".join(lines), control("i(vprobe)", "wake.dat", f"tran 0.5n {stop:.4g}")


def transistor_deck(root):
    text = (root / "benches/settling.sp").read_text()
    return text.split("\n", 1)[1].replace("$ROOT", str(root))


def decks(root, header, netlist, vdd, vddd):
    wiring = core_wiring(root)
    bodies = {
        "cells": ("cell currents and output conductance, switches held", cell_sweep_deck(vdd, vddd)),
        "switching": ("one cell of each weight switched from the clock", switching_deck(wiring)),
        "output": ("termination current steps at code 128", output_deck(wiring)),
        "wake": ("bias and array released from power-down", wake_deck()),
    }
    texts = {"transistor": (f"* miyodac model bench: the transistor 127 to 128 step\n"
                            f".include {header}\n.include {netlist}\n" + transistor_deck(root))}
    for name, (title, (body, tail)) in bodies.items():
        texts[name] = (f"* miyodac model block run: {title}\n.include {header}\n.include {netlist}\n"
                       + body.replace("$ROOT", str(root)) + tail)
    return texts


# Parameters from the block runs

def cell_parameters(folder, vdd, vddd):
    table = read_table(folder / "cells.dat", ["v(vo)", "v(selp)", "v(tterm)"]
                       + [f"i(v{side}{cell})" for cell in range(CELLS) for side in "pn"])
    vout, select = table["v(vo)"], table["v(selp)"]

    def point(offset, steered_p):
        level = vddd if steered_p else 0.0
        found = np.flatnonzero((np.abs(vout - (vdd - offset)) < 1e-6) & (np.abs(select - level) < 1e-6))
        if found.size != 1:
            raise ValueError(f"cells.dat has {found.size} points at vout = vdd - {offset} V, gates at {level} V")
        return found[0]

    middle = VOUT_OFFSETS[1]
    cells, conductance = [], 0.0
    for cell in range(CELLS):
        ip = table[f"i(vp{cell})"]
        in_ = table[f"i(vn{cell})"]
        cells.append((ip[point(middle, True)], in_[point(middle, False)]))
        span = VOUT_OFFSETS[0] - VOUT_OFFSETS[-1]
        conductance += (ip[point(VOUT_OFFSETS[-1], True)] - ip[point(VOUT_OFFSETS[0], True)]) / span
        conductance += (in_[point(VOUT_OFFSETS[-1], False)] - in_[point(VOUT_OFFSETS[0], False)]) / span
    units = sum(cell_weight(cell) for cell in range(CELLS))
    term = (vdd - table["v(tterm)"][point(middle, True)]) / MIDSCALE_A
    if term <= 0:
        raise ValueError("the termination shows no drop at the midscale current")
    return {"vdda_v": vdd, "term_ohm": term, "cell_vout_v": vdd - middle,
            "unit_gout_s": conductance / (2 * units), "cells": cells}


def rising_edges(t, y, level):
    above = y > level
    k = np.flatnonzero(~above[:-1] & above[1:])
    return t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k])


def edge_parameters(folder, vddd):
    """Ramp and glitch of each weight, direction and side, from the edges at 15 ns and 25 ns."""
    names = [f"i(v{side}{cell})" for cell in STEP_CELLS.values() for side in "pn"]
    table = read_table(folder / "switching.dat", ["time", "v(clk)"] + names)
    t = table["time"]
    edges = rising_edges(t, table["v(clk)"], 0.5 * vddd)
    if edges.size < 3:
        raise ValueError(f"switching.dat holds {edges.size} rising clk edges, and the bench needs 3")
    found = {}
    # the second edge turns the 16-unit cell on and the binary cells off, the third the reverse
    for number, edge in ((1, edges[1]), (2, edges[2])):
        windows = ((edge + STEP_WINDOWS[0], edge + STEP_WINDOWS[1]), (edge + STEP_WINDOWS[2], edge + STEP_WINDOWS[3]))
        for weight, cell in STEP_CELLS.items():
            direction = "on" if (weight == 16) == (number == 1) else "off"
            for side in "pn":
                _, _, delay, width, charges = switching_edge(
                    t, table[f"i(v{side}{cell})"], edge, *windows, GLITCH_BIN_S, GLITCH_BINS)
                found[(weight, direction, side)] = (delay, width, charges)
    return found


def dynamic_parameters(folder, vddd):
    table = read_table(folder / "output" / "output.dat", ["time", "i(vprobe_p)", "i(vprobe_n)"])
    t = table["time"]
    taus = (output_tau(t, table["i(vprobe_p)"], 1e-9, 5e-9), output_tau(t, table["i(vprobe_n)"], 5e-9, 9e-9))

    table = read_table(folder / "wake" / "wake.dat", ["time", "i(vprobe)"])
    release = WAKE_RELEASE_S + 0.05e-9
    wake, wake_tau = wake_parameters(table["time"], table["i(vprobe)"], release,
                                     (release + WAKE_FINAL[0], release + WAKE_FINAL[1] - 0.1e-9))
    return {"output_tau_s": sum(taus) / 2, "wake_s": wake, "wake_tau_s": wake_tau,
            "glitch_bin_s": GLITCH_BIN_S, "edges": edge_parameters(folder / "switching", vddd)}, taus


# The model on the step

def read_codes(path):
    """(time, code) of each line of a d_source code file, code0 first."""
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


def model_step_marks(folder):
    """The same marks as the transistor step, at the model's 10th rising clk edge."""
    edge = (CLOCK_EDGE_NS + 9 * CLOCK_PERIOD_NS) * 1e-9
    transistor = read_marks(folder.parent / "transistor" / "settling.marks", dict.fromkeys(STEP_MARKS, 1))
    text = [f"t_edge = {edge:.6e}", f"t_initial0 = {edge + STEP_WINDOWS[0]:.6e}", f"t_initial1 = {edge:.6e}",
            f"t_final0 = {edge + STEP_WINDOWS[2]:.6e}", f"t_final1 = {edge + STEP_WINDOWS[3]:.6e}",
            f"lsb = {transistor['lsb']:.7e}"]
    (folder / "settling.marks").write_text("\n".join(text) + "\n")


def run_model(root, folder, executable, params):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.params").write_text(params)
    (folder / "stimulus.txt").write_text(stimulus(root))
    model_step_marks(folder)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["vvp", "-n", str(executable), "+params=model.params", "+stimulus=stimulus.txt",
                                 "+out=settling.dat", f"+sample_ns={SAMPLE_NS}", f"+stop_ns={STOP_NS}"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    if status != 0 or "FATAL" in text or "ERROR" in text:
        raise ValueError(f"the model failed in {folder.name} (see its run.log)")


def without_glitch(dynamic):
    quiet = dict(dynamic)
    quiet["edges"] = {key: (delay, width, np.zeros_like(charges))
                      for key, (delay, width, charges) in dynamic["edges"].items()}
    return quiet


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_path = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    try:
        header = Path(header_path).read_text()
        vdd, vddd = header_parameter(header, "vdd"), header_parameter(header, "vddd")
        texts = decks(ROOT, header_path, netlist_path, vdd, vddd)
    except (OSError, ValueError) as error:
        fail(error)

    # the model compiles while the block runs go
    executable = folder / "model.vvp"
    compile_log = folder / "compile.log"
    with ThreadPoolExecutor(max_workers=1) as pool:
        build = pool.submit(subprocess.run, ["iverilog", "-g2012", "-Wall", "-s", "miyodac_model_tb", "-o",
                                             str(executable), "model/miyodac_model_tb.sv",
                                             "model/miyodac_model.sv", "rtl/miyodac_decoder.sv"],
                            cwd=ROOT, capture_output=True, text=True)
        try:
            failed = run_decks({folder / name: text for name, text in texts.items()}, ROOT)
        except ValueError as error:
            fail(error)
        compiled = build.result()
    compile_log.write_text(compiled.stdout + compiled.stderr)
    if failed:
        fail(f"ngspice failed in {'; '.join(failed)}")
    if compiled.returncode != 0:
        fail(f"iverilog could not compile the model (see {compile_log})")

    try:
        static = cell_parameters(folder / "cells", vdd, vddd)
        dynamic, taus = dynamic_parameters(folder, vddd)
        runs = {"model": format_params(static, dynamic), "model_noglitch": format_params(static, without_glitch(dynamic))}
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            for job in [pool.submit(run_model, ROOT, folder / name, executable, params) for name, params in runs.items()]:
                job.result()
        transistor = dict(step_settling(folder / "transistor", "settling",
                                        marks_of(folder / "transistor", "settling", dict.fromkeys(STEP_MARKS, 1))))
        model = dict(step_settling(folder / "model", "settling",
                                   marks_of(folder / "model", "settling", dict.fromkeys(STEP_MARKS, 1))))
        quiet = dict(step_settling(folder / "model_noglitch", "settling",
                                   marks_of(folder / "model_noglitch", "settling", dict.fromkeys(STEP_MARKS, 1))))
    except (OSError, ValueError) as error:
        fail(error)

    figures = [("settling_error_pct", 100 * abs(model["settle_ns"] - transistor["settle_ns"]) / transistor["settle_ns"]),
               ("model_settle_ns", model["settle_ns"]), ("transistor_settle_ns", transistor["settle_ns"]),
               ("model_settle_noglitch_ns", quiet["settle_ns"]),
               ("model_settle_p_ns", model["settle_p_ns"]), ("model_settle_n_ns", model["settle_n_ns"]),
               ("transistor_settle_p_ns", transistor["settle_p_ns"]),
               ("transistor_settle_n_ns", transistor["settle_n_ns"]),
               ("model_settle_diff_ns", model["settle_diff_ns"]),
               ("transistor_settle_diff_ns", transistor["settle_diff_ns"])]

    # components
    edges = dynamic["edges"]
    for weight in WEIGHTS:
        delay = np.mean([edges[(weight, direction, side)][0] for direction in ("on", "off") for side in "pn"])
        figures.append((f"delay_{weight}_ns", delay * 1e9))
    reference = np.mean([edges[(16, direction, side)][0] for direction in ("on", "off") for side in "pn"])
    skews = [np.mean([edges[(weight, direction, side)][0] for direction in ("on", "off") for side in "pn"]) - reference
             for weight in WEIGHTS[1:]]
    figures.append(("skew_ps", max(skews, key=abs) * 1e12))
    for weight in WEIGHTS:
        for direction in ("on", "off"):
            figures.append((f"edge_{weight}_{direction}_ps",
                            np.mean([edges[(weight, direction, side)][1] for side in "pn"]) * 1e12))
    for weight in WEIGHTS:
        for side in "pn":
            charge = sum(np.sum(edges[(weight, direction, side)][2]) for direction in ("on", "off")) / 2
            figures.append((f"glitch_{weight}_{side}_fc", charge * 1e15))
    figures += [("output_tau_p_ns", taus[0] * 1e9), ("output_tau_n_ns", taus[1] * 1e9),
                ("wake_ns", dynamic["wake_s"] * 1e9), ("wake_tau_ns", dynamic["wake_tau_s"] * 1e9),
                ("term_ohm", static["term_ohm"]), ("unit_gout_ns", static["unit_gout_s"] * 1e9)]
    units = [(ip / cell_weight(cell), in_ / cell_weight(cell)) for cell, (ip, in_) in enumerate(static["cells"])]
    unit = np.array(units).ravel()
    figures.append(("cell_spread_pct", 100 * (unit.max() - unit.min()) / unit.mean()))
    figures.append(("unit_ua", unit.mean() * 1e6))
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
