import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from miyodac_measure.files import read_table
from miyodac_measure.model import CELLS, DIRECTIONS, SIDES, WEIGHTS, cell_weight, format_header

ROOT = Path(__file__).resolve().parent.parent
SETTLING = ["model/miyodac_model_tb.sv", "model/miyodac_model.sv", "rtl/miyodac_decoder.sv"]
RECORD = ["model/miyodac_record_tb.sv", "model/miyodac_model.sv", "rtl/miyodac_decoder.sv"]
NS = 1e-9
UNIT = 1e-3 / 255

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def static_cells(spread=0.0):
    """Cells of their weight in units, each p side a little off by spread, so that every cell counts."""
    return {"vdda_v": 1.2, "term_ohm": 100.0, "cell_vout_v": 1.15, "unit_gout_s": 0.0,
            "cells": [(cell_weight(cell) * UNIT * (1 + spread * cell), cell_weight(cell) * UNIT) for cell in range(CELLS)]}


def dynamic_laws(feed=0.0, recovery=0.0, volts=0.0, capacitance=None):
    """Ramps of 100 ps at 400 ps on every edge, pulses of feed and recovery coulombs on the side that turns on."""
    edges = {}
    for weight in WEIGHTS:
        for direction in DIRECTIONS:
            for side in SIDES:
                rising = (side == "p") == (direction == "on")
                edges[(weight, direction, side)] = {
                    "delay": 400e-12, "width": 100e-12, "feed_charge": feed if rising else 0.0,
                    "feed_start": 300e-12, "feed_tau": 50e-12, "recovery_charge": recovery if rising else 0.0,
                    "recovery_start": 450e-12, "recovery_tau": 150e-12}
    coupling = {(weight, direction): {"volts": volts, "first_start": 300e-12, "first_tau": 40e-12,
                                      "second_start": 500e-12, "second_tau": 200e-12}
                for weight in WEIGHTS for direction in DIRECTIONS}
    return {"output_tau_s": 250e-12, "wake_s": 100e-9, "wake_tau_s": 15e-9, "edges": edges, "coupling": coupling,
            "tail_capacitance": np.zeros((CELLS, CELLS)) if capacitance is None else capacitance}


