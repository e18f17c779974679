"""Gate rows of the block: each row of gates, left to right, with the device role."""
import json
from collections import defaultdict

ROLES = {
    ("NMOS", 3.8, 2.9, "fp"): "M14", ("NMOS", 3.8, 2.9, "fn"): "M15", ("NMOS", 3.8, 2.9, "ib1"): "M7",
    ("NMOS", 3.8, 2.9, "gpb"): "M9", ("NMOS", 3.8, 2.9, "vcp"): "M30",
    ("PMOS", 3.6, 2.75, "n"): "M1", ("PMOS", 3.6, 2.75, "p"): "M4", ("PMOS", 3.6, 2.75, "gpb"): "M10",
    ("PMOS", 3.6, 2.75, "vcn"): "M27", ("PMOS", 5.7, 1.4, "m16d"): "M16", ("PMOS", 5.7, 1.4, "m17d"): "M17",
    ("PMOS", 4.0, 1.0, "od"): "M24", ("PMOS", 4.0, 1.0, "x"): "M25", ("PMOS", 2.6, 1.0, "vcp"): "M29",
    ("NMOS", 10.0, 0.5, "od"): "M22", ("NMOS", 10.0, 0.5, "x"): "M23", ("NMOS", 10.0, 0.5, "ib2"): "M32",
    ("NMOS", 10.0, 0.5, "tail"): "M31", ("NMOS", 1.0, 2.0, "vcn"): "M28",
    ("PMOS", 5.0, 0.5, "fp"): "M3/6", ("PMOS", 5.0, 0.5, "fn"): "M2/5", ("PMOS", 5.0, 0.5, "md"): "M26",
    ("PMOS", 5.0, 0.5, "z"): "M20", ("NMOS", 5.0, 0.5, "z"): "M12", ("NMOS", 5.0, 0.5, "md"): "M11",
}
RAILS = {"vss", "vdd"}


def role(device):
    if device["s"] == device["d"] == device["g"]:
        return "d:" + device["g"]
    if device["w"] == 10.0:
        nets = {device["s"], device["d"]}
        if device["g"] == "z":
            return "M22"
        if device["g"] == "vref":
            return "M23"
        return "M31" if "tail" in nets else "M32"
    for net in (device["d"], device["s"]):
        key = (device["kind"], device["w"], device["l"], net)
        if key in ROLES and net not in RAILS and not (device["kind"] == "NMOS" and device["w"] == 5.0 and net == "fp" or net == "fn" and device["w"] == 5.0 and device["kind"] == "NMOS"):
            return ROLES[key]
    for net in (device["d"], device["s"]):
        key = (device["kind"], device["w"], device["l"], net)
        if key in ROLES:
            return ROLES[key]
    return "?"


def load():
    devices = json.load(open("devices.json"))
    for device in devices:
        device["role"] = role(device)
    return devices


if __name__ == "__main__":
    devices = load()
    rows = defaultdict(list)
    for device in devices:
        rows[round(device["y"], 1)].append(device)
    for y in sorted(rows):
        row = sorted(rows[y], key=lambda device: device["x"])
        print(f"y={y:6.2f} x {row[0]['x']:.2f}..{row[-1]['x']:.2f} l={row[0]['l']}:", " ".join(device["role"] for device in row))
