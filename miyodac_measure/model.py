"""Parameters of the real-number model from the block runs, and its parameter file."""

import math

import numpy as np

from .signals import clip_record, decay_time_constant, settling_time, window_mean

CELLS = 19
WEIGHTS = (16, 8, 4, 2, 1)
FULL_CODE = 255
WAKE_FIT = (0.03, 0.003)


def cell_weight(cell):
    if not 0 <= cell < CELLS:
        raise ValueError(f"cell {cell} does not exist")
    return 16 if cell < 15 else 1 << (cell - 15)


def last_crossing(t, y, level, t_start, t_stop):
    """Time of the last crossing of level by y within [t_start, t_stop], interpolated."""
    times, values = clip_record(t, y, t_start, t_stop)
    above = values > level
    changes = np.flatnonzero(above[:-1] != above[1:])
    if not changes.size:
        raise ValueError(f"the signal never crosses {level:g} between {t_start:g} and {t_stop:g} s")
    k = changes[-1]
    return float(times[k] + (level - values[k]) / (values[k + 1] - values[k]) * (times[k + 1] - times[k]))


def switching_edge(t, y, t_edge, initial_window, final_window, bin_width, bins):
    """Ramp and glitch charges of one side of a switching cell, from its current.

    The ramp is centred on the last crossing of the midpoint between the
    initial and final levels, and spans (t90 - t10) / 0.8, taken at the last
    crossings of 10% and 90% of the step. What the current draws beyond that
    ramp is summed in bins of bin_width from t_edge, and it must be within
    0.1% of the step times the window from there to the final window.
    Returns (initial, final, delay, width, charges).
    """
    initial = window_mean(t, y, *initial_window)
    final = window_mean(t, y, *final_window)
    step = final - initial
    if abs(step) <= 0 or bin_width <= 0 or bins < 1:
        raise ValueError("the edge needs a step, a positive bin and at least one bin")
    if initial_window[1] > t_edge or final_window[0] < t_edge + bins * bin_width:
        raise ValueError("the windows must lie before t_edge and after the last bin")

    stop = final_window[0]
    middle = last_crossing(t, y, initial + 0.5 * step, t_edge, stop)
    low = last_crossing(t, y, initial + 0.1 * step, t_edge, middle)
    high = last_crossing(t, y, initial + 0.9 * step, middle, stop)
    width = (high - low) / 0.8
    if width <= 0:
        raise ValueError("the 10% to 90% span is not positive")
    delay = middle - t_edge

    # fine grid, so that every bin holds many samples of the residual
    grid = np.linspace(t_edge, stop, int(round((stop - t_edge) / (bin_width / 50))) + 1)
    ramp = initial + step * np.clip((grid - middle) / width + 0.5, 0, 1)
    residual = np.interp(grid, t, y) - ramp
    charge = np.concatenate(([0], np.cumsum(0.5 * (residual[1:] + residual[:-1]) * np.diff(grid))))
    edges = np.interp(t_edge + bin_width * np.arange(bins + 1), grid, charge)
    rest = charge[-1] - edges[-1]
    if abs(rest) > 1e-3 * abs(step) * (stop - t_edge):
        raise ValueError(f"{rest:.3g} C of glitch charge falls after the last bin")
    return initial, final, delay, width, np.diff(edges)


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


def format_params(static, dynamic=None):
    """Text of a parameter file.

    static holds vdda_v, term_ohm, cell_vout_v, unit_gout_s and cells, a list of
    19 (ip, in) pairs. dynamic holds output_tau_s, wake_s, wake_tau_s,
    glitch_bin_s and edges, a dict of (weight, 'on' or 'off', 'p' or 'n') to
    (delay, width, charges); without it the file says 'dynamic off'.
    """
    def number(value):
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"parameter {value} is not finite")
        return f"{value:.9e}"

    lines = ["# miyodac model parameters, written by benches/model.py from block runs"]
    for key in ("vdda_v", "term_ohm", "cell_vout_v", "unit_gout_s"):
        lines.append(f"{key} {number(static[key])}")
    cells = static["cells"]
    if len(cells) != CELLS:
        raise ValueError(f"{len(cells)} cells where the model has {CELLS}")
    lines += [f"cell {index} {number(ip)} {number(in_)}" for index, (ip, in_) in enumerate(cells)]
    if dynamic is None:
        lines.append("dynamic off")
        return "\n".join(lines) + "\n"

    for key in ("output_tau_s", "wake_s", "wake_tau_s", "glitch_bin_s"):
        lines.append(f"{key} {number(dynamic[key])}")
    for weight in WEIGHTS:
        for direction in ("on", "off"):
            for side in ("p", "n"):
                delay, width, charges = dynamic["edges"][(weight, direction, side)]
                lines.append(f"switch {weight} {direction} {side} {number(delay)} {number(width)}")
                lines.append(f"glitch {weight} {direction} {side} " + " ".join(number(q) for q in charges))
    return "\n".join(lines) + "\n"
