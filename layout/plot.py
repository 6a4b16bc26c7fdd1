"""Picture of the drawn array."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

# Layers shown: active, poly, wells, metals and labels, without implants and markers
SHOWN = {(1, 0), (5, 0), (31, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
         (8, 25), (10, 25), (8, 2), (10, 2)}


def say(text):
    print(f"plot: {text}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="synapse_array")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("Error: plot.py: PDK_ROOT is not set, so the layer colours cannot be read")
    if not args.gds.is_file():
        sys.exit(f"Error: plot.py: {args.gds} does not exist")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(Path(kit) / "ihp-sg13g2" / LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"Error: plot.py: {args.gds} has no cell {args.cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    # Hide implants and markers
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(properties, node)
        properties.next()

    # Write the picture at the cell's aspect ratio
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("grid-visible", "false")
    view.save_image(str(args.png), args.width, height)
    say(f"wrote {args.png} ({args.width} x {height}) of {args.cell}, "
        f"{box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
