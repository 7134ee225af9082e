"""Figures of each bench, from the files that its deck leaves in the run folder."""

from pathlib import Path

import numpy as np

from .files import read_marks, read_table
from .signals import (check_window, clip_record, endpoint_code_errors, endpoint_dnl_inl,
                      peak_deviation, rail_margin, settling_time, sfdr_dbc, window_mean)

CODES = 256
FULL_CODE = CODES - 1
MID_CODE = 128


def timed_table(folder, bench, columns):
    table = read_table(Path(folder) / f"{bench}.dat", ("time",) + tuple(columns))
    if np.any(np.diff(table["time"]) <= 0):
        raise ValueError(f"{bench}.dat: time is not increasing")
    if table["time"].size < 2:
        raise ValueError(f"{bench}.dat: a record needs at least two samples")
    return table


def marks_of(folder, bench, single, repeated=None):
    return read_marks(Path(folder) / f"{bench}.marks", single, repeated)


def positive(marks, name):
    if marks[name] <= 0:
        raise ValueError(f"mark '{name}' must be positive, got {marks[name]:g}")
    return marks[name]


def integer_code(value, where):
    code = round(value)
    if abs(value - code) > 1e-6 or not 0 <= code <= FULL_CODE:
        raise ValueError(f"{where}: {value:g} is not a code from 0 to {FULL_CODE}")
    return int(code)


def code_windows(t, d, windows):
    """Code and mean of d for each 'window = CODE T0 T1' mark."""
    codes, values = [], []
    for code, t0, t1 in windows:
        code = integer_code(code, "window")
        check_window(t, t0, t1, f"window of code {code}")
        codes.append(code)
        values.append(window_mean(t, d, t0, t1))
    return np.array(codes), np.array(values)


def worst_error(codes, values):
    errors, _ = endpoint_code_errors(codes, values, FULL_CODE)
    worst = int(np.argmax(np.abs(errors)))
    return [("error_lsb", float(abs(errors[worst]))), ("worst_code", int(codes[worst]))]


def linearity(folder):
    table = read_table(Path(folder) / "linearity.dat", ("code", "ip", "in"))
    codes = [integer_code(value, "linearity.dat") for value in table["code"]]
    if sorted(codes) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(codes))
        repeated = sorted({code for code in codes if codes.count(code) > 1})
        raise ValueError(f"linearity.dat needs each code 0 to {FULL_CODE} once "
                         f"(missing {missing[:5]}, repeated {repeated[:5]})")

    levels = np.empty(CODES)
    levels[codes] = table["ip"] - table["in"]
    dnl, inl, lsb = endpoint_dnl_inl(levels)
    return [
        ("dnl_lsb", float(np.max(np.abs(dnl[1:])))),
        ("inl_lsb", float(np.max(np.abs(inl)))),
        ("dnl_mid_lsb", float(dnl[MID_CODE])),
        ("inl_mid_lsb", float(inl[MID_CODE])),
        ("lsb_ua", lsb * 1e6),
    ]


def settling(folder):
    table = timed_table(folder, "settling", ("ip", "in"))
    marks = marks_of(folder, "settling", dict.fromkeys(
        ("t_edge", "t_initial0", "t_initial1", "t_final0", "t_final1", "lsb"), 1))
    t, d = table["time"], table["ip"] - table["in"]
    lsb = positive(marks, "lsb")
    edge = marks["t_edge"]

    check_window(t, marks["t_initial0"], marks["t_initial1"], "initial window")
    check_window(t, marks["t_final0"], marks["t_final1"], "final window")
    if marks["t_initial1"] > edge or marks["t_final0"] < edge:
        raise ValueError("the initial window must end before t_edge and the final window start after it")

    initial = window_mean(t, d, marks["t_initial0"], marks["t_initial1"])
    final = window_mean(t, d, marks["t_final0"], marks["t_final1"])
    band = 0.5 * lsb
    if peak_deviation(t, d, marks["t_final0"], marks["t_final1"], final) > band:
        raise ValueError("d is still outside the 0.5 LSB band in the final window")

    # The peak stops at t_final1 because the next edge of the alternating codes may follow it
    peak = peak_deviation(t, d, edge, marks["t_final1"], final)
    if peak <= band:
        raise ValueError("d never leaves the 0.5 LSB band after t_edge, so there is no step")
    settle = settling_time(t, d, edge, final, band, marks["t_final1"])
    return [
        ("settle_ns", settle * 1e9),
        ("step_lsb", (final - initial) / lsb),
        ("peak_lsb", peak / lsb),
    ]


WAKE_NODES = ("iref", "pgate", "vcas", "vbn")


