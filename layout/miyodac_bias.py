# miyodac_bias: the bias block, drawn from the kit's nmos, pmos and rppd PCells in rows
import math
import os

import pya

OUTPUT = os.environ.get("BIAS_GDS", "build/gds/miyodac_bias.gds")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "extblock": (111, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal3_pin": (30, 2), "metal2_text": (10, 25),
}
PORTS = ["iref", "vbn", "vcas", "pd", "vdda", "vddd", "vss"]

# geometry in um
GAP = 0.7
TAP_GAP = 0.7
WELL_GAP = 2.6
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.3
TRUNK_WIDTH = 0.3
TRUNK_SPACE = 0.4
VIA_PITCH = 0.5
GATE_BAR = (-0.70, -0.40)
ROW_CLEARANCE = 0.4

# wide wires on the supplies, the large gate nodes and the 200 uA output path
WIDE = {"vss": (1.0, 2.0), "vdda": (1.0, 2.0), "pg": (0.8, 1.5), "pcas": (0.8, 1.5), "ng": (0.3, 0.5),
        "gt": (0.3, 0.5), "vbn": (1.0, 2.0), "vcas": (0.6, 1.0), "xp3": (1.0, 1.0), "iref": (0.3, 0.6)}

# NMOS 1:4, in fingers of 4u/4.5u: the input, one output of four fingers, dummies at both ends
MIRROR_L = 4.5
XMI1 = (4.0, 1)
XMN1 = (16.0, 4)
CASCODE_L = 0.4
XMI2 = (16.0, 1)
XMN2 = (64.0, 4)
NMOS_ORDER = "DMMIMMD"

# PMOS 1:5 and its copy, in fingers of 10u/1.25u in one row. xmp1 is 0.5% wider than its copies.
# Each device's fingers sum to zero offset from the middle finger, so the three share one centroid.
PMOS_L = 1.25
XMP1_FINGER = 10.05
XMP_FINGER = 10.0
XMP1_SLOTS = (-14, -7, 0, 7, 14)
XMP5_SLOTS = (-11, -3, 2, 4, 8)
PMOS_SLOTS = 17
PMOS_DUMMIES = 2
# well ties between slots 4 and 5 and between 13 and 14 on both sides, so that no finger is
# more than 20 um from a tie; the taps move the slots apart symmetrically, which keeps the centroids
PMOS_TIES = (-13, -4)


# pieces: PCell instances with the nets of their strips and gates; the body is the run's tie
def mos(kind, w, l, ng, d, g, s):
    return {"type": kind, "w": w, "l": l, "ng": ng, "d": d, "g": g, "s": s}


def nmos(w, l, d, g, s, ng=1):
    return mos("nmos", w, l, ng, d, g, s)


def pmos(w, l, d, g, s, ng=1):
    return mos("pmos", w, l, ng, d, g, s)


def rppd(w, l, a, b, longest):
    """A resistor, drawn as straight segments in series when it is longer than its row is tall."""
    segments = math.ceil(l / longest)
    lengths = [round(l / segments, 2)] * (segments - 1)
    lengths.append(round(l - sum(lengths), 2))
    return {"type": "rppd", "w": w, "lengths": lengths, "a": a, "b": b}


def dummy_nmos(w, l):
    return nmos(w, l, "vss", "vss", "vss")


# rows, bottom to top
def nmos_mirror_row():
    pieces = []
    for key in NMOS_ORDER:
        if key == "D":
            pieces.append(dummy_nmos(XMI1[0], MIRROR_L))
        elif key == "I":
            pieces.append(nmos(XMI1[0] / XMI1[1], MIRROR_L, "ni", "ng", "vss"))
        else:
            pieces.append(nmos(XMN1[0] / XMN1[1], MIRROR_L, "nn", "ng", "vss"))
    # a tie between every two fingers keeps the row symmetric and every finger near a tie
    row = [{"type": "tap", "net": "vss"}]
    for piece in pieces:
        row += [piece, {"type": "tap", "net": "vss"}]
    return [("vss", row, False, "centre")]


