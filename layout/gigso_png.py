"""Generates doc/layout.png from the gigso_core GDS: the whole row above, its centre below."""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer, colour
LAYERS = [
    ((64, 20), 0x9090c0),  # nwell
    ((65, 20), 0x40a040),  # diffusion
    ((65, 44), 0x208020),  # tap
    ((66, 20), 0xd04040),  # poly
    ((67, 20), 0x8080ff),  # li
    ((68, 20), 0x4060ff),  # metal1
    ((69, 20), 0xe0a020),  # metal2
    ((70, 20), 0x20c0c0),  # metal3
    ((71, 20), 0xc040c0),  # metal4
]
WIDTH = 2000


def render(view, box, height):
    return view.get_pixels_with_options(WIDTH, height, 0, 1, 0, box)


def feed_x(layout):
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == "s":
                return shape.dtext.x
    raise SystemExit("gigso_png: no START label in the top cell")


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer < 68 else 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    whole = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)

    # a quarter of the row around the START feed: A3, the reference pair and A4
    middle = feed_x(view.active_cellview().layout())
    quarter = whole.width() / 8
    centre = db.DBox(middle - quarter, whole.bottom, middle + quarter, whole.top)

    panels = []
    for box in (whole, centre):
        height = int(WIDTH * box.height() / box.width())
        panels.append(render(view, box, height))
    image = lay.PixelBuffer(WIDTH, sum(panel.height() for panel in panels))
    image.fill(0xffffff)
    y0 = 0
    for panel in panels:
        for y in range(panel.height()):
            for x in range(WIDTH):
                image.set_pixel(x, y0 + y, panel.pixel(x, y))
        y0 += panel.height()
    image.write_png(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
