"""Metal of each net over the channels of each matched pair, per layer, from the GDS."""
import sys
import klayout.db as db
import devmap
import floorplan
import json

NAMES = json.load(open("netnames.json"))

PAIRS = [("M14", "M15"), ("M1", "M4"), ("M16", "M17"), ("M22", "M23"), ("M24", "M25"), ("M31", "M32"), ("M11", "M12")]
layout = devmap.load(sys.argv[1] if len(sys.argv) > 1 else devmap.GDS)
l2n, layers = devmap.build(layout)
dbu = layout.dbu
top = layout.top_cell()
devices = floorplan.load()
diff = db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
gates = (diff & poly).merged()


def nearest(box):
    centre = box.center()
    return min(devices, key=lambda device: (device["x"] - centre.x * dbu) ** 2 + (device["y"] - centre.y * dbu) ** 2)


channels = {}
for gate in gates.each():
    channels.setdefault(nearest(gate.bbox())["role"], db.Region()).insert(gate)

# metal shapes per net, per layer
per_net = {}
for name in ("met1", "met2", "met3", "met4", "met5"):
    region = db.Region(top.begin_shapes_rec(layout.layer(68 + int(name[-1]) - 1, 20))).merged()
    for polygon in region.each():
        probe = polygon.bbox().center()
        inside = polygon.inside(probe)
        point = probe if inside else list(polygon.each_point_hull())[0]
        net = l2n.probe_net(layers[name], point.to_dtype(dbu))
        label = net.expanded_name() if net else "?"
        label = NAMES.get(label, label)
        per_net.setdefault((label, name), db.Region()).insert(polygon)

for first, second in PAIRS:
    print(f"\n{first} ({channels[first].area()*dbu*dbu:.1f} um2 of channel) against {second} ({channels[second].area()*dbu*dbu:.1f} um2)")
    rows = {}
    for (net, name), region in per_net.items():
        a = (region & channels[first]).area() * dbu * dbu
        b = (region & channels[second]).area() * dbu * dbu
        if a or b:
            rows.setdefault(net, {})[name] = (a, b)
    for net in sorted(rows):
        a = sum(value[0] for value in rows[net].values())
        b = sum(value[1] for value in rows[net].values())
        layers_text = " ".join(f"{name}:{value[0]:.2f}/{value[1]:.2f}" for name, value in sorted(rows[net].items()))
        flag = "" if max(a, b) < 0.5 or abs(a - b) <= 0.05 * max(a, b) else "  unequal"
        print(f"  {net:5s} {a:7.2f} {b:7.2f}   {layers_text}{flag}")