def nmos_cascode_row():
    pieces = []
    for key in NMOS_ORDER:
        if key == "D":
            pieces.append(dummy_nmos(XMI2[0], CASCODE_L))
        elif key == "I":
            pieces.append(nmos(XMI2[0] / XMI2[1], CASCODE_L, "ng", "gt", "ni"))
        else:
            pieces.append(nmos(XMN2[0] / XMN2[1], CASCODE_L, "pcas", "gt", "nn"))
    return [("vss", pieces, False)]


def nmos_output_presets():
    return [("vss", [
        # pg and pcas
        nmos(8, 0.13, "psa", "feed2", "psb"),
        nmos(8, 0.13, "psb", "feed2", "vss"),
        nmos(4, 0.13, "pg", "link2", "pgq"),
        nmos(4, 0.13, "pcas", "link2", "pcq"),
        # vbn and vcas: parking, presets and the vcas stack
        nmos(24, 1, "vbq", "vbq", "vss", ng=2),
        nmos(8, 0.13, "vbn", "link2", "vbq", ng=2),
        nmos(2, 0.13, "vbn", "pda", "vss"),
        nmos(1, 0.13, "vcas", "pda", "vss"),
        nmos(12, 0.5, "vcas", "vcas", "yv", ng=10),
        nmos(1, 0.6, "yv", "vcas", "vss"),
        nmos(2, 0.13, "vcas", "link2", "vcq"),
        nmos(24, 0.5, "vcq", "vcq", "vcy", ng=20),
        nmos(2, 0.6, "vcy", "vcq", "vss", ng=2),
    ], True)]


def nmos_input():
    return [("vss", [
        # level shifter and pd buffers
        nmos(0.15, 0.13, "pdd", "pd", "vss"),
        nmos(0.6, 0.13, "lsx", "pd", "vss"),
        nmos(0.6, 0.13, "lsy", "pdd", "vss"),
        nmos(0.9, 0.13, "pdab", "lsy", "vss"),
        nmos(1.5, 0.13, "pda", "pdab", "vss"),
        # reference switch, parking, ng and gt presets
        nmos(2, 0.13, "iref", "pdab", "gt"),
        nmos(0.5, 0.13, "gt", "pda", "vss"),
        nmos(0.5, 0.13, "ng", "pda", "vss"),
        nmos(17.8, 2, "ngq", "ngq", "vss", ng=2),
        nmos(1, 0.13, "ng", "link", "ngq"),
        nmos(3, 0.13, "gt", "link", "gtq"),
    ], True)]


def window_capacitors():
    return [("vss", [nmos(6, 10, "vss", "dly", "vss"), nmos(1, 6, "vss", "he", "vss")], True),
            ("vss", [nmos(6, 10, "vss", "dly2", "vss"), nmos(1, 6, "vss", "he2", "vss")], True)]


def nmos_first_window():
    return [("vss", [
        nmos(0.45, 0.13, "d1", "dly", "vss"),
        nmos(0.45, 0.13, "d2", "d1", "vss"),
        nmos(0.45, 0.13, "linkn", "pda", "vss"),
        nmos(0.45, 0.13, "linkn", "d2", "vss"),
        nmos(0.9, 0.13, "linkb", "linkn", "vss"),
        nmos(1.8, 0.13, "link", "linkb", "vss"),
        nmos(0.45, 0.13, "h1", "he", "vss"),
        nmos(0.45, 0.13, "h2", "h1", "vss"),
        nmos(0.45, 0.13, "feedn", "pda", "vss"),
        nmos(0.45, 0.13, "feedn", "h2", "vss"),
        nmos(0.9, 0.13, "feedb", "feedn", "vss"),
        nmos(0.9, 0.13, "feed", "feedb", "vss"),
    ], True)]


def nmos_second_window():
    return [("vss", [
        nmos(0.45, 0.13, "e1", "dly2", "vss"),
        nmos(0.45, 0.13, "e2", "e1", "vss"),
        nmos(0.45, 0.13, "link2n", "pda", "vss"),
        nmos(0.45, 0.13, "link2n", "e2", "vss"),
        nmos(0.9, 0.13, "linkb2", "link2n", "vss"),
        nmos(1.8, 0.13, "link2", "linkb2", "vss"),
        nmos(0.45, 0.13, "k1", "he2", "vss"),
        nmos(0.45, 0.13, "k2", "k1", "vss"),
        nmos(0.45, 0.13, "feed2n", "pda", "vss"),
        nmos(0.45, 0.13, "feed2n", "k2", "vss"),
        nmos(0.9, 0.13, "feedb2", "feed2n", "vss"),
        nmos(0.9, 0.13, "feed2", "feedb2", "vss"),
    ], True)]


