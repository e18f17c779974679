"""Source and drain diffusion of each net: drawn, as the capacitance-only netlist gives it, and as the rc netlist does."""

import argparse
import collections
from pathlib import Path

from bench import BUILD, diffusion, magic_names, net, read


def given(path):
    totals = collections.defaultdict(lambda: [0.0, 0.0])
    for line in read(path):
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        kind = "pfet" if "pfet" in words[5] else "nfet"
        values = {key: float(value) for key, value in (word.split("=") for word in words[6:])}
        for node, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
            totals[net(node), kind][0] += values[area]
            totals[net(node), kind][1] += values[perimeter]
    return totals


def dummies(path):
    """{net: (kind, body net)} of every device whose drain, gate and source are one net."""
    found = collections.defaultdict(list)
    for line in read(path):
        words = line.split()
        if words and words[0].startswith("X") and len({net(node) for node in words[1:4]}) == 1:
            found[net(words[1])].append(("pfet" if "pfet" in words[5] else "nfet", net(words[4])))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--c", default=BUILD / "c/cccdta.spice")
    parser.add_argument("--rc", default=BUILD / "rc/cccdta.spice")
    parser.add_argument("--c-ext", default=BUILD / "job_c/cells/cccdta/flat.ext")
    parser.add_argument("--once", default=BUILD / "netlists/c_diffusion_counted_once.spice", help="bench.py's netlist of that name")
    args = parser.parse_args()
    drawn = diffusion(args.c_ext, magic_names(args.c_ext, args.c))
    c, rc, ends = given(args.c), given(args.rc), dummies(args.c)
    once = given(args.once) if Path(args.once).exists() else collections.defaultdict(lambda: [float("nan")] * 2)
    print(f"{'net':6} {'kind':5} {'dummy body':10} {'drawn um2':>10} {'c um2':>8} {'rc um2':>8} {'once um2':>8} "
          f"{'drawn um':>9} {'c um':>8} {'rc um':>8} {'once um':>8}")
    for name, kind in sorted(drawn):
        area, perimeter = drawn[name, kind]
        # a net's tap falls in the same class as diffusion of its kind, and no device side stands on it
        if not area or not c[name, kind][0] and not rc[name, kind][0]:
            continue
        bodies = ",".join(sorted({body for each, body in ends.get(name, []) if each == kind})) or "-"
        print(f"{name:6} {kind:5} {bodies:10} {area:10.3f} {c[name, kind][0]:8.3f} {rc[name, kind][0]:8.3f} {once[name, kind][0]:8.3f} "
              f"{perimeter:9.2f} {c[name, kind][1]:8.2f} {rc[name, kind][1]:8.2f} {once[name, kind][1]:8.2f}")


if __name__ == "__main__":
    main()
