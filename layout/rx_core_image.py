# ------------------------------------------------------------------------------
# rx_core_image.py  picture of the drawn core for the datasheet
# ------------------------------------------------------------------------------

import pya

GDS = globals().get("gds", "build/gds/rx_core.gds")
PNG = globals().get("png", "doc/img/rx_core_layout.png")

# Fill, implant and marker layers are hidden to keep the picture readable.
HIDDEN = {(14, 0), (7, 0), (28, 0), (111, 0), (51, 0), (52, 0),
          (63, 0), (40, 0), (32, 0), (50, 2), (8, 2), (5, 2), (31, 2)}

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2", True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    if (properties.source_layer, properties.source_datatype) in HIDDEN:
        properties.visible = False
        view.set_layer_properties(node, properties)
    node.next()

view.zoom_fit()
view.save_image(PNG, 1000, 360)
print("rx_core_image: wrote %s, generated from %s" % (PNG, GDS))