def window_resistors():
    # in segments of at most 10 um, beside the PMOS presets
    return [("vss", [
        rppd(0.5, 77, "pdab", "dly", 10),
        rppd(0.5, 38, "d2", "he", 10),
        rppd(0.5, 58, "d2", "dly2", 10),
        rppd(0.5, 38, "e2", "he2", 10),
    ], True)]


def bias_resistors():
    # in segments of at most 6 um, beside the NMOS mirror
    return [("vss", [
        rppd(0.5, 20, "gt", "ng", 6),
        rppd(1, 4.1, "gtq", "ngq", 6),
        rppd(0.5, 17.5, "nib", "gtq", 6),
        rppd(0.5, 4.5, "pg", "pcas", 6),
        rppd(4, 2.6, "pgq", "pcq", 6),
        rppd(1, 6.13, "pcq", "psa", 6.2),
        rppd(1, 14.7, "vib", "vbq", 6),
        rppd(0.5, 22.7, "cib", "vcq", 6),
    ], True)]


def pmos_logic_row():
    return [
        ("vddd", [pmos(0.3, 0.3, "pdd", "pd", "vddd")], True),
        ("vdda", [
            pmos(0.3, 0.3, "lsx", "lsy", "vdda"),
            pmos(0.3, 0.3, "lsy", "lsx", "vdda"),
            pmos(0.15, 2, "lsy", "vddd", "vdda"),
            pmos(1.8, 0.3, "pdab", "lsy", "vdda"),
            pmos(3, 0.3, "pda", "pdab", "vdda"),
            pmos(4, 0.13, "iref", "pda", "gt"),
            pmos(1, 0.13, "pg", "pdab", "vdda"),
            pmos(1, 0.13, "pcas", "pdab", "vdda"),
            # ng and gt presets, next to the NMOS rows so that ng and gt stay short
            pmos(12, 0.3, "nia", "feedb", "vdda", ng=2),
            pmos(12, 0.3, "nib", "feedb", "nia", ng=2),
            pmos(4, 0.3, "ng", "linkb", "ngq"),
            pmos(8, 0.3, "gt", "linkb", "gtq"),
            pmos(0.9, 0.3, "d1", "dly", "vdda"),
            pmos(0.9, 0.3, "d2", "d1", "vdda"),
            pmos(1.8, 0.3, "lkm", "pda", "vdda"),
            pmos(1.8, 0.3, "linkn", "d2", "lkm"),
            pmos(3, 0.3, "linkb", "linkn", "vdda"),
            pmos(3, 0.3, "link", "linkb", "vdda"),
            pmos(0.9, 0.3, "h1", "he", "vdda"),
            pmos(0.9, 0.3, "h2", "h1", "vdda"),
            pmos(1.8, 0.3, "fdm", "pda", "vdda"),
            pmos(1.8, 0.3, "feedn", "h2", "fdm"),
            pmos(1.8, 0.3, "feedb", "feedn", "vdda"),
            pmos(1.8, 0.3, "feed", "feedb", "vdda"),
            pmos(0.9, 0.3, "e1", "dly2", "vdda"),
            pmos(0.9, 0.3, "e2", "e1", "vdda"),
            pmos(1.8, 0.3, "lk2m", "pda", "vdda"),
            pmos(1.8, 0.3, "link2n", "e2", "lk2m"),
            pmos(3, 0.3, "linkb2", "link2n", "vdda"),
            pmos(3, 0.3, "link2", "linkb2", "vdda"),
            pmos(0.9, 0.3, "k1", "he2", "vdda"),
            pmos(0.9, 0.3, "k2", "k1", "vdda"),
            pmos(1.8, 0.3, "fd2m", "pda", "vdda"),
            pmos(1.8, 0.3, "feed2n", "k2", "fd2m"),
            pmos(1.8, 0.3, "feedb2", "feed2n", "vdda"),
            pmos(1.8, 0.3, "feed2", "feedb2", "vdda"),
        ], True)]


