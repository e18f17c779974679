"""The drawn layer under each resistor of Magic's network."""

import argparse
import collections
import json
import math
from pathlib import Path

import klayout.db as db

from network import Names, decade, devices, places, resistors

# sheet resistance in Ohm per square, the kit's Magic technology file (extract style ngspice)
CONDUCTORS = {
    "ndiff": ((65, 20), 120.0), "pdiff": ((65, 20), 197.0), "tap": ((65, 44), 197.0), "poly": ((66, 20), 48.2),
    "li": ((67, 20), 12.8), "met1": ((68, 20), 0.125), "met2": ((69, 20), 0.125), "met3": ((70, 20), 0.047),
    "met4": ((71, 20), 0.047), "met5": ((72, 20), 0.029), "nwell": ((64, 20), 950.0),
}
# one cut, in Ohm, from the same file: Magic writes a resistor of exactly this value for each cut
PER_CUT = {585.0: "licon on p+ diffusion or tap", 185.0: "licon on n+ diffusion or tap", 152.0: "licon on poly", 9.3: "mcon",
           4.5: "via", 3.41: "via2 or via3", 0.38: "via4"}
CUTS = {"licon": (66, 44), "mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
NWELL = (64, 20)


def regions(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[info.layer, info.datatype] = db.Region(top.begin_shapes_rec(index)).merged()
    return found


GROUPS = {"li": "li", "met1": "metal 1 to 5", "met2": "metal 1 to 5", "met3": "metal 1 to 5", "met4": "metal 1 to 5",
          "met5": "metal 1 to 5", "tap": "tap", "nwell": "n-well", "ndiff": "diffusion", "pdiff": "diffusion", "poly": "poly"}


def group(kind):
    if kind in GROUPS:
        return GROUPS[kind]
    if kind.startswith("licon on p+"):
        return "licon on p+, one cut"
    if kind.startswith("licon on n+"):
        return "licon on n+, one cut"
    if kind.startswith("licon on poly"):
        return "licon on poly, one cut"
    if kind == "mcon":
        return "mcon, one cut"
    if kind.startswith("licon") or kind.startswith("mcon") or kind.startswith("via"):
        return "two nodes at one place over a contact stack"
    return "not on one layer"


def classify(job, gds):
    """[(node, node, ohms, kind)] of Magic's network, with the simulated netlist's node names."""
    job = Path(job)
    folder = job / "cells/cccdta/rc"
    unit = 0.005
    place = places(folder / "flat.res.ext", unit)
    raw = resistors(folder / "flat.spice", "R")
    final = resistors(job / "netlists/cccdta.spice", "Rw")
    final_nodes = {node for a, b, _ in final for node in (a, b)} | {node for d in devices(job / "netlists/cccdta.spice") for node in d["nodes"]}
    names = Names(final_nodes, {node for a, b, _ in raw for node in (a, b)})
    drawn = regions(gds)
    well = drawn.get(NWELL, db.Region())

    # conductors by kind, diffusion split by the well
    layer = {}
    for name, (key, _) in CONDUCTORS.items():
        region = drawn.get(key, db.Region())
        if name == "ndiff":
            region = region - well
        elif name == "pdiff":
            region = region & well
        layer[name] = region

    def width_at(region, middle, along):
        """The drawn width of region across the segment at its middle."""
        cross = db.DVector(-along.y, along.x) * (1 / along.length())
        line = db.Edge((middle - cross * 50).to_itype(0.001), (middle + cross * 50).to_itype(0.001))
        inside = db.Edges([line]) & region
        for edge in inside.each():
            if edge.bbox().enlarged(1, 1).contains(middle.to_itype(0.001)):
                return edge.length() / 1000
        return None

    # Magic names no layer, so a cut is known by its exact value or by the cuts at its one place, and
    # a segment goes to the conductor over it whose sheet resistance gives the nearest value
    rows = []
    for a, b, ohms in raw:
        ends = {"a": names.final(a), "b": names.final(b)}
        if a not in place or b not in place:
            rows.append({"kind": "port", "net": names.final(a).split("__")[0], "ohms": ohms, **ends})
            continue
        pa, pb = db.DPoint(*place[a]), db.DPoint(*place[b])
        net = names.final(a).split("__")[0]
        cut = next((kind for value, kind in PER_CUT.items() if abs(ohms - value) < 1e-4 * value), None)
        if cut:
            rows.append({"kind": cut, "net": net, "ohms": ohms, **ends})
            continue
        if pa.distance(pb) < 0.002:
            probe = db.Region(db.DBox(pa.x - 0.003, pa.y - 0.003, pa.x + 0.003, pa.y + 0.003).to_itype(0.001))
            cuts = [cut for cut, key in CUTS.items() if not (drawn.get(key, db.Region()) & probe).is_empty()]
            rows.append({"kind": "+".join(cuts) or "contact, no cut drawn", "net": net, "ohms": ohms, **ends})
            continue
        segment = db.Edges([db.Edge(pa.to_itype(0.001), pb.to_itype(0.001))])
        middle, along = pa + (pb - pa) * 0.5, pb - pa
        best = None
        for name, region in layer.items():
            covered = (segment & region.sized(5)).length()
            if covered < 0.95 * segment.length():
                continue
            width = width_at(region, middle, along)
            if not width:
                continue
            expected = CONDUCTORS[name][1] * pa.distance(pb) / width
            misfit = abs(math.log(ohms / expected))
            if best is None or misfit < best[0]:
                best = (misfit, name, expected)
        if best is None:
            rows.append({"kind": "no conductor covers it", "net": net, "ohms": ohms, **ends})
        else:
            rows.append({"kind": best[1], "net": net, "ohms": ohms, "ratio": ohms / best[2], **ends})
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("job", help="--out folder of signoff extract with parasitics = rc")
    parser.add_argument("gds")
    parser.add_argument("--json")
    args = parser.parse_args()
    rows = classify(args.job, args.gds)

    # tables by kind and decade
    table = collections.defaultdict(collections.Counter)
    for row in rows:
        table[row["kind"]][decade(row["ohms"])] += 1
    spread = sorted({d for counts in table.values() for d in counts})
    print("Magic's resistors by layer and decade (10^d Ohm), with the median of value over the sheet estimate")
    print(f"  {'layer':24}" + "".join(f"{d:>6}" for d in spread) + "   ratio")
    for kind in sorted(table, key=lambda k: -sum(table[k].values())):
        ratios = sorted(row["ratio"] for row in rows if row["kind"] == kind and "ratio" in row)
        median = f"{ratios[len(ratios) // 2]:.3g}" if ratios else ""
        print(f"  {kind:24}" + "".join(f"{table[kind][d]:6d}" for d in spread) + f"   {median}")
    print("\nby group: count, median, max (Ohm), count over 1 kOhm")
    for name in sorted({group(row["kind"]) for row in rows}):
        values = sorted(row["ohms"] for row in rows if group(row["kind"]) == name)
        print(f"  {name:30} {len(values):6d} {values[len(values) // 2]:9.4g} {values[-1]:9.4g} {sum(v > 1000 for v in values):5d}")
    over = collections.Counter((row["kind"], row["net"]) for row in rows if row["ohms"] > 1000)
    print("\nover 1 kOhm by layer and net:", dict(over))
    if args.json:
        Path(args.json).write_text(json.dumps(rows))


if __name__ == "__main__":
    main()
