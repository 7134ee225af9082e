import math
import os
import shutil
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
PIN_LSB = FULL_SCALE / 255
LSB = 2 * PIN_LSB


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


def run(bench, folder=None, signoff_dir=None, cwd=ROOT, environment=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT), **(environment or {}))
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
    assert list(result) == ["dnl_lsb", "inl_lsb", "dnl_mid_lsb", "inl_mid_lsb", "lsb_ua",
                            "full_scale_p_ma", "full_scale_n_ma"]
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


@pytest.mark.parametrize("gain_p, gain_n", [(1.021, 0.968), (0.968, 1.021)])
def test_linearity_full_scale_of_each_pin(tmp_path, gain_p, gain_n):
    codes = np.arange(256)
    ip = 2e-6 + codes / 255 * gain_p * FULL_SCALE
    in_ = 3e-6 + (255 - codes) / 255 * gain_n * FULL_SCALE
    order = np.random.default_rng(9).permutation(256)
    write_dat(tmp_path, "linearity", {"code": codes[order], "ip": ip[order], "in": in_[order]})
    result = figures(run("linearity", tmp_path))
    assert result["full_scale_p_ma"] == pytest.approx(gain_p + 0.002, abs=1e-6)
    assert result["full_scale_n_ma"] == pytest.approx(gain_n + 0.003, abs=1e-6)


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
    assert list(result) == ["settle_ns", "settle_p_ns", "settle_n_ns", "settle_diff_ns", "step_lsb", "peak_lsb"]
    for name in ("settle_ns", "settle_p_ns", "settle_n_ns", "settle_diff_ns"):
        assert result[name] == pytest.approx(0.5 * math.log(128), abs=0.005)
    assert result["step_lsb"] == pytest.approx(64, abs=0.01)
    assert result["peak_lsb"] == pytest.approx(64, abs=0.01)


SETTLING_MARKS = [("t_edge", 10 * NS), ("t_initial0", 2 * NS), ("t_initial1", 8 * NS),
                  ("t_final0", 15 * NS), ("t_final1", 20 * NS), ("lsb", PIN_LSB)]


def write_ringing_step(folder, levels, marks=SETTLING_MARKS, bench="settling", glitch_p=None, glitch_n=None):
    """Differential levels in LSB at 0, 10 .. 14 and 20 ns (or 0, 10 .. 15 and 20 ns), and
    glitches on each pin in its own LSB."""
    t = np.array([0, 10, 11, 12, 13, 14, 20] if len(levels) == 7 else [0, 10, 11, 12, 13, 14, 15, 20]) * NS
    pins = split(np.asarray(levels) * LSB)
    for pin, glitch in (("ip", glitch_p), ("in", glitch_n)):
        if glitch is not None:
            pins[pin] = pins[pin] + np.asarray(glitch) * PIN_LSB
    write_dat(folder, bench, {"time": t, **pins})
    write_marks(folder, bench, marks)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_ringing_step_in_both_directions(tmp_path, sign):
    # Falls from +5 to -5 LSB, rings to -7, -4 and -5.6, and last leaves the band at -5.5 LSB
    write_ringing_step(tmp_path, sign * np.array([5, 5, -7, -4, -5.6, -5, -5]))
    result = figures(run("settling", tmp_path))
    assert result["settle_ns"] == pytest.approx(3 + 0.1 / 0.6, abs=1e-4)
    assert result["step_lsb"] == pytest.approx(-10 * sign, abs=1e-4)
    assert result["peak_lsb"] == pytest.approx(10, abs=1e-4)


GLITCH = [0, 0, 0, 0, 0, 1.5, 0, 0]


@pytest.mark.parametrize("glitch_p, glitch_n, slower", [(GLITCH, None, "p"), (None, GLITCH, "n")])
def test_settling_of_each_pin_against_its_own_lsb(tmp_path, glitch_p, glitch_n, slower):
    # A glitch of 1.5 LSB on one pin at 14 ns leaves that pin's 0.5 LSB band until 14.667 ns
    # and the difference's until 14.333 ns, while the other pin settles at 13.167 ns.
    write_ringing_step(tmp_path, [5, 5, -7, -4, -5.6, -5, -5, -5], glitch_p=glitch_p, glitch_n=glitch_n)
    result = figures(run("settling", tmp_path))
    quiet = "n" if slower == "p" else "p"
    assert result["settle_ns"] == pytest.approx(4 + 2 / 3, abs=1e-4)
    assert result[f"settle_{slower}_ns"] == pytest.approx(4 + 2 / 3, abs=1e-4)
    assert result[f"settle_{quiet}_ns"] == pytest.approx(3 + 0.1 / 0.6, abs=1e-4)
    assert result["settle_diff_ns"] == pytest.approx(4 + 1 / 3, abs=1e-4)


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


# wake_step

WAKE_STEP_MARKS = SETTLING_MARKS + [("t_release", -189.5 * NS)]


def shifted(marks, shift):
    return [(name, value if name == "lsb" else value + shift) for name, value in marks]


