import sys
from collections import defaultdict

path = sys.argv[1] if len(sys.argv) > 1 else "../../build/extracted/cccdta.spice"
total = defaultdict(float)
pair = {}
for line in open(path):
    parts = line.split()
    if not parts or not parts[0].startswith("C"):
        continue
    a, b, value = parts[1], parts[2], float(parts[3])
    total[a] += value
    total[b] += value
    pair[tuple(sorted((a, b)))] = value

nets = sorted(total, key=lambda net: -total[net])
print("net total_fF")
for net in nets:
    print(f"{net} {total[net]*1e15:.2f}")
if len(sys.argv) > 2:
    for net in sys.argv[2:]:
        print(f"\ncoupling of {net} (fF)")
        rows = [(other, pair.get(tuple(sorted((net, other))), 0.0)) for other in nets if other != net]
        for other, value in sorted(rows, key=lambda row: -row[1]):
            if value > 0:
                print(f"  {other} {value*1e15:.2f}")
