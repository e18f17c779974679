"""Copy of the extracted netlist with a gate offset source on one finger of each named device.

A finger's gate goes through a voltage source of {dv_ROLE}, so a threshold shift of that finger
alone can be set from the deck.
"""
import sys
import floorplan
import re

source, target, *roles = sys.argv[1:]
done = set()
out = []
for line in open(source):
    parts = line.split()
    if parts and parts[0].startswith("X") and "fet_01v8" in line:
        d, g, s, b, model = parts[1:6]
        params = dict(re.findall(r"(\w+)=([\d.e+-]+)", line))
        device = dict(kind="PMOS" if "pfet" in model else "NMOS", w=round(float(params["w"]), 3),
                      l=round(float(params["l"]), 3), g=g, s=s, d=d, b=b)
        role = floorplan.role(device)
        if role in roles and role not in done:
            done.add(role)
            node = f"g_{role.lower()}"
            sign = "-" if device["kind"] == "PMOS" else ""
            out.append(f"V{node} {node} {g} {{{sign}dv_{role.lower()}}}\n")
            parts[2] = node
            line = " ".join(parts) + "\n"
    out.append(line)
text = "".join(out)
params = " ".join(f"dv_{role.lower()}=0" for role in roles)
text = re.sub(r"^(\.subckt .*)$", r"\1 " + params, text, count=1, flags=re.M)
open(target, "w").write(text)
print("offset sources on", sorted(done))
