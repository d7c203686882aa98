#!/usr/bin/env python3
# Layout plot

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    # kit layer colours
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    if args.cell:
        view.active_cellview().cell_name = args.cell
    view.max_hier()

    # hide the cell boundary
    for layer in view.each_layer():
        if layer.source_layer == 189:
            layer.visible = False
    view.zoom_fit()

    # keep the aspect of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    print(f"plot_layout: {args.gds} -> {args.png}, {args.width} x {height} px")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
