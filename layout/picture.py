# Picture of a drawn cell for the documentation
import os

import pya

GDS = os.environ.get("PICTURE_GDS", "build/gds/patch_shunt.gds")
PNG = os.environ.get("PICTURE_PNG", "doc/patch_shunt_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# TopMetal1 and TopMetal2 would hide the spines' lower levels and the via columns.
for layer in view.each_layer():
    if layer.source_layer in (126, 134) and layer.source_datatype == 0:
        layer.visible = False

view.save_image(PNG, 960, 480)
print(f"wrote {PNG}")
