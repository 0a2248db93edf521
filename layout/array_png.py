import os
import pya

# klayout -zz -r layout/array_png.py [-rd gds=... -rd png=... -rd size=WxH]
GDS = globals().get("gds", "build/gds/array.gds")
PNG = globals().get("png", "doc/array.png")
WIDTH, HEIGHT = (int(side) for side in globals().get("size", "360x1300").split("x"))
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide implants, markers and the MIM's own layer, which would cover the column
hidden = {14, 36, 40, 51, 63}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source_layer in hidden or properties.source_datatype != 0:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
