#!/usr/bin/env python3
"""Render a drawn cell to a PNG: render.py GDS PNG [width_px] [x0 y0 x1 y1 in um]."""

import sys

import klayout.db as db
import klayout.lay as lay

# drawing order, bottom first: (layer, datatype, fill, frame, dither pattern)
STYLE = [
    (64, 20, 0xd7e3f0, 0x7f9fc0, 0),    # nwell
    (65, 20, 0x58b04a, 0x2f7a23, 5),    # diff
    (65, 44, 0xc9a227, 0x8a6d0b, 5),    # tap
    (66, 20, 0xd23c3c, 0x9a1f1f, 9),    # poly
    (125, 44, 0xe0a030, 0xb07010, 1),   # lvtn, outline only
    (67, 20, 0xa070d0, 0x7a46a6, 13),   # li1
    (68, 20, 0x3a6fe0, 0x1c46a8, 13),   # met1
    (69, 20, 0xe08a2a, 0xa85a10, 14),   # met2
    (70, 20, 0x30a0a0, 0x107070, 13),   # met3
    (89, 44, 0x707070, 0x303030, 1),    # capm, outline only
    (71, 20, 0xc04080, 0x802050, 14),   # met4
    (66, 44, 0x202020, 0x000000, 0),    # licon
    (67, 44, 0x202020, 0x000000, 0),    # mcon
    (68, 44, 0x606060, 0x000000, 0),    # via
    (69, 44, 0x606060, 0x000000, 0),    # via2
    (70, 44, 0x606060, 0x000000, 0),    # via3
]


def render(gds, png, width=1000, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, fill, frame, dither in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color, node.frame_color = fill, frame
        node.dither_pattern = dither
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = db.DBox(*window) if window else view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1000,
           [float(v) for v in sys.argv[4:8]] if len(sys.argv) > 7 else None)
