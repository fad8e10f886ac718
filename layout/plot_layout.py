#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout/plot_layout.py   PNG of each drawn cell for the documents
# -----------------------------------------------------------------------------
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYER_STYLE = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (26, 0)}     # heat, text and recognition markers

for name in sys.argv[1:]:
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        raise SystemExit(f"plot_layout: {gds} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_STYLE))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(ROOT / "doc" / f"layout_{name}.png"), 900, 900)
