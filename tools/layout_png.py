"""Layout picture for the datasheet"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="render a GDS cell to a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    # Find the kit's layer properties
    layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(layer_file):
        sys.exit(f"missing layer properties: {layer_file}")

    # Load the cell and fit it
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Keep the aspect of the drawing
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} px, {box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    main()
