import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from miyodac_measure.files import read_table
from miyodac_measure.model import cell_weight

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = ["model/miyodac_model_tb.sv", "model/miyodac_model.sv", "rtl/miyodac_decoder.sv"]
EDGE_NS = 25.05

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    executable = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "miyodac_model_tb", "-o", str(executable)] + SOURCES,
                   cwd=ROOT, check=True)
    return executable


def params_of(path):
    values = {}
    cells = {}
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields and fields[0] == "cell":
            cells[int(fields[1])] = (float(fields[2]), float(fields[3]))
        elif len(fields) == 2 and fields[0] != "dynamic":
            values[fields[0]] = float(fields[1])
    return values, cells


def simulate(model, folder, params, events, stop_ns=40.0, sample_ns=0.5):
    """Run the model on (time_ns, clk, pd, rst_n, code) lines; return the table, or None if it failed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.txt").write_text("\n".join(" ".join(str(value) for value in event) for event in events) + "\n")
    result = subprocess.run(["vvp", "-n", str(model), f"+params={params}", "+stimulus=stimulus.txt",
                             "+out=out.dat", f"+sample_ns={sample_ns}", f"+stop_ns={stop_ns}"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        return None, result.stdout + result.stderr
    return read_table(folder / "out.dat", ("time", "ip", "in")), result.stdout


def clocked(code, pd_at=None, stop_ns=40.0):
    """Reset, then the code from 6 ns, so the cells take it at 15.05 ns; pd rises at pd_at."""
    events = [(0.0, 0, 0, 0, 0), (3.05, 0, 0, 1, 0), (5.05, 1, 0, 1, 0), (6.0, 1, 0, 1, code)]
    edge = 10.05
    while edge < stop_ns:
        clk = round((edge - 5.05) / 5) % 2 == 0
        events.append((edge, int(clk), 0, 1, code))
        edge += 5
    if pd_at is not None:
        events = [(time, clk, int(time >= pd_at), rst, value) for time, clk, _, rst, value in events]
        before = [event for event in events if event[0] < pd_at][-1]
        events.append((pd_at, before[1], 1, 1, code))
        events.sort(key=lambda event: event[0])
    return events


def settled(values, cells, members, side):
    drawn = sum(cells[cell][side] for cell in members)
    conductance = sum(cell_weight(cell) for cell in members) * values["unit_gout_s"]
    return (drawn + conductance * (values["vdda_v"] - values["cell_vout_v"])) / (1 + conductance * values["term_ohm"])


def test_static_code_gives_the_sum_of_its_cells(model, tmp_path):
    # 0x5a: segment 5 turns cells 0 to 4 to outp, b = 1010 cells 16 and 18
    params = CASES / "model_static.params"
    values, cells = params_of(params)
    table, log = simulate(model, tmp_path, params, clocked(0x5A))
    assert table is not None, log
    on = [0, 1, 2, 3, 4, 16, 18]
    off = [cell for cell in range(19) if cell not in on]
    late = table["time"] > 20e-9
    assert np.allclose(table["ip"][late], settled(values, cells, on, 0), rtol=1e-9)
    assert np.allclose(table["in"][late], settled(values, cells, off, 1), rtol=1e-9)


def test_power_down_zeroes_the_outputs(model, tmp_path):
    table, log = simulate(model, tmp_path, CASES / "model_static.params", clocked(0xFF, pd_at=27.0))
    assert table is not None, log
    awake = (table["time"] > 20e-9) & (table["time"] < 27e-9)
    asleep = table["time"] > 27e-9
    assert np.all(table["ip"][awake] > 0.9e-3)
    assert np.all(table["ip"][asleep] == 0) and np.all(table["in"][asleep] == 0)


@pytest.mark.parametrize("drop", ["term_ohm", "cell 7 ", "wake_s", "glitch 4 off n"])
def test_missing_key_fails(model, tmp_path, drop):
    source = CASES / ("model_dynamic.params" if drop.startswith(("wake", "glitch")) else "model_static.params")
    lines = [line for line in source.read_text().splitlines() if not line.startswith(drop)]
    params = tmp_path / "broken.params"
    params.write_text("\n".join(lines) + "\n")
    table, log = simulate(model, tmp_path, params, clocked(0x5A))
    assert table is None and "missing" in log


@pytest.mark.parametrize("line", ["term_ohm 100", "term_ohm 1OO", "cell 3 1e-5", "switch 16 on p 4e-10 1e-10"])
def test_repeated_or_garbled_or_misplaced_line_fails(model, tmp_path, line):
    params = tmp_path / "broken.params"
    params.write_text((CASES / "model_static.params").read_text() + line + "\n")
    table, _ = simulate(model, tmp_path, params, clocked(0x5A))
    assert table is None


def test_missing_params_plusarg_fails(model, tmp_path):
    (tmp_path / "stimulus.txt").write_text("0 0 0 0 0\n")
    result = subprocess.run(["vvp", "-n", str(model), "+stimulus=stimulus.txt", "+out=out.dat",
                             "+sample_ns=1", "+stop_ns=5"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0


def test_switching_cell_area_holds_delay_time_constant_and_glitch(model, tmp_path):
    # Cell 0 turns on at 25.05 ns. The first-order output keeps the area of its input, so the
    # area between ioutp and its final value is -I0 (delay + tau) + glitch charge.
    params = CASES / "model_dynamic.params"
    values, cells = params_of(params)
    events = [(0.0, 0, 0, 0, 0), (3.05, 0, 0, 1, 0), (5.05, 1, 0, 1, 0), (10.05, 0, 0, 1, 0),
              (15.05, 1, 0, 1, 0), (16.0, 1, 0, 1, 16), (20.05, 0, 0, 1, 16), (25.05, 1, 0, 1, 16),
              (30.05, 0, 0, 1, 16)]
    table, log = simulate(model, tmp_path, params, events, stop_ns=34.0, sample_ns=0.001)
    assert table is not None, log
    t, ip = table["time"], table["ip"]
    final = np.mean(ip[(t > 32e-9) & (t < 33e-9)])
    assert final - np.mean(ip[(t > 22e-9) & (t < 25e-9)]) == pytest.approx(cells[0][0], rel=1e-6)
    window = (t > EDGE_NS * 1e-9) & (t < 33e-9)
    area = np.trapezoid(ip[window] - final, t[window])
    expected = -cells[0][0] * (0.4e-9 + values["output_tau_s"]) + 2e-15
    assert area == pytest.approx(expected, rel=0.01)
