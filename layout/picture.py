"""Layout pictures for the docs"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer: fill colour, drawn from the bottom up
LAYERS = [
    ((64, 20), 0xa0c8a0), ((65, 20), 0x40a040), ((65, 44), 0x207020), ((66, 20), 0xd04040),
    ((86, 20), 0xe0a060), ((68, 20), 0x4060e0), ((69, 20), 0xd060d0), ((70, 20), 0x40c0c0),
    ((89, 44), 0xc0c040), ((71, 20), 0x806020),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if (layer, datatype) in ((64, 20), (70, 20), (71, 20)) else 1
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image_with_options(png, 480, round(480 * box.height() / box.width()), 0, 0, 0, db.DBox(), False)