@pytest.mark.parametrize("glitch_p, glitch_n, slower", [(GLITCH, None, "p"), (None, GLITCH, "n")])
def test_wake_step_settling_of_each_pin(tmp_path, glitch_p, glitch_n, slower):
    marks = shifted(WAKE_STEP_MARKS, 190 * NS)
    t = np.array([0, 10, 11, 12, 13, 14, 15, 20]) * NS + 190 * NS
    levels = split(np.array([5, 5, -7, -4, -5.6, -5, -5, -5]) * LSB)
    for pin, glitch in (("ip", glitch_p), ("in", glitch_n)):
        if glitch is not None:
            levels[pin] = levels[pin] + np.asarray(glitch) * PIN_LSB
    write_dat(tmp_path, "wake_step", {"time": np.concatenate(([0.0], t)),
                                      **{pin: np.concatenate(([values[0]], values)) for pin, values in levels.items()}})
    write_marks(tmp_path, "wake_step", marks)
    result = figures(run("wake_step", tmp_path))
    quiet = "n" if slower == "p" else "p"
    assert list(result) == ["settle_ns", "settle_p_ns", "settle_n_ns", "settle_diff_ns", "step_lsb", "peak_lsb",
                            "step_delay_ns"]
    assert result["settle_ns"] == pytest.approx(4 + 2 / 3, abs=1e-4)
    assert result[f"settle_{slower}_ns"] == pytest.approx(4 + 2 / 3, abs=1e-4)
    assert result[f"settle_{quiet}_ns"] == pytest.approx(3 + 0.1 / 0.6, abs=1e-4)
    assert result["settle_diff_ns"] == pytest.approx(4 + 1 / 3, abs=1e-4)
    assert result["step_lsb"] == pytest.approx(-10, abs=1e-4)
    assert result["step_delay_ns"] == pytest.approx(199.5, abs=1e-6)


@pytest.mark.parametrize("release, words", [
    (-190.5 * NS, "later than 200 ns"),
    (3 * NS, "after t_release"),
])
def test_wake_step_refuses_a_step_too_late_or_a_window_before_release(tmp_path, release, words):
    marks = SETTLING_MARKS + [("t_release", release)]
    write_ringing_step(tmp_path, [5, 5, -7, -4, -5.6, -5, -5], marks=marks, bench="wake_step")
    refused(run("wake_step", tmp_path), words)


def test_wake_step_refuses_missing_release_and_a_pin_without_step(tmp_path):
    write_ringing_step(tmp_path, [5, 5, -7, -4, -5.6, -5, -5], marks=SETTLING_MARKS, bench="wake_step")
    refused(run("wake_step", tmp_path), "no mark 't_release'")

    # in stays put while ip carries the whole step
    t = np.array([0, 10, 11, 12, 13, 14, 20]) * NS
    ip = FULL_SCALE / 2 + np.array([5, 5, -7, -4, -5.6, -5, -5]) * LSB
    write_dat(tmp_path, "wake_step", {"time": t, "ip": ip, "in": np.full(t.size, FULL_SCALE / 2)})
    write_marks(tmp_path, "wake_step", SETTLING_MARKS + [("t_release", -150 * NS)])
    refused(run("wake_step", tmp_path), "n never leaves")


# wake

WAKE_RELEASES = {"clk_high": 102.5 * NS, "clk_low": 107.5 * NS}
SECOND_FALL = {"clk_high": 115.05 * NS, "clk_low": 125.05 * NS}
WAKE_CASES = ("clk_high_running", "clk_high_drained", "clk_low_running", "clk_low_drained")
PRESET = 20 * NS
PRESET2 = 35 * NS
# overshoot of ip, delay and size of a late pulse on in, lowest pg, T0 of ng, drift and level of the parked nodes
SLOW = {"overshoot_p": 20, "delay_n": 80 * NS, "pg_dip": 0.3, "t0": 34 * NS, "drift": 1e-3, "parked": 0.0}
STEEP = {"overshoot_p": 30, "delay_n": 60 * NS, "pg_dip": 0.25, "t0": 30 * NS, "drift": 0.4e-3, "parked": -0.05}


def clock(t):
    """100 MHz, rising at 10k ns and falling at 10k + 5 ns, 100 ps edges."""
    phase = np.mod(t / NS, 10.0)
    return 1.2 * np.clip(np.minimum(phase / 0.1, (5.1 - phase) / 0.1), 0, 1)


