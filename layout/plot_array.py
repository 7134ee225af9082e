# PNG of a drawn block for the documents
import os

import pya

GDS = os.environ.get("ARRAY_GDS", "build/gds/miyodac_array.gds")
PNG = os.environ.get("ARRAY_PNG", "doc/miyodac_array.png")

# layer, colour, dither pattern (0 solid, 1 hollow, 2 and up stipples)
STYLE = [
    ((31, 0), 0xfff4c0, 0),  # NWell
    ((14, 0), 0xffd0e0, 0),  # pSD
    ((128, 0), 0xe09090, 3),  # PolyRes
    ((1, 0), 0x30a030, 0),   # Activ
    ((5, 0), 0xd03030, 0),   # GatPoly
    ((8, 0), 0x3050d0, 5),   # Metal1
    ((10, 0), 0xa040c0, 9),  # Metal2
    ((30, 0), 0xe08000, 0),  # Metal3
    ((50, 0), 0x008080, 12),  # Metal4
]

view = pya.LayoutView()
view.load_layout(GDS, False)
view.clear_layers()
for (layer, datatype), colour, pattern in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(PNG, 900, 800, 0, 2, 0, pya.DBox(), False)
print(f"wrote {PNG}: {os.path.getsize(PNG)} bytes")
