# ==============================================================================
# plot_layout.py -- picture of the drawn ring core
# ==============================================================================
# Run with the Python that carries the klayout module ($PYTHON_EXE):
#   plot_layout.py build/layout/ringcore.gds doc/ringcore_layout.png

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
