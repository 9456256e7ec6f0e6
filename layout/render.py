"""Render a GDS cell to a PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="render a GDS cell to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"render: {gds} missing, run make layout first")
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"render: layer properties {properties} missing")

    # load the cell with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # keep the aspect ratio of the cell
    box = view.box()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"render: wrote {args.png} ({args.width} x {height} px)", flush=True)


if __name__ == "__main__":
    main()
