# miyodac_array: common-centroid current-source array, drawn from the kit's nmos PCells
import os
import sys

import pya

OUTPUT = os.environ.get("ARRAY_GDS", "build/gds/miyodac_array.gds")

THERMOMETER = [f"tm{k}" for k in range(15)]
BINARY = ["tb3", "tb2", "tb1", "tb0"]
OUTPUTS = THERMOMETER + BINARY
SIZES = dict({name: 16 for name in THERMOMETER}, tb3=8, tb2=4, tb1=2, tb0=1, ref=51)

# grid of active slots, odd both ways so that one slot sits on the centre
COLUMNS = 15
ROWS = 21
CENTRE = (COLUMNS // 2, ROWS // 2)
PITCH_X = 6.0
PITCH_Y = 4.4

# unit geometry in um, origin at the source device's lower left diffusion corner
CASCODE_X = 4.38
SOURCE_STRIP = (0.07, 0.23)
DRAIN_STRIP = (5.33, 5.49)
SOURCE_GATE_X = 2.04
CASCODE_GATE_X = 4.97
VBN_Y = -1.05
VCAS_Y = -0.55
TRACK_Y = 0.35
TRACK_PITCH = 0.5
RAIL = (-2.05, -1.69)
LINE_WIDTH = 0.24
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 0.6

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal1_pin": (8, 2), "metal3_pin": (30, 2), "metal1_text": (8, 25),
}

# schematic prefixes of the units' inner nodes (source drain to cascode source)
INNER = dict({name: f"sm{k}" for k, name in enumerate(THERMOMETER)}, tb0="sb0", tb1="sb1", tb2="sb2", tb3="sb3", ref="sref")


