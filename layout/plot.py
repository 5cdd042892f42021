#!/usr/bin/env python3
"""Picture of the drawn ramp buffer: python3 layout/plot.py GDS PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

# gds layer, datatype, colour; wells, implants and markers are left out
LAYERS = [
    (64, 20, 0xd8d8c0),  # nwell
    (65, 20, 0x40a040),  # diff
    (65, 44, 0x40a040),  # tap
    (66, 20, 0xd03030),  # poly
    (67, 20, 0x8060c0),  # li1
    (68, 20, 0x3070e0),  # met1
    (69, 20, 0xe040c0),  # met2
    (70, 20, 0x20b0b0),  # met3
    (89, 44, 0x606060),  # capm
    (71, 20, 0xe09020),  # met4
]


def main(gds, png, width=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer == 64 else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
