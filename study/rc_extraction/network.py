"""Magic's resistor network of the block against the netlist that signoff simulates."""

import argparse
import collections
import json
import math
import os
import re
import statistics
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

PORTS = ["p", "n", "z", "x", "vref", "ib1", "ib2", "vdd", "vss"]


def resistors(path, prefix):
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(prefix) and len(words) >= 4:
            found.append((words[1], words[2], float(words[3])))
    return found


def devices(path):
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            values = dict(word.split("=") for word in words[6:])
            found.append({"name": words[0], "nodes": words[1:5], "model": words[5], **{k: float(v) for k, v in values.items()}})
    return found


def net(node):
    return node.split("__")[0]


class Names:
    """Magic's node names (label1x.t37) against the netlist's (vss__label1xt37)."""

    def __init__(self, final_nodes, raw_nodes):
        self.base_net = {}
        for node in final_nodes:
            if "__" in node:
                name, rest = node.split("__", 1)
                base = re.fullmatch(r"(.*?)([nt]\d+)?", rest).group(1)
                self.base_net[base] = name
        self.renamed = {}
        words = collections.defaultdict(list)
        for node in raw_nodes:
            word = self.word(node)
            words[net(word)].append(word)

        # signoff gives one piece of a net that has no node of its own name that name
        for name, pieces in words.items():
            if name not in pieces and name not in PORTS and name in final_nodes:
                self.renamed[max(pieces)] = name

    def word(self, node):
        base, piece = re.fullmatch(r"(.*?)(?:\.([nt]\d+))?", node).groups()
        base = base.rstrip("#")
        name = self.base_net[base]
        return f"{name}__{base}{piece}" if piece else name

    def final(self, node):
        word = self.word(node)
        return self.renamed.get(word, word)


def places(path, unit):
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("rnode"):
            words = line.split()
            found[words[1].strip('"')] = (int(words[4]) * unit, int(words[5]) * unit)
    return found


class Network:
    """One net's resistors, with the effective resistance between any two of its nodes."""

    def __init__(self, links):
        self.nodes = sorted({node for a, b, _ in links for node in (a, b)})
        self.index = {node: n for n, node in enumerate(self.nodes)}
        size = len(self.nodes)
        self.laplacian = np.zeros((size, size))
        for a, b, ohms in links:
            i, j, siemens = self.index[a], self.index[b], 1 / max(ohms, 1e-3)
            self.laplacian[i, i] += siemens
            self.laplacian[j, j] += siemens
            self.laplacian[i, j] -= siemens
            self.laplacian[j, i] -= siemens
        self.grounded = {}

    def from_node(self, reference):
        """The inverse of the reduced Laplacian with reference grounded, whose diagonal holds the resistance from reference."""
        if reference not in self.grounded:
            keep = [n for n in range(len(self.nodes)) if n != self.index[reference]]
            inverse = np.linalg.inv(self.laplacian[np.ix_(keep, keep)])
            self.grounded[reference] = (keep, inverse)
        return self.grounded[reference]

    def between(self, a, b):
        if a == b:
            return 0.0
        keep, inverse = self.from_node(a)
        k = keep.index(self.index[b])
        return float(inverse[k, k])


def by_net(links, name_of=net):
    grouped = collections.defaultdict(list)
    for a, b, ohms in links:
        if name_of(a) != name_of(b):
            raise SystemExit(f"a resistor joins two nets: {a} {b}")
        grouped[name_of(a)].append((a, b, ohms))
    return grouped


