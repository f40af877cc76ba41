"""Generates doc/core_layout.png from the built layout (build/layout/core.gds, made by `make layout`).

Run as `make layout-png`, or `$PYTHON_EXE scripts/plot_layout.py GDS PNG`. It draws the flattened
GDS with the klayout module, one colour per layer, without labels.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, dither pattern
LAYERS = [
    ((31, 0), 0xb0b0ff, 0),   # NWell
    ((1, 0), 0x40c040, 0),    # Activ
    ((5, 0), 0xff4040, 0),    # GatPoly
    ((8, 0), 0x4060ff, 5),    # Metal1
    ((10, 0), 0xc040c0, 5),   # Metal2
    ((30, 0), 0x40c0c0, 5),   # Metal3
    ((50, 0), 0xe0a000, 9),   # Metal4
    ((67, 0), 0x808080, 9),   # Metal5
    ((126, 0), 0x606060, 9),  # TopMetal1
]

source, target = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.clear_layers()
for (layer, datatype), colour, dither in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(target, 700, 900)
print(f"{target} written")