def build(folder, header, sources=SETTLING, top="miyodac_model_tb"):
    """Compile the model with a parameter include; return the program, or None and the log if it fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "miyodac_model_params.svh").write_text(header)
    program = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", top, "-o", str(program)]
                            + [str(ROOT / source) for source in sources], capture_output=True, text=True)
    if result.returncode != 0:
        return None, result.stdout + result.stderr
    return program, ""


def simulate(folder, header, events, stop_ns=40.0, sample_ns=0.5, start_ns=0.0):
    """Run the model on (time_ns, clk, pd, rst_n, code) lines; return the table, or None and the log."""
    program, log = build(folder, header)
    if program is None:
        return None, log
    (folder / "stimulus.txt").write_text("\n".join(" ".join(str(value) for value in event) for event in events) + "\n")
    result = subprocess.run(["vvp", "-n", str(program), "+stimulus=stimulus.txt", "+out=out.dat",
                             f"+sample_ns={sample_ns}", f"+start_ns={start_ns}", f"+stop_ns={stop_ns}"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        return None, result.stdout + result.stderr
    return read_table(folder / "out.dat", ("time", "ip", "in", "qp", "qn")), result.stdout


def clocked(code, pd_at=None, release_at=None, stop_ns=40.0):
    """Reset, then the code from 6 ns, so the cells take it at 15.05 ns; pd rises at pd_at and falls at release_at."""
    events = [(0.0, 0, 0, 0, 0), (3.05, 0, 0, 1, 0), (5.05, 1, 0, 1, 0), (6.0, 1, 0, 1, code)]
    edge = 10.05
    while edge < stop_ns:
        clk = round((edge - 5.05) / 5) % 2 == 0
        events.append((edge, int(clk), 0, 1, code))
        edge += 5
    for at in (pd_at, release_at):
        if at is None:
            continue
        events = [(time, clk, int(pd_at <= time < (release_at or 1e9)), rst, value)
                  for time, clk, _, rst, value in events]
        before = [event for event in events if event[0] < at][-1]
        events.append((at, before[1], int(at == pd_at), 1, code))
        events.sort(key=lambda event: event[0])
    return events


def one_cell_on(stop_ns=34.0):
    """Cell t0 alone turns on at 25.05 ns."""
    return [(0.0, 0, 0, 0, 0), (3.05, 0, 0, 1, 0), (5.05, 1, 0, 1, 0), (10.05, 0, 0, 1, 0),
            (15.05, 1, 0, 1, 0), (16.0, 1, 0, 1, 16), (20.05, 0, 0, 1, 16), (25.05, 1, 0, 1, 16),
            (30.05, 0, 0, 1, 16)]


def settled(static, members, side):
    return sum(static["cells"][cell][side] for cell in members)


def test_static_code_gives_the_sum_of_its_cells(tmp_path):
    # 0x5a: segment 5 turns cells 0 to 4 to outp, b = 1010 cells 16 and 18
    static = static_cells(spread=1e-3)
    table, log = simulate(tmp_path, format_header("test", static), clocked(0x5A))
    assert table is not None, log
    on = [0, 1, 2, 3, 4, 16, 18]
    off = [cell for cell in range(19) if cell not in on]
    late = table["time"] > 20e-9
    assert np.allclose(table["ip"][late], settled(static, on, 0), rtol=1e-9)
    assert np.allclose(table["in"][late], settled(static, off, 1), rtol=1e-9)


def test_output_conductance_lowers_the_drawn_current_as_the_pin_falls(tmp_path):
    # With G on the side, I = (D + G (VDDA - CELL_VOUT)) / (1 + G R)
    static = dict(static_cells(), unit_gout_s=1e-8)
    table, log = simulate(tmp_path, format_header("test", static), clocked(0xFF))
    assert table is not None, log
    drawn = settled(static, range(19), 0)
    conductance = 255 * 1e-8
    expected = (drawn + conductance * 0.05) / (1 + conductance * 100.0)
    assert table["ip"][-1] == pytest.approx(expected, rel=1e-9)
    assert table["ip"][-1] != pytest.approx(drawn, rel=1e-7)


def test_power_down_zeroes_the_outputs(tmp_path):
    table, log = simulate(tmp_path, format_header("test", static_cells()), clocked(0xFF, pd_at=27.0))
    assert table is not None, log
    awake = (table["time"] > 20e-9) & (table["time"] < 27e-9)
    asleep = table["time"] > 27e-9
    assert np.all(table["ip"][awake] > 0.9e-3)
    assert np.all(table["ip"][asleep] == 0) and np.all(table["in"][asleep] == 0)


def test_a_release_without_a_wake_stops_the_run(tmp_path):
    dynamic = dict(dynamic_laws(), wake_s=None, wake_tau_s=None)
    events = clocked(0xFF, pd_at=22.0, release_at=30.0, stop_ns=38.0)
    table, log = simulate(tmp_path, format_header("test", static_cells(), dynamic), events, stop_ns=38.0)
    assert table is None and "no wake" in log


def test_charge_is_the_integral_of_the_current(tmp_path):
    # The trapezoids miss about 1e-19 C at each kink of the output, where a pulse starts,
    # against some 1e-14 C that the pole alone holds back
    header = format_header("test", static_cells(), dynamic_laws(feed=-3e-15, recovery=1e-15))
    table, log = simulate(tmp_path, header, one_cell_on(), stop_ns=34.0, sample_ns=0.001)
    assert table is not None, log
    t = table["time"]
    for current, charge in (("ip", "qp"), ("in", "qn")):
        integral = table[charge][0] + np.concatenate(([0], np.cumsum(0.5 * (table[current][1:] + table[current][:-1])
                                                                     * np.diff(t))))
        assert np.allclose(table[charge], integral, rtol=0, atol=1e-18)


def test_switching_cell_area_holds_delay_time_constant_and_both_pulses(tmp_path):
    # Cell 0 turns on at 25.05 ns. The first-order output keeps the area of its input, so the area
    # between ioutp and its final value is -I0 (delay + tau) + the feedthrough and recovery charges.
    static = static_cells()
    header = format_header("test", static, dynamic_laws(feed=-3e-15, recovery=1e-15))
    table, log = simulate(tmp_path, header, one_cell_on(), stop_ns=34.0, sample_ns=0.001)
    assert table is not None, log
    t, ip = table["time"], table["ip"]
    final = np.mean(ip[(t > 32e-9) & (t < 33e-9)])
    assert final - np.mean(ip[(t > 22e-9) & (t < 25e-9)]) == pytest.approx(static["cells"][0][0], rel=1e-6)
    window = (t > 25.05e-9) & (t < 33e-9)
    area = np.trapezoid(ip[window] - final, t[window])
    expected = -static["cells"][0][0] * (400e-12 + 250e-12) - 2e-15
    assert area == pytest.approx(expected, rel=0.01)


def test_switching_cell_waveform_is_its_law_through_the_pole(tmp_path):
    # An independent Euler integration of ramp and pulses through the 250 ps pole
    static = static_cells()
    header = format_header("test", static, dynamic_laws(feed=-3e-15, recovery=1e-15))
    table, log = simulate(tmp_path, header, one_cell_on(), stop_ns=28.0, sample_ns=0.005, start_ns=24.5)
    assert table is not None, log
    step = 0.1e-12
    x = np.arange(0, 3e-9, step)
    current = static["cells"][0][0]
    drawn = current * np.clip((x - 400e-12) / 100e-12 + 0.5, 0, 1)
    drawn += -3e-15 * np.where(x > 300e-12, np.exp(-(x - 300e-12) / 50e-12) / 50e-12, 0)
    drawn += 1e-15 * np.where(x > 450e-12, np.exp(-(x - 450e-12) / 150e-12) / 150e-12, 0)
    output = np.zeros_like(x)
    for n in range(1, x.size):
        output[n] = output[n - 1] + step / 250e-12 * (drawn[n - 1] - output[n - 1])
    before = settled(static, range(0), 0)
    t = table["time"] - 25.05e-9
    inside = (t > 0) & (t < 2.9e-9)
    expected = before + np.interp(t[inside], x, output)
    assert np.max(np.abs(table["ip"][inside] - expected)) < 2e-3 * current


def test_tail_coupling_moves_the_other_side_by_its_doublet(tmp_path):
    # t0 turns on, and t1, idle on outn, shares 20 fF of tail wire with it: outn carries
    # 20 fF x volts x (first - second) through the pole, and nothing of it on average
    capacitance = np.zeros((CELLS, CELLS))
    capacitance[0, 1] = capacitance[1, 0] = 20e-15
    static = static_cells()
    plain = format_header("test", static, dynamic_laws())
    coupled = format_header("test", static, dynamic_laws(volts=-0.08, capacitance=capacitance))
    runs = []
    for name, header in (("plain", plain), ("coupled", coupled)):
        table, log = simulate(tmp_path / name, header, one_cell_on(), stop_ns=32.0, sample_ns=0.002, start_ns=24.5)
        assert table is not None, log
        runs.append(table)
    t = runs[0]["time"] - 25.05e-9
    difference = runs[1]["in"] - runs[0]["in"]

    def through_pole(start, tau, y):
        y = np.clip(y - start, 0, None)
        return (np.exp(-y / tau) - np.exp(-y / 250e-12)) / (tau - 250e-12)

    expected = 20e-15 * -0.08 * (through_pole(300e-12, 40e-12, t) - through_pole(500e-12, 200e-12, t))
    assert np.max(np.abs(expected)) > 1e-6
    assert np.max(np.abs(difference - expected)) < 1e-3 * np.max(np.abs(expected))
    assert np.max(np.abs(runs[1]["ip"] - runs[0]["ip"])) < 1e-12
    assert runs[1]["qn"][-1] == pytest.approx(runs[0]["qn"][-1], abs=1e-19)


def record(folder, header, codes):
    program, log = build(folder, header, RECORD, "miyodac_record_tb")
    assert program is not None, log
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    result = subprocess.run(["vvp", "-n", str(program), "+codes=codes.txt", "+out=record.out"],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout
    return np.loadtxt(folder / "record.out", ndmin=2)


def test_record_mean_holds_the_delay_the_pole_and_the_pulses(tmp_path):
    # Code 16 after code 0 turns t0 on. Over its period the mean of outp is the settled value less
    # I0 (delay + tau) / T, plus the pulses' charge over T; the settled column is the code's own.
    static = static_cells()
    header = format_header("test", static, dynamic_laws(feed=-3e-15, recovery=1e-15))
    lines = record(tmp_path, header, [0, 16, 16, 0])
    assert lines[:, 0].tolist() == [0, 16, 16, 0]
    current = static["cells"][0][0]
    assert lines[1, 1] == pytest.approx(current, rel=1e-9)
    assert lines[1, 3] == pytest.approx(current - current * 650e-12 / 10e-9 - 2e-15 / 10e-9, rel=1e-6)
    assert lines[2, 3] == pytest.approx(current, rel=1e-9)
    # turning off again, the same delay lets outp keep the current a little longer
    assert lines[3, 3] == pytest.approx(current * 650e-12 / 10e-9, rel=1e-6)


@pytest.mark.parametrize("slip", ["missing", "short", "garbled", "dynamic without laws"])
def test_a_missing_or_broken_include_fails_to_build(tmp_path, slip):
    header = format_header("test", static_cells(), dynamic_laws())
    if slip == "missing":
        header = None
    elif slip == "short":
        header = header.replace("'{" + "6.274509804e-05, " * 1, "'{", 1)
    elif slip == "garbled":
        header = header.replace("localparam real TERM_OHM = 1.000000000e+02;", "localparam real TERM_OHM = 1OO;")
    else:
        header = "\n".join(line for line in header.splitlines() if not line.startswith("real ramp_width"))
    folder = tmp_path / "build"
    folder.mkdir()
    if header is None:
        result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "miyodac_model_tb", "-o",
                                 str(folder / "model.vvp")] + [str(ROOT / source) for source in SETTLING],
                                capture_output=True, text=True)
        assert result.returncode != 0
        return
    assert header != format_header("test", static_cells(), dynamic_laws())
    program, _ = build(folder, header)
    assert program is None


def test_a_ramp_that_starts_before_its_edge_stops_the_run(tmp_path):
    dynamic = dynamic_laws()
    dynamic["edges"][(4, "off", "n")]["delay"] = 40e-12
    table, log = simulate(tmp_path, format_header("test", static_cells(), dynamic), clocked(0x5A))
    assert table is None and "ramp must start after its edge" in log


def test_missing_plusargs_fail(tmp_path):
    program, log = build(tmp_path, format_header("test", static_cells()))
    assert program is not None, log
    (tmp_path / "stimulus.txt").write_text("0 0 0 0 0\n")
    for arguments in (["+out=out.dat", "+sample_ns=1", "+stop_ns=5"],
                      ["+stimulus=stimulus.txt", "+out=out.dat", "+sample_ns=1", "+stop_ns=5", "+start_ns=6"]):
        result = subprocess.run(["vvp", "-n", str(program)] + arguments, cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode != 0 or "FATAL" in result.stdout
