#!/usr/bin/env python3
"""Renders the drawn array and one bitcell to PNG with KLayout's own view and the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers only; pins, labels and the boundary stay hidden
SHOWN = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)}


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds")
    doc = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc")
    if not PROPERTIES.exists():
        sys.exit(f"{PROPERTIES} is missing; PDK_ROOT must hold the ihp-sg13g2 kit")
    for cell, size in (("arbos_array", (1000, 520)), ("arbos_bitcell", (800, 500))):
        source = gds / f"{cell}.gds"
        if not source.exists():
            sys.exit(f"{source} is missing; run make layout first")
        render(source, doc / f"{cell}.png", *size)
        print(f"{doc / (cell + '.png')}: {(doc / (cell + '.png')).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
