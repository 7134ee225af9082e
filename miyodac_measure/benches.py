"""Figures of each bench, from the files that its deck leaves in the run folder."""

import os
from pathlib import Path

import numpy as np

from .files import read_marks, read_table
from .flow import ROOT, decoder_power_mw, flow
from .signals import (check_window, clip_record, decay_time_constant, endpoint_code_errors,
                      endpoint_dnl_inl, falling_edges, peak_deviation, rail_margin, settling_time,
                      sfdr_dbc, window_mean)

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


def sweep_levels(folder):
    """Output currents (ip, in) of the 256-code DC sweep, indexed by code."""
    table = read_table(Path(folder) / "linearity.dat", ("code", "ip", "in"))
    codes = [integer_code(value, "linearity.dat") for value in table["code"]]
    if sorted(codes) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(codes))
        repeated = sorted({code for code in codes if codes.count(code) > 1})
        raise ValueError(f"linearity.dat needs each code 0 to {FULL_CODE} once "
                         f"(missing {missing[:5]}, repeated {repeated[:5]})")

    ip, in_ = np.empty(CODES), np.empty(CODES)
    ip[codes], in_[codes] = table["ip"], table["in"]
    return ip, in_


def linearity(folder):
    ip, in_ = sweep_levels(folder)
    dnl, inl, lsb = endpoint_dnl_inl(ip - in_)
    return [
        ("dnl_lsb", float(np.max(np.abs(dnl[1:])))),
        ("inl_lsb", float(np.max(np.abs(inl)))),
        ("dnl_mid_lsb", float(dnl[MID_CODE])),
        ("inl_mid_lsb", float(inl[MID_CODE])),
        ("lsb_ua", lsb * 1e6),
        ("full_scale_p_ma", float(ip[FULL_CODE]) * 1e3),
        ("full_scale_n_ma", float(in_[0]) * 1e3),
    ]


def output_signals(table, lsb):
    """Each pin against its own LSB, and the difference against two."""
    return [("p", table["ip"], lsb), ("n", table["in"], lsb), ("diff", table["ip"] - table["in"], 2 * lsb)]


STEP_MARKS = ("t_edge", "t_initial0", "t_initial1", "t_final0", "t_final1", "lsb")


def step_settling(folder, bench, marks):
    """Settling of a code step on each pin and on the difference, to 0.5 LSB of each."""
    table = timed_table(folder, bench, ("ip", "in"))
    t = table["time"]
    lsb = positive(marks, "lsb")
    edge = marks["t_edge"]

    check_window(t, marks["t_initial0"], marks["t_initial1"], "initial window")
    check_window(t, marks["t_final0"], marks["t_final1"], "final window")
    if marks["t_initial1"] > edge or marks["t_final0"] < edge:
        raise ValueError("the initial window must end before t_edge and the final window start after it")

    figures = {}
    for name, signal, unit in output_signals(table, lsb):
        initial = window_mean(t, signal, marks["t_initial0"], marks["t_initial1"])
        final = window_mean(t, signal, marks["t_final0"], marks["t_final1"])
        band = 0.5 * unit
        if peak_deviation(t, signal, marks["t_final0"], marks["t_final1"], final) > band:
            raise ValueError(f"{name} is still outside the 0.5 LSB band in the final window")

        # The peak stops at t_final1 because the next clk edge may follow it
        peak = peak_deviation(t, signal, edge, marks["t_final1"], final)
        if peak <= band:
            raise ValueError(f"{name} never leaves the 0.5 LSB band after t_edge, so there is no step")
        figures[name] = (settling_time(t, signal, edge, final, band, marks["t_final1"]),
                         (final - initial) / unit, peak / unit)

    return [
        ("settle_ns", max(settle for settle, _, _ in figures.values()) * 1e9),
        ("settle_p_ns", figures["p"][0] * 1e9),
        ("settle_n_ns", figures["n"][0] * 1e9),
        ("settle_diff_ns", figures["diff"][0] * 1e9),
        ("step_lsb", figures["diff"][1]),
        ("peak_lsb", figures["diff"][2]),
    ]


def settling(folder):
    return step_settling(folder, "settling", marks_of(folder, "settling", dict.fromkeys(STEP_MARKS, 1)))


