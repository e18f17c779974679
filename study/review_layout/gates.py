# Gate positions of the block, row by row, from the built GDS
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cccdta.gds")
top = layout.top_cell()
dbu = layout.dbu


def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))


gates = (region(66, 20) & region(65, 20)).merged()
nwell = region(64, 20).merged()
rows = {}
for polygon in gates.each():
    box = polygon.bbox()
    kind = "p" if not (db.Region(box) & nwell).is_empty() else "n"
    rows.setdefault((round(box.bottom * dbu, 2), kind), []).append(box)

for (bottom, kind), boxes in sorted(rows.items()):
    boxes.sort(key=lambda b: b.left)
    first = boxes[0]
    centres = [round(b.center().x * dbu, 3) for b in boxes]
    print(f"{kind} y={bottom:7.2f} h={first.height()*dbu:5.2f} l={first.width()*dbu:5.2f} n={len(boxes):2d} x={centres}")
