"""LEF against GDS: size, met5 coverage, pin nets, and met5 space across abutting copies."""
import re
import sys
import klayout.db as db
import devmap

LEF = sys.argv[1] if len(sys.argv) > 1 else "../../lef/cccdta.lef"
layout = devmap.load(devmap.GDS)
l2n, layers = devmap.build(layout)
dbu = layout.dbu
top = layout.top_cell()


def parse(path):
    text = open(path).read()
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    pins, obs = {}, {}
    for match in re.finditer(r"PIN (\S+)(.*?)END \1", text, re.S):
        pins[match.group(1)] = parse_rects(match.group(2))
    block = re.search(r"OBS(.*?)END\s*\n", text, re.S)
    obs = parse_rects(block.group(1)) if block else {}
    return (float(size.group(1)), float(size.group(2))), pins, obs


def parse_rects(text):
    rects = {}
    layer = None
    for line in text.splitlines():
        line = line.strip()
        found = re.match(r"LAYER (\S+)", line)
        if found:
            layer = found.group(1)
        found = re.match(r"RECT ([\d.\-]+) ([\d.\-]+) ([\d.\-]+) ([\d.\-]+)", line)
        if found:
            values = [round(float(value) / dbu) for value in found.groups()]
            rects.setdefault(layer, db.Region()).insert(db.Box(*values))
    return rects


def main():
    size, pins, obs = parse(LEF)
    print("LEF size", size, "GDS bbox", top.dbbox())
    met5 = db.Region(top.begin_shapes_rec(layout.layer(72, 20))).merged()
    lef5 = db.Region()
    for rects in pins.values():
        lef5 += rects.get("met5", db.Region())
    lef5 += obs.get("met5", db.Region())
    lef5.merge()
    print("GDS met5 area", met5.area() * dbu * dbu, "LEF met5 area", lef5.area() * dbu * dbu,
          "GDS not in LEF", (met5 - lef5).area() * dbu * dbu, "LEF not in GDS", (lef5 - met5).area() * dbu * dbu)
    for layer in ("li1", "met1", "met2", "met3", "met4"):
        print("OBS", layer, obs.get(layer, db.Region()).bbox().to_dtype(dbu))

    for name, rects in pins.items():
        region = rects.get("met5", db.Region())
        nets = set()
        for polygon in region.each():
            net = l2n.probe_net(layers["met5"], polygon.bbox().center().to_dtype(dbu))
            nets.add(net.expanded_name() if net else "?")
        print(f"pin {name:5s} layers {sorted(rects)} net at its shapes {sorted(nets)} bbox {region.bbox().to_dtype(dbu)}")

    # distance of every metal layer to each side of the outline
    outline = top.bbox()
    print("\nleast distance of each layer to each side (um)")
    for number in range(67, 73):
        region = db.Region(top.begin_shapes_rec(layout.layer(number, 20)))
        box = region.bbox()
        print(f"{number}/20 left {box.left*dbu:.3f} right {(outline.right-box.right)*dbu:.3f} bottom {box.bottom*dbu:.3f} top {(outline.top-box.top)*dbu:.3f}")


if __name__ == "__main__":
    main()
