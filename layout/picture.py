import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (49, 0), (50, 0)}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# the kit's stipples turn to noise at this scale, so only diffusion and poly stay filled
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    props.dither_pattern = 0 if props.source_layer in (1, 5, 14) else 1
    props.transparent = True
    view.set_layer_properties(layers, props)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = 1800 * box.height() / box.width()
view.save_image_with_options(png, 1800, int(height) + 40, 0, 0, 0, db.DBox(), False)
