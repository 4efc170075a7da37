# Renders the drawn ring core to a PNG (doc/ring_core_layout.png) with KLayout:
#   klayout -zz -rd gds=build/layout/wk_ring_core.gds -rd png=doc/ring_core_layout.png -r layout/png.py
import os
import pya

gds = gds  # noqa: F821 (set by -rd)
png = png  # noqa: F821
tech = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(tech):
    view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 1100)
