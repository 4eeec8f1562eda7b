import argparse
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 640  # pixels; the routed block is square

# ROUTING LAYERS
# GDS layer numbers of the ASAP7 metals, with the colours of the picture.
METALS = (
    ("M2", 20, "#1f77b4"),
    ("M3", 30, "#d62728"),
    ("M4", 40, "#2ca02c"),
    ("M5", 50, "#9467bd"),
    ("M6", 60, "#ff7f0e"),
    ("M7", 70, "#17becf"),
)


def write_png(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-color", "#c8c8c8")
    index = view.load_layout(str(gds))
    view.clear_layers()
    for name, number, color in METALS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/0@{index + 1}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)

    # Only the top cell's shapes are drawn, so the picture holds the routing and the cells' outlines.
    view.max_hier_levels = 1
    view.zoom_fit()
    view.save_image(str(png), WIDTH, WIDTH)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of the routed metals of a GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        sys.exit(f"{args.gds}: missing")
    write_png(args.gds, args.png)
    if not args.png.is_file():
        sys.exit(f"{args.png}: not written")


if __name__ == "__main__":
    main()
