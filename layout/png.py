#!/usr/bin/env python3
"""A PNG of a drawn cell with the kit's layer colours (the machine's klayout module, no display).

    python3 layout/png.py build/layout/vco_core.gds plots/vco_core_layout.png
"""
import os
import sys

import klayout.lay as lay

gds, out = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(out, 800, 900)
print(f"wrote {out}", file=sys.stderr)
