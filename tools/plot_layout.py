#!/usr/bin/env python3
"""Layout picture from a GDS"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    if not gds.is_file():
        print(f"plot_layout: no GDS at {gds}", file=sys.stderr)
        return 1
    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layers.is_file():
        print(f"plot_layout: no layer properties at {layers}", file=sys.stderr)
        return 1

    # load the layout with the kit's colours
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # keep the aspect of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png}, {args.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
