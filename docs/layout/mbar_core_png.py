# Renders the drawn core to a small PNG for the docs. Hand-written; run by make layout-png:
#   klayout -zz -r docs/layout/mbar_core_png.py -rd gds=build/layout/mbar_core.gds \
#           -rd png=docs/layout/mbar_core.png
# Colours are the kit's layer table (sg13g2.lyp). Shown: Activ, GatPoly, Metal1 to
# TopMetal1, MIM and the substrate ties' pSD; the implant and marker layers are hidden.
import os

import pya

SHOWN = {(1, 0), (5, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}

gds = globals().get("gds", "build/layout/mbar_core.gds")
png = globals().get("png", "docs/layout/mbar_core.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
for props in view.each_layer():
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 620)
if not os.path.exists(png) or os.path.getsize(png) == 0:
    raise SystemExit(f"no image written to {png}")