def pmos_preset_row():
    return [("vdda", [
        pmos(320, 0.5, "pgq", "pgq", "vdda", ng=32),
        pmos(8, 0.3, "pg", "linkb2", "pgq"),
        pmos(8, 0.3, "pcas", "linkb2", "pcq"),
        pmos(15, 0.3, "via", "feedb2", "vdda", ng=3),
        pmos(15, 0.3, "vib", "feedb2", "via", ng=3),
        pmos(8, 0.13, "vbn", "linkb2", "vbq", ng=2),
        pmos(8, 0.3, "cia", "feedb2", "vdda", ng=2),
        pmos(8, 0.3, "cib", "feedb2", "cia", ng=2),
        pmos(2, 0.13, "vcas", "linkb2", "vcq"),
    ], True)]


def pmos_mirror_row():
    pieces = []
    for slot in range(-PMOS_SLOTS - PMOS_DUMMIES, PMOS_SLOTS + PMOS_DUMMIES + 1):
        if slot in PMOS_TIES:
            pieces.append({"type": "tap", "net": "vdda"})
        if abs(slot) > PMOS_SLOTS:
            pieces.append(pmos(XMP_FINGER, PMOS_L, "vdda", "vdda", "vdda"))
        elif slot in XMP1_SLOTS:
            pieces.append(pmos(XMP1_FINGER, PMOS_L, "xp1", "pg", "vdda"))
        elif slot in XMP5_SLOTS:
            pieces.append(pmos(XMP_FINGER, PMOS_L, "xp5", "pg", "vdda"))
        else:
            pieces.append(pmos(XMP_FINGER, PMOS_L, "xp3", "pg", "vdda"))
        if -slot in PMOS_TIES:
            pieces.append({"type": "tap", "net": "vdda"})
    return [("vdda", pieces, False, "centre")]


def pmos_cascode_row():
    # each cascode in a well of its own with the body on its source
    return [
        ("xp1", [pmos(200, 0.3, "pg", "pcas", "xp1", ng=16)], True),
        ("xp3", [pmos(200, 0.3, "vbn", "pcas", "xp3", ng=16) for _ in range(5)], True),
        ("xp5", [pmos(200, 0.3, "vcas", "pcas", "xp5", ng=16)], True),
    ]


# rows from the bottom, each a list of runs: tie net (vss for a run on the substrate, else the
# well's), pieces, ties spread along the run, and for the matched runs a supply column at their centre
ROWS = [nmos_mirror_row() + bias_resistors(),
        nmos_cascode_row() + nmos_output_presets() + window_capacitors()[1:],
        nmos_input() + nmos_first_window() + window_capacitors()[:1] + nmos_second_window(),
        pmos_logic_row(),
        pmos_preset_row() + window_resistors(),
        pmos_mirror_row(),
        pmos_cascode_row()]


