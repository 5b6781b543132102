import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE_PX = 800

# ROUTING LAYERS
# ASAP7 stream numbers. M1 and M2 are left out, because at this scale the cells' own shapes and
# the rails on them cover the whole core.
LAYERS = [
    ("M3", 30, 0x4a7fc1),
    ("M4", 40, 0x3a9a5b),
    ("M5", 50, 0xe08a1e),
    ("M6", 60, 0xc0392b),
    ("M7", 70, 0x7d3c98),
]
BOUNDARY = (235, 0x000000)


def add_layer(view, name, layer, colour, solid):
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/0"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if solid else 1
    view.insert_layer(view.end_layers(), node)


def plot(gds, out):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, colour in LAYERS:
        add_layer(view, name, layer, colour, True)
    add_layer(view, "boundary", BOUNDARY[0], BOUNDARY[1], False)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(out), SIZE_PX, SIZE_PX, 0, 1, 0, db.DBox(), False)

    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    return top.name, box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_layout")
    parser.add_argument("gds", help="the flow's 6_final.gds")
    parser.add_argument("out", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        name, width, height = plot(args.gds, args.out)
    except FileNotFoundError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {name}, {width:.2f} x {height:.2f} um, {', '.join(name for name, _, _ in LAYERS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
