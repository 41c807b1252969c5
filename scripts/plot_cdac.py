# run as: klayout -zz -r scripts/plot_cdac.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIDTH = 600

# metal1 to metal4 and capm, lower layers drawn first
LAYERS = [
    ((68, 20), 0x7090e0, "met1"),
    ((69, 20), 0xc8e6c8, "met2"),
    ((70, 20), 0xe0a040, "met3"),
    ((89, 44), 0xc03030, "capm"),
    ((71, 20), 0x6040a0, "met4"),
]


def plot(name):
    view = pya.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "layout", name + ".gds"), False)
    view.clear_layers()
    for (layer, datatype), colour, label in LAYERS:
        properties = pya.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = label
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    cell = view.cellview(0).layout().cell(name)
    view.cellview(0).cell = cell
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(os.path.join(ROOT, "doc", name + ".png"), WIDTH, height)


for name in ("cdac_p", "cdac_n"):
    plot(name)
