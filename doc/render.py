# Draws a PNG of a cell's GDS with the kit's layer colours.
# klayout -zz -r doc/render.py -rd gds=FILE -rd png=FILE -rd lyp=FILE
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 480)
