# miyodac_term: output termination, one straight rsil bar with a substrate tie beside it
import os

import pya

OUTPUT = os.environ.get("TERM_GDS", "build/gds/miyodac_term.gds")

WIDTH = "4u"
LENGTH = "56.15u"
TIE = (-1.6, -1.1)
TIE_END = 0.5

LAYERS = {
    "activ": (1, 0), "cont": (6, 0), "psd": (14, 0), "metal1": (8, 0), "metal1_pin": (8, 2),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("miyodac_term")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(x1, y1, x2, y2))


def label(text, x, y):
    box("metal1_pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(index["metal1_pin"]).insert(pya.DText(text, x, y))


# The bar is straight, so LVS reads the PCell's own l and no bend correction applies.
resistor = layout.create_cell("rsil", "SG13_dev", {"w": WIDTH, "l": LENGTH})
top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(0, 0)))
body = resistor.dbbox()

# heads: top at the far end of the bar, bottom at the origin
heads = [shape.dbbox() for shape in resistor.shapes(layout.layer(8, 0)).each()]
low, high = sorted(heads, key=lambda head: head.bottom)
label("top", high.center().x, high.center().y)
label("bottom", low.center().x, low.center().y)

# substrate tie along the bar's left side, the resistor's body terminal
bottom, height = body.bottom + TIE_END, body.height() - 2 * TIE_END
box("activ", TIE[0], bottom, TIE[1], bottom + height)
box("psd", TIE[0] - 0.18, bottom - 0.18, TIE[1] + 0.18, bottom + height + 0.18)
box("metal1", TIE[0], bottom, TIE[1], bottom + height)
count = int((height - 0.2) / 0.36)
start = bottom + (height - (count - 1) * 0.36) / 2
centre = (TIE[0] + TIE[1]) / 2
for k in range(count):
    box("cont", centre - 0.08, start + k * 0.36 - 0.08, centre + 0.08, start + k * 0.36 + 0.08)
label("vss", centre, bottom + height / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"wrote {OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um")
