# ============================================================================
# snapshot.py: PNG of a drawn cell with the kit's colours
# ============================================================================
"""Run inside KLayout:

    klayout -zz -r layout/snapshot.py -rd gds=build/layout/int1.gds -rd png=build/layout/int1.png
"""
import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821  (set with -rd)
view.load_layer_props(os.path.join(KIT, "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, int(globals().get("width", 1600)), int(globals().get("height", 1200)))  # noqa: F821
