# PNG of a drawn block; run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG [-rd width=W -rd height=H]
# [-rd straps=1, which shows met4 and met5 too]
import os

import pya

# only the layers that show the devices and their wiring
SHOWN = {
    (64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
    (78, 44), (86, 20), (89, 44), (125, 44),
}

if globals().get("straps"):
    SHOWN |= {(71, 20), (72, 20)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, int(globals().get("width", 1800)), int(globals().get("height", 420)))
