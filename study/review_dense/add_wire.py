"""Copy of the block with a user's met5 wire across it on the band that the LEF leaves free."""
import sys
import klayout.db as db

source, target, bottom, top_edge = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4])
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
dbu = layout.dbu
box = db.Box(0, int(round(bottom / dbu)), int(round(48.51 / dbu)), int(round(top_edge / dbu)))
top.shapes(layout.layer(72, 20)).insert(box)
top.shapes(layout.layer(72, 5)).insert(db.Text("aggr", db.Trans(db.Point(int(round(1.0 / dbu)), box.center().y))))
layout.write(target)