def write_wake_case(folder, case, shape, mid_level_until=None, drop=()):
    phase = case.rsplit("_", 1)[0]
    release = WAKE_RELEASES[phase]
    grid = uneven_grid(400 * NS, 12000, seed=5)
    corners = release + np.array([0, 2, 5]) * NS
    t = np.unique(np.concatenate((grid, corners, [release + shape["delay_n"]])))
    x = t - release
    after = x >= 0

    def settle(parked, start, final, tau, delay=0.0):
        tail = final + (start - final) * np.exp(-np.clip(x - delay, 0, None) / tau)
        return np.where(after, tail, parked)

    record = {"time": t, "clk": clock(t)}
    record["ip"] = settle(0.0, FULL_SCALE + shape["overshoot_p"] * PIN_LSB, FULL_SCALE, 4 * NS)
    record["in"] = np.where(x >= shape["delay_n"], 12 * PIN_LSB * np.exp(-(x - shape["delay_n"]) / (15 * NS)), 0.0)

    # iref kicked to 0.85 V within 2 ns, pg pulled down to its dip within 5 ns
    iref = 0.6 + 0.25 * np.exp(-np.clip(x - 2 * NS, 0, None) / (8 * NS))
    record["iref"] = np.where(after, np.where(x < 2 * NS, 0.58 + shape["parked"] + x / (2 * NS) * (0.27 - shape["parked"]), iref), 0.58 + shape["parked"])
    record["ng"] = settle(0.0, 0.0, 0.55, shape["t0"] / 2)
    record["gt_node"] = settle(0.0, 0.0, 0.65, 6 * NS)
    pg_parked = 1.2 + shape["parked"]
    pg = 0.7 - (0.7 - shape["pg_dip"]) * np.exp(-np.clip(x - 5 * NS, 0, None) / (6 * NS))
    record["pg"] = np.where(after, np.where(x < 5 * NS, pg_parked + x / (5 * NS) * (shape["pg_dip"] - pg_parked), pg), pg_parked)
    drift = np.clip((x + 50 * NS) / (50 * NS), 0, 1) * shape["drift"]
    record["pcas"] = np.where(after, 0.5 + (1.2 - shape["drift"] - 0.5) * np.exp(-x / (12 * NS)), 1.2 - drift)
    record["vbn"] = settle(0.0, 0.0, 0.5, 15 * NS)
    record["vcas"] = settle(0.0, 0.0, 0.8, 5 * NS)

    # gates at their rails but for one that sits at mid-level after the release
    record["gate_p_t0"] = np.full_like(t, 1.2 - 0.012)
    record["gate_n_t0"] = np.full_like(t, 0.008)
    record["gate_p_b3"] = np.full_like(t, 0.006)
    stop = SECOND_FALL[phase] - 0.5 * NS if mid_level_until is None else mid_level_until
    record["gate_n_b3"] = np.where((t > release) & (t < stop), 0.6, 1.2 - 0.003)
    for name in drop:
        del record[name]

    part = folder / case
    part.mkdir(exist_ok=True)
    write_dat(part, "wake", record)
    write_marks(part, "wake", [("t_release", release), ("t_preset_end", release + PRESET),
                               ("t_preset2_end", release + PRESET2),
                               ("t_final0", release + 240 * NS), ("t_final1", release + 290 * NS),
                               ("lsb", PIN_LSB), ("vddd", 1.2), ("tolerance", 0.05)])


def write_wake(folder, shapes, **changes):
    for case, shape in zip(WAKE_CASES, shapes):
        write_wake_case(folder, case, shape, **changes.get(case, {}))


NODES = ["iref", "ng", "gt_node", "pg", "pcas", "vbn", "vcas"]
PRESETS = ["ng", "gt_node", "vbn", "vcas", "pg", "pcas"]
WAKE_EACH = (["wake_ns", "overshoot_lsb", "fall_lsb", "ng_t0_ns", "pg_min_v", "preset_ns", "preset2_ns"]
             + [f"{node}_preset_mv" for node in PRESETS] + [f"{node}_ns" for node in NODES]
             + [f"{node}_release_v" for node in NODES])
WAKE_FIGURES = (["wake_ns", "wake_p_ns", "wake_n_ns", "wake_diff_ns",
                 "overshoot_lsb", "overshoot_p_lsb", "overshoot_n_lsb", "overshoot_diff_lsb",
                 "fall_lsb", "fall_p_lsb", "fall_n_lsb", "fall_diff_lsb",
                 "iref_excursion_v", "ng_t0_ns"] + [f"{node}_ns" for node in NODES]
                + ["gate_margin_mv", "park_drift_mv", "pg_min_v"] + [f"{node}_preset_mv" for node in PRESETS]
                + [f"{case}_{name}" for case in WAKE_CASES for name in WAKE_EACH])

# the slow case wakes last through the late pulse on in, 80 ns + 15 ns ln 12 after its release
SLOW_WAKE = 80 + 15 * math.log(12)
STEEP_WAKE = 60 + 15 * math.log(12)


@pytest.mark.parametrize("shapes", [(SLOW, STEEP, STEEP, STEEP), (STEEP, STEEP, STEEP, SLOW),
                                    (STEEP, SLOW, STEEP, STEEP)])
