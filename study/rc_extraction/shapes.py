"""The drawn shapes of one net in a window (GDS NET X0 Y0 X1 Y1, in um), or with --diffusion the diffusion of every net."""

import sys

import klayout.db as db

WIRES = [("diffusion", (65, 20)), ("tap", (65, 44)), ("poly", (66, 20)), ("li", (67, 20)), ("met1", (68, 20)), ("met2", (69, 20)),
         ("met3", (70, 20)), ("met4", (71, 20)), ("met5", (72, 20))]
CUTS = [("licon", (66, 44)), ("mcon", (67, 44)), ("via", (68, 44)), ("via2", (69, 44)), ("via3", (70, 44)), ("via4", (71, 44))]


def main():
    gds, wanted = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    trace = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    made = {}
    for name, (number, datatype) in WIRES + CUTS:
        made[name] = trace.make_layer(layout.layer(number, datatype), name)
    made["sd"] = made["diffusion"] - made["poly"]
    labels = trace.make_text_layer(layout.layer(72, 5), "labels")

    # conductors and the cuts between them, as the kit stacks them
    order = ["sd", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
    for name in order + ["tap", "poly"]:
        trace.connect(made[name])
    for lower, upper in zip(order, order[1:]):
        trace.connect(made[lower], made[upper])
    trace.connect(made["tap"], made["licon"])
    trace.connect(made["poly"], made["licon"])
    trace.connect(made["met5"], labels)
    trace.extract_netlist()

    circuit = trace.netlist().circuit_by_name(top.name)
    if wanted == "--diffusion":
        well = db.Region(top.begin_shapes_rec(layout.layer(64, 20)))
        print("net        n+ um2    n+ um    p+ um2    p+ um")
        for each in circuit.each_net():
            diffusion = trace.shapes_of_net(each, made["sd"], True).merged()
            if diffusion.is_empty():
                continue
            outside, inside = diffusion - well, diffusion & well
            print(f"{each.name or each.expanded_name():8} {outside.area() / 1e6:9.3f} {outside.perimeter() / 1e3:8.2f} "
                  f"{inside.area() / 1e6:9.3f} {inside.perimeter() / 1e3:8.2f}")
        return

    window = db.DBox(*map(float, sys.argv[3:7])).to_itype(0.001)
    net = next((each for each in circuit.each_net() if each.name == wanted), None)
    if net is None:
        raise SystemExit(f"no net labelled {wanted}")
    inside = db.Region(window)
    for name in order:
        shapes = trace.shapes_of_net(net, made[name], True)
        if name in dict(CUTS):
            cuts = shapes.interacting(inside)
            print(f"{name:6} {cuts.count():4d} cuts")
            continue
        pieces = (shapes.merged() & inside).each()
        boxes = [piece.bbox() for piece in pieces]
        text = " ".join(f"[{b.left / 1000:.3f},{b.bottom / 1000:.3f} {b.width() / 1000:.3f}x{b.height() / 1000:.3f}]" for b in boxes)
        print(f"{name:6} {len(boxes):4d} {text}")


if __name__ == "__main__":
    main()
