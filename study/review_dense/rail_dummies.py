"""Variants of the extracted netlist with the end dummies on signal nets tied to a rail.

--gate-only ties only the gate (nfet to vss, pfet to vdd), as the issue asks; without it the
whole dummy moves to the rail, as if its diffusion were cut from the strip.
"""
import argparse

RAILS = {"vss", "vdd"}
BODIES = {"p", "n", "m16d", "m17d"}
parser = argparse.ArgumentParser()
parser.add_argument("source")
parser.add_argument("target")
parser.add_argument("--gate-only", action="store_true")
parser.add_argument("--only", action="append", default=[], help="move only the dummies on these nets")
parser.add_argument("--keep-bodies", action="store_true", help="leave dummies on a well's own body net")
args = parser.parse_args()

moved = []
out = []
for line in open(args.source):
    parts = line.split()
    if parts and parts[0].startswith("X") and "fet_01v8" in line:
        d, g, s, b = parts[1:5]
        if d == g == s and g not in RAILS and not (args.keep_bodies and g in BODIES) and (not args.only or g in args.only):
            rail = "vdd" if "pfet" in parts[5] else "vss"
            if args.gate_only:
                parts[2] = rail
            else:
                parts[1] = parts[2] = parts[3] = rail
            moved.append(f"{parts[0]}:{g}")
            line = " ".join(parts) + "\n"
    out.append(line)
open(args.target, "w").write("".join(out))
print(len(moved), "dummies moved:", " ".join(moved))
