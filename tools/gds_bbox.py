"""Bounding box and gates of a GDS file's top cell, read with KLayout."""

import argparse
import sys

import klayout.db as db

# sky130 label and pin datatypes, left out of the bounding box with every text
NOT_DRAWN = {5, 16}
DIFF = (65, 20)
POLY = (66, 20)
NAMES = {
    (64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly",
    (66, 44): "licon1", (67, 20): "li1", (67, 44): "mcon", (68, 20): "met1",
    (68, 16): "met1 pin", (93, 44): "nsdm", (94, 20): "psdm", (95, 20): "npc",
}


def fail(message):
    sys.exit(f"gds_bbox: {message}")


def read_regions(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: {len(tops)} top cells, expected one")

    regions = {}
    for index in layout.layer_indexes():
        shapes = tops[0].begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SAll & ~db.Shapes.STexts
        # Region(shapes) would read the layout lazily and turn empty once it is freed
        region = db.Region()
        region.insert(shapes)
        if region.count():
            info = layout.get_info(index)
            regions[(info.layer, info.datatype)] = region
    return regions, layout.dbu


def check_gates(path, regions, dbu, count, width, length):
    try:
        expected = (round(float(length) / dbu), round(float(width) / dbu))
        count = int(count)
    except ValueError:
        fail(f"--gates {count} {width} {length} is not a count and two lengths in um")

    gates = (regions.get(DIFF, db.Region()) & regions.get(POLY, db.Region())).merged()
    sizes = [(gate.bbox().width(), gate.bbox().height()) for gate in gates.each()]
    boxes = all(gate.is_box() for gate in gates.each())
    if len(sizes) != count or not boxes or any(size != expected for size in sizes):
        found = ", ".join(f"{x * dbu:.3f} x {y * dbu:.3f}" for x, y in sizes) or "none"
        fail(f"{path}: expected {count} gates of L x W = {length} x {width} um, found {found}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--gates", nargs=3, metavar=("COUNT", "W", "L"),
                        help="fail unless the cell has COUNT rectangular gates of W x L um")
    parser.add_argument("--layers", action="store_true",
                        help="also print the bounding box of each layer")
    args = parser.parse_args()

    regions, dbu = read_regions(args.gds)
    box = db.Box()
    for key, region in regions.items():
        if key[1] not in NOT_DRAWN:
            box += region.bbox()
    if box.empty():
        fail(f"{args.gds}: no drawn shape")
    if args.gates:
        check_gates(args.gds, regions, dbu, *args.gates)

    print(f"{box.width() * dbu:.3f} {box.height() * dbu:.3f}")
    if args.layers:
        for key, region in sorted(regions.items()):
            b = region.bbox()
            if key[1] in NOT_DRAWN:
                note = "not counted"
            else:
                edges = {"left": b.left == box.left, "bottom": b.bottom == box.bottom,
                         "right": b.right == box.right, "top": b.top == box.top}
                note = " ".join(edge for edge, sets in edges.items() if sets)
            name = f"{key[0]}/{key[1]} {NAMES.get(key, '')}"
            line = (f"  {name:<14} x {b.left * dbu:6.3f} .. {b.right * dbu:6.3f}"
                    f"   y {b.bottom * dbu:6.3f} .. {b.top * dbu:6.3f}   {note}")
            print(line.rstrip())


if __name__ == "__main__":
    main()
