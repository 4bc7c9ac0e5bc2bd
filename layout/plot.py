#!/usr/bin/env python3
"""fr_power_stage layout plot"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# Layers drawn, by GDS number: diffusion, poly, local interconnect, met1 to met4, MIM
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout/fr_power_stage.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/fr_power_stage_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not args.gds.is_file():
        parser.error(f"{args.gds} is missing; run make layout first")
    if not os.environ.get("PDK_ROOT"):
        parser.error("PDK_ROOT is not set; point it at the folder that holds sky130A")
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    # Load the layout with the kit's colours
    print(f"plot: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Hide cuts, implants and markers
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    # Write the picture with the cell's aspect ratio
    bounds = view.active_cellview().cell.dbbox()
    height = round(args.width * bounds.height() / bounds.width())
    view.zoom_box(bounds.enlarged(5, 5))
    view.save_image(str(args.out), args.width, height)
    print(f"plot: wrote {args.out} ({args.width} x {height}), {bounds.width():.1f} x {bounds.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
