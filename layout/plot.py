import os

import pya

GDS = os.environ.get("TIAMESH_GDS", "build/layout/tiamesh_core.gds")
PNG = os.environ.get("TIAMESH_PNG", "doc/layout.png")

# The kit's layer file needs the GUI for its stipples, so the drawn layers get plain colours here.
COLOURS = {
    (31, 0): 0xc8e6c8,    # NWell
    (1, 0): 0x2e9e2e,     # Activ
    (5, 0): 0xd03030,     # GatPoly
    (8, 0): 0x3070e0,     # Metal1
    (10, 0): 0x9a9ab0,    # Metal2
    (30, 0): 0xc02080,    # Metal3
    (50, 0): 0x40b0a0,    # Metal4
    (67, 0): 0xd0b020,    # Metal5
    (36, 0): 0x606060,    # MIM
    (126, 0): 0xe07020,   # TopMetal1
}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.add_missing_layers()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layout = view.cellview(0).layout()
for layer in view.each_layer():
    info = layout.get_info(layer.layer_index())
    colour = COLOURS.get((info.layer, info.datatype))
    layer.visible = colour is not None
    if colour is not None:
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 5

view.zoom_fit()
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image_with_options(PNG, 900, 640, 0, 0, 0, pya.DBox(), False)
print("wrote %s" % PNG)