def test_wake_takes_the_worst_of_four_cases(tmp_path, shapes):
    write_wake(tmp_path, shapes)
    result = figures(run("wake", tmp_path))
    assert list(result) == WAKE_FIGURES

    assert result["wake_ns"] == pytest.approx(SLOW_WAKE, abs=0.01)
    assert result["wake_n_ns"] == pytest.approx(SLOW_WAKE, abs=0.01)
    assert result["wake_diff_ns"] == pytest.approx(80 + 15 * math.log(6), abs=0.01)
    assert result["wake_p_ns"] == pytest.approx(4 * math.log(30), abs=0.01)
    for case, shape in zip(WAKE_CASES, shapes):
        expected = SLOW_WAKE if shape is SLOW else STEEP_WAKE
        assert result[f"{case}_wake_ns"] == pytest.approx(expected, abs=0.01)
        assert result[f"{case}_ng_t0_ns"] == pytest.approx(shape["t0"] * 1e9, rel=2e-3)
        assert result[f"{case}_ng_release_v"] == pytest.approx(0.0, abs=1e-9)
        assert result[f"{case}_iref_release_v"] == pytest.approx(0.58 + shape["parked"], abs=1e-6)

    assert result["overshoot_lsb"] == pytest.approx(30, abs=1e-3)
    assert result["overshoot_p_lsb"] == pytest.approx(30, abs=1e-3)
    assert result["overshoot_n_lsb"] == pytest.approx(12, abs=1e-3)
    assert result["overshoot_diff_lsb"] == pytest.approx(15, abs=1e-3)

    # ip falls from its peak at the release, and the difference again when in pulses
    assert result["fall_p_lsb"] == pytest.approx(30, abs=1e-3)
    assert result["fall_n_lsb"] == pytest.approx(12, abs=1e-3)
    assert result["fall_diff_lsb"] == pytest.approx((30 + 12) / 2, abs=1e-3)
    assert result["fall_lsb"] == pytest.approx(30, abs=1e-3)
    for case, shape in zip(WAKE_CASES, shapes):
        assert result[f"{case}_fall_lsb"] == pytest.approx(shape["overshoot_p"], abs=1e-3)

    assert result["iref_excursion_v"] == pytest.approx(0.25, abs=1e-4)
    assert result["ng_t0_ns"] == pytest.approx(34, rel=2e-3)
    assert result["ng_ns"] == pytest.approx(17 * math.log(1000), abs=0.02)
    assert result["iref_ns"] == pytest.approx(2 + 8 * math.log(0.25 / 0.6e-3), abs=0.02)
    assert result["pg_ns"] == pytest.approx(5 + 6 * math.log(0.45 / 0.7e-3), abs=0.02)
    assert result["pcas_ns"] == pytest.approx(12 * math.log((1.2 - 0.4e-3 - 0.5) / 0.5e-3), abs=0.02)
    assert result["gt_node_ns"] == pytest.approx(6 * math.log(1000), abs=0.02)
    assert result["vbn_ns"] == pytest.approx(15 * math.log(1000), abs=0.02)
    assert result["vcas_ns"] == pytest.approx(5 * math.log(1000), abs=0.02)
    assert result["pg_min_v"] == pytest.approx(0.25, abs=1e-6)

    # ng and gt 20 ns after the release, the others 35 ns after it: the nearest to final of the four cases
    assert result["ng_preset_mv"] == pytest.approx(-550 * math.exp(-20 / 15), abs=0.01)
    assert result["clk_high_running_ng_preset_mv"] == pytest.approx(
        -550 * math.exp(-20 / (shapes[0]["t0"] * 0.5e9)), abs=0.01)
    assert result["gt_node_preset_mv"] == pytest.approx(-650 * math.exp(-20 / 6), abs=0.01)
    assert result["vbn_preset_mv"] == pytest.approx(-500 * math.exp(-35 / 15), abs=0.01)
    assert result["vcas_preset_mv"] == pytest.approx(-800 * math.exp(-35 / 5), abs=0.01)
    assert result["pg_preset_mv"] == pytest.approx(-450 * math.exp(-30 / 6), abs=0.01)
    assert result["pcas_preset_mv"] == pytest.approx((0.7 - 1e-3) * 1000 * math.exp(-35 / 12), abs=0.01)
    assert result["clk_low_drained_preset_ns"] == pytest.approx(20, abs=1e-6)
    assert result["clk_high_running_preset2_ns"] == pytest.approx(35, abs=1e-6)

    assert result["gate_margin_mv"] == pytest.approx(12, abs=1e-6)
    assert result["park_drift_mv"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("case", WAKE_CASES)
def test_wake_refuses_a_mid_level_gate_after_the_second_falling_edge(tmp_path, case):
    phase = case.rsplit("_", 1)[0]
    write_wake(tmp_path, [SLOW] * 4, **{case: {"mid_level_until": SECOND_FALL[phase] + 0.5 * NS}})
    refused(run("wake", tmp_path), case, "gate_n_b3", "second falling edge")


def test_wake_refuses_a_release_in_the_wrong_clk_phase(tmp_path):
    write_wake(tmp_path, [SLOW, STEEP, STEEP, STEEP])
    (tmp_path / "clk_high_drained").rename(tmp_path / "swapped")
    (tmp_path / "clk_low_drained").rename(tmp_path / "clk_high_drained")
    (tmp_path / "swapped").rename(tmp_path / "clk_low_drained")
    refused(run("wake", tmp_path), "clk_high_drained: clk is at")


@pytest.mark.parametrize("column", ["ng", "gt_node", "pcas", "clk", "in"])
def test_wake_refuses_a_missing_column(tmp_path, column):
    write_wake(tmp_path, [SLOW, STEEP, STEEP, STEEP], clk_low_running={"drop": [column]})
    refused(run("wake", tmp_path), f"no column '{column}'")


@pytest.mark.parametrize("case", WAKE_CASES)
def test_wake_refuses_a_missing_case(tmp_path, case):
    write_wake(tmp_path, [SLOW, STEEP, STEEP, STEEP])
    for path in (tmp_path / case).iterdir():
        path.unlink()
    (tmp_path / case).rmdir()
    refused(run("wake", tmp_path), case)


def test_wake_refuses_missing_gates(tmp_path):
    write_wake(tmp_path, [SLOW, STEEP, STEEP, STEEP],
               clk_high_running={"drop": ["gate_p_t0", "gate_n_t0", "gate_p_b3", "gate_n_b3"]})
    refused(run("wake", tmp_path), "gate_")


@pytest.mark.parametrize("column, change, words", [
    ("vbn", lambda t, values: values + 20e-3 * t / (400 * NS), "vbn is still outside"),
    ("ip", lambda t, values: values - 2 * PIN_LSB * (t > 370 * NS), "p is still outside"),
    ("ng", lambda t, values: np.where(t > 120 * NS, 0.55 - 0.3 * np.clip(1 - (t - 120 * NS) / (80 * NS), 0, None), values), "ng: the tail is not exponential"),
])
def test_wake_refuses_a_signal_that_does_not_settle_cleanly(tmp_path, column, change, words):
    write_wake(tmp_path, [SLOW, STEEP, STEEP, STEEP])
    path = tmp_path / "clk_low_drained" / "wake.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    data[:, header.index(column)] = change(data[:, 0], data[:, header.index(column)])
    write_dat(tmp_path / "clk_low_drained", "wake", {name: data[:, index] for index, name in enumerate(header)})
    refused(run("wake", tmp_path), "clk_low_drained", words)


def test_wake_refuses_bad_windows_and_garbled_marks(tmp_path):
    write_wake(tmp_path, [SLOW, STEEP, STEEP, STEEP])
    marks = tmp_path / "clk_low_running" / "wake.marks"
    good = marks.read_text()
    assert "t_final1 = 3.975e-07" in good and "t_release = 1.075e-07" in good
    marks.write_text(good.replace("t_final1 = 3.975e-07", "t_final1 = 4.1e-07"))
    refused(run("wake", tmp_path), "not inside the record")
    marks.write_text(good.replace("t_release = 1.075e-07", "t_release = 3.6e-07"))
    refused(run("wake", tmp_path), "t_release")
    marks.write_text(good.replace("t_preset_end = 1.275e-07", "t_preset_end = 1.0e-07"))
    refused(run("wake", tmp_path), "t_preset_end")
    marks.write_text(good.replace("t_preset2_end = 1.425e-07", "t_preset2_end = 1.2e-07"))
    refused(run("wake", tmp_path), "t_preset2_end")
    marks.write_text(good.replace("t_preset2_end = 1.425e-07\n", ""))
    refused(run("wake", tmp_path), "no mark 't_preset2_end'")
    marks.write_text(good.replace("t_preset_end = 1.275e-07\n", ""))
    refused(run("wake", tmp_path), "no mark 't_preset_end'")
    marks.write_text(good.replace("t_preset_end = 1.275e-07", "t_preset_end = $&t_preset_end"))
    refused(run("wake", tmp_path), "is not a number")
    marks.write_text(good.replace("lsb = ", "lsb = -"))
    refused(run("wake", tmp_path), "positive")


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
    assert list(result) == ["error_lsb", "worst_code", "power_mw", "sfdr_dbc", "sfdr_ideal_dbc"]
    assert result["error_lsb"] == pytest.approx(abs(planted[worst]), abs=1e-4)
    assert result["worst_code"] == SINE_CODES[worst]
    assert result["power_mw"] == pytest.approx(1.2 * 1.1 + 1.1 * 0.15, rel=1e-6)
    assert result["sfdr_dbc"] == pytest.approx(sfdr_dbc(levels), abs=1e-3)


def test_sine_sfdr_of_planted_third_harmonic(tmp_path):
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    levels = FULL_SCALE * (np.sin(phase) + 10 ** (-50 / 20) * np.sin(3 * phase + 0.4))
    write_sine(tmp_path, levels)
    assert figures(run("sine", tmp_path))["sfdr_dbc"] == pytest.approx(50.0, abs=1e-3)


def test_sine_ideal_sfdr_of_one_period_at_exactly_1_mhz(tmp_path):
    # 100 samples of one period: the codes alone give 55.01 dBc, with the spur at harmonic 29
    codes = [math.floor(127.5 + 127.5 * math.sin(2 * math.pi * n / 100) + 0.5) for n in range(100)]
    phase = 2 * np.pi * np.arange(100) / 100
    levels = FULL_SCALE * (np.sin(phase) + 10 ** (-50 / 20) * np.sin(3 * phase + 0.4))
    write_sine(tmp_path, levels, codes=codes)
    result = figures(run("sine", tmp_path))
    assert result["sfdr_dbc"] == pytest.approx(50.0, abs=1e-3)
    assert result["sfdr_ideal_dbc"] == pytest.approx(55.01, abs=0.01)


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

POWERDOWN_WINDOWS = [(425 * NS + 40 * NS * k, 465 * NS + 40 * NS * k) for k in range(5)]
POWERDOWN_MARKS = ([("t_stop", 100 * NS), ("t_restart", 400 * NS), ("cycles", 4)]
                   + [("window", window) for window in POWERDOWN_WINDOWS]
                   + [("vddd", 1.2), ("tolerance", 0.05)])


def powerdown_record(analog_ua, margins=(0.01,), pin_ua=0.07):
    """A sleep with clk still from 100 to 400 ns, then clk running; each window draws its own analog current."""
    t = np.arange(0, 650 * NS, 0.25 * NS)
    phase = np.mod(t - 5 * NS, 10 * NS)
    running = (t < 100 * NS) | (t >= 400 * NS)
    record = {"time": t, "idda": np.full_like(t, 3e-6), "iddd": np.full_like(t, 0.5e-6),
              "iref_pin": np.full_like(t, pin_ua * 1e-6), "clk": np.where(running & (phase < 5 * NS), 1.2, 0.0)}
    for (start, stop), value in zip(POWERDOWN_WINDOWS, analog_ua):
        record["idda"][(t >= start) & (t < stop)] = value * 1e-6
    for index, margin in enumerate(margins):
        high = index % 2 == 0
        v = np.full_like(t, 1.2 - 0.004 if high else 0.003)
        v[2000] = 1.2 - margin if high else margin
        record[f"gate_{index}"] = v
    return record


def write_powerdown(folder, record, marks=POWERDOWN_MARKS):
    write_dat(folder, "powerdown", record)
    write_marks(folder, "powerdown", marks)


@pytest.mark.parametrize("analog, window, expected", [
    ([2.0, 1.8, 1.6, 1.59, 1.0], 2, 2.1),
    ([2.0, 1.8, 1.59, 1.6, 1.0], 3, 2.1),
    ([1.6, 1.61, 1.2, 1.2, 1.2], 1, 2.11),
])
def test_powerdown_takes_the_first_pair_of_windows_within_two_percent(tmp_path, analog, window, expected):
    write_powerdown(tmp_path, powerdown_record(analog))
    result = figures(run("powerdown", tmp_path))
    # a window's ends each take a quarter of a nanosecond of the neighbouring current
    assert result["idd_ua"] == pytest.approx(expected, abs=0.002)
    assert result["settled_window"] == window
    assert result["iddd_ua"] == pytest.approx(0.5, rel=1e-6)
    assert [result[f"idd_window{index}_ua"] for index in range(5)] == pytest.approx(
        [value + 0.5 for value in analog], abs=0.01)


def test_powerdown_that_never_settles_fails(tmp_path):
    write_powerdown(tmp_path, powerdown_record([2.0, 1.8, 1.6, 1.4, 1.2]))
    refused(run("powerdown", tmp_path), "no two consecutive windows agree")


@pytest.mark.parametrize("margins, expected", [([0.031, 0.012, 0.02], 31), ([0.012, 0.02, 0.027], 27)])
def test_powerdown_gate_margin_is_the_worst(tmp_path, margins, expected):
    write_powerdown(tmp_path, powerdown_record([1.6] * 5, margins))
    assert figures(run("powerdown", tmp_path))["gate_margin_mv"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_powerdown_reference_current_in_either_direction(tmp_path, sign):
    write_powerdown(tmp_path, powerdown_record([1.6] * 5, pin_ua=sign * 0.07))
    assert figures(run("powerdown", tmp_path))["iref_pd_ua"] == pytest.approx(0.07, rel=1e-6)


def test_powerdown_refuses_a_clock_that_runs_in_the_sleep_or_misses_a_cycle(tmp_path):
    record = powerdown_record([1.6] * 5)
    record["clk"][800] = 1.2
    write_powerdown(tmp_path, record)
    refused(run("powerdown", tmp_path), "clk moves during the sleep")

    marks = [(name, 5 if name == "cycles" else value) for name, value in POWERDOWN_MARKS]
    write_powerdown(tmp_path, powerdown_record([1.6] * 5), marks)
    refused(run("powerdown", tmp_path), "not 5")


def test_powerdown_names_the_gate_between_rails(tmp_path):
    write_powerdown(tmp_path, powerdown_record([1.6] * 5, [0.01, 0.2, 0.02]))
    refused(run("powerdown", tmp_path), "gate_1")


def test_powerdown_refuses_missing_gates_and_marks(tmp_path):
    record = powerdown_record([1.6] * 5)
    del record["gate_0"]
    write_powerdown(tmp_path, record)
    refused(run("powerdown", tmp_path), "gate_")

    write_powerdown(tmp_path, powerdown_record([1.6] * 5), POWERDOWN_MARKS[:-1])
    refused(run("powerdown", tmp_path), "tolerance")

    write_powerdown(tmp_path, powerdown_record([1.6] * 5), POWERDOWN_MARKS[:3] + POWERDOWN_MARKS[-2:])
    refused(run("powerdown", tmp_path), "at least two windows")

    record = powerdown_record([1.6] * 5)
    del record["iref_pin"]
    write_powerdown(tmp_path, record)
    refused(run("powerdown", tmp_path), "no column 'iref_pin'")


# powerdown_split

SPLIT_PHASES = [(1.32, 1.32, 100 * NS, 300 * NS), (1.32, 1.08, 400 * NS, 600 * NS),
                (1.08, 1.08, 700 * NS, 900 * NS), (1.08, 1.32, 1000 * NS, 1200 * NS)]


def split_record(analog_ua, pin_ua=(0.01, 0.02, 0.01, 0.03), drift_ua=0.0):
    """Each phase holds its supplies and draws its own vdda current; the rest of the record is a ramp."""
    t = np.arange(0, 1250 * NS, 1 * NS)
    record = {"time": t, "idda": np.full_like(t, 5e-6), "iddd": np.full_like(t, 0.4e-6),
              "iref_pin": np.zeros_like(t), "supply_a": np.full_like(t, 1.2), "supply_d": np.full_like(t, 1.2)}
    for (vdda, vddd, start, stop), analog, pin in zip(SPLIT_PHASES, analog_ua, pin_ua):
        inside = (t >= start - 10 * NS) & (t <= stop + 10 * NS)
        record["idda"][inside] = (analog + drift_ua * (t[inside] - start) / (stop - start)) * 1e-6
        record["iref_pin"][inside] = pin * 1e-6
        record["supply_a"][inside] = vdda
        record["supply_d"][inside] = vddd
    return record


def write_split(folder, record, phases=SPLIT_PHASES):
    write_dat(folder, "powerdown_split", record)
    write_marks(folder, "powerdown_split", [("phase", phase) for phase in phases])


@pytest.mark.parametrize("analog, shift", [([1.0, 1.04, 0.8, 0.78], 4.0), ([1.0, 0.99, 0.8, 0.84], 5.0)])
def test_split_vdda_current_against_equal_supplies_at_the_same_vdda(tmp_path, analog, shift):
    write_split(tmp_path, split_record(analog))
    result = figures(run("powerdown_split", tmp_path))
    assert result["vdda_shift_pct"] == pytest.approx(shift, abs=1e-6)
    assert result["idda_a132_d108_ua"] == pytest.approx(analog[1], rel=1e-6)
    assert result["idda_a108_d132_ua"] == pytest.approx(analog[3], rel=1e-6)
    assert result["iref_pd_ua"] == pytest.approx(0.03, rel=1e-6)


def test_split_pin_current_in_either_direction(tmp_path):
    write_split(tmp_path, split_record([1.0] * 4, pin_ua=(0.01, -0.09, 0.02, 0.05)))
    assert figures(run("powerdown_split", tmp_path))["iref_pd_ua"] == pytest.approx(0.09, rel=1e-6)


def test_split_takes_a_current_of_a_few_nanoamperes_that_still_moves_as_settled(tmp_path):
    write_split(tmp_path, split_record([0.02, 0.021, 0.015, 0.02], drift_ua=0.008))
    assert figures(run("powerdown_split", tmp_path))["idda_a108_d108_ua"] == pytest.approx(0.019, rel=1e-3)


def test_split_refuses_a_moving_current_or_supply(tmp_path):
    write_split(tmp_path, split_record([1.0] * 4, drift_ua=0.3))
    refused(run("powerdown_split", tmp_path), "still moves")

    record = split_record([1.0] * 4)
    record["supply_d"][500] = 1.2
    write_split(tmp_path, record)
    refused(run("powerdown_split", tmp_path), "supply_d is not at 1.08 V")


def test_split_needs_an_equal_phase_at_each_split_vdda(tmp_path):
    write_split(tmp_path, split_record([1.0] * 4), SPLIT_PHASES[1:])
    refused(run("powerdown_split", tmp_path), "no phase with both supplies at 1.32 V")
    write_split(tmp_path, split_record([1.0] * 4), SPLIT_PHASES[::2])
    refused(run("powerdown_split", tmp_path), "no phase with split supplies")


# launch

LAUNCH_CODES = [85, 170, 0, 255, 15, 240, 0]
LAUNCH_CELLS = [f"t{k}" for k in range(15)] + [f"b{k}" for k in range(4)]


def launch_states(code):
    return [k < code >> 4 for k in range(15)] + [bool(code >> k & 1) for k in range(4)]


def launch_record(delays_ps, wrong=None):
    """Code k is launched at the falling edge 10 + 10 k ns and reaches the gates at the rising edge after.

    Each driver's master opens 10 ps after the falling edge and its slave closes
    40 ps after it; each decoder output changes after its own delay.
    """
    launches = [10 * NS + 10 * NS * k for k in range(len(LAUNCH_CODES))]
    rises = [5 * NS + 10 * NS * k for k in range(len(LAUNCH_CODES) + 1)]
    falls = [rise + 5 * NS for rise in rises]
    ramp = 10e-12

    def levels(times, values):
        points = [(0.0, values[0])]
        for time, value in zip(times, values[1:]):
            points += [(time, points[-1][1]), (time + ramp, value)]
        points.append((100 * NS, points[-1][1]))
        return np.array(points)

    signals = {"clk": levels(sorted(rises + falls), [0.0] + [1.2 if i % 2 == 0 else 0.0
                                                           for i in range(len(rises + falls))])}
    for index, cell in enumerate(LAUNCH_CELLS):
        states = [0.0] + [1.2 * launch_states(code)[index] for code in LAUNCH_CODES]
        signals[f"d_{cell}"] = levels([fall + delays_ps[cell] * 1e-12 for fall in launches], states)
        gates = list(states)
        if wrong and wrong[0] == cell:
            gates[wrong[1] + 1] = 1.2 - gates[wrong[1] + 1]
        signals[f"gate_{cell}"] = levels([fall + 5 * NS + 50e-12 for fall in launches], gates)
        clock = sorted(rises + falls)
        signals[f"master_{cell}"] = levels([time + 10e-12 for time in clock],
                                           [1.2] + [0.0 if time in rises else 1.2 for time in clock])
        signals[f"slave_{cell}"] = levels([time + 40e-12 for time in clock],
                                          [0.0] + [1.2 if time in rises else 0.0 for time in clock])
    t = np.unique(np.round(np.concatenate([points[:, 0] for points in signals.values()]), 15))
    record = {"time": t}
    record.update({name: np.interp(t, points[:, 0], points[:, 1]) for name, points in signals.items()})
    return record


def write_launch(folder, record):
    write_dat(folder, "launch", record)
    marks = [("sample", (code, 19.5 * NS + 10 * NS * k)) for k, code in enumerate(LAUNCH_CODES)]
    marks += [("sample", (code, 24.5 * NS + 10 * NS * k)) for k, code in enumerate(LAUNCH_CODES)]
    write_marks(folder, "launch", marks + [("vddd", 1.2)])


@pytest.mark.parametrize("early", ["t3", "b2"])
def test_launch_margin_is_the_earliest_change_after_the_slave_closes(tmp_path, early):
    delays = dict.fromkeys(LAUNCH_CELLS, 200)
    delays[early] = 60
    delays["t9" if early == "b2" else "b1"] = 90
    write_launch(tmp_path, launch_record(delays))
    result = figures(run("launch", tmp_path))
    assert result["wrong_codes"] == 0
    assert result["margin_ps"] == pytest.approx(20, abs=0.5)
    assert result["launch_delay_ps"] == pytest.approx(50, abs=0.5)
    assert result["overlap_ps"] == pytest.approx(30, abs=0.5)
    assert result["samples"] == 14


def test_launch_counts_a_wrong_code(tmp_path):
    write_launch(tmp_path, launch_record(dict.fromkeys(LAUNCH_CELLS, 200), wrong=("b1", 3)))
    assert figures(run("launch", tmp_path))["wrong_codes"] == 2


def test_launch_refuses_an_output_that_never_moves_or_a_missing_column(tmp_path):
    record = launch_record(dict.fromkeys(LAUNCH_CELLS, 200))
    record["d_t14"] = np.zeros_like(record["time"])
    write_launch(tmp_path, record)
    refused(run("launch", tmp_path), "t14 never changes")

    record = launch_record(dict.fromkeys(LAUNCH_CELLS, 200))
    del record["slave_b3"]
    write_launch(tmp_path, record)
    refused(run("launch", tmp_path), "no column 'slave_b3'")


# folder selection and failures

def test_folder_from_signoff_dir_and_from_current_folder(tmp_path):
    signoff_dir = figures(run("settling", signoff_dir=RC_CASE))
    current = figures(run("settling", cwd=RC_CASE))
    explicit = figures(run("settling", RC_CASE))
    assert signoff_dir == current == explicit


def test_dir_option_wins_over_signoff_dir(tmp_path):
    result = run("settling", folder=RC_CASE, signoff_dir=tmp_path)
    assert figures(result)["step_lsb"] == pytest.approx(64, abs=0.01)
    refused(run("settling", folder=tmp_path, signoff_dir=RC_CASE), "missing")


def test_unknown_bench_and_missing_folder_fail(tmp_path):
    refused(run("nokit", tmp_path), "unknown bench")
    refused(run("settling", tmp_path / "absent"), "does not exist")
    refused(run("settling", tmp_path), "is missing")


# sine in four quarters

def write_sine_quarter(folder, levels, codes, idda):
    stop = len(levels) * 10 * NS
    marks = [("vdda", 1.2), ("vddd", 1.1), ("t_power0", 1 * NS), ("t_power1", stop - 1 * NS)]
    write_sine(folder, levels, marks=marks, codes=codes, idda=idda)


def quarter_levels():
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    return FULL_SCALE * (np.sin(phase) + 10 ** (-50 / 20) * np.sin(3 * phase + 0.4))


def flow_result(tmp_path):
    """A finished flow run made of the flow cases."""
    folder = tmp_path / "flow"
    cases = ROOT / "tests" / "cases" / "flow"
    metrics = folder / "logs/ihp-sg13g2/miyodac_decoder/base/5_2_route.json"
    metrics.parent.mkdir(parents=True)
    shutil.copy(cases / "route.json", metrics)
    shutil.copy(cases / "report.txt", folder / "report.txt")
    final = folder / "results/ihp-sg13g2/miyodac_decoder/base"
    final.mkdir(parents=True)
    for name in ("6_final.gds", "6_final.v", "6_final.spef"):
        (final / name).write_text(f"stand-in for {name}\n")
    from miyodac_measure.flow import write_manifest
    write_manifest(folder, ROOT)
    return folder


def test_sine_quarters_without_the_flow_result_fails(tmp_path):
    levels = quarter_levels()
    for quarter in range(4):
        part = tmp_path / f"quarter{quarter}"
        part.mkdir()
        write_sine_quarter(part, levels[8 * quarter:8 * quarter + 8], SINE_CODES[8 * quarter:8 * quarter + 8], 1e-3)
    refused(run("sine_quarters", tmp_path, environment={"MIYODAC_FLOW": str(tmp_path / "none")}), "make flow")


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
    result = figures(run("sine_quarters", tmp_path, environment={"MIYODAC_FLOW": str(flow_result(tmp_path))}))
    assert result["sfdr_dbc"] == pytest.approx(50.0, abs=1e-3)
    assert result["sfdr_ideal_dbc"] == pytest.approx(54.1156, abs=1e-3)
    durations = [length * 10 - 2 for length in lengths]
    power = sum((1.2 * idda + 1.1 * 0.15e-3) * duration for idda, duration in zip(currents, durations)) / sum(durations)
    # the decoder's 0.125015 mW comes from the flow report of the case
    assert result["decoder_power_mw"] == pytest.approx(0.125015)
    assert result["power_mw"] == pytest.approx(power * 1e3 + 0.125015, rel=1e-5)


def test_sine_quarters_refuses_a_missing_quarter(tmp_path):
    levels = quarter_levels()
    for quarter in (0, 1, 3):
        part = tmp_path / f"quarter{quarter}"
        part.mkdir()
        write_sine_quarter(part, levels[8 * quarter:8 * quarter + 8], SINE_CODES[8 * quarter:8 * quarter + 8], 1e-3)
    refused(run("sine_quarters", tmp_path), "quarter2")
