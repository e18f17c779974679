# Copy of the block with a user's wires on free LEF tracks across it
import sys
import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
nm = 1 / (layout.dbu * 1000)
width, height = 59020, 44890

# layer, datatype, vertical, track centre and wire width in nm
wires = [
    (71, 20, True, 11500, 300),
    (70, 20, False, 28900, 300),
    (69, 20, True, 20010, 140),
]
for layer, datatype, vertical, centre, wire in wires:
    index = layout.layer(layer, datatype)
    if vertical:
        box = db.Box(int((centre - wire // 2) * nm), 0, int((centre + wire // 2) * nm), int(height * nm))
    else:
        box = db.Box(0, int((centre - wire // 2) * nm), int(width * nm), int((centre + wire // 2) * nm))
    top.shapes(index).insert(box)
layout.write(target)
