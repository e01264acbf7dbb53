# ---------------------------------------------------------------------------
# plot.py  PNG of the bias core layout
# ---------------------------------------------------------------------------

import sys

import klayout.lay as lay

path, image = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(path, True)
view.max_hier()

# drawn layers only, metals above the devices
colours = {
    (31, 0): "#c8e6c9",
    (1, 0): "#2e7d32",
    (5, 0): "#c62828",
    (128, 0): "#6a1b9a",
    (8, 0): "#1565c0",
    (10, 0): "#00838f",
    (30, 0): "#ef6c00",
    (50, 0): "#6d4c41",
}
for layer in view.each_layer():
    key = (layer.source_layer, layer.source_datatype)
    layer.visible = key in colours
    if key in colours:
        layer.fill_color = layer.frame_color = int(colours[key][1:], 16)
        layer.dither_pattern = 1 if key == (31, 0) else 0 if key in ((1, 0), (128, 0)) else 5
        layer.transparent = False
view.zoom_fit()
view.save_image(image, 1000, 480)
