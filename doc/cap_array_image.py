"""Writes doc/cap_array.png, a picture of the drawn capacitor array, from build/layout/cap_array.gds."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# metal2 wires, metal3 plates, MIM, metal4 straps and lines, metal5 exits
LAYERS = [((69, 20), 0x2080ff), ((70, 20), 0x40b040), ((89, 44), 0xe0a000), ((71, 20), 0xd03030),
          ((72, 20), 0x9040c0)]


def main():
    gds = ROOT / "build" / "layout" / "cap_array.gds"
    if not gds.exists():
        sys.exit(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), color in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / "cap_array.png"), 1200, 1000)


if __name__ == "__main__":
    main()
