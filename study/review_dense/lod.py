"""Length of diffusion on each side of every gate (BSIM4 SA and SB), from the GDS, per device."""
import json
import klayout.db as db
import devmap
import floorplan

layout = devmap.load(devmap.GDS)
dbu = layout.dbu
top = layout.top_cell()
diff = db.Region(top.begin_shapes_rec(layout.layer(65, 20))).merged()
poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
gates = (diff & poly).merged()
devices = floorplan.load()


def nearest(x, y):
    return min(devices, key=lambda device: (device["x"] - x) ** 2 + (device["y"] - y) ** 2)


rows = []
for gate in gates.each():
    box = gate.bbox()
    strip = [polygon for polygon in diff.each() if polygon.bbox().contains(box.center())][0].bbox()
    device = nearest(box.center().x * dbu, box.center().y * dbu)
    sa = (box.left - strip.left) * dbu
    sb = (strip.right - box.right) * dbu
    rows.append(dict(role=device["role"], x=box.center().x * dbu, y=box.center().y * dbu,
                     l=box.width() * dbu, w=box.height() * dbu, sa=round(sa, 3), sb=round(sb, 3),
                     strip=[strip.left * dbu, strip.right * dbu]))
json.dump(rows, open("lod.json", "w"), indent=0)
by_role = {}
for row in rows:
    by_role.setdefault(row["role"], []).append(row)
for role in sorted(by_role):
    entries = sorted(by_role[role], key=lambda row: (row["y"], row["x"]))
    near = [min(row["sa"], row["sb"]) for row in entries]
    print(f"{role:8s} n={len(entries):2d} W/L={entries[0]['w']:.2f}/{entries[0]['l']:.2f} least side per finger:",
          " ".join(f"{value:.2f}" for value in sorted(near)[:4]), "..." if len(near) > 4 else "")
