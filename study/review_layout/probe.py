# Extracted netlist with added junction capacitance and gate offsets as parameters
import re
import sys

source, target = sys.argv[1], sys.argv[2]
lines = open(source).read().splitlines()

# gate net and both diffusion nets of the devices that take a gate offset, by parameter
offsets = {"dv_nbias": ("gpb", {"n", "vdd"}), "dv_pbias": ("gpb", {"p", "vdd"}),
           "dv_m22": ("z", {"od", "tail"}), "dv_m23": ("vref", {"x", "tail"}),
           "dv_m24": ("od", {"od", "vdd"}), "dv_m25": ("od", {"x", "vdd"})}
added_nets = ["md", "m16d", "m17d", "p", "n", "z", "fn", "fp"]

out = []
extra = []
for line in lines:
    words = line.split()
    if words and words[0].startswith("X") and len(words) > 5:
        gate, ends = words[2], {words[1], words[3]}
        for name, (want_gate, want_ends) in offsets.items():
            if gate == want_gate and ends == want_ends:
                words[2] = f"{gate}_{name}"
                line = " ".join(words)
                break
    if line.startswith(".ends"):
        for name, (want_gate, want_ends) in offsets.items():
            extra.append(f"V{name} {want_gate}_{name} {want_gate} {{{name}}}")
        for net in added_nets:
            extra.append(f"Cadd_{net} {net} vss {{cadd_{net}}}")
        out.extend(extra)
    out.append(line)
open(target, "w").write("\n".join(out) + "\n")
