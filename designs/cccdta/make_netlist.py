#!/usr/bin/env python3
"""Type out the CCCDTA netlist from its device table, one kit instance per finger."""

import argparse
import sys
import tomllib
from pathlib import Path

KIT = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# Diffusion between two gates and beyond the outer gates of a strip, as the
# library draws them (src/prims/mos.rs), in um
INNER_SD = 0.28
END_SD = 0.265


class TableError(Exception):
    pass


def load(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None

    for key in ("subckt", "ports", "device"):
        if key not in table:
            raise TableError(f"{path}: '{key}' is missing")
    return table


def junctions(w, fingers):
    """Drain and source area and perimeter of one finger of a strip.

    Inner regions are shared by two fingers, so a finger takes half of each,
    and the two end regions are spread over all fingers.
    """
    length = (INNER_SD * (fingers - 1) + 2 * END_SD) / (2 * fingers)
    area = w * length
    perimeter = 2 * length + w
    return area, perimeter


def number(value):
    return f"{value:.6g}"


def instance_lines(name, device):
    for key in ("kind", "d", "g", "s", "b", "w", "l", "nf"):
        if key not in device:
            raise TableError(f"device {name}: '{key}' is missing")
    if device["kind"] not in KIT:
        raise TableError(f"device {name}: kind '{device['kind']}' is not nfet or pfet")

    w, l, fingers = device["w"], device["l"], device["nf"]
    if not (w > 0 and l > 0 and isinstance(fingers, int) and fingers > 0):
        raise TableError(f"device {name}: w, l and nf must be positive")

    area, perimeter = junctions(w, fingers)
    gate = device.get("gate_net", device["g"])
    nodes = f"{device['d']} {gate} {device['s']} {device['b']}"
    sizes = (
        f"w={number(w)} l={number(l)} ad={number(area)} as={number(area)} "
        f"pd={number(perimeter)} ps={number(perimeter)}"
    )
    for finger in range(fingers):
        yield f"X{name}_{finger} {nodes} {KIT[device['kind']]} {sizes}"


def netlist(table, probes=False):
    lines = [f"* {table.get('title', table['subckt'])}"]
    lines.append(f"* Written by designs/cccdta/make_netlist.py from its device table; do not edit")
    lines.append(f".subckt {table['subckt']} {table['ports']}")

    for name, device in table["device"].items():
        if "role" in device:
            lines.append(f"* {name}: {device['role']}")
        if probes:
            # a 0 V source in series with the gates moves the device's threshold
            device = dict(device, gate_net=f"gprobe_{name.lower()}")
            lines.append(f"Vprobe_{name.lower()} {device['g']} gprobe_{name.lower()} 0")
        lines.extend(instance_lines(name, device))

    for number_, reason in table.get("unused", {}).items():
        lines.append(f"* {number_} is not used: {reason}")
    lines.append(f".ends {table['subckt']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--probes", action="store_true", help="add a 0 V source at every device's gate")
    args = parser.parse_args(argv)

    try:
        text = netlist(load(args.table), args.probes)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
