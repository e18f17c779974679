"""Met5 bands that cross the whole block legally under the LEF: a 1.6 um wire 1.6 um from every LEF shape."""
import re
import lef_check

size, pins, obs = lef_check.parse(lef_check.LEF)
dbu = lef_check.dbu
shapes = []
for rects in list(pins.values()) + [obs]:
    for polygon in rects.get("met5", lef_check.db.Region()).each():
        shapes.append(polygon.bbox().to_dtype(dbu))
for axis, length in (("horizontal", size[1]), ("vertical", size[0])):
    blocked = []
    for box in shapes:
        low, high = (box.bottom, box.top) if axis == "horizontal" else (box.left, box.right)
        blocked.append((low - 1.6 - 0.8, high + 1.6 + 0.8))
    blocked.sort()
    free, cursor = [], -5.0
    for low, high in blocked:
        if low > cursor:
            free.append((cursor, low))
        cursor = max(cursor, high)
    free.append((cursor, length + 5))
    for low, high in free:
        low, high = max(low, 0.8), min(high, length - 0.8)
        if high >= low:
            print(f"{axis} wire centre from {low:.3f} to {high:.3f} um crosses the whole block")
