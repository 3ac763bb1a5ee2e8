"""Layout plot of a drawn cell"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, name, fill colour, hatch index in KLayout's stipple set
LAYERS = [
    ((64, 20), "nwell", 0x2E7D32, 9),
    ((65, 20), "diffusion", 0x9CCC65, 0),
    ((65, 44), "tap", 0x558B2F, 0),
    ((66, 20), "poly", 0xE53935, 0),
    ((67, 20), "li", 0xB39DDB, 5),
    ((68, 20), "metal1", 0x1E88E5, 5),
    ((69, 20), "metal2", 0xEC407A, 6),
    ((70, 20), "metal3", 0x26C6DA, 7),
    ((71, 20), "metal4", 0xFFB300, 8),
]
CUTS = [(66, 44), (67, 44), (68, 44), (69, 44), (70, 44)]
TEXT = (1000, 0)


def read(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_png: {path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def annotate(layout, top, title, scale):
    """Turn the cell to lie across, and add a title and a legend in text polygons."""
    top.flatten(True)
    top.transform(db.DCplxTrans(1.0, 90.0, False, 0, 0))
    box = top.dbbox()
    text_layer = layout.layer(*TEXT)
    generator = db.TextGenerator.default_generator()

    def place(region, x, y):
        region.move(db.Vector(round(x / layout.dbu), round(y / layout.dbu)))
        top.shapes(text_layer).insert(region)

    place(generator.text(title, layout.dbu, 0.6 * scale), box.left, box.top + 0.9 * scale)
    x, y = box.left, box.bottom - 1.6 * scale
    for (number, datatype), name, _colour, _hatch in LAYERS:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x, y, x + 0.8 * scale, y + 0.8 * scale))
        place(generator.text(name, layout.dbu, 0.5 * scale), x + 1.0 * scale, y + 0.15 * scale)
        x += (1.4 + 0.36 * len(name)) * scale


def render(layout, top, path, width):
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell(top.name).cell_index(), index)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (number, datatype), _name, colour, hatch in LAYERS + [(cut, "cut", 0x424242, 0) for cut in CUTS]:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = hatch
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerPropertiesNode()
    props.source = f"{TEXT[0]}/{TEXT[1]}@{index + 1}"
    props.fill_color = 0x000000
    props.frame_color = 0x000000
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = top.dbbox().enlarged(0.5, 0.5)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(path, width, height)
    return width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1800)
    parser.add_argument("--title", default="hs_column, generated from layout/hs_column.tcl")
    args = parser.parse_args()

    print(f"layout_png: reading {args.gds}")
    layout, top = read(args.gds)
    size = top.dbbox()
    title = f"{args.title}: shapes span {size.width():.2f} x {size.height():.2f} um, array side on the left"
    annotate(layout, top, title, scale=1.0)
    width, height = render(layout, top, args.png, args.width)
    print(f"layout_png: wrote {args.png}, {width} x {height} pixels")


if __name__ == "__main__":
    main()
