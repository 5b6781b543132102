import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE_PX = 800


def plot(gds, layers, out):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    options = lay.SaveImageOptions()
    options.width = SIZE_PX
    options.height = SIZE_PX
    options.monochrome = False
    view.save_image_with_options(str(out), options)

    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    return top.name, box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_layout")
    parser.add_argument("gds", help="the flow's 6_final.gds")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--layers", default=os.path.join(os.environ.get("FLOW_HOME", ""),
                                                        "platforms/asap7/KLayout/asap7.lyp"))
    args = parser.parse_args(argv)
    if not Path(args.layers).is_file():
        print(f"plot_layout: no layer properties at {args.layers}", file=sys.stderr)
        return 1
    name, width, height = plot(args.gds, args.layers, args.out)
    print(f"{args.out}: {name}, {width:.2f} x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
