"""Plan view of the block's wells, taps, diffusion, poly and met5 as a PNG, for the README."""
import sys
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
colours = {(64, 20): 0xf1c232, (65, 44): 0x3d85c6, (65, 20): 0x6aa84f, (66, 20): 0xcc0000, (72, 20): 0x674ea7}
layout = view.cellview(0).layout()
for (number, datatype), colour in colours.items():
    node = lay.LayerProperties()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 2 if number == 72 else 0
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(sys.argv[2], 1400, 1280)
