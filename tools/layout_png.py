"""Render a GDS top cell to PNG with KLayout's layout view (run with $PYTHON_EXE).

usage: layout_png.py GDS PNG [WIDTH [X1 Y1 X2 Y2]]   (window in um, whole cell when left out)
"""
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer, datatype, colour; drawn bottom to top
LAYERS = [
    ((64, 20), "#e8e0a0", "nwell"),
    ((65, 20), "#30a030", "diff"),
    ((65, 44), "#208020", "tap"),
    ((66, 20), "#d02020", "poly"),
    ((67, 20), "#9050c0", "li1"),
    ((68, 20), "#3060e0", "met1"),
    ((69, 20), "#e070d0", "met2"),
    ((70, 20), "#20b0b0", "met3"),
    ((71, 20), "#e09020", "met4"),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if name in ("nwell", "met3", "met4") else 0
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    top = layout.top_cell()
    if len(sys.argv) > 7:
        x1, y1, x2, y2 = (float(v) for v in sys.argv[4:8])
        box = db.DBox(x1, y1, x2, y2)
    else:
        box = top.dbbox()
    view.zoom_box(box)
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
