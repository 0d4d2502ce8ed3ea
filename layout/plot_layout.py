#!/usr/bin/env python3
# ============================================================================
# plot_layout.py              PNG of a drawn segrid block
# ============================================================================
"""Render a drawn block's GDS, such as build/gds/segrid_array.gds, to a PNG in doc/.

Run inside the klayout binary:
klayout -zz -rd input=build/gds/segrid_array.gds -rd output=doc/segrid_array.png \\
    -r layout/plot_layout.py
"""

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 1100               # pixels
HEIGHT = 900
LIMIT = 150_000            # bytes

# Shown layers, bottom to top, with their fill colours and dither patterns
#           layer      colour    pattern
SHOWN = (((1, 0),    0x2e8b57, 1),     # Activ
         ((31, 0),   0xc8c8c8, 2),     # NWell
         ((5, 0),    0xd7301f, 1),     # GatPoly
         ((8, 0),    0x1f4fd7, 3),     # Metal1
         ((10, 0),   0x8c2dd2, 3),     # Metal2
         ((30, 0),   0x0fa3a3, 3),     # Metal3
         ((50, 0),   0xb8860b, 3),     # Metal4
         ((67, 0),   0x6b6b6b, 5),     # Metal5
         ((36, 0),   0xe0a000, 2),     # MIM
         ((126, 0),  0xd2366e, 5),     # TopMetal1
         ((134, 0),  0x2a7fd4, 9))     # TopMetal2


def plot(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise FileNotFoundError(f"{source} not found; run make gds first")

    view = lay.LayoutView()
    view.load_layout(str(source), False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, pattern in SHOWN:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    size = target.stat().st_size
    if size > LIMIT:
        raise RuntimeError(f"{target} is {size} bytes, above {LIMIT}")
    print(f"{target}: {size} bytes")


plot(globals().get("input", ROOT / "build/gds/segrid_array.gds"),
     globals().get("output", ROOT / "doc/segrid_array.png"))
