#!/usr/bin/env python3
"""Placement and switching sequence of the miyodac current-source array, and the INL that gradients add."""

import sys

THERMOMETER = [f"tm{k}" for k in range(15)]
BINARY = ["tb3", "tb2", "tb1", "tb0"]
OUTPUTS = THERMOMETER + BINARY
SIZES = dict({name: 16 for name in THERMOMETER}, tb3=8, tb2=4, tb1=2, tb0=1, ref=51)
CODES = 256

# grid of active slots, odd both ways so that one slot sits on the centre
COLUMNS = 15
ROWS = 21
CENTRE = (COLUMNS // 2, ROWS // 2)
PITCH_X = 6.0
PITCH_Y = 4.4

# Metal2 tracks that fit between a row's gate lines and the next row's tie rail
MAX_TRACKS = 4

# Slot map, top row first. Letters are the fifteen thermometer cells, digits the binary
# cells tb3 to tb0, r the reference diode and . a dummy. Every slot's point mirror about
# the centre holds the same group, except the diode's odd unit right of tb0.
MAP = [
    "C B r A B A A 3 C C B C r B A",
    "F E r D E D D r F F E F r E D",
    "I H 2 G H G G r I I H I r H G",
    "L K r J K J J r L L K L r K J",
    "O N r M N M M r O O N O 1 N M",
    "M O 3 N O N N r M M O M 3 O N",
    "J L r K L K K r J J L J 2 L K",
    "G I r H I H H r G G I G r I H",
    "D F 3 E F E E r D D F D r F E",
    "A C r B C B B r A A C A r C B",
    ". r . . r . . 0 r . r . . r .",
    "B C r A C A A r B B C B r C A",
    "E F r D F D D r E E F E 3 F D",
    "H I r G I G G r H H I H r I G",
    "K L 2 J L J J r K K L K r L J",
    "N O 3 M O M M r N N O N 3 O M",
    "M N 1 O N O O r M M N M r N O",
    "J K r L K L L r J J K J r K L",
    "G H r I H I I r G G H G 2 H I",
    "D E r F E F F r D D E D r E F",
    "A B r C B C C 3 A A B A r B C",
]

# Switching sequence: the decoder's t[k] drives the cell lettered SEQUENCE[k], which is tm k
SEQUENCE = "GEOBMFLHAKJCNID"

SYMBOLS = dict({letter: THERMOMETER[k] for k, letter in enumerate(SEQUENCE)},
               **{"3": "tb3", "2": "tb2", "1": "tb1", "0": "tb0", "r": "ref", ".": "dummy"})

# 1% at the farthest unit slot, positions in um from the centre slot
FARTHEST_X = CENTRE[0] * PITCH_X
FARTHEST_Y = CENTRE[1] * PITCH_Y
GRADIENTS = {
    "bowl": lambda x, y: 0.01 * (x * x + y * y) / (FARTHEST_X ** 2 + FARTHEST_Y ** 2),
    "gradient_x": lambda x, y: 0.01 * x / FARTHEST_X,
    "gradient_y": lambda x, y: 0.01 * y / FARTHEST_Y,
    "bowl_x": lambda x, y: 0.01 * x * x / FARTHEST_X ** 2,
    "bowl_y": lambda x, y: 0.01 * y * y / FARTHEST_Y ** 2,
    "saddle": lambda x, y: 0.01 * x * y / (FARTHEST_X * FARTHEST_Y),
}
LIMIT_LSB = 0.05


def placement():
    """Slot (column, row) to group name; row 0 is the bottom row as drawn."""
    if len(MAP) != ROWS:
        raise ValueError(f"the map has {len(MAP)} rows, expected {ROWS}")
    if sorted(SEQUENCE) != sorted(set(SEQUENCE)) or len(SEQUENCE) != len(THERMOMETER):
        raise ValueError(f"the sequence '{SEQUENCE}' must name {len(THERMOMETER)} different cells")
    slots = {}
    for line, text in enumerate(MAP):
        symbols = text.split()
        if len(symbols) != COLUMNS:
            raise ValueError(f"map row {line + 1} has {len(symbols)} slots, expected {COLUMNS}")
        for column, symbol in enumerate(symbols):
            if symbol not in SYMBOLS:
                raise ValueError(f"map row {line + 1}: unknown symbol '{symbol}'")
            slots[(column, ROWS - 1 - line)] = SYMBOLS[symbol]
    return slots


def position(slot):
    """Centre of a slot in um from the centre slot."""
    return (slot[0] - CENTRE[0]) * PITCH_X, (slot[1] - CENTRE[1]) * PITCH_Y


def members(slots, name):
    return [slot for slot, group in slots.items() if group == name]


def unit_positions(slots=None):
    """{output: [(x, y) of each unit in um]} for the nineteen outputs."""
    slots = slots or placement()
    return {name: [position(slot) for slot in members(slots, name)] for name in OUTPUTS}


def cell_factors(error, slots=None):
    """{output: mean of (1 + error) over its units}, so a cell's current scales by its factor."""
    return {name: sum(1 + error(x, y) for x, y in units) / len(units)
            for name, units in unit_positions(slots).items()}


def worst_inl(factors):
    """Worst |INL| in LSB, endpoint fit over the 256 codes, with each output's units scaled.

    The differential output is twice the current into outp less full scale, so its INL in
    its own LSB equals that of outp, which is what is summed here.
    """
    current = {name: SIZES[name] * factors[name] for name in OUTPUTS}
    levels = []
    for code in range(CODES):
        level = sum(current[THERMOMETER[k]] for k in range(code >> 4))
        level += sum(current[f"tb{bit}"] for bit in range(4) if code >> bit & 1)
        levels.append(level)
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    return max(abs((level - levels[0]) / lsb - code) for code, level in enumerate(levels))


def gradient_figures(slots=None):
    """[(name, worst |INL| in LSB)] for each imposed gradient."""
    slots = slots or placement()
    return [(name, worst_inl(cell_factors(error, slots))) for name, error in GRADIENTS.items()]


def centroid_offsets(slots):
    """[(name, units, dx, dy)] in pitches from the centre slot."""
    offsets = []
    for name in OUTPUTS + ["ref"]:
        group = members(slots, name)
        dx = sum(column for column, _ in group) / len(group) - CENTRE[0] if group else 0.0
        dy = sum(row for _, row in group) / len(group) - CENTRE[1] if group else 0.0
        offsets.append((name, len(group), dx, dy))
    return offsets


def row_outputs(slots):
    """{row: [outputs with units in that row]}, in output order."""
    return {row: [name for name in OUTPUTS if any(slots[(column, row)] == name for column in range(COLUMNS))]
            for row in range(ROWS)}


def check(slots):
    """Print the centroids, track counts and gradient figures; return the list of failures."""
    failures = []
    for name, count, dx, dy in centroid_offsets(slots):
        offset = (dx * dx + dy * dy) ** 0.5
        print(f"centroid {name:5s} {count:3d} units  offset {offset:.4f} pitch  (dx {dx:+.4f}, dy {dy:+.4f})")
        if count != SIZES[name]:
            failures.append(f"{name} has {count} units, expected {SIZES[name]}")
        elif offset >= 1.0:
            failures.append(f"{name} centroid is {offset:.3f} pitch off centre")

    odd = {(CENTRE[0] - 1, CENTRE[1]), (CENTRE[0] + 1, CENTRE[1])}
    for (column, row), name in slots.items():
        mirror = slots[(COLUMNS - 1 - column, ROWS - 1 - row)]
        if mirror != name and (column, row) not in odd:
            failures.append(f"slot ({column}, {row}) holds {name} and its mirror {mirror}")

    widest = max(len(names) for names in row_outputs(slots).values())
    print(f"tracks   at most {widest} a row, {MAX_TRACKS} fit")
    if widest > MAX_TRACKS:
        failures.append(f"a row needs {widest} tracks")

    for name, inl in gradient_figures(slots):
        print(f"inl_{name}_lsb = {inl:.4f}")
        if inl > LIMIT_LSB:
            failures.append(f"a 1% {name.replace('_', ' in ')} adds {inl:.3f} LSB of INL")
    return failures


if __name__ == "__main__":
    problems = check(placement())
    for problem in problems:
        print(problem)
    sys.exit(1 if problems else 0)
