import os

import klayout.lay as lay

GDS = globals().get("gds", "build/gds/nr_core.gds")
PNG = globals().get("png", "doc/nr_core_layout.png")
WIDTH = 1000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# implants, markers and texts hide the devices
hidden = {(14, 0), (44, 0), (63, 0), (111, 0), (40, 0), (51, 0), (26, 0), (7, 21), (1, 20), (24, 0), (28, 0), (128, 0)}
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    if (properties.source_layer, properties.source_datatype) in hidden or properties.source_datatype in (2, 25):
        properties.visible = False
        view.set_layer_properties(node, properties)
    node.next()

view.zoom_fit()
box = view.box()
view.save_image(PNG, WIDTH, round(WIDTH * box.height() / box.width()))
print(f"wrote {PNG} from {GDS}")
