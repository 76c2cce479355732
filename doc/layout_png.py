"""PNG of a drawn cell in the kit's layer colours."""

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=400)
    parser.add_argument("--height", type=int, default=1600)
    args = parser.parse_args()

    # load the layout with the kit's layer properties
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # show the cell whole, every level
    layout = view.cellview(0).layout()
    view.cellview(0).cell = layout.cell(args.cell)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
