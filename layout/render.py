"""Render a layout GDS to a PNG with the PDK's layer colours."""

import argparse
import os
import re

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# diffusion, poly, li, m1, m2 and wells; m3 and m4 would hide the devices
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}
BOUNDARY = (235, 4)
GAP_UM = 2.0


def pitch(layout, cell):
    """The cell's pitch, from the boundary that Magic writes for its abutment box."""
    index = layout.find_layer(*BOUNDARY)
    box = db.DBox() if index is None else cell.dbbox_per_layer(index)
    if box.empty():
        raise ValueError(f"{cell.name} has no boundary ({BOUNDARY[0]}/{BOUNDARY[1]}) to give its pitch")
    return box.width(), box.height()


def tiled(gds, columns, rows):
    """A layout holding the cell alone and, beside it, columns x rows of it
    with every second row mirrored about the edge it shares."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    width, height = pitch(layout, cell)
    top = layout.create_cell(cell.name + "_tiled")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    left = width + GAP_UM
    for row in range(rows):
        for column in range(columns):
            x = left + column * width
            if row % 2:
                place = db.DTrans(db.DTrans.M0, db.DVector(x, (row + 1) * height))
            else:
                place = db.DTrans(db.DVector(x, row * height))
            top.insert(db.DCellInstArray(cell.cell_index(), place))
    return layout, top


def render(layout, cell, png, width=400):
    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.cellview(index).cell = cell
    view.load_layer_props(LAYERS)
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = cell.dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png, width, height)


def tile_size(text):
    match = re.fullmatch(r"([1-9][0-9]*)x([1-9][0-9]*)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected COLUMNSxROWS, such as 2x2, not '{text}'")
    return int(match.group(1)), int(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout, LAYOUT.gds")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--tile", type=tile_size, help="also draw COLUMNSxROWS copies, rows mirrored")
    parser.add_argument("--width", type=int, default=400, help="picture width in pixels")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        parser.error(f"no layout at {args.gds}")
    if args.tile:
        layout, cell = tiled(args.gds, *args.tile)
    else:
        layout = db.Layout()
        layout.read(args.gds)
        cell = layout.top_cell()
    render(layout, cell, args.png, args.width)


if __name__ == "__main__":
    main()
