"""Copy of a netlist with one capacitor added inside the subcircuit."""
import sys

source, target, node, other, value = sys.argv[1:6]
lines = open(source).read().splitlines()
index = max(number for number, line in enumerate(lines) if line.startswith(".ends"))
lines.insert(index, f"Cadded {node} {other} {value}")
open(target, "w").write("\n".join(lines) + "\n")
