"""Readers for the bench data and marks files."""

import math
import re
from pathlib import Path

import numpy as np

# Python's float() also takes "nan", "inf" and "1_0", and none of them belongs in a bench file
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# What ngspice writes when a d_cosim instance runs without its co-simulator: the run goes on
# with the instance's outputs at their initial level, so its data must not be read.
COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator")


def parse_number(text, where):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{text}' is not finite")
    return value


def check_run_log(path):
    """Refuse the data of a run whose log shows a decoder co-simulation that never ran."""
    if not path.is_file():
        return
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        for failure in COSIM_FAILURES:
            if failure in line:
                raise ValueError(f"{path} line {number}: the decoder's co-simulation did not run: {line.strip()}")


def read_table(path, columns):
    """Read a whitespace table with a header line, as written by ngspice wrdata.

    Every name in columns must be present. Returns a dict of all columns as
    float arrays, in header order.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    check_run_log(path.parent / "run.log")
    lines = path.read_text().splitlines()

    header = lines[0].split() if lines else []
    if not header:
        raise ValueError(f"{path} has no header line")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: the header repeats a column name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields where the header has {len(header)}")
        rows.append([parse_number(field, f"{path} line {number}") for field in fields])
    if not rows:
        raise ValueError(f"{path} holds no data rows")

    for name in columns:
        if name not in header:
            raise ValueError(f"{path} has no column '{name}'")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def read_marks(path, single, repeated=None):
    """Read 'name = value ...' lines.

    single maps each mark that must appear exactly once to its count of values,
    repeated maps each mark that may appear several times to its count. Returns
    a dict with a float (or tuple, for several values) for every single mark and
    a list of tuples for every repeated mark.
    """
    repeated = repeated or {}
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")

    marks = {name: [] for name in repeated}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path} line {number}"
        name, equals, rest = text.partition("=")
        name = name.strip()
        if not equals or not NAME.fullmatch(name):
            raise ValueError(f"{where}: expected 'name = value', got '{text}'")
        if name not in single and name not in repeated:
            raise ValueError(f"{where}: unknown mark '{name}'")

        values = tuple(parse_number(field, where) for field in rest.split())
        count = single.get(name, repeated.get(name))
        if len(values) != count:
            raise ValueError(f"{where}: '{name}' takes {count} value(s), got {len(values)}")

        if name in repeated:
            marks[name].append(values)
        elif name in marks:
            raise ValueError(f"{where}: '{name}' is given twice")
        else:
            marks[name] = values[0] if count == 1 else values

    for name in single:
        if name not in marks:
            raise ValueError(f"{path} has no mark '{name}'")
    return marks
