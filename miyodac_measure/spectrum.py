"""Cell currents from the DC run, the model's static parameters, and the figures of the spectrum bench."""

import math
from pathlib import Path

import numpy as np

from .files import parse_number
from .signals import endpoint_dnl_inl, sfdr_dbc

CELLS = [f"t{k}" for k in range(15)] + [f"b{k}" for k in range(4)]
WEIGHTS = [16] * 15 + [1, 2, 4, 8]
UNITS = sum(WEIGHTS)
LEVELS = ("vdda", "vout_p", "vout_n", "vout_low")
CURRENTS = ("on_p", "on_n", "low_p")
PASS_DBC = 55.0


def read_cells(path):
    """{level: volts} and {kind: [amperes of each cell]} from the DC run's cells.dat."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    levels, currents = {}, {kind: {} for kind in CURRENTS}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path.name} line {number}"
        if not words:
            continue
        if words[0] in LEVELS and len(words) == 2:
            if words[0] in levels:
                raise ValueError(f"{where}: {words[0]} given twice")
            levels[words[0]] = parse_number(words[1], where)
        elif words[0] in CURRENTS and len(words) == 3 and words[1] in CELLS:
            if words[1] in currents[words[0]]:
                raise ValueError(f"{where}: {words[0]} {words[1]} given twice")
            currents[words[0]][words[1]] = parse_number(words[2], where)
        else:
            raise ValueError(f"{where}: cannot read '{line.strip()}'")

    missing = [name for name in LEVELS if name not in levels]
    missing += [f"{kind} {cell}" for kind in CURRENTS for cell in CELLS if cell not in currents[kind]]
    if missing:
        raise ValueError(f"{path.name} lacks {', '.join(missing[:4])}")
    return levels, {kind: [currents[kind][cell] for cell in CELLS] for kind in CURRENTS}


def static_parameters(levels, currents):
    """The model's static parameters: cell currents, termination and unit output conductance.

    Returns the dict that model.format_header takes as static.
    """
    on_p, on_n, low_p = (np.array(currents[kind]) for kind in CURRENTS)
    if np.any(on_p <= 0) or np.any(on_n <= 0):
        raise ValueError("a cell carries no current")
    full_p = on_p.sum()
    term_ohm = (levels["vdda"] - levels["vout_p"]) / full_p
    shift = levels["vout_p"] - levels["vout_low"]
    if term_ohm <= 0 or shift <= 0:
        raise ValueError("the output levels do not fit a termination to vdda")

    # The cascoded units lose a little current as their output falls
    unit_gout = (full_p - low_p.sum()) / shift / UNITS
    return {"vdda_v": levels["vdda"], "term_ohm": term_ohm, "cell_vout_v": levels["vout_p"],
            "unit_gout_s": unit_gout, "cells": list(zip(on_p.tolist(), on_n.tolist()))}


def sine_codes(samples, cycles):
    """Offset-binary codes of a full-scale sine, coherent in the record."""
    if math.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not coherent with a prime-to-length count")
    return [math.floor(127.5 + 127.5 * math.sin(2 * math.pi * cycles * n / samples) + 0.5) for n in range(samples)]


def read_record(path, codes):
    """Differential output of each sample of a model record, settled and as its mean over the period.

    Each line holds the code, the settled outputs and their means. The codes
    are checked against those that were sent. Returns (settled, mean).
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != len(codes):
        raise ValueError(f"{path.name} holds {len(lines)} samples, expected {len(codes)}")
    settled, mean = np.empty(len(codes)), np.empty(len(codes))
    for index, (words, code) in enumerate(zip(lines, codes)):
        where = f"{path.name} line {index + 1}"
        if len(words) != 5:
            raise ValueError(f"{where}: expected the code, both settled outputs and both means")
        if parse_number(words[0], where) != code:
            raise ValueError(f"{where}: sample of code {words[0]}, expected {code}")
        values = [parse_number(word, where) for word in words[1:]]
        settled[index] = values[0] - values[1]
        mean[index] = values[2] - values[3]
    return settled, mean


def spectrum_figures(sweep, settled, mean, codes, transistor):
    """Figures of one seed: the record's SFDR, and the model's linearity against the transistors'.

    sweep and transistor are the settled differential outputs of the model and
    of the transistor DC sweep for codes 0 to 255. settled and mean are the
    model's settled output on the sine codes and its mean over each period,
    which holds the dynamic terms.
    """
    sweep, transistor = np.asarray(sweep, dtype=float), np.asarray(transistor, dtype=float)
    if sweep.shape != (256,) or transistor.shape != (256,):
        raise ValueError("both sweeps need the 256 codes")
    model_dnl, model_inl, _ = endpoint_dnl_inl(sweep)
    transistor_dnl, transistor_inl, _ = endpoint_dnl_inl(transistor)
    sfdr = sfdr_dbc(mean)
    return [
        ("sfdr_dbc", sfdr),
        ("sfdr_pass", int(sfdr >= PASS_DBC)),
        ("sfdr_static_dbc", sfdr_dbc(settled)),
        ("sfdr_ideal_dbc", sfdr_dbc(np.asarray(codes, dtype=float))),
        ("model_dnl_lsb", float(np.max(np.abs(model_dnl[1:])))),
        ("model_inl_lsb", float(np.max(np.abs(model_inl)))),
        ("transistor_dnl_lsb", float(np.max(np.abs(transistor_dnl[1:])))),
        ("transistor_inl_lsb", float(np.max(np.abs(transistor_inl)))),
        ("dnl_superposition_lsb", float(np.max(np.abs(model_dnl - transistor_dnl)))),
        ("inl_superposition_lsb", float(np.max(np.abs(model_inl - transistor_inl)))),
    ]