# placement
def placement():
    """Slot (column, row) to group name, point-symmetric about CENTRE."""
    slots = {}

    def pair(column, row, name):
        slots[(column, row)] = name
        slots[(COLUMNS - 1 - column, ROWS - 1 - row)] = name

    # Every thermometer cell takes four pairs in one outer and four in one inner row pair,
    # so that a bowl-shaped gradient hits all fifteen cells alike.
    members = {row: [] for row in range(ROWS // 2)}
    for k, name in enumerate(THERMOMETER):
        members[k // 3].append(name)
        members[5 + k % 5].append(name)

    # the three other slots of each row pair
    others = {
        0: ["ref", "dummy", "ref"], 1: ["ref", "dummy", "ref"],
        2: ["ref", "dummy", "ref"], 3: ["ref", "dummy", "ref"],
        4: ["ref", "ref", "ref"], 5: ["ref", "ref", "ref"],
        6: ["ref", "tb3", "ref"], 7: ["ref", "tb3", "ref"],
        8: ["ref", "tb3", "ref"], 9: ["ref", "tb3", "ref"],
    }
    for row in range(ROWS // 2):
        other_columns = (2, 7, 12)
        cycle = 0
        for column in range(COLUMNS):
            if column in other_columns:
                pair(column, row, others[row][other_columns.index(column)])
            else:
                pair(column, row, members[row][cycle % 3])
                cycle += 1

    # centre row: the LSB on the centre, the diode's odd unit beside it
    row = CENTRE[1]
    for column, name in enumerate(["ref", "tb2", "ref", "tb1", "tb2", "ref"]):
        pair(column, row, name)
    slots[CENTRE] = "tb0"
    slots[(CENTRE[0] + 1, row)] = "ref"
    slots[(CENTRE[0] - 1, row)] = "dummy"
    return slots


def check_centroids(slots):
    failed = False
    for name in OUTPUTS + ["ref"]:
        members = [slot for slot, group in slots.items() if group == name]
        if len(members) != SIZES[name]:
            print(f"{name}: {len(members)} units, expected {SIZES[name]}")
            failed = True
            continue
        dx = sum(c for c, _ in members) / len(members) - CENTRE[0]
        dy = sum(r for _, r in members) / len(members) - CENTRE[1]
        offset = (dx * dx + dy * dy) ** 0.5
        print(f"centroid {name:4s} {len(members):3d} units  offset {offset:.4f} pitch  (dx {dx:+.4f}, dy {dy:+.4f})")
        if offset >= 1.0:
            failed = True
    if len(slots) != COLUMNS * ROWS:
        print(f"{len(slots)} slots filled of {COLUMNS * ROWS}")
        failed = True
    return not failed


# drawing
class Array:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("miyodac_array")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

        # Create each PCell variant once, then place instances of it.
        self.source = self.layout.create_cell("nmos", "SG13_dev", {"w": "1.2u", "l": "3.4u", "ng": "1"})
        self.cascode = self.layout.create_cell("nmos", "SG13_dev", {"w": "1.2u", "l": "0.5u", "ng": "1"})

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def contact(self, x, y):
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def pad(self, x, y):
        # 0.29 x 0.36 keeps the pad above the minimum metal1 area
        self.box("metal1", x - 0.145, y - 0.18, x + 0.145, y + 0.18)

    def via1(self, x, y):
        self.pad(x, y)
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def unit(self, x, y, dummy=False):
        self.place(self.source, x, y)
        self.place(self.cascode, x + CASCODE_X, y)

        # source drain to cascode source
        self.box("metal1", x + 3.85, y, x + CASCODE_X + SOURCE_STRIP[1], y + 1.2)

        # gate contacts below the diffusion
        self.box("gatpoly", x + 0.34, y - 0.18, x + 3.74, y + VBN_Y - 0.15)
        self.box("gatpoly", x + CASCODE_X + 0.34, y - 0.18, x + CASCODE_X + 0.84, y + VCAS_Y - 0.15)
        for gate_x, gate_y in ((SOURCE_GATE_X, VBN_Y), (CASCODE_GATE_X, VCAS_Y)):
            self.contact(x + gate_x, y + gate_y)
            self.pad(x + gate_x, y + gate_y)

        # source to the vss rail
        self.box("metal1", x + SOURCE_STRIP[0], y + RAIL[1] - 0.1, x + SOURCE_STRIP[1], y)

        if dummy:
            # gates, sources and drains all on vss
            self.box("metal1", x + SOURCE_STRIP[0], y + VBN_Y - 0.18, x + DRAIN_STRIP[1], y + 1.2)
        else:
            self.via1(x + SOURCE_GATE_X, y + VBN_Y)
            self.via1(x + CASCODE_GATE_X, y + VCAS_Y)

    def drain_to(self, x, y, level):
        """Run the cascode drain strip to a horizontal line at height level and drop a via."""
        strip_x = x + (DRAIN_STRIP[0] + DRAIN_STRIP[1]) / 2
        self.box("metal1", x + DRAIN_STRIP[0], y + 0.6, x + DRAIN_STRIP[1], y + level)
        self.via1(strip_x, y + level)

    def rail(self, x1, x2, y1, y2, margin=0.0):
        """Substrate tie: p+ diffusion with a row of contacts, none within margin of either end."""
        self.box("activ", x1, y1, x2, y2)
        self.box("psd", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        self.box("metal1", x1, y1, x2, y2)
        horizontal = x2 - x1 > y2 - y1
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = int((length - 2 * margin - 0.2) / 0.36)
        start = (length - (count - 1) * 0.36) / 2
        for k in range(count):
            if horizontal:
                self.contact(x1 + start + k * 0.36, (y1 + y2) / 2)
            else:
                self.contact((x1 + x2) / 2, y1 + start + k * 0.36)

    def label(self, layer, text, x, y):
        self.box(layer + "_pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.index[layer + "_pin"]).insert(pya.DText(text, x, y))


def draw(slots):
    array = Array()

    def origin(column, row):
        return column * PITCH_X, row * PITCH_Y

    # units, with a ring of dummies one slot wide
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            name = slots.get((column, row), "dummy")
            x, y = origin(column, row)
            array.unit(x, y, dummy=(name == "dummy"))

    # tracks of each row: one per output group present, in output order
    tracks = {}
    for row in range(ROWS):
        present = [name for name in OUTPUTS if any(slots[(c, row)] == name for c in range(COLUMNS))]
        tracks[row] = {name: TRACK_Y + k * TRACK_PITCH for k, name in enumerate(present)}

    # Name every inner node as the schematic does, so that benches can probe them
    # in the extracted array too.
    count = {name: 0 for name in INNER}
    for (column, row), name in sorted(slots.items(), key=lambda item: (item[0][1], item[0][0])):
        if name in INNER:
            x, y = origin(column, row)
            array.top.shapes(array.index["metal1_text"]).insert(
                pya.DText(f"{INNER[name]}_{count[name]}", x + 4.2, y + 0.6))
            count[name] += 1

    # drains: the diode onto the vbn line, every other unit onto its group's track
    for (column, row), name in slots.items():
        x, y = origin(column, row)
        if name == "ref":
            array.drain_to(x, y, VBN_Y)
        elif name != "dummy":
            array.drain_to(x, y, tracks[row][name])

    # substrate ties: a rail under every row and one over the top, joined by the ring sides
    left = -PITCH_X - 1.0
    right = (COLUMNS + 1) * PITCH_X + 0.1
    bottom = -PITCH_Y + RAIL[0]
    top = (ROWS + 1) * PITCH_Y + RAIL[1]
    for row in range(-1, ROWS + 2):
        y = row * PITCH_Y
        # rail contacts stop short of the ring sides, which have their own column
        array.rail(left, right + 0.5, y + RAIL[0], y + RAIL[1], margin=0.8)
    array.rail(left, left + 0.5, bottom, top)
    array.rail(right, right + 0.5, bottom, top)
    array.label("metal1", "vss", left + 0.25, PITCH_Y * CENTRE[1])

    # gate lines on metal2, to trunks on metal3 left of the ring
    vbn_x = left - 1.2
    vcas_x = left - 0.6
    line_end = COLUMNS * PITCH_X - 0.3
    for row in range(ROWS):
        y = row * PITCH_Y
        for line_y, trunk_x in ((VBN_Y, vbn_x), (VCAS_Y, vcas_x)):
            array.box("metal2", trunk_x - 0.145, y + line_y - LINE_WIDTH / 2, line_end, y + line_y + LINE_WIDTH / 2)
            array.via2(trunk_x, y + line_y)
    trunk_top = top + 1.0
    for name, trunk_x in (("vbn", vbn_x), ("vcas", vcas_x)):
        array.box("metal3", trunk_x - TRUNK_WIDTH / 2, VBN_Y - 0.2, trunk_x + TRUNK_WIDTH / 2, trunk_top)
        array.label("metal3", name, trunk_x, trunk_top - 0.2)

    # group tracks on metal2, to trunks on metal3 right of the ring
    trunk = {name: right + 1.5 + k * TRUNK_PITCH for k, name in enumerate(OUTPUTS)}
    for row, levels in tracks.items():
        y = row * PITCH_Y
        for name, level in levels.items():
            start = min(c for c in range(COLUMNS) if slots[(c, row)] == name) * PITCH_X + DRAIN_STRIP[0] - 0.09
            array.box("metal2", start, y + level - LINE_WIDTH / 2, trunk[name] + 0.145, y + level + LINE_WIDTH / 2)
            array.via2(trunk[name], y + level)
    for name, trunk_x in trunk.items():
        rows = [row for row in tracks if name in tracks[row]]
        low = min(row * PITCH_Y + tracks[row][name] for row in rows) - 0.2
        array.box("metal3", trunk_x - TRUNK_WIDTH / 2, low, trunk_x + TRUNK_WIDTH / 2, trunk_top)
        array.label("metal3", name, trunk_x, trunk_top - 0.2)

    return array


slots = placement()
if not check_centroids(slots):
    print("placement rejected")
    sys.exit(1)
array = draw(slots)
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
array.layout.write(OUTPUT)
bbox = array.top.dbbox()
print(f"wrote {OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um")
