#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="PNG of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        print(f"plot: {args.gds} is missing")
        return 1
    if not LAYER_PROPERTIES.is_file():
        print(f"plot: {LAYER_PROPERTIES} is missing")
        return 1

    # load with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect that of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
    view.save_image(args.png, args.width, min(height, 2 * args.width))
    print(f"plot: wrote {args.png} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
