"""Figures of each bench, from the files that its deck leaves in the run folder."""

import os
from pathlib import Path

import numpy as np

from .files import read_marks, read_table
from .flow import ROOT, decoder_power_mw, flow
from .model import skew
from .signals import (check_window, clip_record, crossings, decay_time_constant, endpoint_code_errors,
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


BIAS_NODES = ("iref", "ng", "gt_node", "pg", "pcas", "vbn", "vcas")
# preset nodes that approach from below, and those (pg, pcas) that approach from above
PRESET_BELOW = ("ng", "gt_node", "vbn", "vcas")
PRESET_ABOVE = ("pg", "pcas")
# the mark at which each node's preset ends: ng and gt first, the rest with the later window
PRESET_END = {"ng": "t_preset_end", "gt_node": "t_preset_end", "pg": "t_preset2_end",
              "pcas": "t_preset2_end", "vbn": "t_preset2_end", "vcas": "t_preset2_end"}
WAKE_CASES = ("clk_high_running", "clk_high_drained", "clk_low_running", "clk_low_drained")
NODE_BAND = 1e-3
T0_FIT = (0.01, 0.001)


def wake_case(folder, case):
    """Figures of one release from the state of a long sleep, in a dict."""
    table = timed_table(folder, "wake", ("ip", "in", "clk") + BIAS_NODES)
    marks = marks_of(folder, "wake", dict.fromkeys(
        ("t_release", "t_preset_end", "t_preset2_end", "t_final0", "t_final1", "lsb", "vddd", "tolerance"), 1))
    t = table["time"]
    release, start, stop = marks["t_release"], marks["t_final0"], marks["t_final1"]
    preset_end, preset2_end = marks["t_preset_end"], marks["t_preset2_end"]
    lsb = positive(marks, "lsb")
    rail = positive(marks, "vddd")
    tolerance = positive(marks, "tolerance")
    check_window(t, start, stop, "final window")
    check_window(t, t[0], release, "sleep before the release")
    if start < release:
        raise ValueError("the final window must start after t_release")
    if not release < preset_end <= preset2_end < start:
        raise ValueError("t_preset_end and then t_preset2_end must fall between t_release and the final window")

    clk = float(np.interp(release, t, table["clk"]))
    high = case.startswith("clk_high")
    if (clk > 0.8 * rail) != high or 0.2 * rail < clk < 0.8 * rail:
        raise ValueError(f"{case}: clk is at {clk:.3f} V when pd is released")

    figures = {}
    for name, signal, unit in output_signals(table, lsb):
        final = window_mean(t, signal, start, stop)
        if peak_deviation(t, signal, start, stop, final) > unit:
            raise ValueError(f"{case}: {name} is still outside its 1 LSB band in the final window")
        figures[f"wake_{name}_ns"] = settling_time(t, signal, release, final, unit, stop) * 1e9
        _, after = clip_record(t, signal, release, stop)
        figures[f"overshoot_{name}_lsb"] = max(0.0, float(after.max()) - final) / unit
        # the largest fall below the highest level reached since the release
        figures[f"fall_{name}_lsb"] = float(np.max(np.maximum.accumulate(after) - after)) / unit
    for figure in ("wake", "overshoot", "fall"):
        unit = "ns" if figure == "wake" else "lsb"
        figures[f"{figure}_{unit}"] = max(figures[f"{figure}_{name}_{unit}"] for name in ("p", "n", "diff"))

    # bias nodes, each within 0.1% of its final level
    finals, drift = {}, 0.0
    for node in BIAS_NODES:
        signal = table[node]
        final = finals[node] = window_mean(t, signal, start, stop)
        band = NODE_BAND * abs(final)
        if band <= 0:
            raise ValueError(f"{case}: {node} settles to 0, so its 0.1% band is empty")
        if peak_deviation(t, signal, start, stop, final) > band:
            raise ValueError(f"{case}: {node} is still outside its 0.1% band in the final window")
        figures[f"{node}_ns"] = settling_time(t, signal, release, final, band, stop) * 1e9
        figures[f"{node}_release_v"] = float(np.interp(release, t, signal))
        _, parked = clip_record(t, signal, t[0], release)
        drift = max(drift, float(parked.max() - parked.min()))
    figures["park_drift_mv"] = drift * 1e3

    # each preset node where its link opens, against its final level
    figures["preset_ns"] = (preset_end - release) * 1e9
    figures["preset2_ns"] = (preset2_end - release) * 1e9
    for node in PRESET_BELOW + PRESET_ABOVE:
        end = marks[PRESET_END[node]]
        figures[f"{node}_preset_mv"] = (float(np.interp(end, t, table[node])) - finals[node]) * 1e3

    _, iref = clip_record(t, table["iref"], release, stop)
    figures["iref_excursion_v"] = max(0.0, float(iref.max()) - finals["iref"])
    _, pg = clip_record(t, table["pg"], release, stop)
    figures["pg_min_v"] = float(pg.min())
    upper, lower = (fraction * abs(finals["ng"]) for fraction in T0_FIT)
    try:
        tau = decay_time_constant(t, table["ng"], release, stop, finals["ng"], upper, lower)
    except ValueError as error:
        raise ValueError(f"{case}: ng: {error}") from None
    figures["ng_t0_ns"] = 2 * tau * 1e9

    # No switch gate may sit between the rails after the second falling edge of clk
    edges = falling_edges(t, table["clk"], 0.5 * rail, release)
    if edges.size < 2 or edges[1] >= stop:
        raise ValueError(f"{case}: clk does not fall twice between the release and t_final1")
    gates = [name for name in table if name.startswith("gate_")]
    if not gates:
        raise ValueError("wake.dat has no gate_ column")
    margin = 0.0
    for gate in gates:
        _, values = clip_record(t, table[gate], edges[1], stop)
        worst = float(np.max(rail_margin(values, rail)))
        if worst > tolerance:
            raise ValueError(f"{case}: {gate} is {worst * 1e3:.1f} mV from the nearer rail after the "
                             f"second falling edge of clk, beyond the {tolerance * 1e3:g} mV tolerance")
        margin = max(margin, worst)
    figures["gate_margin_mv"] = margin * 1e3
    return figures


WAKE_HIGHEST = (["wake_ns", "wake_p_ns", "wake_n_ns", "wake_diff_ns",
                 "overshoot_lsb", "overshoot_p_lsb", "overshoot_n_lsb", "overshoot_diff_lsb",
                 "fall_lsb", "fall_p_lsb", "fall_n_lsb", "fall_diff_lsb",
                 "iref_excursion_v", "ng_t0_ns"] + [f"{node}_ns" for node in BIAS_NODES]
                + ["gate_margin_mv", "park_drift_mv"])
WAKE_EACH = (["wake_ns", "overshoot_lsb", "fall_lsb", "ng_t0_ns", "pg_min_v", "preset_ns", "preset2_ns"]
             + [f"{node}_preset_mv" for node in PRESET_BELOW + PRESET_ABOVE]
             + [f"{node}_ns" for node in BIAS_NODES] + [f"{node}_release_v" for node in BIAS_NODES])


def wake(folder):
    """The four releases from the subfolders named in WAKE_CASES.

    The first figures are the worst of the four cases: the highest, the lowest
    pg, and each preset level nearest to or past its final level. Then come the
    figures of each case under its name.
    """
    cases = {}
    for case in WAKE_CASES:
        part = Path(folder) / case
        if not part.is_dir():
            raise ValueError(f"{part} does not exist")
        cases[case] = wake_case(part, case)

    figures = [(name, max(each[name] for each in cases.values())) for name in WAKE_HIGHEST]
    figures.append(("pg_min_v", min(each["pg_min_v"] for each in cases.values())))
    figures += [(f"{node}_preset_mv", max(each[f"{node}_preset_mv"] for each in cases.values()))
                for node in PRESET_BELOW]
    figures += [(f"{node}_preset_mv", min(each[f"{node}_preset_mv"] for each in cases.values()))
                for node in PRESET_ABOVE]
    for case, each in cases.items():
        figures += [(f"{case}_{name}", each[name]) for name in WAKE_EACH]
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


# Two windows agree within 2%, or within 50 nA (2.5% of the power-down row). At tt
# the current is below 0.1 uA, and windows of the same code pattern scatter by about
# 23 nA, the solver's error on the charge of the code pins' switching.
SETTLED = 0.02
SETTLED_FLOOR = 50e-9


def agree(first, second):
    return abs(second - first) <= max(SETTLED * max(abs(first), abs(second)), SETTLED_FLOOR)


def settled_pair(values):
    """Index of the first window whose next one agrees with it, or ValueError."""
    for index in range(len(values) - 1):
        if agree(*values[index:index + 2]):
            return index
    raise ValueError(f"no two consecutive windows agree within {SETTLED:.0%} or 50 nA: "
                     + ", ".join(f"{value * 1e6:.4g}" for value in values) + " uA")


def powerdown(folder):
    """Supply current in power-down once settled: a long sleep with the clock stopped, then clocked windows.

    The figure is the larger of the first two consecutive windows of whole
    cycles that agree within 2%.
    """
    table = timed_table(folder, "powerdown", ("idda", "iddd", "iref_pin", "clk"))
    marks = marks_of(folder, "powerdown", dict.fromkeys(("t_stop", "t_restart", "cycles", "vddd", "tolerance"), 1),
                     {"window": 2})
    t = table["time"]
    rail = positive(marks, "vddd")
    tolerance = positive(marks, "tolerance")
    cycles = marks["cycles"]
    windows = marks["window"]
    if len(windows) < 2:
        raise ValueError("powerdown.marks needs at least two windows")
    if cycles < 1 or cycles != round(cycles):
        raise ValueError(f"cycles = {cycles:g} is not a whole number of cycles")
    if not marks["t_stop"] < marks["t_restart"] <= windows[0][0]:
        raise ValueError("the sleep must end before the first window")

    # the clock is still through the sleep and runs whole cycles in every window
    check_window(t, marks["t_stop"], marks["t_restart"], "sleep")
    _, sleeping = clip_record(t, table["clk"], marks["t_stop"] + 1e-9, marks["t_restart"])
    if float(np.max(np.abs(sleeping))) > 0.1 * rail:
        raise ValueError("clk moves during the sleep")
    gates = [name for name in table if name.startswith("gate_")]
    if not gates:
        raise ValueError("powerdown.dat has no gate_ column")
    total, analog, digital, pin, margin = [], [], [], [], 0.0
    for start, stop in windows:
        check_window(t, start, stop, f"window from {start:g} s")
        edges = falling_edges(t, table["clk"], 0.5 * rail, start)
        if np.count_nonzero(edges < stop) != round(cycles):
            raise ValueError(f"clk falls {np.count_nonzero(edges < stop)} times in the window from {start:g} s, "
                             f"not {round(cycles)}")
        analog.append(window_mean(t, table["idda"], start, stop))
        digital.append(window_mean(t, table["iddd"], start, stop))
        total.append(analog[-1] + digital[-1])
        pin.append(window_mean(t, table["iref_pin"], start, stop))
        for gate in gates:
            _, values = clip_record(t, table[gate], start, stop)
            worst = float(np.max(rail_margin(values, rail)))
            if worst > tolerance:
                raise ValueError(f"{gate} is {worst * 1e3:.1f} mV from the nearer rail, "
                                 f"beyond the {tolerance * 1e3:g} mV tolerance")
            margin = max(margin, worst)

    first = settled_pair(total)
    chosen = first if total[first] >= total[first + 1] else first + 1
    figures = [("idd_ua", total[chosen] * 1e6),
               ("idda_ua", analog[chosen] * 1e6),
               ("iddd_ua", digital[chosen] * 1e6),
               ("settled_window", chosen)]
    figures += [(f"idd_window{index}_ua", value * 1e6) for index, value in enumerate(total)]

    # The pin may neither sink nor source, so the figure is the size of its mean current
    figures += [("gate_margin_mv", margin * 1e3),
                ("iref_pd_ua", max(abs(pin[first]), abs(pin[first + 1])) * 1e6)]
    return figures


SUPPLY_MATCH = 1e-3


def powerdown_split(folder):
    """Power-down current with the supplies split both ways, each against equal supplies at the same vdda."""
    table = timed_table(folder, "powerdown_split", ("idda", "iddd", "iref_pin", "supply_a", "supply_d"))
    phases = marks_of(folder, "powerdown_split", {}, {"phase": 4})["phase"]
    if not phases:
        raise ValueError("powerdown_split.marks has no phase")
    t = table["time"]

    found = {}
    for vdda, vddd, start, stop in phases:
        check_window(t, start, stop, f"phase at vdda {vdda:g} V, vddd {vddd:g} V")
        for name, level in (("supply_a", vdda), ("supply_d", vddd)):
            _, values = clip_record(t, table[name], start, stop)
            if float(np.max(np.abs(values - level))) > SUPPLY_MATCH:
                raise ValueError(f"{name} is not at {level:g} V in the phase from {start:g} s")
        middle = 0.5 * (start + stop)
        halves = [window_mean(t, table["idda"], start, middle), window_mean(t, table["idda"], middle, stop)]
        if not agree(*halves):
            raise ValueError(f"the vdda current still moves at vdda {vdda:g} V, vddd {vddd:g} V: "
                             f"{halves[0] * 1e6:.4g} and {halves[1] * 1e6:.4g} uA")
        found[(vdda, vddd)] = (window_mean(t, table["idda"], start, stop), window_mean(t, table["iddd"], start, stop),
                               abs(window_mean(t, table["iref_pin"], start, stop)))

    figures, shifts = [], []
    for (vdda, vddd), (analog, digital, pin) in found.items():
        name = f"a{round(vdda * 100)}_d{round(vddd * 100)}"
        figures += [(f"idda_{name}_ua", analog * 1e6), (f"iddd_{name}_ua", digital * 1e6),
                    (f"iref_{name}_ua", pin * 1e6)]
        if vdda != vddd:
            if (vdda, vdda) not in found:
                raise ValueError(f"no phase with both supplies at {vdda:g} V to compare the split one with")
            shifts.append(100 * (analog / found[(vdda, vdda)][0] - 1))
    if not shifts:
        raise ValueError("powerdown_split.marks has no phase with split supplies")
    worst = max(shifts, key=abs)
    return [("iref_pd_ua", max(pin for _, _, pin in found.values()) * 1e6),
            ("vdda_shift_pct", abs(worst)), ("vdda_shift_signed_pct", worst)] + figures


THERMOMETER_CELLS = 15
BINARY_CELLS = 4
LAUNCH_CELLS = [f"t{k}" for k in range(THERMOMETER_CELLS)] + [f"b{k}" for k in range(BINARY_CELLS)]
LAUNCH_WINDOW = (-1e-9, 4.5e-9)


def cell_states(code):
    """Steering of the 19 cells for a code: thermometer cells t0.. from the MSBs, then the binary bits."""
    code = integer_code(code, "sample")
    return [k < code >> 4 for k in range(THERMOMETER_CELLS)] + [bool(code >> k & 1) for k in range(BINARY_CELLS)]


def launch(folder):
    """Wrong codes at the switch gates, and the race of each decoder output against its driver's clock.

    At every falling edge of clk the decoder launches and each driver's master
    opens (ckb rises) one inverter before its slave closes (ck falls). A
    decoder output that changes before the slave has closed can pass through
    to the switch half a cycle early, so the margin is the output's change
    less the slave's close.
    """
    columns = ("clk",) + tuple(f"{kind}_{cell}" for cell in LAUNCH_CELLS for kind in ("d", "gate", "slave", "master"))
    table = timed_table(folder, "launch", columns)
    marks = marks_of(folder, "launch", {"vddd": 1}, {"sample": 2})
    t = table["time"]
    rail = positive(marks, "vddd")
    level = 0.5 * rail
    if not marks["sample"]:
        raise ValueError("launch.marks has no sample")

    wrong, mid_level = 0, 0
    for code, time in marks["sample"]:
        if not t[0] <= time <= t[-1]:
            raise ValueError(f"the sample at {time:g} s lies outside the record")
        gates = [float(np.interp(time, t, table[f"gate_{cell}"])) for cell in LAUNCH_CELLS]
        between = any(rail_margin(gate, rail) > 0.25 * rail for gate in gates)
        mid_level += between
        if between or [gate > level for gate in gates] != cell_states(code):
            wrong += 1

    edges = falling_edges(t, table["clk"], level, t[0])
    edges = edges[edges + LAUNCH_WINDOW[1] <= t[-1]]
    if not edges.size:
        raise ValueError("clk never falls within the record")
    margins, delays, overlaps, changes = [], [], [], 0
    for cell in LAUNCH_CELLS:
        moved = 0
        for edge in edges:
            start, stop = edge + LAUNCH_WINDOW[0], edge + LAUNCH_WINDOW[1]
            opening = crossings(t, table[f"master_{cell}"], level, start, stop)
            closing = crossings(t, table[f"slave_{cell}"], level, start, stop)
            if opening.size != 1 or closing.size != 1:
                raise ValueError(f"{cell}: the driver's clock does not switch once at the edge at {edge:g} s")
            overlaps.append(closing[0] - opening[0])
            change = crossings(t, table[f"d_{cell}"], level, start, stop)
            if change.size:
                margins.append(change[0] - closing[0])
                delays.append(change[0] - opening[0])
                moved += 1
        if not moved:
            raise ValueError(f"decoder output {cell} never changes, so the pattern does not test it")
        changes += moved

    return [
        ("wrong_codes", wrong),
        ("mid_level_samples", mid_level),
        ("samples", len(marks["sample"])),
        ("margin_ps", min(margins) * 1e12),
        ("launch_delay_ps", min(delays) * 1e12),
        ("overlap_ps", max(overlaps) * 1e12),
        ("output_changes", changes),
    ]


BENCHES = {
    "launch": launch,
    "powerdown_split": powerdown_split,
    "linearity": linearity,
    "settling": settling,
    "wake": wake,
    "wake_step": wake_step,
    "codes": codes,
    "sine": sine,
    "sine_quarters": sine_quarters,
    "powerdown": powerdown,
    "flow": flow,
    "skew": skew,
}
