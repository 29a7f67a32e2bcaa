import sys

import klayout.lay as lay

layers = {
    (64, 20): "#c8c8c8",  # nwell
    (65, 20): "#30a030",  # diffusion
    (66, 20): "#d03030",  # poly
    (67, 20): "#8080ff",  # li
    (68, 20): "#4040c0",  # metal1
    (69, 20): "#c040c0",  # metal2
    (70, 20): "#40a0a0",  # metal3
    (89, 44): "#e0a020",  # mim capacitor
    (71, 20): "#806020",  # metal4
}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
index = view.load_layout(gds)
view.max_hier()
layout = view.cellview(index).layout()
for (layer, datatype), color in layers.items():
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 900, 900)
