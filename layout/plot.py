# ==============================================================================
# plot.py -- PNG of a drawn block for the documents
# ==============================================================================
# Generates doc/figures/BLOCK_layout.png from build/layout/BLOCK.gds, where
# BLOCK comes from klayout -rd block=NAME (core by default). Run by make figures.
import os
import pya

block = globals().get("block", "core")

LAYERS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(f"build/layout/{block}.gds", "sg13g2")
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(f"doc/figures/{block}_layout.png", 640, 800)
