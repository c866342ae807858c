# ----------------------------------------------------------------------------
# layout_picture.py    PNG of a drawn block from its GDS
# ----------------------------------------------------------------------------
# Run with the Python that carries the klayout module ($PYTHON_EXE).

import sys

import klayout.db as db
import klayout.lay as lay

# IHP layer numbers and colours, lowest first
LAYERS = [
    ("NWell", 31, 0, 0x9db4c0),
    ("Activ", 1, 0, 0x2e8b57),
    ("GatPoly", 5, 0, 0xc0392b),
    ("Metal1", 8, 0, 0x3f51b5),
    ("Metal2", 10, 0, 0x8e44ad),
    ("Metal3", 30, 0, 0xd4a017),
    ("Metal4", 50, 0, 0x16a085),
    ("Metal5", 67, 0, 0x7f8c8d),
    ("TopMetal1", 126, 0, 0xe67e22),
]

WIDTH = 500


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(index).layout().top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, WIDTH, height)
    print(f"{png}: {WIDTH} x {height} pixels")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_picture.py GDS PNG")
    picture(sys.argv[1], sys.argv[2])
