# Drawn cell's layout picture

import os

import pya

# the cell comes from "klayout -zz -rd cell=hq_sc1 -r ...", hq_otacm by default
CELL = globals().get("cell", "hq_otacm")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", CELL + ".gds")
PNG = os.environ.get("HQ_OTACM_PNG" if CELL == "hq_otacm" else "HQ_LAYOUT_PNG",
                     os.path.join(ROOT, "doc", CELL + "_layout.png"))
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers shown, the rest hidden to keep the picture readable
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (30, 2)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# hide every layer that is not listed
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()

# the picture takes the cell's own aspect, 900 pixels tall, so no margin is wasted
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
HEIGHT = 900
view.save_image(PNG, int(round(HEIGHT * box.width() / box.height())), HEIGHT)
print("wrote %s, %d bytes" % (PNG, os.path.getsize(PNG)))
