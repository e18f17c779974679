# Extracted netlist with every shorted end dummy on a signal net moved to its rail, or only its gate
import sys

source, target = sys.argv[1], sys.argv[2]
gate_only = "--gate-only" in sys.argv
out = []
moved = []
for line in open(source).read().splitlines():
    words = line.split()
    if words and words[0].startswith("X") and len(words) > 5:
        drain, gate, source_net, body, model = words[1:6]
        if drain == gate == source_net and drain not in ("vdd", "vss") and body in ("vdd", "vss"):
            rail = "vss" if "nfet" in model else "vdd"
            moved.append(f"{words[0]} {drain} {model.split('__')[-1]} {line.split(' w=')[1]}")
            words[2] = rail
            if not gate_only:
                words[1] = words[3] = rail
            line = " ".join(words)
    out.append(line)
open(target, "w").write("\n".join(out) + "\n")
print("\n".join(moved))
