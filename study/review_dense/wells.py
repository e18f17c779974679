"""N-wells of the block: net, devices, distance to the outline and to each other, tap reach."""
import json
import klayout.db as db
import devmap

layout = devmap.load(devmap.GDS)
l2n, layers = devmap.build(layout)
dbu = layout.dbu
outline = layout.top_cell().bbox()
devices = json.load(open("devices.json"))

nwell = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(64, 20))).merged()
tap = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(65, 44)))
diff = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(65, 20)))
psdm = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(94, 20)))
nsdm = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(93, 44)))
ntap = tap & nwell
ptap = tap - nwell
ndiff = diff - nwell
pdiff = diff & nwell


def net_at(region_layer, point):
    net = l2n.probe_net(region_layer, db.DPoint(point.x * dbu, point.y * dbu))
    return net.expanded_name() if net else "?"


print("outline um", outline.to_dtype(dbu))
entries = []
for polygon in nwell.each():
    box = polygon.bbox()
    inside = db.Region(polygon)
    taps = ntap & inside
    nets = {net_at(layers["ntap"], tap_polygon.bbox().center()) for tap_polygon in taps.each()}
    held = [device for device in devices if device["kind"] == "PMOS" and inside.interacting(db.Region(db.Box(
        int(device["x"] / dbu) - 5, int(device["y"] / dbu) - 5, int(device["x"] / dbu) + 5, int(device["y"] / dbu) + 5))).count()]
    roles = sorted({(device["g"], device["s"], device["d"]) for device in held})
    edge = dict(left=box.left, bottom=box.bottom, right=outline.right - box.right, top=outline.top - box.top)
    entries.append((polygon, nets))
    print(f"well {box.to_dtype(dbu)} area {polygon.area()*dbu*dbu:.1f} um2 nets {sorted(nets)} pfets {len(held)}")
    print("   to outline um", {key: round(value * dbu, 3) for key, value in edge.items()})

print("\nwell to well spacing (um)")
for index, (first, first_nets) in enumerate(entries):
    for second, second_nets in entries[index + 1:]:
        distance = db.Region(first).separation_check(db.Region(second), 5000, db.Metrics.Euclidian)
        if distance.count():
            least = min(pair.distance() for pair in distance.each())
            print(f"  {sorted(first_nets)} to {sorted(second_nets)}: {least*dbu:.3f}")

# nfet diffusion against n-well
spacing = ndiff.separation_check(nwell, 2000, db.Metrics.Euclidian)
print("\nleast ndiff to nwell um", min(pair.distance() for pair in spacing.each()) * dbu)
spacing = ptap.separation_check(nwell, 2000, db.Metrics.Euclidian)
print("least ptap to nwell um", min(pair.distance() for pair in spacing.each()) * dbu)


def reach(source, taps, step=250):
    """Largest distance from any point of source to the nearest tap, sampled on a grid."""
    worst = (0, None)
    tap_edges = list(taps.edges().each())
    for polygon in source.each():
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                point = db.Point(x, y)
                if not polygon.inside(point):
                    continue
                best = min(edge.euclidian_distance(point) for edge in tap_edges)
                if best > worst[0]:
                    worst = (best, point)
    return worst


worst, point = reach(ndiff, ptap)
print("\nLU.2: farthest nfet diffusion from a p-tap", worst * dbu, "um at", point.to_dtype(dbu))
for polygon, nets in entries:
    inside = db.Region(polygon)
    worst, point = reach(pdiff & inside, ntap & inside)
    print("LU.3: farthest pfet diffusion from an n-tap in well", sorted(nets), round(worst * dbu, 3), "um at", point.to_dtype(dbu) if point else None)
