import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from miyodac_measure.signals import sfdr_dbc

ROOT = Path(__file__).resolve().parent.parent
RC_CASE = ROOT / "tests" / "cases" / "measure_settling_rc"
NS = 1e-9
FULL_SCALE = 1e-3
LSB = 2 * FULL_SCALE / 255


def write_dat(folder, bench, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "  ".join(f"{name:<14}" for name in names)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) for row in rows]
    (folder / f"{bench}.dat").write_text("\n".join(lines) + "\n")


def write_marks(folder, bench, marks):
    lines = [f"{name} = " + " ".join(f"{value:.10g}" for value in np.atleast_1d(values))
             for name, values in marks]
    (folder / f"{bench}.marks").write_text("\n".join(lines) + "\n")


def run(bench, folder=None, signoff_dir=None, cwd=ROOT):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", "miyodac_measure", bench]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, check=False)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name not in values, line
        values[name] = float(value)
    return values


def refused(result, *words):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1, result.stderr
    for word in words:
        assert word in result.stderr
    return result.stderr


def split(d):
    """Termination currents whose difference is d."""
    return {"ip": FULL_SCALE / 2 + d / 2, "in": FULL_SCALE / 2 - d / 2}


def uneven_grid(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    t = np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))
    t[-1] = stop
    return t


def exponential(t, start_time, tau, start, end):
    return end + (start - end) * np.exp(-np.clip(t - start_time, 0, None) / tau)


# linearity

def write_linearity(folder, errors, order_seed=7):
    codes = np.arange(256)
    ip = codes / 255 * FULL_SCALE + np.asarray(errors) * LSB
    in_ = (255 - codes) / 255 * FULL_SCALE
    order = np.random.default_rng(order_seed).permutation(256)
    write_dat(folder, "linearity", {"code": codes[order], "ip": ip[order], "in": in_[order]})


