import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# SHOWN LAYERS
# (layer, datatype): fill colour, stipple (0 solid, 1 hollow, 2 and up hatched)
shown = {
    (64, 18): (0xd8d0f0, 1),  # deep n-well
    (64, 20): (0xc8e6c9, 0),  # n-well
    (65, 20): (0x2e7d32, 0),  # diffusion and taps
    (66, 20): (0xc62828, 0),  # poly
    (67, 20): (0x8d6e63, 2),  # local interconnect
    (68, 20): (0x1565c0, 2),  # metal1
    (69, 20): (0xef6c00, 3),  # metal2
    (70, 20): (0x6a1b9a, 4),  # metal3
    (89, 44): (0x00838f, 5),  # MIM top plate
    (71, 20): (0x9e9d24, 1),  # metal4
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (number, datatype), (colour, stipple) in shown.items():
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)

extent = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
width = 1600
height = round(width * extent.height() / extent.width())
view.save_image_with_options(png, width, height, 0, 0, 0, extent, False)
