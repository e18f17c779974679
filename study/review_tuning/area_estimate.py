#!/usr/bin/env python3
"""Gate area of the netlist of record, scaled by the drawn block's layout-to-gate ratio."""
import re

old_layout, old_gate = 2659.0, 828.0
total = 0.0
for line in open(__import__("pathlib").Path(__file__).with_name("reviewed.spice")):
    match = re.match(r"XM\d+_\d+ .* w=([\d.]+) l=([\d.]+)", line)
    if match:
        total += float(match.group(1)) * float(match.group(2))
print(f"gate area {total:.1f} um2, at the old ratio {old_layout / old_gate:.2f}: {total * old_layout / old_gate:.0f} um2")
for ratio in (2.6, 2.9, 3.2):
    print(f"ratio {ratio}: {total * ratio:.0f} um2")
