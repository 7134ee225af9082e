"""Laws of the real-number model fitted from its block runs, the cell skew, and the model's parameter include."""

import math
from pathlib import Path

import numpy as np

from .files import read_table
from .signals import clip_record, decay_time_constant, settling_time, window_mean

CELLS = 19
WEIGHTS = (16, 8, 4, 2, 1)
DIRECTIONS = ("on", "off")
SIDES = ("p", "n")
FULL_CODE = 255
FULL_SCALE_A = 1e-3
WAKE_FIT = (0.03, 0.003)

# the cell of each weight that the 127 to 128 step switches, named as in benches/cell_switching.spice
STEP_CELLS = {16: "t7", 8: "b3", 4: "b2", 2: "b1", 1: "b0"}

# windows around a clock edge of the switching run, and the span in which its glitch is fitted
INITIAL_WINDOW = (-3e-9, 0.0)
FINAL_WINDOW = (7e-9, 9.9e-9)
FIT_SPAN = 4e-9
FIT_STEP = 5e-12

# grids of the pulse fits: start after the edge, and time constant
PULSE_STARTS = np.arange(0.0, 1.6e-9 + 1e-15, 20e-12)
PULSE_TAUS = 5e-12 * 1.6 ** np.arange(12)
COUPLING_SMOOTHING = np.arange(0.0, 200e-12 + 1e-15, 10e-12)


def cell_weight(cell):
    if not 0 <= cell < CELLS:
        raise ValueError(f"cell {cell} does not exist")
    return 16 if cell < 15 else 1 << (cell - 15)


def cell_name(cell):
    cell_weight(cell)
    return f"t{cell}" if cell < 15 else f"b{cell - 15}"


def tail_name(cell):
    cell_weight(cell)
    return f"tm{cell}" if cell < 15 else f"tb{cell - 15}"


def rising_edges(t, y, level):
    above = y > level
    k = np.flatnonzero(~above[:-1] & above[1:])
    return t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k])


def last_crossing(t, y, level, t_start, t_stop):
    """Time of the last crossing of level by y within [t_start, t_stop], interpolated."""
    times, values = clip_record(t, y, t_start, t_stop)
    above = values > level
    changes = np.flatnonzero(above[:-1] != above[1:])
    if not changes.size:
        raise ValueError(f"the signal never crosses {level:g} between {t_start:g} and {t_stop:g} s")
    k = changes[-1]
    return float(times[k] + (level - values[k]) / (values[k + 1] - values[k]) * (times[k + 1] - times[k]))


# Terms of the model, x seconds after a clock edge, as in model/miyodac_model.sv

def ramp(x, delay, width):
    return np.clip((np.asarray(x, dtype=float) - delay) / width + 0.5, 0.0, 1.0)


def ramp_area(x, delay, width):
    x = np.asarray(x, dtype=float)
    start = delay - width / 2
    return np.where(x <= start, 0.0, np.where(x >= delay + width / 2, x - delay, (x - start) ** 2 / (2 * width)))


def _lag(y, tau):
    y = np.clip(y, 0.0, None)
    return y - tau * (1.0 - np.exp(-y / tau))


def ramp_output(x, delay, width, tau):
    """The ramp through a pole of time constant tau."""
    x = np.asarray(x, dtype=float)
    return (_lag(x - delay + width / 2, tau) - _lag(x - delay - width / 2, tau)) / width


def pulse(x, start, tau):
    """Pulse of unit area from start, decaying with tau."""
    y = np.asarray(x, dtype=float) - start
    return np.where(y > 0, np.exp(-np.clip(y, 0.0, None) / tau) / tau, 0.0)


def pulse_area(x, start, tau):
    y = np.asarray(x, dtype=float) - start
    return np.where(y > 0, 1.0 - np.exp(-np.clip(y, 0.0, None) / tau), 0.0)


def pulse_output(x, start, tau, output_tau):
    """The pulse through a pole of time constant output_tau."""
    y = np.clip(np.asarray(x, dtype=float) - start, 0.0, None)
    if abs(tau - output_tau) < 1e-6 * output_tau:
        return y * np.exp(-y / tau) / tau ** 2
    return (np.exp(-y / tau) - np.exp(-y / output_tau)) / (tau - output_tau)


