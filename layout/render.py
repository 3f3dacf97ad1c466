# klayout -zz -r layout/render.py -rd gds=build/gds/xo_core.gds -rd png=doc/xo_core.png
import os

import pya

WIDTH = 900
HEIGHT = 760

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# the implants and markers hide the devices, so only masks that shape them are shown
shown = {(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (66, 13), (68, 5), (69, 5)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.save_image(png, WIDTH, HEIGHT)
