"""Fraction of each matched device's channel covered by each metal layer, any net."""
import klayout.db as db
import devmap
import floorplan

PAIRS = [("M14", "M15"), ("M1", "M4"), ("M16", "M17"), ("M22", "M23"), ("M24", "M25"), ("M31", "M32")]
layout = devmap.load(devmap.GDS)
top = layout.top_cell()
dbu = layout.dbu
devices = floorplan.load()
gates = (db.Region(top.begin_shapes_rec(layout.layer(65, 20))) & db.Region(top.begin_shapes_rec(layout.layer(66, 20)))).merged()
channels = {}
for gate in gates.each():
    centre = gate.bbox().center()
    device = min(devices, key=lambda item: (item["x"] - centre.x * dbu) ** 2 + (item["y"] - centre.y * dbu) ** 2)
    channels.setdefault(device["role"], db.Region()).insert(gate)
metals = {name: db.Region(top.begin_shapes_rec(layout.layer(number, 20))).merged()
          for name, number in (("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71), ("met5", 72))}
for first, second in PAIRS:
    cells = []
    for role in (first, second):
        area = channels[role].area()
        cells.append(" ".join(f"{name}:{(metals[name] & channels[role]).area() / area * 100:5.1f}%" for name in metals))
    print(f"{first:4s} {cells[0]}\n{second:4s} {cells[1]}\n")
