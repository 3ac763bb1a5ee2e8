"""Metal density of drawn cells, over each cell's outline"""

import argparse
import sys

import klayout.db as db

METALS = {"metal1": (68, 20), "metal2": (69, 20), "metal3": (70, 20), "metal4": (71, 20)}


def densities(path):
    """(cell name, width um, height um, {metal: covered fraction}) of a GDS's one top cell"""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.bbox()
    if box.empty() or box.area() == 0:
        raise ValueError(f"{path}: {top.name} is empty")
    covered = {}
    for name, (number, datatype) in METALS.items():
        index = layout.find_layer(number, datatype)
        shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        covered[name] = shapes.area() / box.area()
    return top.name, box.width() * layout.dbu, box.height() * layout.dbu, covered


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    print("| cell | outline | " + " | ".join(METALS) + " |")
    print("|---|---|" + "---|" * len(METALS))
    for path in args.gds:
        name, width, height, covered = densities(path)
        print(f"| {name} | {width:.3f} x {height:.3f} um | " +
              " | ".join(f"{100 * covered[metal]:.1f} %" for metal in METALS) + " |")


if __name__ == "__main__":
    sys.exit(main())
