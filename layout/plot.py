# ==============================================================================
# plot.py -- PNG of the drawn core for the documents
# ==============================================================================
# Generates doc/figures/core_layout.png from build/layout/core.gds.
# Run by make figures.
import os
import pya

LAYERS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout("build/layout/core.gds", "sg13g2")
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/figures/core_layout.png", 640, 800)
