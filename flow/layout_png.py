# ----------------------------------------------------------------------------
# layout_png.py : picture of the routed logic, run inside KLayout
# ----------------------------------------------------------------------------
# klayout -zz -rd gds=FILE -rd png=FILE -r flow/layout_png.py
import pya

# routing layers of asap7 by GDS number, lower metals first so the upper
# ones are drawn over them; M1 and the cells' inner layers would fill the
# whole core at this scale
METALS = (("M2", "20/0", 0x3060ff), ("M3", "30/0", 0x20c040), ("M4", "40/0", 0xff4040),
          ("M5", "50/0", 0xffc000), ("M6", "60/0", 0xff40ff), ("M7", "70/0", 0x40ffff))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for name, source, colour in METALS:
    layer = pya.LayerPropertiesNode()
    layer.name = name
    layer.source = source
    layer.fill_color = colour
    layer.frame_color = colour
    layer.dither_pattern = 0
    layer.width = 0
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 600, 600)
