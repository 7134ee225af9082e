# miyodac_driver: cell driver, a PMOS row over an NMOS row with a channel of straight tracks
import os
import re
import sys

import pya

OUTPUT = os.environ.get("DRIVER_GDS", "build/gds/miyodac_driver.gds")
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", "miyodac_driver.spice")

# Rows, left to right: the shared devices, then the side of the inner stage that drives pi,
# with the output inverter and keeper that pi drives, and last its mirror image, the ni side.
# pi and ni then cross the mirror line only at the keepers, which sit next to it.
SHARED_PMOS = ["xpdp", "xckgp1", "xckgp2", "xmfp1", "xmfp2", "xmtp", "xmip", "xckp"]
SHARED_NMOS = ["xpdn", "xckgh", "xckgn2", "xckgn1", "xmfn1", "xmfn2", "xmtn", "xmin", "xckn"]
PI_SIDE_PMOS = ["xpip", "xpip2", "xgnp", "xkpp"]
PI_SIDE_NMOS = ["xpin", "xpin2", "xgnn", "xkpn"]
MIRROR = {"xpip": "xnip", "xpip2": "xnip2", "xgnp": "xgpp", "xkpp": "xknp",
          "xpin": "xnin", "xpin2": "xnin2", "xgnn": "xgpn", "xkpn": "xknn"}
PORTS = ["d", "clk", "pd", "gp", "gn"]

# The keepers are drawn with their drains away from the mirror line and their gates next to it.
# pi and ni each run on one track within their own side, the same track for both, and only
# the keepers' cross connection takes a short track of its own (pi~ and ni~).
KEEPERS = {"xkpp", "xkpn", "xknp", "xknn"}
FLIPPED = {"xkpp", "xkpn"}

# The output inverters and the clocked devices of the inner stage take their gate contact
# beyond the source, on the far side from the drain. For the output inverters this keeps the
# columns of pi and gn (and of ni and gp) apart: side by side they coupled 1.27 fF, which
# passed each clock edge's kick on the inner node on to the switch gates. For the clocked
# devices it keeps the ck and ckb columns away from pi and ni: beyond the drain, ck coupled
# 1.0 fF to pi and 1.28 fF to ni.
GATE_OUTSIDE = {"xgnp", "xgnn", "xgpp", "xgpn", "xpip2", "xpin2", "xnip2", "xnin2"}

# Tracks from the PMOS row down to the NMOS row. The clock nets have the outer tracks, next to the
# row that holds most of their terminals and away from each other. The switch gates gn and gp,
# and the keepers' cross connection ni~, each keep a track free of other nets between them and
# a clock track, across the pi and ni sides: one track apart, gn and gp took 0.15 fF from ckb
# and ni~ ran 3 um beside ck. pi and ni share the middle track with their cross connections
# either side, and no other net that switches at the clock edge runs beside them; side by side,
# their coupling would count twice against the slow rise of the inner stage, which sets the
# clock-to-switch delay.
TRACKS = [
    ["ckb"],
    ["pd", "mfp"],
    ["piu", "gn", "gp", "niu"],
    ["ma"],
    ["pdb", "d", "pis", "pi~", "nis"],
    ["clk", "mb", "pi", "ni"],
    ["ni~"],
    ["ckgs", "mfn"],
    ["ck"],
]

# geometry in um
GAP = 0.3
HALF_GAP = 0.6
GATE_OFFSET = 0.4
GATE_BEYOND = 0.51
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
TRACK_END = 0.3
TRACK_SPACE = 0.35
FIRST_TRACK = 1.1
LAST_TRACK = 1.0
RAIL_GAP = 0.45
RAIL_HEIGHT = 0.5

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal1_pin": (8, 2), "metal2_pin": (10, 2), "metal2_text": (10, 25),
}


def track_groups(name, role, net):
    """Tracks that a terminal joins: its net's, or for a keeper the cross connection, and both at a keeper's drain."""
    if name in KEEPERS and net in ("pi", "ni"):
        return [net + "~"] + ([net] if role == "drain" else [])
    return [net]