STEP_DELAY = 200e-9


def wake_step(folder):
    """The 127 to 128 step at most 200 ns after pd is released."""
    marks = marks_of(folder, "wake_step", dict.fromkeys(STEP_MARKS + ("t_release",), 1))
    delay = marks["t_edge"] - marks["t_release"]
    if marks["t_initial0"] <= marks["t_release"]:
        raise ValueError("the initial window must start after t_release")
    if delay > STEP_DELAY:
        raise ValueError(f"the step comes {delay * 1e9:.1f} ns after the release, later than 200 ns")
    return step_settling(folder, "wake_step", marks) + [("step_delay_ns", delay * 1e9)]


BIAS_NODES = ("iref", "ng", "pg", "pcas", "vbn", "vcas")
WAKE_PHASES = ("clk_high", "clk_low")
PARK_WINDOW = 50e-9
NODE_BAND = 1e-3
T0_FIT = (0.03, 0.003)


def wake_release(folder, phase):
    """Figures of one release from a full sleep, in a dict."""
    table = timed_table(folder, "wake", ("ip", "in", "clk") + BIAS_NODES)
    marks = marks_of(folder, "wake", dict.fromkeys(
        ("t_release", "t_final0", "t_final1", "lsb", "vddd", "tolerance"), 1))
    t = table["time"]
    release, start, stop = marks["t_release"], marks["t_final0"], marks["t_final1"]
    lsb = positive(marks, "lsb")
    rail = positive(marks, "vddd")
    tolerance = positive(marks, "tolerance")
    check_window(t, start, stop, "final window")
    check_window(t, release - PARK_WINDOW, stop, "wake window")
    if start < release:
        raise ValueError("the final window must start after t_release")

    clk = float(np.interp(release, t, table["clk"]))
    if (clk > 0.8 * rail) != (phase == "clk_high") or 0.2 * rail < clk < 0.8 * rail:
        raise ValueError(f"{phase}: clk is at {clk:.3f} V when pd is released")

    figures = {}
    for name, signal, unit in output_signals(table, lsb):
        final = window_mean(t, signal, start, stop)
        if peak_deviation(t, signal, start, stop, final) > unit:
            raise ValueError(f"{phase}: {name} is still outside its 1 LSB band in the final window")
        figures[f"wake_{name}_ns"] = settling_time(t, signal, release, final, unit, stop) * 1e9
        _, after = clip_record(t, signal, release, stop)
        figures[f"overshoot_{name}_lsb"] = max(0.0, float(after.max()) - final) / unit
    figures["wake_ns"] = max(figures[f"wake_{name}_ns"] for name in ("p", "n", "diff"))
    figures["overshoot_lsb"] = max(figures[f"overshoot_{name}_lsb"] for name in ("p", "n", "diff"))

    finals, drift = {}, 0.0
    for node in BIAS_NODES:
        signal = table[node]
        final = finals[node] = window_mean(t, signal, start, stop)
        band = NODE_BAND * abs(final)
        if band <= 0:
            raise ValueError(f"{phase}: {node} settles to 0, so its 0.1% band is empty")
        if peak_deviation(t, signal, start, stop, final) > band:
            raise ValueError(f"{phase}: {node} is still outside its 0.1% band in the final window")
        figures[f"{node}_ns"] = settling_time(t, signal, release, final, band, stop) * 1e9
        figures[f"{node}_release_v"] = float(np.interp(release, t, signal))
        _, parked = clip_record(t, signal, release - PARK_WINDOW, release)
        drift = max(drift, float(parked.max() - parked.min()))
    figures["park_drift_mv"] = drift * 1e3

    _, iref = clip_record(t, table["iref"], release, stop)
    figures["iref_excursion_v"] = max(0.0, float(iref.max()) - finals["iref"])
    _, pg = clip_record(t, table["pg"], release, stop)
    figures["pg_min_v"] = float(pg.min())
    upper, lower = (fraction * abs(finals["ng"]) for fraction in T0_FIT)
    try:
        tau = decay_time_constant(t, table["ng"], release, stop, finals["ng"], upper, lower)
    except ValueError as error:
        raise ValueError(f"{phase}: ng: {error}") from None
    figures["ng_t0_ns"] = 2 * tau * 1e9

    # No switch gate may sit between the rails after the second falling edge of clk
    edges = falling_edges(t, table["clk"], 0.5 * rail, release)
    if edges.size < 2 or edges[1] >= stop:
        raise ValueError(f"{phase}: clk does not fall twice between the release and t_final1")
    gates = [name for name in table if name.startswith("gate_")]
    if not gates:
        raise ValueError("wake.dat has no gate_ column")
    margin = 0.0
    for gate in gates:
        _, values = clip_record(t, table[gate], edges[1], stop)
        worst = float(np.max(rail_margin(values, rail)))
        if worst > tolerance:
            raise ValueError(f"{phase}: {gate} is {worst * 1e3:.1f} mV from the nearer rail after the "
                             f"second falling edge of clk, beyond the {tolerance * 1e3:g} mV tolerance")
        margin = max(margin, worst)
    figures["gate_margin_mv"] = margin * 1e3
    return figures


