# miyodac_array: common-centroid current-source array, drawn from the kit's nmos PCells
import os
import sys

import pya

OUTPUT = os.environ.get("ARRAY_GDS", "build/gds/miyodac_array.gds")

# placement, sequence and their checks are plain Python, shared with the measurement code
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from miyodac_placement import (CENTRE, COLUMNS, OUTPUTS, PITCH_X, PITCH_Y, ROWS, THERMOMETER,  # noqa: E402
                               check, placement, row_outputs)

# unit geometry in um, origin at the source device's lower left diffusion corner
CASCODE_X = 4.38
SOURCE_STRIP = (0.07, 0.23)
DRAIN_STRIP = (5.33, 5.49)
SOURCE_GATE_X = 2.04
CASCODE_GATE_X = 4.97
VBN_Y = -1.05
FORCE_Y = -0.1
VCAS_Y = -0.55
TRACK_Y = 0.35
TRACK_PITCH = 0.5
RAIL = (-2.05, -1.69)
LINE_WIDTH = 0.24
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 0.6
VBN_TRUNK_WIDTH = 3.0
STRAP_WIDTH = 6.0
VIA_PITCH = 0.5

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0),
    "metal3_pin": (30, 2), "metal4_pin": (50, 2), "metal1_text": (8, 25),
}

# schematic prefixes of the units' inner nodes (source drain to cascode source)
INNER = dict({name: f"sm{k}" for k, name in enumerate(THERMOMETER)}, tb0="sb0", tb1="sb1", tb2="sb2", tb3="sb3", ref="sref")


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

    def stack(self, x1, x2, y):
        """Vias from a Metal1 rail at height y up to Metal4, on Metal2 and Metal3 bars as tall as the rail."""
        half = (RAIL[1] - RAIL[0]) / 2
        count = int((x2 - x1 - 0.2) / VIA_PITCH) + 1
        start = (x1 + x2 - (count - 1) * VIA_PITCH) / 2
        for layer in ("metal2", "metal3"):
            self.box(layer, x1, y - half, x2, y + half)
        for k in range(count):
            for layer in ("via1", "via2", "via3"):
                self.box(layer, start + k * VIA_PITCH - 0.095, y - 0.095, start + k * VIA_PITCH + 0.095, y + 0.095)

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

    def drain_to_force(self, x, y):
        """Drop a diode drain strip onto its row's Metal3 force line, through a Metal2 pad.

        The Metal1 pad is narrowed so that it clears the cascode gate pad, and the Metal2
        pad sits between the vcas line and the first track.
        """
        strip_x = x + (DRAIN_STRIP[0] + DRAIN_STRIP[1]) / 2
        self.box("metal1", x + DRAIN_STRIP[0], y + 0.6, x + DRAIN_STRIP[1], y + FORCE_Y)
        self.box("metal1", strip_x - 0.105, y + FORCE_Y - 0.145, strip_x + 0.105, y + FORCE_Y + 0.145)
        self.box("metal2", strip_x - 0.4, y + FORCE_Y - 0.11, strip_x + 0.4, y + FORCE_Y + 0.11)
        self.box("via1", strip_x - 0.095, y + FORCE_Y - 0.095, strip_x + 0.095, y + FORCE_Y + 0.095)
        self.via2(strip_x, y + FORCE_Y)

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
    tracks = {row: {name: TRACK_Y + k * TRACK_PITCH for k, name in enumerate(present)}
              for row, present in row_outputs(slots).items()}

    # Name every inner node as the schematic does, so that benches can probe them
    # in the extracted array too.
    count = {name: 0 for name in INNER}
    for (column, row), name in sorted(slots.items(), key=lambda item: (item[0][1], item[0][0])):
        if name in INNER:
            x, y = origin(column, row)
            array.top.shapes(array.index["metal1_text"]).insert(
                pya.DText(f"{INNER[name]}_{count[name]}", x + 4.2, y + 0.6))
            count[name] += 1

    # drains: the diode onto its force line, every other unit onto its group's track
    for (column, row), name in slots.items():
        x, y = origin(column, row)
        if name == "ref":
            array.drain_to_force(x, y)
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

    # vss straps on Metal4 over the dummy columns at both sides, each fed from every rail,
    # so that no row's sources see the drop of a long Metal1 path
    for strap_left in (left, right + 0.5 - STRAP_WIDTH):
        strap_right = strap_left + STRAP_WIDTH
        for row in range(-1, ROWS + 2):
            array.stack(strap_left + 0.3, strap_right - 0.3, row * PITCH_Y + (RAIL[0] + RAIL[1]) / 2)
        array.box("metal4", strap_left, bottom, strap_right, top)
        array.label("metal4", "vss", (strap_left + strap_right) / 2, PITCH_Y * CENTRE[1])

    # gate lines on metal2, to trunks on metal3 left of the ring, vbn's next to the ring
    vbn_right = left - 0.45
    vbn_x = vbn_right - 0.3
    vcas_x = vbn_right - VBN_TRUNK_WIDTH - 0.6
    line_end = COLUMNS * PITCH_X - 0.3
    for row in range(ROWS):
        y = row * PITCH_Y
        for line_y, trunk_x in ((VBN_Y, vbn_x), (VCAS_Y, vcas_x)):
            array.box("metal2", trunk_x - 0.145, y + line_y - LINE_WIDTH / 2, line_end, y + line_y + LINE_WIDTH / 2)
            array.via2(trunk_x, y + line_y)
    trunk_top = top + 1.0
    array.box("metal3", vcas_x - TRUNK_WIDTH / 2, VBN_Y - 0.2, vcas_x + TRUNK_WIDTH / 2, trunk_top)
    array.label("metal3", "vcas", vcas_x, trunk_top - 0.2)

    # The diode's 200 uA reaches its drains on a Metal3 force line per row, so that no gate
    # line carries it: along the gate lines it gave 0.014 LSB of INL. The vbn trunk joins the
    # gate and force lines, and it is wide and fed at mid-height for the same reason.
    for row in range(ROWS):
        diode = [column for column in range(COLUMNS) if slots[(column, row)] == "ref"]
        if diode:
            y = row * PITCH_Y + FORCE_Y
            end = max(diode) * PITCH_X + (DRAIN_STRIP[0] + DRAIN_STRIP[1]) / 2 + 0.3
            array.box("metal3", vbn_x, y - LINE_WIDTH / 2, end, y + LINE_WIDTH / 2)
    vbn_left = vbn_right - VBN_TRUNK_WIDTH
    array.box("metal3", vbn_left, VBN_Y - 0.2, vbn_right, trunk_top)
    array.label("metal3", "vbn", vbn_left + VBN_TRUNK_WIDTH / 2, PITCH_Y * CENTRE[1])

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
failures = check(slots)
if failures:
    print("placement rejected: " + "; ".join(failures))
    sys.exit(1)
array = draw(slots)
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
array.layout.write(OUTPUT)
bbox = array.top.dbbox()
print(f"wrote {OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um")
