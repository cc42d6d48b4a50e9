"""A picture of each drawn cell for the docs: docs/layout_<cell>.png from build/layout/<cell>.gds.

Run by `make pictures` after `make layout`:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py

The kit's layer colours; every layer shown. The PNGs are generated files, committed with this generator.
"""
import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

for cell in ("sharloop_comparator", "sharloop_loop"):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width = 1400
    height = max(200, int(width * box.height() / box.width()) + 40)
    out = os.path.join(ROOT, "docs", f"layout_{cell.replace('sharloop_', '')}.png")
    view.save_image(out, width, height)
    print(f"{cell}: {out} ({width} x {height})")