def read_devices(path):
    """Devices of the schematic subcircuit: name -> (kind, drain, gate, source, w, l)."""
    devices = {}
    for line in open(path):
        fields = line.split(";")[0].split()
        if not fields or not fields[0].startswith("x"):
            continue
        name, drain, gate, source, _, model = fields[:6]
        size = dict(re.match(r"(\w+)=(\S+)", field).groups() for field in fields[6:])
        kind = "pmos" if model.endswith("pmos") else "nmos"
        rail = "vddd" if kind == "pmos" else "vss"
        if drain == rail:
            drain, source = source, drain
        devices[name] = (kind, drain, gate, source, size["w"], size["l"])
    return devices


class Driver:
    def __init__(self, devices):
        self.devices = devices
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("miyodac_driver")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

        # Create each PCell variant once, then place instances of it.
        self.variants = {}
        for kind, _, _, _, w, l in devices.values():
            if (kind, w, l) not in self.variants:
                cell = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})
                self.variants[(kind, w, l)] = (cell, self.shape_of(cell))

        # where each net leaves the rows, (kind, x, y), and the source strips still to join a rail
        self.pins = {}
        self.rail_strips = []

    def shape_of(self, cell):
        """Activ outline, Metal1 strip centres and gate finger of a PCell variant."""
        def boxes(layer):
            return [shape.dbbox() for shape in cell.shapes(self.layout.layer(*layer)).each()]
        activ = pya.DBox()
        for box in boxes((1, 0)):
            activ += box
        strips = sorted({round(box.center().x, 3) for box in boxes((8, 0))})
        finger = boxes((5, 0))[0]
        return activ, strips, finger

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pad(self, layer, x, y, height=0.36):
        self.box(layer, x - 0.145, y - height / 2, x + 0.145, y + height / 2)

    def cut(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def shape(self, name):
        kind, _, _, _, w, l = self.devices[name]
        return self.variants[(kind, w, l)][1]

    def extent(self, name):
        """Width of a device's activ and, for a gate contacted beyond its drain, the contact pad."""
        activ, strips, _ = self.shape(name)
        if self.devices[name][3] in ("vddd", "vss") or name in GATE_OUTSIDE:
            return activ.width() + self.lead(name)
        return strips[1] + GATE_BEYOND + 0.15

    def lead(self, name):
        """Room left of the activ for a gate contact beyond the source."""
        if name not in GATE_OUTSIDE:
            return 0.0
        return max(0.0, GATE_BEYOND + 0.15 - self.shape(name)[1][0])

    def terminals(self, name, x, flip):
        """(role, net, x) of what a device brings to the channel, gate first.

        The source goes to the rail when it is on one, and the gate is contacted
        under the source strip then; otherwise the gate contact sits beyond the drain.
        """
        _, drain, gate, source, _, _ = self.devices[name]
        activ, strips, _ = self.shape(name)

        def local(u):
            return x + (activ.width() - u if flip else u)

        source_x, drain_x = local(strips[0]), local(strips[1])
        if source in ("vddd", "vss") and name in GATE_OUTSIDE:
            return [("gate", gate, local(strips[0] - GATE_BEYOND)), ("drain", drain, drain_x)]
        if name in GATE_OUTSIDE:
            return [("gate", gate, local(strips[0] - GATE_BEYOND)), ("drain", drain, drain_x), ("source", source, source_x)]
        if source in ("vddd", "vss"):
            return [("gate", gate, source_x), ("drain", drain, drain_x)]
        return [("gate", gate, local(strips[1] + GATE_BEYOND)), ("drain", drain, drain_x), ("source", source, source_x)]

    def device(self, name, x, flip, edge):
        """Place one device with its channel-facing activ edge at height edge, and its terminals."""
        kind, drain, gate, source, w, l = self.devices[name]
        cell, (activ, strips, finger) = self.variants[(kind, w, l)]
        toward = -1 if kind == "pmos" else 1
        origin_y = edge - (activ.bottom if kind == "pmos" else activ.top)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - activ.left, origin_y)))
        terminals = self.terminals(name, x, flip)
        gate_x = terminals[0][2]

        # gate: finger carried out to a contact row beside the channel
        contact_y = edge + toward * GATE_OFFSET
        finger_x = sorted(x + (activ.width() - u if flip else u) for u in (finger.left, finger.right))
        self.box("gatpoly", finger_x[0], edge, finger_x[1], contact_y)
        self.box("gatpoly", min(gate_x - 0.15, finger_x[0]), contact_y - 0.15,
                 max(gate_x + 0.15, finger_x[1]), contact_y + 0.15)
        self.cut("cont", gate_x, contact_y, 0.08)
        self.pad("metal1", gate_x, contact_y)

        # drain, and source unless it is on the rail, out to the contact row
        for _, _, strip_x in terminals[1:]:
            self.box("metal1", strip_x - 0.08, edge - toward * 0.1, strip_x + 0.08, contact_y)
            self.pad("metal1", strip_x, contact_y)

        for role, net, terminal_x in terminals:
            for group in track_groups(name, role, net):
                self.pins.setdefault(group, []).append((kind, terminal_x, contact_y))

        # source strip to the rail, drawn once the rail height is known
        if source in ("vddd", "vss"):
            source_x = x + (activ.width() - strips[0] if flip else strips[0])
            self.rail_strips.append((source, source_x, edge - toward * (activ.height() - 0.1)))

    def label(self, layer, text, x, y):
        self.box(layer + "_pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.index[layer + "_pin"]).insert(pya.DText(text, x, y))


def plan(driver, shared_names, half_names, start, axis):
    """(name, x, flip) of one row: the shared devices, the pi side, and the ni side as its mirror image."""
    places = []
    x = 0.0
    for name in shared_names:
        places.append((name, x, False))
        x += driver.extent(name) + GAP
    x = start
    for name in half_names:
        left = x + driver.lead(name)
        places.append((name, left, name in FLIPPED))
        places.append((MIRROR[name], axis - left - driver.shape(name)[0].width(), name not in FLIPPED))
        x += driver.extent(name) + GAP
    return places


def row_width(driver, names):
    return sum(driver.extent(name) for name in names) + GAP * (len(names) - 1)


def check_tracks(spans):
    """Refusals of the track table: a net on no track or on two, and spans that meet on one track."""
    failures = []
    listed = [net for track in TRACKS for net in track]
    for net in sorted(set(spans) ^ set(listed)):
        failures.append(f"{net} is {'not on a track' if net in spans else 'on a track but has no terminal'}")
    failures += [f"{net} is on {listed.count(net)} tracks" for net in sorted(set(listed)) if listed.count(net) > 1]
    for track in TRACKS:
        ordered = sorted((spans[net], net) for net in track if net in spans)
        for (first, a), (second, b) in zip(ordered, ordered[1:]):
            if second[0] < first[1] + TRACK_SPACE:
                failures.append(f"{a} and {b} meet on one track")
    return failures


def draw():
    devices = read_devices(SCHEMATIC)
    driver = Driver(devices)
    tallest = {kind: max(float(w.rstrip("u")) for k, _, _, _, w, _ in devices.values() if k == kind)
               for kind in ("pmos", "nmos")}

    # placement across: the shared devices, the pi side, and the ni side mirrored about x = axis / 2
    shared = max(row_width(driver, SHARED_PMOS), row_width(driver, SHARED_NMOS))
    half = max(row_width(driver, PI_SIDE_PMOS), row_width(driver, PI_SIDE_NMOS))
    start = shared + HALF_GAP
    axis = 2 * (start + half) + HALF_GAP
    rows = {"pmos": plan(driver, SHARED_PMOS, PI_SIDE_PMOS, start, axis),
            "nmos": plan(driver, SHARED_NMOS, PI_SIDE_NMOS, start, axis)}

    # span of every net and cross connection, checked against the track table
    columns = {}
    for places in rows.values():
        for name, x, flip in places:
            for role, net, column_x in driver.terminals(name, x, flip):
                for group in track_groups(name, role, net):
                    columns.setdefault(group, []).append(column_x)
    spans = {net: (min(xs) - TRACK_END, max(xs) + TRACK_END) for net, xs in columns.items()}
    failures = check_tracks(spans)
    if failures:
        print("tracks rejected: " + "; ".join(failures))
        sys.exit(1)

    nmos_edge = 0.0
    pmos_edge = nmos_edge + FIRST_TRACK + (len(TRACKS) - 1) * TRACK_PITCH + LAST_TRACK
    track_y = {net: pmos_edge - LAST_TRACK - k * TRACK_PITCH for k, track in enumerate(TRACKS) for net in track}
    for kind, edge in (("pmos", pmos_edge), ("nmos", nmos_edge)):
        for name, x, flip in rows[kind]:
            driver.device(name, x, flip, edge)

    # tracks on Metal2; PMOS pins drop on Metal1 columns, NMOS pins rise on Metal3 columns
    landings = {}
    for net, (left, right) in spans.items():
        y = track_y[net]
        driver.box("metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        for pin in driver.pins[net]:
            landings.setdefault(pin, []).append(y)
        if net in PORTS:
            driver.label("metal2", net, left + 0.25, y)
        elif not net.endswith("~"):
            # inner nets carry their schematic names, so benches can probe them extracted
            driver.top.shapes(driver.index["metal2_text"]).insert(pya.DText(net, (left + right) / 2, y))

    # A keeper's drain lands on two neighbouring tracks, under one pad so that no Metal1 notch is left.
    for (kind, x, pin_y), levels in landings.items():
        if kind == "pmos":
            driver.box("metal1", x - 0.08, min(levels), x + 0.08, pin_y)
            driver.box("metal1", x - 0.145, min(levels) - 0.18, x + 0.145, max(levels) + 0.18)
            for y in levels:
                driver.cut("via1", x, y, 0.095)
        else:
            driver.pad("metal2", x, pin_y, height=0.52)
            driver.cut("via1", x, pin_y, 0.095)
            driver.cut("via2", x, pin_y, 0.095)
            driver.box("metal3", x - 0.1, pin_y - 0.15, x + 0.1, max(levels) + 0.15)
            for y in levels:
                driver.cut("via2", x, y, 0.095)

    # rails with their ties: vddd over the PMOS row in the NWell, vss under the NMOS row
    bbox = driver.top.dbbox()
    left, right = bbox.left - 0.2, bbox.right + 0.2
    vddd_bottom = pmos_edge + tallest["pmos"] + RAIL_GAP
    vss_top = nmos_edge - tallest["nmos"] - RAIL_GAP
    rails = {"vddd": (vddd_bottom, vddd_bottom + RAIL_HEIGHT), "vss": (vss_top - RAIL_HEIGHT, vss_top)}
    for net, (bottom, top) in rails.items():
        driver.box("metal1", left, bottom, right, top)
        driver.box("activ", left + 0.1, bottom + 0.1, right - 0.1, top - 0.1)
        if net == "vss":
            driver.box("psd", left - 0.08, bottom - 0.08, right + 0.08, top + 0.08)
        contacts = int((right - left - 0.4) / 0.36)
        start = (left + right - (contacts - 1) * 0.36) / 2
        for k in range(contacts):
            driver.cut("cont", start + k * 0.36, (bottom + top) / 2, 0.08)
        driver.label("metal1", net, left + 0.3, (bottom + top) / 2)
    for net, x, far_edge in driver.rail_strips:
        bottom, top = rails[net]
        driver.box("metal1", x - 0.08, far_edge, x + 0.08, top if net == "vddd" else bottom)

    # one pSD over the PMOS row, as the PCells' own pieces leave notches between devices
    pmos_left = min(x for _, x, _ in rows["pmos"])
    pmos_right = max(x + driver.shape(name)[0].width() for name, x, _ in rows["pmos"])
    driver.box("psd", pmos_left - 0.18, pmos_edge - 0.3, pmos_right + 0.18, pmos_edge + tallest["pmos"] + 0.3)

    # one NWell over the PMOS row and the vddd tie
    driver.box("nwell", left - 0.24, pmos_edge - 0.31, right + 0.24, rails["vddd"][1] + 0.24)

    for k, track in enumerate(TRACKS):
        print(f"track {k}: " + " ".join(sorted(track, key=lambda net: spans[net][0])))
    return driver


driver = draw()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
driver.layout.write(OUTPUT)
bbox = driver.top.dbbox()
print(f"wrote {OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um")
