# ----------------------------------------------------------------------------
# layout_png.py : picture of the routed logic, run inside KLayout
# ----------------------------------------------------------------------------
# klayout -zz -rd gds=FILE -rd png=FILE -rd lyp=FILE -r flow/layout_png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, 900)