def decade(ohms):
    return math.floor(math.log10(max(ohms, 1e-3)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("job", help="--out folder of signoff extract with parasitics = rc")
    parser.add_argument("--gds", help="the layout, to name the layers under the inner nodes")
    parser.add_argument("--json", help="write the tables here as well")
    args = parser.parse_args()
    job = Path(args.job)
    raw_path = job / "cells/cccdta/rc/flat.spice"
    final_path = job / "netlists/cccdta.spice"

    raw = resistors(raw_path, "R")
    final = resistors(final_path, "Rw")
    final_nodes = {node for a, b, _ in final for node in (a, b)} | {node for d in devices(final_path) for node in d["nodes"]}
    names = Names(final_nodes, {node for a, b, _ in raw for node in (a, b)})
    raw = [(names.final(a), names.final(b), ohms) for a, b, ohms in raw]
    tables = {}

    # values by decade
    rows = []
    for label, links in (("Magic", raw), ("simulated", final)):
        values = [ohms for *_, ohms in links]
        counts = collections.Counter(decade(v) for v in values)
        rows.append({"netlist": label, "count": len(values), "median": statistics.median(values), "max": max(values),
                     "decades": {d: counts[d] for d in sorted(counts)}})
    tables["decades"] = rows
    print("resistors by decade (10^d Ohm)")
    for row in rows:
        print(f"  {row['netlist']:9} {row['count']:6d} median {row['median']:.4g} max {row['max']:.4g} {row['decades']}")

    # by net
    raw_nets, final_nets = by_net(raw), by_net(final)
    print("\nby net: Magic's count, max; simulated count, median, count over 1 MOhm, over 1 GOhm, max")
    rows = []
    for name in sorted(final_nets, key=lambda n: -len(final_nets[n])):
        values = [ohms for *_, ohms in final_nets[name]]
        magic = [ohms for *_, ohms in raw_nets[name]]
        row = {"net": name, "magic": len(magic), "magic_max": max(magic), "count": len(values), "median": statistics.median(values),
               "over_1M": sum(v > 1e6 for v in values), "over_1G": sum(v > 1e9 for v in values), "max": max(values)}
        rows.append(row)
        print(f"  {name:6} {row['magic']:5d} {row['magic_max']:9.4g} {row['count']:5d} {row['median']:10.4g} {row['over_1M']:4d} {row['over_1G']:4d} {row['max']:10.4g}")
    tables["nets"] = rows

    # current share of the large resistors
    print("\nsimulated resistors over 1 MOhm: effective resistance between their ends, and the share of current in them")
    networks = {name: Network(links) for name, links in final_nets.items()}
    rows = []
    for a, b, ohms in final:
        if ohms > 1e6:
            effective = networks[net(a)].between(a, b)
            rows.append({"net": net(a), "ohms": ohms, "effective": effective, "share": effective / ohms})
    for name in sorted({row["net"] for row in rows}):
        some = [row for row in rows if row["net"] == name]
        print(f"  {name:6} {len(some):4d} resistors, effective between ends at most {max(r['effective'] for r in some):8.4g} Ohm, "
              f"largest share {max(r['share'] for r in some):.2e}")
    tables["large"] = {"count": len(rows), "effective_max": max(r["effective"] for r in rows), "share_max": max(r["share"] for r in rows)}

    # ends of the large resistors
    role = collections.defaultdict(set)
    for device in devices(final_path):
        kind = "nfet" if "nfet" in device["model"] else "pfet"
        for node, part in zip(device["nodes"], ("channel", "gate", "channel", "body")):
            role[node].add(f"{kind} {part}")
    capacitors = {node for a, b, _ in resistors(final_path, "Cw") for node in (a, b)}

    def what(node):
        if node in PORTS:
            return "port"
        found = sorted(role.get(node, ()))
        if found:
            return " and ".join(found)
        return "capacitor piece" if node in capacitors else "inner node"

    ends = collections.Counter()
    for a, b, ohms in final:
        if ohms > 1e6:
            ends[(net(a),) + tuple(sorted((what(a), what(b))))] += 1
    print("\nsimulated resistors over 1 MOhm by net and by what their two ends are")
    for (name, first, second), count in sorted(ends.items(), key=lambda item: (item[0][0], -item[1])):
        print(f"  {name:6} {count:4d}  {first} -- {second}")
    tables["large_ends"] = [{"net": k[0], "ends": k[1:], "count": v} for k, v in ends.items()]

    # layers under their inner nodes
    if args.gds:
        import klayout.db as db

        from layers import CONDUCTORS, regions

        drawn = regions(args.gds)
        place = {names.final(node): spot for node, spot in places(job / "cells/cccdta/rc/flat.res.ext", 0.005).items()}
        inner = {node for a, b, ohms in final if ohms > 1e6 for node in (a, b) if what(node) == "inner node"}
        under = collections.Counter()
        for node in inner:
            x, y = place[node]
            probe = db.Region(db.DBox(x - 0.003, y - 0.003, x + 0.003, y + 0.003).to_itype(0.001))
            layers = sorted({name for name, (key, _) in CONDUCTORS.items()
                             if key in drawn and not (drawn[key] & probe).is_empty() and name not in ("ndiff", "pdiff")})
            under[net(node), "+".join(layers)] += 1
        print("\ninner nodes of the resistors over 1 MOhm by net and by the drawn layers at their place")
        for (name, layers), count in sorted(under.items(), key=lambda item: (item[0][0], -item[1])):
            print(f"  {name:6} {count:4d}  {layers}")
        tables["inner_nodes"] = [{"net": k[0], "layers": k[1], "count": v} for k, v in under.items()]

    # reduction check, port to every kept node
    print("\nreduction check: port to every kept node of its net, Magic's network against the simulated")
    rows = []
    for name in PORTS:
        if name not in final_nets:
            continue
        whole, kept = Network(raw_nets[name]), networks[name]
        worst = 0.0
        for node in kept.nodes:
            if node == name or node not in whole.index:
                continue
            a, b = whole.between(name, node), kept.between(name, node)
            worst = max(worst, abs(a - b) / max(a, 1e-9))
        rows.append({"net": name, "nodes": len(kept.nodes), "worst_relative": worst})
        print(f"  {name:5} {len(kept.nodes):5d} kept nodes, largest relative difference {worst:.2e}")
    tables["exact"] = rows

    if args.json:
        Path(args.json).write_text(json.dumps(tables, indent=1))


if __name__ == "__main__":
    main()
