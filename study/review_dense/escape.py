"""Straight met5 escapes of each port: a 1.6 um wire from the port to each side, and its least space to another net."""
import klayout.db as db
import devmap

WIDTH = 1.6
layout = devmap.load(devmap.GDS)
l2n, layers = devmap.build(layout)
dbu = layout.dbu
top = layout.top_cell()
outline = top.bbox().to_dtype(dbu)
met5 = db.Region(top.begin_shapes_rec(layout.layer(72, 20))).merged()
shapes = []
for polygon in met5.each():
    net = l2n.probe_net(layers["met5"], polygon.bbox().center().to_dtype(dbu))
    shapes.append((net.expanded_name() if net else "?", polygon.bbox().to_dtype(dbu)))


def space(box, net):
    least = None
    for other, shape in shapes:
        if other == net:
            continue
        dx = max(shape.left - box.right, box.left - shape.right, 0)
        dy = max(shape.bottom - box.top, box.bottom - shape.top, 0)
        distance = (dx * dx + dy * dy) ** 0.5
        if least is None or distance < least[0]:
            least = (distance, other)
    return least


print("port   side    least space (um) to")
for net, box in shapes:
    if net.startswith("$"):
        continue
    # the wire may leave anywhere along the port's own shape
    for side in ("left", "right", "bottom", "top"):
        best = None
        if side in ("left", "right"):
            for offset in range(0, int(round((box.height() - WIDTH) / 0.005)) + 1):
                y = box.bottom + offset * 0.005
                wire = db.DBox(outline.left - 1, y, box.left + 0.01, y + WIDTH) if side == "left" else db.DBox(box.right - 0.01, y, outline.right + 1, y + WIDTH)
                found = space(wire, net)
                if best is None or found[0] > best[0]:
                    best = found
        else:
            for offset in range(0, int(round((box.width() - WIDTH) / 0.005)) + 1):
                x = box.left + offset * 0.005
                wire = db.DBox(x, outline.bottom - 1, x + WIDTH, box.bottom + 0.01) if side == "bottom" else db.DBox(x, box.top - 0.01, x + WIDTH, outline.top + 1)
                found = space(wire, net)
                if best is None or found[0] > best[0]:
                    best = found
        verdict = "ok" if best[0] >= 1.6 - 1e-6 else "short of 1.6"
        print(f"{net:5s}  {side:6s}  {best[0]:6.3f} {best[1]:5s} {verdict}")
