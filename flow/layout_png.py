# writes doc/por_trim_sar.png, the routed trim controller, from the GDS that flow/run.sh leaves in build/flow
# run: $PYTHON_EXE flow/layout_png.py [gds] [png]
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/por_trim_sar/base/6_final.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/por_trim_sar.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# the die outline, li1 to met5 drawn, their pins and labels, the vias
ROUTING = {(67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44),
           (71, 20), (71, 44), (72, 20), (235, 4), (68, 16), (69, 16), (70, 16), (71, 16), (72, 16)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    source = props.source.split("@")[0]
    try:
        layer, datatype = (int(part) for part in source.split("/"))
    except ValueError:
        layer, datatype = -1, -1
    props.visible = (layer, datatype) in ROUTING
    view.set_layer_properties(layers, props)
    layers.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 600)
