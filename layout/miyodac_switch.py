# miyodac_switch: the switch pair of each cell weight, drawn from the kit's nmos PCells
import os

import pya

OUTPUT = os.environ.get("SWITCH_GDS_DIR", "build/gds")
WEIGHTS = (16, 8, 4, 2, 1)
FINGERS = 16

# geometry in um; the pair is mirrored about y = 0, outp side above
FINGER_PITCH = 0.51
STRIP = (0.07, 0.23)
GATE_CENTRE = 0.405
SWITCH_WIDTH = 2.0
DUMMY_WIDTH = 1.3  # set on the extracted cells for the skew rows, as in the subcircuits
DEVICE_X = 1.2
DEVICE_GAP = 0.3
DIFFUSION_Y = 0.5
TAIL = 0.3
TRACK_Y = 1.5
TRACK_HALF = 0.25
POLY_BAR = (2.62, 3.1)
GATE_LINE = (2.7, 3.02)
GATE_Y = 2.86
RAIL = (3.4, 3.76)
TIE_WIDTH = 0.5
CELL_WIDTH = 10.7
VIA_PITCH = 0.5

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "metal1_pin": (8, 2), "metal2_pin": (10, 2),
}


def device_width(fingers):
    return 0.3 + FINGER_PITCH * fingers


def strips(x, fingers):
    """Left and right edges of each source/drain strip of a PCell placed at x."""
    return [(x + STRIP[0] + k * FINGER_PITCH, x + STRIP[1] + k * FINGER_PITCH) for k in range(fingers + 1)]


# drawing
class Cell:
    def __init__(self, weight):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(f"miyodac_switch{weight}")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def contact(self, x, y):
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via1(self, x, y):
        # 0.29 x 0.36 keeps the pad above the minimum metal1 area
        self.box("metal1", x - 0.145, y - 0.18, x + 0.145, y + 0.18)
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via_row(self, x1, x2, y):
        count = int((x2 - x1 - 0.29) / VIA_PITCH) + 1
        start = (x1 + x2 - (count - 1) * VIA_PITCH) / 2
        for k in range(count):
            self.box("via1", start + k * VIA_PITCH - 0.095, y - 0.095, start + k * VIA_PITCH + 0.095, y + 0.095)

    def place(self, cell, x, y, mirror):
        transformation = pya.DTrans(pya.DTrans.M0, x, y) if mirror else pya.DTrans(x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transformation))

    def tie(self, x1, y1, x2, y2, margin=0.0):
        """Substrate tie: p+ diffusion under metal1 with a row of contacts, none within margin of either end."""
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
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


def draw(weight):
    cell = Cell(weight)
    dummies = FINGERS - weight

    # Create each PCell variant once; the outn side places the same variants mirrored.
    switch = cell.layout.create_cell("nmos", "SG13_dev", {"w": f"{SWITCH_WIDTH * weight:g}u", "l": "0.13u", "ng": str(weight)})
    dummy = None
    if dummies:
        dummy = cell.layout.create_cell("nmos", "SG13_dev", {"w": f"{DUMMY_WIDTH * dummies:g}u", "l": "0.13u", "ng": str(dummies)})

    # dummy fingers at the left, next to the tie column, then the switch
    switch_x = DEVICE_X + (device_width(dummies) + DEVICE_GAP if dummies else 0.0)
    switch_strips = strips(switch_x, weight)
    dummy_strips = strips(DEVICE_X, dummies) if dummies else []
    gates = [switch_x + GATE_CENTRE + k * FINGER_PITCH for k in range(weight)]
    gates += [DEVICE_X + GATE_CENTRE + k * FINGER_PITCH for k in range(dummies)]
    top = DIFFUSION_Y + SWITCH_WIDTH

    # tail bar on metal1 and metal2 along the mirror axis, under both switches
    tail_left, tail_right = switch_strips[0][0], switch_strips[-1][1]
    cell.box("metal1", tail_left, -TAIL, tail_right, TAIL)
    cell.box("metal2", tail_left, -TAIL, tail_right, TAIL)
    cell.via_row(tail_left, tail_right, 0.0)
    cell.label("metal2", "tail", (tail_left + tail_right) / 2, 0.0)

    # the dummies' bar to the tie column on the same axis
    if dummies:
        cell.box("metal1", 0.0, -TAIL, dummy_strips[-1][1], TAIL)

    for sign, gate, output in ((1, "gp", "outp"), (-1, "gn", "outn")):
        mirror = sign < 0
        cell.place(switch, switch_x, DIFFUSION_Y * sign, mirror)
        if dummies:
            cell.place(dummy, DEVICE_X, (top - DUMMY_WIDTH) * sign, mirror)

        # sources down to the tail bar, drains onto the output track
        for k, (left, right) in enumerate(switch_strips):
            if k % 2 == 0:
                cell.box("metal1", left, 0.0, right, DIFFUSION_Y * sign)
            else:
                cell.via1((left + right) / 2, TRACK_Y * sign)
        cell.box("metal2", 0.0, (TRACK_Y - TRACK_HALF) * sign, CELL_WIDTH, (TRACK_Y + TRACK_HALF) * sign)
        cell.label("metal2", output, CELL_WIDTH / 2, TRACK_Y * sign)

        # every dummy strip down to the vss bar
        for left, right in dummy_strips:
            cell.box("metal1", left, 0.0, right, (top - DUMMY_WIDTH) * sign)

        # gate line: poly bar contacted at every finger, metal1 and metal2 over it
        first, last = min(gates) - 0.2, max(gates) + 0.2
        cell.box("gatpoly", first, POLY_BAR[0] * sign, last, POLY_BAR[1] * sign)
        for x in gates:
            cell.contact(x, GATE_Y * sign)
        cell.box("metal1", first, GATE_LINE[0] * sign, last, GATE_LINE[1] * sign)
        cell.box("metal2", first, GATE_LINE[0] * sign, last, GATE_LINE[1] * sign)
        cell.via_row(first, last, GATE_Y * sign)
        cell.label("metal2", gate, (first + last) / 2, GATE_Y * sign)

        # substrate tie rail across the whole cell
        cell.tie(0.0, RAIL[0] * sign, CELL_WIDTH, RAIL[1] * sign)

    # tie column that joins both rails and the dummies' bar
    cell.tie(0.0, -RAIL[0], TIE_WIDTH, RAIL[0], margin=0.3)
    cell.label("metal1", "vss", CELL_WIDTH / 2, (RAIL[0] + RAIL[1]) / 2)
    return cell


os.makedirs(OUTPUT, exist_ok=True)
for weight in WEIGHTS:
    cell = draw(weight)
    path = os.path.join(OUTPUT, f"miyodac_switch{weight}.gds")
    cell.layout.write(path)
    bbox = cell.top.dbbox()
    print(f"wrote {path}: {bbox.width():.2f} x {bbox.height():.2f} um")
