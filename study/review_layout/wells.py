# N-wells of the block, their area and perimeter, and the kit's junction capacitance against Magic's
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cccdta.gds")
top = layout.top_cell()
dbu = layout.dbu
nwell = db.Region(top.begin_shapes_rec(layout.layer(64, 20))).merged()

# diode_ps2nw of the kit at 0 V, and Magic's area value for nwell
cj, cjsw, mj, mjsw, pb = 0.09155 * 0.98286, 0.5822 * 0.98954, 0.4509, 0.2433, 0.5348
magic_area = 0.120
reverse = float(sys.argv[2]) if len(sys.argv) > 2 else 0.9

for polygon in nwell.each():
    box = polygon.bbox()
    area = polygon.area() * dbu * dbu
    perimeter = polygon.perimeter() * dbu
    model = cj * area * (1 + reverse / pb) ** -mj + cjsw * perimeter * (1 + reverse / pb) ** -mjsw
    magic = magic_area * area
    print(f"x {box.left*dbu:6.2f}..{box.right*dbu:6.2f} y {box.bottom*dbu:6.2f}..{box.top*dbu:6.2f} "
          f"area {area:7.2f} um2 perimeter {perimeter:6.2f} um kit {model:6.2f} fF Magic {magic:6.2f} fF")
