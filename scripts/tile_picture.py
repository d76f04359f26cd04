# Run as: klayout -zz -r scripts/tile_picture.py -rd gds=GDS -rd png=PNG
import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# DRAWN LAYERS
# nwell, diffusion, tap, poly, li1 to met4 with their contacts, and the MIM
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20),
         (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 700)