def lowpass(step, x, tau):
    """x, sampled on a uniform step from rest, through a pole of time constant tau (linear between samples)."""
    x = np.asarray(x, dtype=float)
    a = math.exp(-step / tau)
    b = (1.0 - a) * tau / step
    y = np.empty_like(x)
    y[0] = 0.0
    for n in range(1, x.size):
        y[n] = a * y[n - 1] + (1.0 - b) * x[n] + (b - a) * x[n - 1]
    return y


# Ramps and skew

def clock_edges(table, count=3):
    t, clock = table["time"], table["v(clk)"]
    high = float(np.max(clock))
    if high <= 0:
        raise ValueError("the clock never rises")
    edges = rising_edges(t, clock, 0.5 * high)
    if edges.size < count:
        raise ValueError(f"the run holds {edges.size} rising clk edges, and the bench needs {count}")
    return edges[:count]


def switching_edge(t, y, t_edge):
    """Ramp of one side of a switching cell: (initial, final, delay, width).

    The ramp is centred on the last crossing of the midpoint between the
    initial and final levels, and spans (t90 - t10) / 0.8, taken at the last
    crossings of 10% and 90% of the step.
    """
    initial = window_mean(t, y, t_edge + INITIAL_WINDOW[0], t_edge + INITIAL_WINDOW[1])
    final = window_mean(t, y, t_edge + FINAL_WINDOW[0], t_edge + FINAL_WINDOW[1])
    step = final - initial
    if step == 0:
        raise ValueError("the edge has no step")
    stop = t_edge + FINAL_WINDOW[0]
    middle = last_crossing(t, y, initial + 0.5 * step, t_edge, stop)
    low = last_crossing(t, y, initial + 0.1 * step, t_edge, middle)
    high = last_crossing(t, y, initial + 0.9 * step, middle, stop)
    width = (high - low) / 0.8
    if width <= 0:
        raise ValueError("the 10% to 90% span is not positive")
    return initial, final, middle - t_edge, width


def step_columns():
    return [f"i(v{side}_{name})" for name in STEP_CELLS.values() for side in SIDES]


def cell_ramps(table):
    """{(weight, direction, side): (initial, final, delay, width)} and the two edges.

    The second clock edge turns the 16-unit cell on and the binary cells off,
    the third the reverse.
    """
    t = table["time"]
    edges = clock_edges(table)[1:]
    ramps = {}
    for number, edge in enumerate(edges):
        for weight, name in STEP_CELLS.items():
            direction = "on" if (weight == 16) == (number == 0) else "off"
            for side in SIDES:
                try:
                    ramps[(weight, direction, side)] = switching_edge(t, table[f"i(v{side}_{name})"], edge)
                except ValueError as error:
                    raise ValueError(f"cell {name}, {direction}, side {side}: {error}") from None
    return ramps, edges


def delays(ramps):
    """Clock-to-switch delay of each weight, the mean over both directions and sides."""
    return {weight: float(np.mean([ramps[(weight, direction, side)][2]
                                   for direction in DIRECTIONS for side in SIDES])) for weight in WEIGHTS}


def skew_figures(ramps):
    """Delay of each weight, the skew of each binary weight from the 16-unit cell, and the largest skew."""
    delay = delays(ramps)
    skews = {weight: delay[weight] - delay[16] for weight in WEIGHTS[1:]}
    figures = [(f"delay_{weight}_ps", delay[weight] * 1e12) for weight in WEIGHTS]
    figures += [(f"skew_{weight}_ps", skews[weight] * 1e12) for weight in WEIGHTS[1:]]
    figures.append(("skew_ps", max(abs(value) for value in skews.values()) * 1e12))
    return figures


def skew(folder):
    table = read_table(Path(folder) / "skew.dat", ["time", "v(clk)"] + step_columns())
    ramps, _ = cell_ramps(table)
    return skew_figures(ramps)


