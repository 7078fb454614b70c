#!/usr/bin/env python3
"""Renders the drawn cell and array to PNG with KLayout, in the kit's layer colours."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Layers left out so the devices and wiring stay readable: the implants, and the
# text and pin layers that Magic writes under every label.
HIDDEN = {"pSD", "nSD", "ThickGateOx", "Substrate", "EXTBlock"}


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    for layer in view.each_layer():
        name = layer.source_name or layer.name or ""
        if any(name.startswith(hidden) for hidden in HIDDEN) or ".pin" in name or ".text" in name:
            layer.visible = False
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--layout-dir", default="build/layout")
    parser.add_argument("--out-dir", default="doc")
    arguments = parser.parse_args()
    layout_dir = Path(arguments.layout_dir)
    out_dir = Path(arguments.out_dir)
    render(layout_dir / "sram_cell10t.gds", out_dir / "sram_cell10t_layout.png", 700, 400)
    render(layout_dir / "sram_array.gds", out_dir / "sram_array_layout.png", 1000, 540)


if __name__ == "__main__":
    main()
