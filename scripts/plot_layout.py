#!/usr/bin/env python3
"""Render a drawn cell's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Implants, markers and cuts hide the wiring at this scale
HIDDEN = {
    (64, 5), (64, 16), (64, 59), (75, 20), (81, 4), (93, 44), (94, 20), (95, 20), (125, 20),
    (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (66, 13), (86, 20), (235, 4),
}


def render(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    layout = view.active_cellview().layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    render(args.gds, args.png, args.width)
