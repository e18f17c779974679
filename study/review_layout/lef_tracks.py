# Free routing tracks over the block in its LEF, per layer and direction
import re
import sys

path = sys.argv[1] if len(sys.argv) > 1 else "build/lef/cccdta.lef"
text = open(path).read()
width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())

# layer: (direction, pitch, wire width, spacing), sky130 tracks and rules
layers = {
    "met1": ("h", 0.34, 0.14, 0.14),
    "met2": ("v", 0.46, 0.14, 0.14),
    "met3": ("h", 0.68, 0.30, 0.30),
    "met4": ("v", 0.92, 0.30, 0.30),
    "met5": ("h", 3.40, 1.60, 1.60),
}

shapes = {name: [] for name in layers}
owner = None
layer = None
for line in text.splitlines():
    words = line.split()
    if not words:
        continue
    if words[0] == "PIN":
        owner = words[1]
    elif words[0] == "OBS":
        owner = "OBS"
    elif words[0] == "LAYER":
        layer = words[1]
    elif words[0] == "RECT" and layer in shapes:
        x0, y0, x1, y1 = map(float, words[1:5])
        shapes[layer].append((owner, x0, y0, x1, y1))

for name, (direction, pitch, wire, space) in layers.items():
    span = height if direction == "h" else width
    length = width if direction == "h" else height
    free = []
    position = pitch / 2
    while position < span:
        low, high = position - wire / 2 - space, position + wire / 2 + space
        blocked = False
        for owner, x0, y0, x1, y1 in shapes[name]:
            a, b = (y0, y1) if direction == "h" else (x0, x1)
            if a < high and b > low:
                blocked = True
                break
        if not blocked:
            free.append(round(position, 3))
        position += pitch
    total = int(span / pitch)
    print(f"{name} {direction} tracks {total:3d} free across the whole {length:.2f} um: {len(free):3d} {free}")
