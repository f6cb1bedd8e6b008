#!/usr/bin/env python3
# Core layout picture

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Layers shown, bottom first, leaving out implants and markers that would hide the devices
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)]


def main():
    parser = argparse.ArgumentParser(description="Plot the core layout to a PNG")
    parser.add_argument("gds", type=pathlib.Path, nargs="?", default=ROOT / "build" / "gds" / "iglrefcal_core.gds")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "core_layout.png")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"{args.gds} is missing: run python3 layout/core.py first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds), True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)

    # Show only the layers that explain the drawing
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    print(f"plotting {args.gds} at {args.width} x {height} pixels")
    view.save_image(str(args.out), args.width, height)
    print(f"wrote {args.out} ({args.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
