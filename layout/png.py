# gds and png come from the command line: klayout -zz -r layout/png.py -rd gds=build/layout/bump_array.gds -rd png=doc/bump_array.png
import pya

WIDTH = 1200

# drawn layers shown, bottom up, with their colours
SHOWN = [
    ((64, 20), 0x2e7d32, "nwell"),
    ((65, 20), 0xb8860b, "diffusion"),
    ((65, 44), 0x8d6e00, "tap"),
    ((66, 20), 0xc62828, "poly"),
    ((68, 20), 0x1e50c8, "metal 1"),
    ((69, 20), 0xb040c0, "metal 2"),
    ((70, 20), 0x00a0a0, "metal 3"),
    ((71, 20), 0xd0c000, "metal 4"),
]

view = pya.LayoutView()
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, name in SHOWN:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(index).cell.dbbox().enlarged(2, 2)
height = round(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
