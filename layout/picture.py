# Picture of a drawn cell for the documentation
import os

import pya

GDS = os.environ.get("PICTURE_GDS", "build/gds/patch_shunt.gds")
PNG = os.environ.get("PICTURE_PNG", "doc/patch_shunt_layout.png")
WIDTH = 960
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# On the shunt, TopMetal1 and TopMetal2 would hide the spines' lower levels and the via columns.
if os.environ.get("PICTURE_TOP_METALS", "hidden") == "hidden":
    for layer in view.each_layer():
        if layer.source_layer in (126, 134) and layer.source_datatype == 0:
            layer.visible = False

# image in the layout's proportions
extent = view.active_cellview().cell.dbbox()
view.save_image(PNG, WIDTH, max(200, round(WIDTH * extent.height() / extent.width())))
print(f"wrote {PNG}")