def test_linearity_largest_step_first(tmp_path):
    errors = np.zeros(256)
    errors[100:128] = 0.3
    errors[128:150] = 0.05
    errors[150:200] = 0.1
    write_linearity(tmp_path, errors)
    result = figures(run("linearity", tmp_path))
    assert list(result) == ["dnl_lsb", "inl_lsb", "dnl_mid_lsb", "inl_mid_lsb", "lsb_ua"]
    assert result["dnl_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert result["inl_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert result["dnl_mid_lsb"] == pytest.approx(-0.25, abs=1e-4)
    assert result["inl_mid_lsb"] == pytest.approx(0.05, abs=1e-4)
    assert result["lsb_ua"] == pytest.approx(7.843137, abs=1e-5)


def test_linearity_largest_step_last(tmp_path):
    errors = np.zeros(256)
    errors[50:128] = 0.1
    errors[128:200] = -0.05
    errors[200:254] = 0.2
    errors[254] = -0.2
    write_linearity(tmp_path, errors, order_seed=8)
    result = figures(run("linearity", tmp_path))
    assert result["dnl_lsb"] == pytest.approx(0.4, abs=1e-4)
    assert result["inl_lsb"] == pytest.approx(0.2, abs=1e-4)
    assert result["dnl_mid_lsb"] == pytest.approx(-0.15, abs=1e-4)
    assert result["inl_mid_lsb"] == pytest.approx(-0.05, abs=1e-4)


@pytest.mark.parametrize("fault, words", [
    ("gap", "missing [77]"),
    ("repeat", "repeated [77]"),
    ("half code", "77.5"),
    ("code 256", "256"),
    ("nan", "nan"),
    ("flat", "span"),
])
def test_linearity_refuses_bad_sweep(tmp_path, fault, words):
    codes = np.arange(256.0)
    ip = codes / 255 * FULL_SCALE
    in_ = (255 - codes) / 255 * FULL_SCALE
    if fault == "gap":
        codes, ip, in_ = np.delete(codes, 77), np.delete(ip, 77), np.delete(in_, 77)
    elif fault == "repeat":
        codes[78] = 77
    elif fault == "half code":
        codes[77] = 77.5
    elif fault == "code 256":
        codes[255] = 256
    elif fault == "flat":
        ip, in_ = ip * 0, in_ * 0
    write_dat(tmp_path, "linearity", {"code": codes, "ip": ip, "in": in_})
    if fault == "nan":
        path = tmp_path / "linearity.dat"
        lines = path.read_text().splitlines()
        lines[50] = " 4.90000000e+01  nan  0.0"
        path.write_text("\n".join(lines) + "\n")
    refused(run("linearity", tmp_path), words)


def test_linearity_refuses_missing_column_and_file(tmp_path):
    codes = np.arange(256)
    write_dat(tmp_path, "linearity", {"code": codes, "ip": codes / 255 * FULL_SCALE})
    refused(run("linearity", tmp_path), "no column 'in'")
    (tmp_path / "linearity.dat").unlink()
    refused(run("linearity", tmp_path), "missing")


# settling

def test_settling_of_ngspice_single_pole_step():
    result = figures(run("settling", RC_CASE))
    assert list(result) == ["settle_ns", "step_lsb", "peak_lsb"]
    assert result["settle_ns"] == pytest.approx(0.5 * math.log(64), abs=0.005)
    assert result["step_lsb"] == pytest.approx(32, abs=0.01)
    assert result["peak_lsb"] == pytest.approx(32, abs=0.01)


SETTLING_MARKS = [("t_edge", 10 * NS), ("t_initial0", 2 * NS), ("t_initial1", 8 * NS),
                  ("t_final0", 15 * NS), ("t_final1", 20 * NS), ("lsb", LSB)]


def write_ringing_step(folder, levels, marks=SETTLING_MARKS):
    t = np.array([0, 10, 11, 12, 13, 14, 20]) * NS
    write_dat(folder, "settling", {"time": t, **split(np.asarray(levels) * LSB)})
    write_marks(folder, "settling", marks)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_ringing_step_in_both_directions(tmp_path, sign):
    # Falls from +5 to -5 LSB, rings to -7, -4 and -5.6, and last leaves the band at -5.5 LSB
    write_ringing_step(tmp_path, sign * np.array([5, 5, -7, -4, -5.6, -5, -5]))
    result = figures(run("settling", tmp_path))
    assert result["settle_ns"] == pytest.approx(3 + 0.1 / 0.6, abs=1e-4)
    assert result["step_lsb"] == pytest.approx(-10 * sign, abs=1e-4)
    assert result["peak_lsb"] == pytest.approx(10, abs=1e-4)


def test_settling_ignores_a_glitch_before_t_edge(tmp_path):
    # A glitch of 20 LSB between the initial window and the edge counts for neither figure
    t = np.array([0, 8.5, 9, 9.5, 10, 11, 12, 13, 14, 20]) * NS
    levels = np.array([5, 5, 25, 5, 5, -7, -4, -5.6, -5, -5])
    write_dat(tmp_path, "settling", {"time": t, **split(levels * LSB)})
    write_marks(tmp_path, "settling", SETTLING_MARKS)
    result = figures(run("settling", tmp_path))
    assert result["settle_ns"] == pytest.approx(3 + 0.1 / 0.6, abs=1e-4)
    assert result["step_lsb"] == pytest.approx(-10, abs=1e-4)
    assert result["peak_lsb"] == pytest.approx(10, abs=1e-4)


def test_settling_counts_from_t_edge(tmp_path):
    marks = [("t_edge", 9 * NS)] + SETTLING_MARKS[1:]
    write_ringing_step(tmp_path, [5, 5, -7, -4, -5.6, -5, -5], marks)
    assert figures(run("settling", tmp_path))["settle_ns"] == pytest.approx(4 + 0.1 / 0.6, abs=1e-4)


@pytest.mark.parametrize("levels, marks, words", [
    ([5, 5, -7, -4, -5.6, -5, -3], SETTLING_MARKS, "final window"),
    ([5, 5, 5.2, 4.9, 5, 5, 5], SETTLING_MARKS, "no step"),
    ([5, 5, -7, -4, -5.6, -5, -5], [("t_initial0", -1 * NS) if name == "t_initial0" else (name, value)
                                    for name, value in SETTLING_MARKS], "initial window"),
    ([5, 5, -7, -4, -5.6, -5, -5], [("t_final1", 21 * NS) if name == "t_final1" else (name, value)
                                    for name, value in SETTLING_MARKS], "final window"),
    ([5, 5, -7, -4, -5.6, -5, -5], [("t_final0", 9.5 * NS) if name == "t_final0" else (name, value)
                                    for name, value in SETTLING_MARKS], "t_edge"),
    ([5, 5, -7, -4, -5.6, -5, -5], SETTLING_MARKS[:-1], "no mark 'lsb'"),
    ([5, 5, -7, -4, -5.6, -5, -5], SETTLING_MARKS[:-1] + [("lsb", -LSB)], "positive"),
])
def test_settling_refuses(tmp_path, levels, marks, words):
    write_ringing_step(tmp_path, levels, marks)
    refused(run("settling", tmp_path), words)


def test_settling_refuses_a_signal_that_never_settles(tmp_path):
    t = np.linspace(0, 20, 201) * NS
    d = np.where(t > 10 * NS, 0.4 * LSB * (t - 10 * NS) / NS, 0.0)
    write_dat(tmp_path, "settling", {"time": t, **split(d)})
    write_marks(tmp_path, "settling", SETTLING_MARKS)
    refused(run("settling", tmp_path), "final window")


def test_settling_refuses_garbled_records(tmp_path):
    write_ringing_step(tmp_path, [5, 5, -7, -4, -5.6, -5, -5])
    path = tmp_path / "settling.dat"
    good = path.read_text()

    path.write_text(good.replace("1.10000000e-08", "1.40000000e-08"))
    refused(run("settling", tmp_path), "increasing")
    path.write_text(good.replace(" time ", " t    "))
    refused(run("settling", tmp_path), "no column 'time'")
    path.write_text(good + " 2.1e-08  5e-04\n")
    refused(run("settling", tmp_path), "fields")
    (tmp_path / "settling.marks").unlink()
    path.write_text(good)
    refused(run("settling", tmp_path), "settling.marks is missing")


# wake

WAKE_MARKS = [("t_release", 20 * NS), ("t_final0", 300 * NS), ("t_final1", 400 * NS), ("lsb", LSB)]
RELEASE = 20 * NS


def wake_record(t):
    return {
        "time": t,
        "ip": exponential(t, RELEASE, 25 * NS, 0.0, FULL_SCALE),
        "in": np.zeros_like(t),
        "iref": exponential(t, RELEASE, 10 * NS, 0.0, 0.6),
        "pgate": exponential(t, RELEASE, 8 * NS, 1.2, 0.45),
        "vcas": np.full_like(t, 0.8),
        "vbn": exponential(t, RELEASE, 15 * NS, 0.0, 0.5),
    }


def test_wake_of_each_signal(tmp_path):
    t = uneven_grid(400 * NS, 6000)
    write_dat(tmp_path, "wake", wake_record(t))
    write_marks(tmp_path, "wake", WAKE_MARKS)
    result = figures(run("wake", tmp_path))
    assert list(result) == ["wake_ns", "iref_ns", "pgate_ns", "vcas_ns", "vbn_ns"]
    assert result["wake_ns"] == pytest.approx(25 * math.log(127.5), abs=0.05)
    assert result["iref_ns"] == pytest.approx(10 * math.log(1000), abs=0.05)
    assert result["pgate_ns"] == pytest.approx(8 * math.log(0.75 / 0.00045), abs=0.05)
    assert result["vcas_ns"] == 0.0
    assert result["vbn_ns"] == pytest.approx(15 * math.log(1000), abs=0.05)


@pytest.mark.parametrize("column, change, words", [
    ("vbn", lambda t, record: record["vbn"] + 5e-3 * t / (100 * NS), "vbn"),
    ("ip", lambda t, record: exponential(t, RELEASE, 200 * NS, 0.0, FULL_SCALE), "d is still outside"),
])
def test_wake_refuses_a_signal_that_still_moves(tmp_path, column, change, words):
    t = uneven_grid(400 * NS, 2000)
    record = wake_record(t)
    record[column] = change(t, record)
    write_dat(tmp_path, "wake", record)
    write_marks(tmp_path, "wake", WAKE_MARKS)
    refused(run("wake", tmp_path), words)


def test_wake_refuses_missing_column_and_bad_windows(tmp_path):
    t = uneven_grid(400 * NS, 500)
    record = wake_record(t)
    del record["vcas"]
    write_dat(tmp_path, "wake", record)
    write_marks(tmp_path, "wake", WAKE_MARKS)
    refused(run("wake", tmp_path), "no column 'vcas'")

    write_dat(tmp_path, "wake", wake_record(t))
    write_marks(tmp_path, "wake", [("t_release", 320 * NS)] + WAKE_MARKS[1:])
    refused(run("wake", tmp_path), "t_release")
    write_marks(tmp_path, "wake", WAKE_MARKS[:2] + [("t_final1", 410 * NS), ("lsb", LSB)])
    refused(run("wake", tmp_path), "not inside the record")


# codes

CYCLE = 20 * NS
CODE_LIST = [0, 1, 2, 4, 8, 15, 16, 32, 64, 127, 128, 240, 255]


def write_code_cycles(folder, bench, codes, errors, gain=1.02, offset=-1e-3):
    """One cycle per code, a glitch early in the cycle and a flat level from 9.5 ns on."""
    times, levels, windows = [], [], []
    for index, (code, error) in enumerate(zip(codes, errors)):
        level = offset + gain * LSB * (code + error)
        start = index * CYCLE
        times += [start + 0.5 * NS, start + 9.5 * NS, start + 19.5 * NS]
        levels += [level + 50 * LSB, level, level]
        windows.append(("window", (code, start + 10 * NS, start + 19 * NS)))
    times = np.array(times)
    write_dat(folder, bench, {"time": times, **split(np.array(levels))})
    return windows


def test_codes_worst_first(tmp_path):
    errors = np.zeros(len(CODE_LIST))
    errors[1], errors[10], errors[11] = 0.4, 0.2, -0.3
    write_marks(tmp_path, "codes", write_code_cycles(tmp_path, "codes", CODE_LIST, errors))
    result = figures(run("codes", tmp_path))
    assert list(result) == ["error_lsb", "worst_code"]
    assert result["error_lsb"] == pytest.approx(0.4, abs=1e-4)
    assert result["worst_code"] == 1


def test_codes_worst_last_with_repeated_zero(tmp_path):
    codes = CODE_LIST + [0]
    errors = np.zeros(len(codes))
    errors[0], errors[-1] = -0.1, 0.1
    errors[6], errors[11] = 0.2, -0.45
    write_marks(tmp_path, "codes", write_code_cycles(tmp_path, "codes", codes, errors))
    result = figures(run("codes", tmp_path))
    assert result["error_lsb"] == pytest.approx(0.45, abs=1e-4)
    assert result["worst_code"] == 240


@pytest.mark.parametrize("change, words", [
    (lambda windows: windows[:-1], "255"),
    (lambda windows: windows[1:], "0"),
    (lambda windows: windows + [("window", (300, 1 * NS, 2 * NS))], "300"),
    (lambda windows: windows + [("window", (12.5, 1 * NS, 2 * NS))], "12.5"),
    (lambda windows: windows + [("window", (12, 250 * NS, 270 * NS))], "not inside the record"),
    (lambda windows: windows + [("window", (12, 1 * NS))], "takes 3"),
    (lambda windows: [], "no window"),
])
def test_codes_refuses_bad_windows(tmp_path, change, words):
    windows = write_code_cycles(tmp_path, "codes", CODE_LIST, np.zeros(len(CODE_LIST)))
    write_marks(tmp_path, "codes", change(windows))
    refused(run("codes", tmp_path), words)


# sine

SAMPLES = 32
SINE_CODES = [int(c) for c in np.round(127.5 + 127.5 * np.sin(2 * np.pi * np.arange(SAMPLES) / SAMPLES))]


def write_sine(folder, levels, windows=None, marks=None, codes=SINE_CODES, idda=None):
    """Flat levels of 10 ns per sample, with supply currents that ramp over the record by default."""
    cycle = 10 * NS
    times, values = [], []
    for index, level in enumerate(levels):
        times += [index * cycle + 1 * NS, index * cycle + 9.9 * NS]
        values += [level, level]
    times = np.array(times)
    stop = SAMPLES * cycle
    supply = 1e-3 + 0.2e-3 * times / stop if idda is None else np.full_like(times, idda)
    write_dat(folder, "sine", {"time": times, **split(np.array(values)),
                               "idda": supply, "iddd": np.full_like(times, 0.15e-3)})
    if windows is None:
        windows = [("window", (code, index * cycle + 2 * NS, index * cycle + 9 * NS))
                   for index, code in enumerate(codes)]
    if marks is None:
        marks = [("vdda", 1.2), ("vddd", 1.1), ("t_power0", 40 * NS), ("t_power1", 280 * NS)]
    write_marks(folder, "sine", windows + marks)


@pytest.mark.parametrize("planted, worst", [({5: 0.35, 20: -0.2}, 5), ({5: 0.2, 20: -0.38}, 20)])
def test_sine_error_and_power(tmp_path, planted, worst):
    errors = np.zeros(SAMPLES)
    for index, error in planted.items():
        errors[index] = error
    levels = -1e-3 + LSB * (np.array(SINE_CODES) + errors)
    write_sine(tmp_path, levels)
    result = figures(run("sine", tmp_path))
    assert list(result) == ["error_lsb", "worst_code", "power_mw", "sfdr_dbc"]
    assert result["error_lsb"] == pytest.approx(abs(planted[worst]), abs=1e-4)
    assert result["worst_code"] == SINE_CODES[worst]
    assert result["power_mw"] == pytest.approx(1.2 * 1.1 + 1.1 * 0.15, rel=1e-6)
    assert result["sfdr_dbc"] == pytest.approx(sfdr_dbc(levels), abs=1e-3)


def test_sine_sfdr_of_planted_third_harmonic(tmp_path):
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    levels = FULL_SCALE * (np.sin(phase) + 10 ** (-50 / 20) * np.sin(3 * phase + 0.4))
    write_sine(tmp_path, levels)
    assert figures(run("sine", tmp_path))["sfdr_dbc"] == pytest.approx(50.0, abs=1e-3)


def test_sine_refuses_short_or_unordered_record(tmp_path):
    levels = -1e-3 + LSB * np.array(SINE_CODES)
    windows = [("window", (code, index * 10 * NS + 2 * NS, index * 10 * NS + 9 * NS))
               for index, code in enumerate(SINE_CODES)]
    write_sine(tmp_path, levels, windows=windows[:15])
    refused(run("sine", tmp_path), "at least 16")
    write_sine(tmp_path, levels, windows=windows[:10] + windows[11:12] + windows[10:11] + windows[12:])
    refused(run("sine", tmp_path), "starts before")


def test_sine_refuses_bad_power_marks(tmp_path):
    levels = -1e-3 + LSB * np.array(SINE_CODES)
    write_sine(tmp_path, levels, marks=[("vdda", 1.2), ("vddd", 1.1), ("t_power0", 40 * NS)])
    refused(run("sine", tmp_path), "no mark 't_power1'")
    write_sine(tmp_path, levels, marks=[("vdda", 1.2), ("vddd", 1.1), ("t_power0", 40 * NS),
                                        ("t_power1", 400 * NS)])
    refused(run("sine", tmp_path), "power window")


# powerdown

def powerdown_record(margins):
    """Gates near their rails, each with one excursion at 500 ns by its given margin."""
    t = np.linspace(0, 1000, 1001) * NS
    record = {"time": t, "idda": 0.8e-6 + 0.4e-6 * t / (1000 * NS), "iddd": np.full_like(t, 0.5e-6)}
    for index, margin in enumerate(margins):
        high = index % 2 == 0
        v = np.full_like(t, 1.2 - 0.004 if high else 0.003)
        v[500] = 1.2 - margin if high else margin
        v[100] = 0.6
        record[f"gate_{index}"] = v
    return record


POWERDOWN_MARKS = [("t0", 200 * NS), ("t1", 800 * NS), ("vddd", 1.2), ("tolerance", 0.05)]


@pytest.mark.parametrize("margins, expected", [([0.031, 0.012, 0.02], 31), ([0.012, 0.02, 0.027], 27)])
def test_powerdown_current_and_gate_margin(tmp_path, margins, expected):
    write_dat(tmp_path, "powerdown", powerdown_record(margins))
    write_marks(tmp_path, "powerdown", POWERDOWN_MARKS)
    result = figures(run("powerdown", tmp_path))
    assert list(result) == ["idd_ua", "gate_margin_mv"]
    assert result["idd_ua"] == pytest.approx(1.5, rel=1e-6)
    assert result["gate_margin_mv"] == pytest.approx(expected, abs=1e-3)


def test_powerdown_names_the_gate_between_rails(tmp_path):
    write_dat(tmp_path, "powerdown", powerdown_record([0.01, 0.2, 0.02]))
    write_marks(tmp_path, "powerdown", POWERDOWN_MARKS)
    refused(run("powerdown", tmp_path), "gate_1")


def test_powerdown_refuses_missing_gates_and_marks(tmp_path):
    record = powerdown_record([0.01])
    del record["gate_0"]
    write_dat(tmp_path, "powerdown", record)
    write_marks(tmp_path, "powerdown", POWERDOWN_MARKS)
    refused(run("powerdown", tmp_path), "gate_")

    write_dat(tmp_path, "powerdown", powerdown_record([0.01]))
    write_marks(tmp_path, "powerdown", POWERDOWN_MARKS[:3])
    refused(run("powerdown", tmp_path), "tolerance")


# folder selection and failures

def test_folder_from_signoff_dir_and_from_current_folder(tmp_path):
    signoff_dir = figures(run("settling", signoff_dir=RC_CASE))
    current = figures(run("settling", cwd=RC_CASE))
    explicit = figures(run("settling", RC_CASE))
    assert signoff_dir == current == explicit


def test_dir_option_wins_over_signoff_dir(tmp_path):
    result = run("settling", folder=RC_CASE, signoff_dir=tmp_path)
    assert figures(result)["step_lsb"] == pytest.approx(32, abs=0.01)
    refused(run("settling", folder=tmp_path, signoff_dir=RC_CASE), "missing")


def test_unknown_bench_and_missing_folder_fail(tmp_path):
    refused(run("nokit", tmp_path), "unknown bench")
    refused(run("settling", tmp_path / "absent"), "does not exist")
    refused(run("settling", tmp_path), "settling.dat is missing")


# sine in four quarters

def write_sine_quarter(folder, levels, codes, idda):
    stop = len(levels) * 10 * NS
    marks = [("vdda", 1.2), ("vddd", 1.1), ("t_power0", 1 * NS), ("t_power1", stop - 1 * NS)]
    write_sine(folder, levels, marks=marks, codes=codes, idda=idda)


def quarter_levels():
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    return FULL_SCALE * (np.sin(phase) + 10 ** (-50 / 20) * np.sin(3 * phase + 0.4))


@pytest.mark.parametrize("lengths", [(8, 8, 8, 8), (5, 11, 9, 7)])
def test_sine_quarters_join_in_order(tmp_path, lengths):
    levels = quarter_levels()
    currents = (1.0e-3, 1.1e-3, 0.9e-3, 1.2e-3)
    start = 0
    for quarter, (length, idda) in enumerate(zip(lengths, currents)):
        part = tmp_path / f"quarter{quarter}"
        part.mkdir()
        write_sine_quarter(part, levels[start:start + length], SINE_CODES[start:start + length], idda)
        start += length
    result = figures(run("sine_quarters", tmp_path))
    assert result["sfdr_dbc"] == pytest.approx(50.0, abs=1e-3)
    durations = [length * 10 - 2 for length in lengths]
    power = sum((1.2 * idda + 1.1 * 0.15e-3) * duration for idda, duration in zip(currents, durations)) / sum(durations)
    assert result["power_mw"] == pytest.approx(power * 1e3, rel=1e-6)


def test_sine_quarters_refuses_a_missing_quarter(tmp_path):
    levels = quarter_levels()
    for quarter in (0, 1, 3):
        part = tmp_path / f"quarter{quarter}"
        part.mkdir()
        write_sine_quarter(part, levels[8 * quarter:8 * quarter + 8], SINE_CODES[8 * quarter:8 * quarter + 8], 1e-3)
    refused(run("sine_quarters", tmp_path), "quarter2")