WAKE_WORST = ["wake_ns", "wake_p_ns", "wake_n_ns", "wake_diff_ns",
              "overshoot_lsb", "overshoot_p_lsb", "overshoot_n_lsb", "overshoot_diff_lsb",
              "iref_excursion_v", "ng_t0_ns"] + [f"{node}_ns" for node in BIAS_NODES]


def wake(folder):
    """Release with clk high and with clk low, from the subfolders clk_high and clk_low.

    Times, overshoots and the gate margin are the worse of the two, the lowest
    pg the lower, and the levels at release those of the later wake.
    """
    releases = {}
    for phase in WAKE_PHASES:
        part = Path(folder) / phase
        if not part.is_dir():
            raise ValueError(f"{part} does not exist")
        releases[phase] = wake_release(part, phase)
    high, low = releases["clk_high"], releases["clk_low"]
    later = high if high["wake_ns"] >= low["wake_ns"] else low

    figures = [(name, max(high[name], low[name])) for name in WAKE_WORST]
    figures += [("wake_clk_high_ns", high["wake_ns"]), ("wake_clk_low_ns", low["wake_ns"]),
                ("pg_min_v", min(high["pg_min_v"], low["pg_min_v"]))]
    figures += [(f"{node}_release_v", later[f"{node}_release_v"]) for node in BIAS_NODES]
    figures += [(name, max(high[name], low[name])) for name in ("gate_margin_mv", "park_drift_mv")]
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


def sine_figures(parts, decoder_mw=None):
    codes = np.concatenate([part[0] for part in parts])
    values = np.concatenate([part[1] for part in parts])
    if values.size < 16:
        raise ValueError(f"the sine has {values.size} windows, and SFDR needs at least 16")
    figures = worst_error(codes, values)
    duration = sum(part[3] for part in parts)
    power = sum(part[2] * part[3] for part in parts) / duration * 1e3
    if decoder_mw is not None:
        power += decoder_mw
        figures.append(("decoder_power_mw", decoder_mw))
    figures.append(("power_mw", power))
    figures.append(("sfdr_dbc", sfdr_dbc(values)))
    figures.append(("sfdr_ideal_dbc", sfdr_dbc(codes.astype(float))))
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

    # The decoder runs in d_cosim here, so its power comes from the flow's
    # report at the typical corner with the pin activity of this sine.
    flow_folder = Path(os.environ.get("MIYODAC_FLOW", ROOT / "build/flow"))
    return sine_figures(parts, decoder_power_mw(flow_folder))


def powerdown(folder):
    table = timed_table(folder, "powerdown", ("idda", "iddd", "iref_pin"))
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

    # The pin may neither sink nor source, so the figure is the size of its mean current
    iref_pin = abs(window_mean(t, table["iref_pin"], t0, t1))
    return [("idd_ua", idd * 1e6), ("gate_margin_mv", margin * 1e3), ("iref_pd_ua", iref_pin * 1e6)]


BENCHES = {
    "linearity": linearity,
    "settling": settling,
    "wake": wake,
    "wake_step": wake_step,
    "codes": codes,
    "sine": sine,
    "sine_quarters": sine_quarters,
    "powerdown": powerdown,
    "flow": flow,
}