# Pulse fits

def pulse_pair(grid, target, charge, output_tau, starts=PULSE_STARTS, taus=PULSE_TAUS):
    """Two pulses whose charges add up to charge and whose output best matches target.

    target is the signal through the output pole on grid (seconds from the
    edge). The first pulse starts no later than the second. Returns (charge,
    start, tau) of each, by least squares over the grids of starts and taus.
    """
    candidates = [(start, tau) for start in starts for tau in taus]
    shapes = np.array([pulse_output(grid, start, tau, output_tau) for start, tau in candidates])
    begins = np.array([start for start, _ in candidates])

    # With the first pulse f carrying a and the second s carrying charge - a, the
    # error is rest - a d, where rest = target - charge F_s and d = F_f - F_s.
    # Every pair is scored at once from the Gram matrix of the shapes.
    gram = shapes @ shapes.T
    along = shapes @ np.asarray(target, dtype=float)
    own = np.diag(gram)
    norms = own[:, None] - 2 * gram + own[None, :]
    projections = along[:, None] - along[None, :] - charge * (gram - own[None, :])
    usable = (norms > 1e-12 * own.max()) & (begins[:, None] <= begins[None, :])
    if not usable.any():
        raise ValueError("no pair of pulses fits")
    target = np.asarray(target, dtype=float)
    rest = float(target @ target) - 2 * charge * along + charge ** 2 * own
    cost = np.where(usable, rest[None, :] - projections ** 2 / np.where(usable, norms, 1.0), np.inf)
    first, second = np.unravel_index(int(np.argmin(cost)), cost.shape)
    share = projections[first, second] / norms[first, second]
    return ((float(share), *candidates[first]), (float(charge - share), *candidates[second]))


def glitch_law(t, y, t_edge, ramp_params, output_tau):
    """Feedthrough and recovery pulses of one side of a switching cell.

    The glitch is what the side current draws beyond its ramp. Its charge is
    taken whole, and the two pulses share it so that their output matches the
    glitch's own output over FIT_SPAN. Returns ((charge, start, tau) of the
    feedthrough, the same of the recovery, and the glitch charge).
    """
    initial, final, delay, width = ramp_params
    stop = t_edge + FINAL_WINDOW[0]
    if t_edge + FIT_SPAN > stop:
        raise ValueError("the fit span runs into the final window")
    grid = np.arange(0.0, stop - t_edge + FIT_STEP / 2, FIT_STEP)
    check = np.asarray(y)[(t >= t_edge) & (t <= stop)]
    if check.size < 20:
        raise ValueError("the run holds too few samples after the edge")
    glitch = np.interp(grid + t_edge, t, y) - (initial + (final - initial) * ramp(grid, delay, width))
    charge = float(np.sum(0.5 * (glitch[1:] + glitch[:-1])) * FIT_STEP)
    fitted = grid <= FIT_SPAN
    late = float(np.sum(np.abs(glitch[~fitted])) * FIT_STEP)
    if late > 1e-3 * abs(final - initial) * (stop - t_edge):
        raise ValueError(f"{late:.3g} C of glitch falls after the fit span")
    target = lowpass(FIT_STEP, glitch, output_tau)[fitted]
    feed, recovery = pulse_pair(grid[fitted], target, charge, output_tau)
    return feed, recovery, charge


