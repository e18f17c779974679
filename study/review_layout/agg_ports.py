# Extracted netlist of the block with the user's wires made ports after vss
import re
import sys

source, target = sys.argv[1], sys.argv[2]
text = open(source).read()
wires = sorted(set(re.findall(r"\bnet_\S+_m[2-5]\b", text)))
text = text.replace(".subckt cccdta p n z x vref ib1 ib2 vdd vss",
                    ".subckt cccdta p n z x vref ib1 ib2 vdd vss " + " ".join(wires))
open(target, "w").write(text)
print(" ".join(wires))