def wake(folder):
    table = timed_table(folder, "wake", ("ip", "in") + WAKE_NODES)
    marks = marks_of(folder, "wake", dict.fromkeys(("t_release", "t_final0", "t_final1", "lsb"), 1))
    t = table["time"]
    release, start, stop = marks["t_release"], marks["t_final0"], marks["t_final1"]
    lsb = positive(marks, "lsb")
    check_window(t, start, stop, "final window")
    check_window(t, release, stop, "wake window")
    if start < release:
        raise ValueError("the final window must start after t_release")

    signals = [("wake_ns", table["ip"] - table["in"], None)]
    signals += [(f"{node}_ns", table[node], node) for node in WAKE_NODES]
    figures = []
    for figure, signal, node in signals:
        final = window_mean(t, signal, start, stop)
        band = lsb if node is None else 1e-3 * abs(final)
        label = "d" if node is None else node
        if band <= 0:
            raise ValueError(f"{label} settles to 0, so its 0.1% band is empty")
        if peak_deviation(t, signal, start, stop, final) > band:
            raise ValueError(f"{label} is still outside its band in the final window")
        figures.append((figure, settling_time(t, signal, release, final, band, stop) * 1e9))
    return figures


def codes(folder):
    table = timed_table(folder, "codes", ("ip", "in"))
    marks = marks_of(folder, "codes", {}, {"window": 3})
    if not marks["window"]:
        raise ValueError("codes.marks has no window")
    t, d = table["time"], table["ip"] - table["in"]
    return worst_error(*code_windows(t, d, marks["window"]))


def sine_part(folder):
    """Window codes and values, and the mean power and length of the power window, of one run."""
    table = timed_table(folder, "sine", ("ip", "in", "idda", "iddd"))
    marks = marks_of(folder, "sine", dict.fromkeys(("vdda", "vddd", "t_power0", "t_power1"), 1),
                     {"window": 3})
    t, d = table["time"], table["ip"] - table["in"]
    windows = marks["window"]
    if not windows:
        raise ValueError(f"{folder}: sine.marks has no window")
    for previous, window in zip(windows, windows[1:]):
        if window[1] < previous[2]:
            raise ValueError(f"the window at {window[1]:g} s starts before the one ahead of it ends")
    codes, values = code_windows(t, d, windows)

    check_window(t, marks["t_power0"], marks["t_power1"], "power window")
    power = positive(marks, "vdda") * table["idda"] + positive(marks, "vddd") * table["iddd"]
    mean_power = window_mean(t, power, marks["t_power0"], marks["t_power1"])
    return codes, values, mean_power, marks["t_power1"] - marks["t_power0"]


def sine_figures(parts):
    codes = np.concatenate([part[0] for part in parts])
    values = np.concatenate([part[1] for part in parts])
    if values.size < 16:
        raise ValueError(f"the sine has {values.size} windows, and SFDR needs at least 16")
    figures = worst_error(codes, values)
    duration = sum(part[3] for part in parts)
    power = sum(part[2] * part[3] for part in parts) / duration
    figures.append(("power_mw", power * 1e3))
    figures.append(("sfdr_dbc", sfdr_dbc(values)))
    return figures


def sine(folder):
    return sine_figures([sine_part(folder)])


def sine_quarters(folder):
    """The period as four runs in the subfolders quarter0 to quarter3, joined in that order."""
    parts = []
    for quarter in range(4):
        part = Path(folder) / f"quarter{quarter}"
        if not part.is_dir():
            raise ValueError(f"{part} does not exist")
        parts.append(sine_part(part))
    return sine_figures(parts)


def powerdown(folder):
    table = timed_table(folder, "powerdown", ("idda", "iddd"))
    marks = marks_of(folder, "powerdown", dict.fromkeys(("t0", "t1", "vddd", "tolerance"), 1))
    t = table["time"]
    t0, t1 = marks["t0"], marks["t1"]
    rail = positive(marks, "vddd")
    tolerance = positive(marks, "tolerance")
    check_window(t, t0, t1, "measured window")

    gates = [name for name in table if name.startswith("gate_")]
    if not gates:
        raise ValueError("powerdown.dat has no gate_ column")
    margin = 0.0
    for gate in gates:
        _, values = clip_record(t, table[gate], t0, t1)
        worst = float(np.max(rail_margin(values, rail)))
        if worst > tolerance:
            raise ValueError(f"{gate} is {worst * 1e3:.1f} mV from the nearer rail, "
                             f"beyond the {tolerance * 1e3:g} mV tolerance")
        margin = max(margin, worst)

    idd = window_mean(t, table["idda"] + table["iddd"], t0, t1)
    return [("idd_ua", idd * 1e6), ("gate_margin_mv", margin * 1e3)]


BENCHES = {
    "linearity": linearity,
    "settling": settling,
    "wake": wake,
    "codes": codes,
    "sine": sine,
    "sine_quarters": sine_quarters,
    "powerdown": powerdown,
}