def coupling_smoothing(records, capacitance, output_tau):
    """Time constant with which the idle cells' tails follow a neighbour's swing.

    Each record is (grid, tails, idle) around one clock edge: tails maps each
    switching cell to its tail voltage's change on grid, and idle maps each
    side to the change of the idle cells' current there. capacitance maps
    (side, cell) to the tail capacitance between that cell and the idle cells
    of the side. The coupled current is -C dV/dt through a pole of the
    returned time constant, chosen so that its output matches idle's through
    the output pole. Returns (time constant, share of idle's output left over).
    """
    total = 0.0
    for grid, _, idle in records:
        step = grid[1] - grid[0]
        total += sum(float(np.sum(lowpass(step, idle[side], output_tau) ** 2)) for side in SIDES)
    if total <= 0:
        raise ValueError("the idle cells carry no coupled current")
    best = None
    for smoothing in COUPLING_SMOOTHING:
        left = 0.0
        for grid, tails, idle in records:
            step = grid[1] - grid[0]
            for side in SIDES:
                coupled = np.zeros_like(grid)
                for cell, tail in tails.items():
                    slope = np.gradient(tail, step)
                    coupled -= capacitance[(side, cell)] * (lowpass(step, slope, smoothing) if smoothing > 0 else slope)
                left += float(np.sum(lowpass(step, idle[side] - coupled, output_tau) ** 2))
        if best is None or left < best[1]:
            best = (float(smoothing), left)
    return best[0], math.sqrt(best[1] / total)


def coupling_law(grid, tail, smoothing, output_tau):
    """Doublet of equal and opposite pulses that a tail's swing couples into its neighbours.

    Returns (volts, (start, tau) of the first pulse, the same of the second):
    a neighbour coupled to the tail by C draws C volts (first - second).
    """
    step = grid[1] - grid[0]
    slope = np.gradient(tail, step)
    coupled = -(lowpass(step, slope, smoothing) if smoothing > 0 else slope)
    fitted = grid <= FIT_SPAN
    target = lowpass(step, coupled, output_tau)[fitted]
    first, second = pulse_pair(grid[fitted], target, 0.0, output_tau)
    return first[0], first[1:], second[1:]


# idle cells of benches/cell_switching.spice, and the tail of each switching cell
IDLE_CELLS = {"p": range(0, 7), "n": range(8, 15)}
STEP_TAILS = {weight: ("tm" if name[0] == "t" else "tb") + name[1:] for weight, name in STEP_CELLS.items()}


def switching_columns():
    return (["time", "v(clk)"] + step_columns() + [f"v({tail})" for tail in STEP_TAILS.values()]
            + [f"i(vidle_{side})" for side in SIDES])


def edge_laws(table, output_tau, capacitance):
    """Ramp, glitch pulses and tail coupling of every weight and direction, from the switching run.

    Returns (edges, coupling, smoothing, left): edges and coupling as
    format_header takes them, the smoothing of the coupling and the share of
    the idle cells' coupled output that the coupling leaves unexplained.
    """
    t = table["time"]
    ramps, clock = cell_ramps(table)
    edges = {}
    for (weight, direction, side), ramp_params in ramps.items():
        number = 0 if (weight == 16) == (direction == "on") else 1
        column = table[f"i(v{side}_{STEP_CELLS[weight]})"]
        feed, recovery, charge = glitch_law(t, column, clock[number], ramp_params, output_tau)
        edges[(weight, direction, side)] = {
            "delay": ramp_params[2], "width": ramp_params[3], "step": ramp_params[1] - ramp_params[0],
            "glitch_charge": charge, "feed_charge": feed[0], "feed_start": feed[1], "feed_tau": feed[2],
            "recovery_charge": recovery[0], "recovery_start": recovery[1], "recovery_tau": recovery[2]}

    grid = np.arange(0.0, FINAL_WINDOW[0] + FIT_STEP / 2, FIT_STEP)
    records = []
    for edge in clock:
        tails = {}
        for weight, tail in STEP_TAILS.items():
            voltage = table[f"v({tail})"]
            tails[weight] = np.interp(grid + edge, t, voltage) - window_mean(t, voltage, edge + INITIAL_WINDOW[0], edge)
        idle = {}
        for side in SIDES:
            current = table[f"i(vidle_{side})"]
            idle[side] = np.interp(grid + edge, t, current) - window_mean(t, current, edge + INITIAL_WINDOW[0], edge)
        records.append((grid, tails, idle))

    index = {weight: next(cell for cell in range(CELLS) if tail_name(cell) == tail) for weight, tail in STEP_TAILS.items()}
    coupled = {(side, weight): float(sum(capacitance[j, index[weight]] for j in IDLE_CELLS[side]))
               for side in SIDES for weight in WEIGHTS}
    coupling = {}
    if not np.any(capacitance):
        # a schematic array has no wires between its tails
        smoothing, left = 0.0, 1.0
        for weight in WEIGHTS:
            for direction in DIRECTIONS:
                coupling[(weight, direction)] = {"volts": 0.0, "first_start": 0.0, "first_tau": PULSE_TAUS[0],
                                                 "second_start": 0.0, "second_tau": PULSE_TAUS[0]}
        return edges, coupling, smoothing, left

    smoothing, left = coupling_smoothing(records, coupled, output_tau)
    for number, (grid, tails, _) in enumerate(records):
        for weight in WEIGHTS:
            direction = "on" if (weight == 16) == (number == 0) else "off"
            volts, first, second = coupling_law(grid, tails[weight], smoothing, output_tau)
            coupling[(weight, direction)] = {"volts": volts, "first_start": first[0], "first_tau": first[1],
                                             "second_start": second[0], "second_tau": second[1]}
    return edges, coupling, smoothing, left


