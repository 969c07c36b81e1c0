import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()

# HIDE MARKERS
# The kit's text and recognition layers clutter a small picture.
for layer in view.each_layer():
    if layer.source_layer in (51, 52, 63, 128) or layer.source_datatype == 25:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 1000, 750)
