# writes doc/por_vstack.png, a picture of the drawn core, from the GDS that make layout leaves in build/layout
# run: $PYTHON_EXE tools/layout_png.py [gds] [png]
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/por_vstack.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/por_vstack.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
