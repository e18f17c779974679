# Which ports a user can reach from outside the block on metal 4 and metal 5, by a grid search over the LEF
import collections
import sys

import numpy as np

path = sys.argv[1] if len(sys.argv) > 1 else "../../build/lef/cccdta.lef"
step = 0.05
margin = 3.0

shapes = collections.defaultdict(list)
owner = layer = None
size = None
for line in open(path):
    words = line.split()
    if not words:
        continue
    if words[0] == "SIZE":
        size = (float(words[1]), float(words[3]))
    elif words[0] == "PIN":
        owner = words[1]
    elif words[0] == "OBS":
        owner = "OBS"
    elif words[0] == "LAYER":
        layer = words[1]
    elif words[0] == "RECT" and layer in ("met4", "met5"):
        shapes[layer].append((owner, *map(float, words[1:5])))

# a user's wire at minimum width, kept at minimum spacing from every shape of another net
keep = {"met4": 0.30 + 0.15, "met5": 1.60 + 0.80}
# a via4 needs its met4 pad (1.18 um) and its met5 pad (1.6 um) clear of other nets
via = {"met4": 0.30 + 0.59, "met5": 1.60 + 0.80}

nx = int((size[0] + 2 * margin) / step)
ny = int((size[1] + 2 * margin) / step)


def mask(layer, port, inflate):
    grid = np.zeros((nx, ny), bool)
    for owner, x0, y0, x1, y1 in shapes[layer]:
        if owner == port:
            continue
        i0 = max(int((x0 - inflate + margin) / step), 0)
        i1 = min(int((x1 + inflate + margin) / step) + 1, nx)
        j0 = max(int((y0 - inflate + margin) / step), 0)
        j1 = min(int((y1 + inflate + margin) / step) + 1, ny)
        grid[i0:i1, j0:j1] = True
    return grid


def target(layer, port):
    grid = np.zeros((nx, ny), bool)
    for owner, x0, y0, x1, y1 in shapes[layer]:
        if owner == port:
            grid[int((x0 + margin) / step):int((x1 + margin) / step) + 1,
                 int((y0 + margin) / step):int((y1 + margin) / step) + 1] = True
    return grid


ports = sorted({owner for layer in shapes for owner, *_ in shapes[layer] if owner != "OBS"})
for port in ports:
    blocked = {layer: mask(layer, port, keep[layer]) for layer in keep}
    no_via = mask("met4", port, via["met4"]) | mask("met5", port, via["met5"])
    goal = {layer: target(layer, port) for layer in keep}
    seen = {layer: np.zeros((nx, ny), bool) for layer in keep}
    queue = collections.deque()
    for layer in keep:
        for i in range(nx):
            for j in (0, ny - 1):
                queue.append((layer, i, j))
        for j in range(ny):
            for i in (0, nx - 1):
                queue.append((layer, i, j))
    reached = None
    while queue:
        layer, i, j = queue.popleft()
        if seen[layer][i, j] or blocked[layer][i, j]:
            continue
        seen[layer][i, j] = True
        if goal[layer][i, j]:
            reached = (layer, round(i * step - margin, 2), round(j * step - margin, 2))
            break
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            a, b = i + di, j + dj
            if 0 <= a < nx and 0 <= b < ny and not seen[layer][a, b]:
                queue.append((layer, a, b))
        other = "met5" if layer == "met4" else "met4"
        if not no_via[i, j] and not seen[other][i, j]:
            queue.append((other, i, j))
    print(f"{port:5s} {'reached on %s at x %.2f y %.2f' % reached if reached else 'not reachable on met4 or met5'}")
