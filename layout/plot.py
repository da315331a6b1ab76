#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# met1 to met5, drawing
ROUTING_LAYERS = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main():
    parser = argparse.ArgumentParser(description="PNG of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--routing", action="store_true",
                        help="show met1 to met5 alone, for routed logic")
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

    # Show the routing layers alone
    # In routed logic, cell interiors, taps and fill cover the whole core in li1 and
    # diffusion, which would hide the routes.
    shown = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if args.routing:
            node.visible = (node.source_layer, node.source_datatype) in ROUTING_LAYERS
        shown += node.visible
        iterator.next()
    if args.routing and shown == 0:
        print("plot: the layer properties name no routing layer")
        return 1

    # keep the picture's aspect that of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
    view.save_image(args.png, args.width, min(height, 2 * args.width))
    print(f"plot: wrote {args.png} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