# drawing
class Bias:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("miyodac_bias")
        self.cell = self.top
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}
        # terminals: (net, x, y, direction) with direction +1 up to the row's upper tracks, -1 down
        self.terminals = []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def contact(self, x, y):
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def variant(self, kind, params):
        """Create each PCell variant once, and read its strips, fingers and outline."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            shapes = {}
            for name in ("metal1", "gatpoly", "activ"):
                found = set()
                iterator = cell.begin_shapes_rec(self.index[name])
                while not iterator.at_end():
                    if not iterator.shape().is_text():
                        box = iterator.shape().dbbox().transformed(iterator.dtrans())
                        found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
                    iterator.next()
                shapes[name] = sorted(found)
            activ = shapes["activ"]
            self.variants[key] = {
                "cell": cell,
                "strips": sorted(b for b in shapes["metal1"] if b[3] - b[1] >= b[2] - b[0] or kind == "rppd"),
                "fingers": sorted({(b[0], b[2]) for b in shapes["gatpoly"] if b[3] - b[1] > 0.3}),
                "finger_bottom": min((b[1] for b in shapes["gatpoly"]), default=0),
                "right": max((b[2] for b in activ), default=0),
            }
        return self.variants[key]

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def mos_piece(self, piece, x, y):
        ng = piece["ng"]
        info = self.mos_variant(piece)
        self.place(info["cell"], x, y)
        strips = []
        for left, bottom, right, top in info["strips"]:
            if not strips or abs(strips[-1][0] - left) > 0.01:
                strips.append((left, right, top))
        assert len(strips) == ng + 1, (piece, strips)
        for k, (left, right, top) in enumerate(strips):
            net = piece["s"] if k % 2 == 0 else piece["d"]
            self.terminals.append((net, x + (left + right) / 2, y + top, +1))

        # gate bar under the diffusion, one contact per finger
        fingers = info["fingers"]
        bar_left = min(fingers[0][0], (fingers[0][0] + fingers[0][1]) / 2 - 0.15)
        bar_right = max(fingers[-1][1], (fingers[-1][0] + fingers[-1][1]) / 2 + 0.15)
        self.box("gatpoly", x + bar_left, y + GATE_BAR[0], x + bar_right, y + GATE_BAR[1])
        self.box("metal1", x + bar_left, y + GATE_BAR[0], x + bar_right, y + GATE_BAR[1])
        middle = (GATE_BAR[0] + GATE_BAR[1]) / 2
        for left, right in fingers:
            self.box("gatpoly", x + left, y + GATE_BAR[1] - 0.01, x + right, y + info["finger_bottom"] + 0.01)
            self.contact(x + (left + right) / 2, y + middle)
        self.terminals.append((piece["g"], x + (fingers[0][0] + fingers[0][1]) / 2, y + GATE_BAR[0], -1))

    def resistor_piece(self, piece, x, y):
        w = piece["w"]
        lengths = piece["lengths"]
        pads = []
        for length in lengths:
            info = self.variant("rppd", {"w": f"{w:g}u", "l": f"{length:g}u", "b": "0"})
            self.place(info["cell"], x, y)
            # EXTBlock once more over the segment, because Magic writes rppd without it
            self.box("extblock", x - 0.18, y - 0.61, x + w + 0.18, y + length + 0.61)
            pads.append((x, length))
            x += w + 1.2
        for k in range(len(pads) - 1):
            # series link, alternately over the top and under the bottom
            (left, length), (nxt, next_length) = pads[k], pads[k + 1]
            if k % 2 == 0:
                self.box("metal1", left + 0.02, y + min(length, next_length) + 0.13,
                         nxt + w - 0.02, y + max(length, next_length) + 0.43)
            else:
                self.box("metal1", left + 0.02, y - 0.43, nxt + w - 0.02, y - 0.13)
        first, last = pads[0], pads[-1]
        self.terminals.append((piece["a"], first[0] + w / 2, y - 0.43, -1))
        if len(pads) % 2:
            self.terminals.append((piece["b"], last[0] + w / 2, y + last[1] + 0.43, +1))
        else:
            self.terminals.append((piece["b"], last[0] + w / 2, y - 0.43, -1))

    def tap_piece(self, piece, x, y, height, well):
        """Substrate or well tie: a diffusion strip with a column of contacts."""
        self.box("activ", x, y, x + 0.5, y + height)
        if not well:
            self.box("psd", x - 0.18, y - 0.18, x + 0.68, y + height + 0.18)
        self.box("metal1", x + 0.17, y + 0.03, x + 0.33, y + height - 0.03)
        count = int((height - 0.16) / 0.36)
        start = (height - (count - 1) * 0.36) / 2
        for k in range(count):
            self.contact(x + 0.25, y + start + k * 0.36)
        self.terminals.append((piece["net"], x + 0.25, y + height - 0.03, +1))

    def mos_variant(self, piece):
        return self.variant(piece["type"], {"w": f"{piece['w']:g}u", "l": f"{piece['l']:g}u", "ng": str(piece["ng"])})

    def width(self, piece):
        if piece["type"] == "tap":
            return 0.5
        if piece["type"] == "rppd":
            return len(piece["lengths"]) * (piece["w"] + 1.2) - 1.2
        return self.mos_variant(piece)["right"]

    def via_array(self, layer, x1, y1, x2, y2):
        """Vias filling the overlap of two wires, 0.1 um inside it."""
        nx = max(1, int((x2 - x1 - 0.39) / VIA_PITCH) + 1)
        ny = max(1, int((y2 - y1 - 0.39) / VIA_PITCH) + 1)
        for i in range(nx):
            for j in range(ny):
                cx = (x1 + x2) / 2 + (i - (nx - 1) / 2) * VIA_PITCH
                cy = (y1 + y2) / 2 + (j - (ny - 1) / 2) * VIA_PITCH
                self.box(layer, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def with_ties(bias, pieces, net, spread):
    """A tie at both ends of a run of pieces and, where spread, one at least every 12 um."""
    out, width = [], 0.0
    for piece in pieces:
        if piece["type"] == "tap":
            width = 0.0
        elif not out or (spread and width + bias.width(piece) > 12):
            out.append({"type": "tap", "net": net})
            width = 0.0
        out.append(piece)
        width += bias.width(piece) + GAP
    if out[-1]["type"] != "tap":
        out.append({"type": "tap", "net": net})
    return out


def piece_height(piece):
    if piece["type"] == "tap":
        return 1.0
    if piece["type"] == "rppd":
        return max(piece["lengths"]) + 0.43
    return max(piece["w"] / piece["ng"], 0.3)


def gap_between(a, b):
    if a["type"] == "rppd" or b["type"] == "rppd":
        return 1.2
    if a["type"] == "tap" or b["type"] == "tap":
        return TAP_GAP
    return GAP


def draw():
    bias = Bias()

    # each row into a cell of its own at the origin, with its terminals relative to it
    rows = []
    columns = {}
    for index, row in enumerate(ROWS):
        runs = [(run[0], with_ties(bias, run[1], run[0], run[2]), run[3:]) for run in row]
        height = max(piece_height(p) for _, pieces, _ in runs for p in pieces)
        bias.cell = bias.layout.create_cell(f"row{index}")
        bias.terminals = []
        x = 0.0
        for body, pieces, centred in runs:
            start = x
            for k, piece in enumerate(pieces):
                if k:
                    x += gap_between(pieces[k - 1], piece)
                if piece["type"] == "tap":
                    bias.tap_piece(piece, x, 0.0, min(height, 1.0), well=body != "vss")
                elif piece["type"] == "rppd":
                    bias.resistor_piece(piece, x, 0.0)
                else:
                    bias.mos_piece(piece, x, 0.0)
                x += bias.width(piece)
            if body != "vss":
                bias.box("nwell", start - 0.31, -0.31, x + 0.31, height + 0.31)
            if centred:
                columns.setdefault(body, []).append(round((start + x) / 2, 2))
            x += WELL_GAP
        rows.append((bias.cell, height, bias.terminals, x - WELL_GAP))
    bias.cell = bias.top

    # channel parts: 2r holds row r's gates and resistor bottoms, 2r + 1 its drains, sources and ties
    parts = {}
    for index, (cell, height, terminals, width) in enumerate(rows):
        for net, x, y, direction in terminals:
            parts.setdefault((2 * index + (direction > 0), net), []).append(x)
    top_part = 2 * len(rows)

    # trunks on Metal3 for nets in more than one part, and for the ports
    reach = {}
    for part, net in parts:
        reach.setdefault(net, []).append(part)
    # Each supply comes down a column at the centre of its mirror row, so that the source drop
    # along the row's track is symmetric about the mirror's centroid.
    trunks = {net: [(x, trunk_width(net), min(reach[net]), top_part)] for net, (x,) in columns.items()}
    for net in sorted(reach, key=lambda n: (-trunk_width(n), n)):
        if net in trunks or (len(reach[net]) < 2 and net not in PORTS):
            continue
        low, high = min(reach[net]), top_part if net in PORTS else max(reach[net])
        xs = sorted(x for part in reach[net] for x in parts[(part, net)])
        taken = [column for placed in trunks.values() for column in placed]
        trunks[net] = [(free_column(taken, xs[len(xs) // 2], trunk_width(net), low, high),
                        trunk_width(net), low, high)]

    # tracks on Metal2, packed into lanes where their spans leave room
    lanes = {}
    for (part, net), xs in parts.items():
        span = [min(xs) - 0.3, max(xs) + 0.3]
        for x, width, *_ in trunks.get(net, []):
            span = [min(span[0], x - width / 2 - 0.1), max(span[1], x + width / 2 + 0.1)]
        lanes.setdefault(part, []).append((span, net))
    packed = {}
    for part, spans in lanes.items():
        rows_of_part = []
        for span, net in sorted(spans):
            for lane in rows_of_part:
                if lane["width"] == track_width(net) and lane["right"] + 0.5 < span[0]:
                    break
            else:
                lane = {"width": track_width(net), "right": -1e9, "nets": []}
                rows_of_part.append(lane)
            lane["nets"].append((net, span))
            lane["right"] = span[1]
        packed[part] = rows_of_part

    # heights: lanes under each row, the row, lanes over it
    level = {}
    y = 0.0
    origins = []
    for index, (cell, height, terminals, width) in enumerate(rows):
        for part in (2 * index, 2 * index + 1):
            if part == 2 * index + 1:
                y = origins[-1] + height + ROW_CLEARANCE
            for lane in packed.get(part, []):
                y += TRACK_SPACE + lane["width"] / 2
                for net, span in lane["nets"]:
                    level[(part, net)] = (y, span)
                y += lane["width"] / 2
            if part == 2 * index:
                origins.append(y + ROW_CLEARANCE + 0.7)
        bias.place(cell, 0.0, origins[-1])
    block_top = y + 1.0

    # drops from every terminal to its track
    for index, (cell, height, terminals, width) in enumerate(rows):
        for net, x, ty, direction in terminals:
            ty += origins[index]
            at, span = level[(2 * index + (direction > 0), net)]
            bias.box("metal1", x - 0.08, min(ty, at), x + 0.08, max(ty, at) + (0 if direction > 0 else 0.01))
            bias.box("metal1", x - 0.145, at - 0.18, x + 0.145, at + 0.18)
            bias.box("via1", x - 0.095, at - 0.095, x + 0.095, at + 0.095)
    for (part, net), (at, span) in level.items():
        half = track_width(net) / 2
        bias.box("metal2", span[0], at - half, span[1], at + half)
        bias.top.shapes(bias.index["metal2_text"]).insert(pya.DText(net, span[0] + 0.15, at))

    for net, placed in trunks.items():
        ats = [level[(part, net)][0] for part in reach[net]]
        bottom = min(ats) - track_width(net) / 2
        top = block_top if net in PORTS else max(ats) + track_width(net) / 2
        for x, width, low, high in placed:
            bias.box("metal3", x - width / 2, bottom, x + width / 2, top)
            for at in ats:
                tw = track_width(net)
                bias.via_array("via2", x - width / 2, at - tw / 2, x + width / 2, at + tw / 2)
        x, width = placed[0][:2]
        if net in PORTS:
            bias.box("metal3_pin", x - width / 2, top - 1.0, x + width / 2, top)
            bias.top.shapes(bias.index["metal3_pin"]).insert(pya.DText(net, x, top - 0.5))
    return bias


def track_width(net):
    return WIDE.get(net, (TRACK_WIDTH, TRUNK_WIDTH))[0]


def trunk_width(net):
    return WIDE.get(net, (TRACK_WIDTH, TRUNK_WIDTH))[1]


def free_column(trunks, wanted, width, low, high):
    """Nearest x to wanted where a trunk clears every other trunk that overlaps it in height."""
    for step in range(0, 4000):
        for x in (wanted + step * 0.05, wanted - step * 0.05):
            if all(abs(x - other) >= (width + other_width) / 2 + TRUNK_SPACE or high < other_low or low > other_high
                   for other, other_width, other_low, other_high in trunks):
                return round(x, 2)
    raise RuntimeError("no column for a trunk")


bias = draw()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
bias.layout.write(OUTPUT)
bbox = bias.top.dbbox()
print(f"wrote {OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um")
