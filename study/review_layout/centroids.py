# Centroids of the matched groups as placed, from the built GDS and the emitted SPICE view
import collections
import re
import sys

import klayout.db as db

root = sys.argv[1] if len(sys.argv) > 1 else "../.."
layout = db.Layout()
layout.read(f"{root}/build/gds/cccdta.gds")
top = layout.top_cell()
dbu = layout.dbu
gates = (db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
         & db.Region(top.begin_shapes_rec(layout.layer(65, 20)))).merged()
by_size = collections.defaultdict(list)
for polygon in gates.each():
    box = polygon.bbox()
    key = (round(box.height() * dbu, 2), round(box.width() * dbu, 2))
    by_size[key].append((round(box.bottom * dbu, 2), box.center().x * dbu, box.center().y * dbu))

# instances of each array in the order the view writes them, which is the order along the strip
arrays = collections.defaultdict(list)
for line in open(f"{root}/build/spice/cccdta.spice"):
    match = re.match(r"X(\w+)_M\d+ (\S+) (\S+) (\S+) \S+ \S+ w=(\S+) l=(\S+)", line)
    if match:
        array, drain, gate, source, width, length = match.groups()
        arrays[array].append((drain, gate, source, float(width), float(length)))

for array in ("sinks", "bias", "mirror", "tail", "pair", "load"):
    units = arrays[array]
    key = (units[0][3], units[0][4])
    places = sorted(by_size[key])
    if len(places) != len(units):
        print(array, "gates", len(places), "instances", len(units), "not placed one to one")
        continue
    groups = collections.defaultdict(list)
    for (drain, gate, source, *_), (_, x, y) in zip(units, places):
        if drain == gate == source:
            continue
        groups[f"d={drain} g={gate}"].append((x, y))
    print(array, f"{key[0]}/{key[1]}")
    for name, points in groups.items():
        cx = sum(p[0] for p in points) / len(points)
        cy = sum(p[1] for p in points) / len(points)
        print(f"   {name:16s} fingers {len(points):2d} centroid x {cx:7.3f} y {cy:7.3f}")
