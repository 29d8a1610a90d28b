# Routed hq_ctrl picture
# Run with: klayout -zz -rd gds=GDS -rd lyp=LYP -rd png=PNG -r flow/hq_ctrl/layout_png.py

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()

# Draw on white, fitted to the die
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 640, 640)
print(f"wrote {png}")
