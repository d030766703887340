"""Print the merged shapes and texts of GDS cells for tech/template_check.tcl."""

import os
import sys

import klayout.db as db


# Coordinates are in database units. A polygon line is the bounding box of
# one merged polygon; its slab lines cut it into horizontal rectangles.
def print_cell(layout, name):
    cell = layout.cell(name)
    print(f"cell {name}")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = f"{info.layer}/{info.datatype}"

        region = db.Region(cell.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            box = polygon.bbox()
            print(f"polygon {layer} {box.left} {box.bottom} {box.right} {box.top}")
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = piece.bbox()
                print(f"slab {layer} {box.left} {box.bottom} {box.right} {box.top}")

        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            print(f"text {layer} {text.x} {text.y} {text.string}")


def main(argv):
    if len(argv) < 3:
        sys.stderr.write("usage: gds_layers.py GDS CELL...\n")
        return 2

    path = argv[1]
    if not os.path.isfile(path):
        sys.stderr.write(f"cannot read GDS file {path}\n")
        return 1

    layout = db.Layout()
    layout.read(path)
    missing = [name for name in argv[2:] if not layout.has_cell(name)]
    if missing:
        sys.stderr.write(f"GDS file {path} has no cell {' '.join(missing)}\n")
        return 1

    print(f"dbu {layout.dbu:.9g}")
    for name in argv[2:]:
        print_cell(layout, name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
