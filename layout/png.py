#!/usr/bin/env python3
"""Picture of the column slice"""

import os
import sys

import klayout.db as kdb
import klayout.lay as klay

# Panels: bottom and top of a band of the slice (um), magnification
PANELS = [
    (0.0, 70.4, 1.0),
    (0.0, 20.7, 3.4),
    (20.5, 32.1, 5.5),
    (66.8, 70.4, 5.5),
]
GAP_UM = 2.0

# GDS layer, datatype, colour and dither pattern, bottom to top
STYLES = [
    (31, 0, 0xd8d0a0, 1),
    (1, 0, 0x2ca02c, 5),
    (14, 0, 0xbcbd22, 9),
    (5, 0, 0xd62728, 5),
    (6, 0, 0x000000, 0),
    (8, 0, 0x1f77b4, 9),
    (19, 0, 0x000000, 0),
    (10, 0, 0x9467bd, 10),
    (29, 0, 0x000000, 0),
    (30, 0, 0x17becf, 11),
    (49, 0, 0x000000, 0),
    (50, 0, 0xff7f0e, 12),
]
HEIGHT_PX = 1200


def compose(source, top):
    """One cell that holds every panel side by side."""
    layout = kdb.Layout()
    layout.dbu = source.dbu
    sheet = layout.create_cell("sheet")
    width = top.dbbox().width()
    x = 0.0
    for index, (bottom, upper, scale) in enumerate(PANELS):
        box = kdb.DBox(0.0, bottom, width, upper)
        clipped = source.clip(top.cell_index(), box)
        piece = layout.create_cell(f"panel{index}")
        piece.copy_tree(source.cell(clipped))
        offset = kdb.DCplxTrans(scale, 0, False, x, -bottom * scale)
        sheet.insert(kdb.DCellInstArray(piece.cell_index(), offset))
        x += width * scale + GAP_UM
    return layout, sheet


def main(argv):
    if len(argv) != 3:
        print("usage: png.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"png.py: no GDS file at {gds}", file=sys.stderr)
        return 2
    print(f"reading {gds}")
    source = kdb.Layout()
    source.read(gds)
    layout, sheet = compose(source, source.top_cells()[0])

    # Draw the main layers in fixed colours
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = sheet
    view.clear_layers()
    for layer, datatype, colour, pattern in STYLES:
        style = klay.LayerPropertiesNode()
        style.source = f"{layer}/{datatype}@{index + 1}"
        style.fill_color = colour
        style.frame_color = colour
        style.dither_pattern = pattern
        view.insert_layer(view.end_layers(), style)
    view.max_hier()
    view.zoom_fit()
    box = sheet.dbbox()
    width_px = int(HEIGHT_PX * box.width() / box.height())
    print(f"writing {png}, {width_px} x {HEIGHT_PX} px")
    view.save_image_with_options(png, width_px, HEIGHT_PX, 0, 0, 0, box, False)
    return 0 if index >= 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
