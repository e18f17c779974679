"""Resistance from a port to the device terminals on its net, with the pieces on the way."""

import argparse
import collections
import json
import os
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

from layers import classify
from network import devices, net

# model, W, L, gate net, channel nets and probed net of each path
DEVICES = {
    "M4 source": ("pfet", 3.6, 2.75, "gpb", {"p", "vdd"}, "vdd"),
    "M1 source": ("pfet", 3.6, 2.75, "gpb", {"n", "vdd"}, "vdd"),
    "M17 source": ("pfet", 5.7, 1.4, "md", {"m17d", "vdd"}, "vdd"),
    "M12 drain": ("nfet", 5.0, 0.5, "vcn", {"z", "fp"}, "z"),
    "M20 drain": ("pfet", 5.0, 0.5, "vcp", {"z", "m17d"}, "z"),
    "M14 source": ("nfet", 3.8, 2.9, "ib1", {"fp", "vss"}, "vss"),
    "M15 source": ("nfet", 3.8, 2.9, "ib1", {"fn", "vss"}, "vss"),
    "M3 and M6 source": ("pfet", 5.0, 0.5, "vss", {"p", "fp"}, "p"),
    "M2 and M5 source": ("pfet", 5.0, 0.5, "vss", {"n", "fn"}, "n"),
}


def terminals(netlist, model, width, length, gate, channel, probed):
    found = []
    for device in devices(netlist):
        drain, gate_node, source, _ = device["nodes"]
        if model not in device["model"] or abs(device["w"] - width) > 1e-6 or abs(device["l"] - length) > 1e-6:
            continue
        if net(gate_node) != gate or {net(drain), net(source)} != channel:
            continue
        found.append(drain if net(drain) == probed else source)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("job", help="--out folder of signoff extract with parasitics = rc")
    parser.add_argument("gds")
    parser.add_argument("--json")
    args = parser.parse_args()
    netlist = Path(args.job) / "netlists/cccdta.spice"
    rows = classify(args.job, args.gds)
    by_net = collections.defaultdict(list)
    for row in rows:
        by_net[row["net"]].append(row)

    results = []
    for name, (model, width, length, gate, channel, probed) in DEVICES.items():
        links = by_net[probed]
        nodes = sorted({row[end] for row in links for end in "ab"})
        index = {node: n for n, node in enumerate(nodes)}
        laplacian = np.zeros((len(nodes), len(nodes)))
        for row in links:
            i, j, siemens = index[row["a"]], index[row["b"]], 1 / max(row["ohms"], 1e-3)
            laplacian[i, i] += siemens
            laplacian[j, j] += siemens
            laplacian[i, j] -= siemens
            laplacian[j, i] -= siemens
        port = index[probed]
        keep = [n for n in range(len(nodes)) if n != port]
        reduced = laplacian[np.ix_(keep, keep)]

        found = terminals(netlist, model, width, length, gate, channel, probed)
        if not found:
            print(f"{probed} port to {name}: no device found")
            continue
        each = {}
        for terminal in sorted(set(found)):
            current = np.zeros(len(nodes))
            current[index[terminal]] = 1.0
            voltage = np.zeros(len(nodes))
            voltage[keep] = np.linalg.solve(reduced, current[keep])
            each[terminal] = voltage
        farthest = max(each, key=lambda terminal: each[terminal][index[terminal]])
        values = [voltage[index[terminal]] for terminal, voltage in each.items()]

        # main path out of the farthest terminal, along the resistor that carries most current out of each node
        voltage, node, pieces = each[farthest], farthest, []
        around = collections.defaultdict(list)
        for row in links:
            around[row["a"]].append((row["b"], row))
            around[row["b"]].append((row["a"], row))
        while node != probed and len(pieces) < 40:
            other, row = max(around[node], key=lambda pair: (voltage[index[node]] - voltage[index[pair[0]]]) / max(pair[1]["ohms"], 1e-3))
            flowing = (voltage[index[node]] - voltage[index[other]]) / max(row["ohms"], 1e-3)
            pieces.append({"ohms": row["ohms"], "current": flowing, "kind": row["kind"], "to": other})
            node = other
        result = {"path": f"{probed} port to {name}", "terminals": len(each), "least": min(values), "mean": sum(values) / len(values),
                  "most": max(values), "farthest": farthest, "pieces": pieces}
        results.append(result)
        print(f"{result['path']:28} {len(each):3d} terminals, {result['least']:7.1f} to {result['most']:7.1f} Ohm, mean {result['mean']:7.1f}")
        print("   from " + farthest + ": " + ", ".join(f"{piece['ohms']:.3g} ({piece['current']:.2f} A)" for piece in pieces))
    if args.json:
        Path(args.json).write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
