#!/usr/bin/env python3
"""Renders the drawn core's GDS to doc/vref_core_layout.png with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/vref_core.gds")
PNG = Path("doc/vref_core_layout.png")
WIDTH_PX = 700


def main():
    if not GDS.is_file():
        print(f"{GDS} is missing: run make layout first", file=sys.stderr)
        return 1
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        print(f"{properties} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height_px = max(200, int(WIDTH_PX * box.height() / box.width()))
    view.save_image(str(PNG), WIDTH_PX, height_px)
    print(f"{PNG}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
