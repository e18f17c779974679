# Shapes of one LEF layer by owner, merged per owner into bounding rows
import sys

path, wanted = sys.argv[1], sys.argv[2]
owner = layer = None
for line in open(path):
    words = line.split()
    if not words:
        continue
    if words[0] == "PIN":
        owner = words[1]
    elif words[0] == "OBS":
        owner = "OBS"
    elif words[0] == "LAYER":
        layer = words[1]
    elif words[0] == "RECT" and layer == wanted:
        x0, y0, x1, y1 = map(float, words[1:5])
        if (x1 - x0) * (y1 - y0) > 2.0 or wanted == "met5":
            print(f"{owner:5s} x {x0:7.3f} {x1:7.3f}  y {y0:7.3f} {y1:7.3f}")