# Output, wake and cells

def output_tau(t, y, t_step, t_stop):
    """Time constant of a termination current after a current step at t_step."""
    initial = window_mean(t, y, t_step - 0.5e-9, t_step)
    final = window_mean(t, y, t_stop - 1e-9, t_stop)
    step = abs(final - initial)
    if step <= 0:
        raise ValueError("the current step does not reach the termination")
    return decay_time_constant(t, y, t_step, t_stop, final, 0.3 * step, 0.01 * step)


def wake_parameters(t, y, t_release, final_window):
    """Time to 1/255 of the final current after release, and the time constant of the last part."""
    final = window_mean(t, y, *final_window)
    if final <= 0:
        raise ValueError("the cells draw no current after the release")
    wake = settling_time(t, y, t_release, final, final / FULL_CODE, final_window[1])
    tau = decay_time_constant(t, y, t_release, final_window[1], final, *(level * final for level in WAKE_FIT))
    return wake, tau


def tail_capacitances(netlist):
    """Capacitance between every pair of tails, from the array's subcircuit in a netlist, in F."""
    matrix = np.zeros((CELLS, CELLS))
    index = {tail_name(cell): cell for cell in range(CELLS)}
    inside = found = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "miyodac_array":
            inside = found = True
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "c" and len(words) >= 4 and words[1] in index and words[2] in index:
            value = parse_capacitance(words[3])
            a, b = index[words[1]], index[words[2]]
            if a != b:
                matrix[a, b] += value
                matrix[b, a] += value
    if not found:
        raise ValueError("the netlist has no subcircuit miyodac_array")
    return matrix


def parse_capacitance(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    number = text.lower()
    scale = 1.0
    if number and number[-1] in scales:
        number, scale = number[:-1], scales[number[-1]]
    try:
        value = float(number) * scale
    except ValueError:
        raise ValueError(f"'{text}' is not a capacitance") from None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"'{text}' is not a capacitance")
    return value


# Parameter include

def ideal_static():
    """Cells of exactly their weight in units of full scale / 255, a 100 ohm termination and no output conductance."""
    unit = FULL_SCALE_A / FULL_CODE
    return {"vdda_v": 1.2, "term_ohm": 100.0, "cell_vout_v": 1.2, "unit_gout_s": 0.0,
            "cells": [(cell_weight(cell) * unit, cell_weight(cell) * unit) for cell in range(CELLS)]}


def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"parameter {value} is not finite")
    return f"{value:.9e}"


def _table(values):
    if isinstance(values, (list, tuple, np.ndarray)):
        return "'{" + ", ".join(_table(value) for value in values) + "}"
    return _number(values)


def _by_edge(dynamic, key, scale=1.0):
    return [[[dynamic["edges"][(weight, direction, side)][key] * scale for side in SIDES]
             for direction in DIRECTIONS] for weight in WEIGHTS]


def _by_coupling(dynamic, key, scale=1.0):
    return [[dynamic["coupling"][(weight, direction)][key] * scale for direction in DIRECTIONS] for weight in WEIGHTS]


EDGE_KEYS = ("delay", "width", "feed_charge", "feed_start", "feed_tau", "recovery_charge", "recovery_start",
             "recovery_tau")
COUPLING_KEYS = ("volts", "first_start", "first_tau", "second_start", "second_tau")


def format_header(title, static, dynamic=None):
    """Text of miyodac_model_params.svh.

    static holds vdda_v, term_ohm, cell_vout_v, unit_gout_s and cells, a list
    of 19 (ip, in) pairs. dynamic holds output_tau_s, tail_capacitance (19 x
    19, F), edges, a dict of (weight, direction, side) to a dict of EDGE_KEYS
    in seconds and coulombs, coupling, a dict of (weight, direction) to a
    dict of COUPLING_KEYS, and wake_s and wake_tau_s, or neither where no
    wake was taken. Without dynamic the model switches at the clock edge and
    its outputs are always settled.
    """
    cells = static["cells"]
    if len(cells) != CELLS:
        raise ValueError(f"{len(cells)} cells where the model has {CELLS}")
    if static["term_ohm"] <= 0:
        raise ValueError("term_ohm must be positive")
    lines = [f"// {title}",
             f"localparam bit DYNAMIC = 1'b{1 if dynamic else 0};",
             f"localparam real VDDA = {_number(static['vdda_v'])};",
             f"localparam real TERM_OHM = {_number(static['term_ohm'])};",
             f"localparam real CELL_VOUT = {_number(static['cell_vout_v'])};",
             f"localparam real UNIT_GOUT = {_number(static['unit_gout_s'])};"]
    zeros_edge = [[[0.0] * 2] * 2] * len(WEIGHTS)
    zeros_coupling = [[0.0] * 2] * len(WEIGHTS)
    if dynamic:
        if dynamic["output_tau_s"] <= 0:
            raise ValueError("output_tau_s must be positive")
        wake, wake_tau = dynamic.get("wake_s"), dynamic.get("wake_tau_s")
        if (wake is None) != (wake_tau is None) or wake is not None and (wake < 0 or wake_tau <= 0):
            raise ValueError("wake_s and wake_tau_s come together, wake_s not negative and wake_tau_s positive")
        lines += [f"localparam real OUTPUT_TAU = {_number(dynamic['output_tau_s'] * 1e9)};",
                  f"localparam real WAKE = {_number((wake or 0.0) * 1e9)};",
                  f"localparam real WAKE_TAU = {_number((wake_tau or 0.0) * 1e9)};"]
        matrix = np.asarray(dynamic["tail_capacitance"], dtype=float)
        if matrix.shape != (CELLS, CELLS):
            raise ValueError("the tail capacitance needs 19 x 19 values")
    else:
        lines += ["localparam real OUTPUT_TAU = 0.0;", "localparam real WAKE = 0.0;", "localparam real WAKE_TAU = 0.0;"]
        matrix = np.zeros((CELLS, CELLS))

    lines += [f"real cell_p [{CELLS}] = {_table([ip for ip, _ in cells])};",
              f"real cell_n [{CELLS}] = {_table([in_ for _, in_ in cells])};",
              "// by weight 16, 8, 4, 2, 1, direction on, off and side p, n; ns and C"]
    for key in EDGE_KEYS:
        scale = 1.0 if key.endswith("charge") else 1e9
        values = _by_edge(dynamic, key, scale) if dynamic else zeros_edge
        lines.append(f"real {'ramp_' + key if key in ('delay', 'width') else key} [5][2][2] = {_table(values)};")
    lines.append("// tail coupling by weight and direction; V and ns")
    for key in COUPLING_KEYS:
        scale = 1.0 if key == "volts" else 1e9
        values = _by_coupling(dynamic, key, scale) if dynamic else zeros_coupling
        lines.append(f"real coupling_{key} [5][2] = {_table(values)};")
    lines.append("// capacitance between the tails of every two cells, F")
    lines.append(f"real tail_capacitance [{CELLS}][{CELLS}] = {_table(matrix.tolist())};")
    return "\n".join(lines) + "\n"
