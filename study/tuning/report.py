#!/usr/bin/env python3
"""Tables of the tuning-range study from the results of tuning.py, in reStructuredText."""

import argparse
import json
import math
import sys
from pathlib import Path

ORDER = ["tt", "ss", "ff", "sf", "fs", "tt_cold", "tt_hot", "ff_hot", "sf_hot", "ss_cold"]
NAMES = {
    "tt": "tt 27 C", "ss": "ss 27 C", "ff": "ff 27 C", "sf": "sf 27 C", "fs": "fs 27 C",
    "tt_cold": "tt -40 C", "tt_hot": "tt 125 C", "ff_hot": "ff 125 C", "sf_hot": "sf 125 C",
    "ss_cold": "ss -40 C",
}
ALPHA = (0.95, 1.05)
MARGIN_MV = 50.0
BANDWIDTH_MHZ = 50.0


class ReportError(Exception):
    pass


def number(row, key):
    value = row.get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{row.get('corner')} {row.get('tag')}: {key} is missing or not a number")
    return float(value)


def sweep(rows, corner, which):
    points = []
    for row in rows:
        if row.get("corner") != corner or not str(row.get("tag", "")).startswith(which + "_"):
            continue
        points.append((float(row["tag"].split("_", 1)[1]), row))
    if not points:
        raise ReportError(f"no {which} sweep at {corner}")
    return sorted(points, key=lambda p: p[0])


def alpha_range(row):
    return min(number(row, "ap_min"), number(row, "an_min")), max(number(row, "ap_max"), number(row, "an_max"))


def highest_held(points, holds):
    """Highest current up to which every point from the lowest one holds, or None."""
    best = None
    for current, row in points:
        if not holds(row):
            break
        best = current
    return best


def least_bandwidth_current(points):
    """IB1 at which bw_n first reaches the limit, interpolated in the logarithm of the current."""
    bandwidths = [(current, number(row, "bw_n")) for current, row in points]
    previous = None
    for current, bandwidth in bandwidths:
        if bandwidth >= BANDWIDTH_MHZ:
            if previous is None:
                return current
            low_current, low_bandwidth = previous
            fraction = (BANDWIDTH_MHZ - low_bandwidth) / (bandwidth - low_bandwidth)
            return math.exp(math.log(low_current) + fraction * (math.log(current) - math.log(low_current)))
        previous = (current, bandwidth)
    return None


def corner_table(rows, names):
    lines = [
        "==========  =============  ===============  ====================  ============  ==============  =========",
        "corner      alpha least    alpha greatest   least margin mV (at)  50 mV up to   bw_n 50 MHz     gm rises",
        "                                                                  IB1 uA        from IB1 uA",
        "==========  =============  ===============  ====================  ============  ==============  =========",
    ]
    corners = [c for c in ORDER if any(r.get("corner") == c for r in rows)]
    if not corners:
        raise ReportError("no corner in the results")
    for corner in corners:
        ib1 = sweep(rows, corner, "ib1")
        ib2 = sweep(rows, corner, "ib2")
        every = ib1 + ib2
        least = min(alpha_range(r)[0] for _, r in every)
        greatest = max(alpha_range(r)[1] for _, r in every)
        worst_current, worst_row = min(every, key=lambda p: number(p[1], "margin"))
        which = "IB1" if any(worst_row is r for _, r in ib1) else "IB2"
        device = names.get(worst_row.get("margin_dev"), worst_row.get("margin_dev"))
        held = highest_held(ib1, lambda r: number(r, "margin") >= MARGIN_MV)
        floor = least_bandwidth_current(ib1)
        gains = [number(r, "gm") for _, r in ib2]
        rises = all(b > a for a, b in zip(gains, gains[1:]))
        at = f"{number(worst_row, 'margin'):.0f} {device}, {which} {worst_current:g}"
        held_text = "none" if held is None else f"{held:g}"
        floor_text = "never" if floor is None else f"{floor:.1f}"
        lines.append(
            f"{NAMES[corner]:10}  {least:<13.4f}  {greatest:<15.4f}  {at:<20}  "
            f"{held_text:<12}  {floor_text:<14}  {'yes' if rises else 'no':<9}"
        )
    lines.append(lines[0])
    return "\n".join(lines) + "\n"


def fingers(netlist):
    """Kit transistors of a netlist: instance name, model, drain, gate and source."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].upper().startswith("X") and "fet_01v8" in words[5]:
            found.append((words[0].lower(), words[5], words[1], words[2], words[3]))
    return found


def device_names(netlist, record=None):
    """Instance name to the device of the netlist of record with the same model, gate and channel nets."""
    devices = {}
    for name, model, drain, gate, source in fingers(record or netlist):
        if name.startswith("xm") and "_" in name:
            devices[(model, gate, frozenset((drain, source)))] = name[1:].split("_")[0].upper()
    names = {}
    for name, model, drain, gate, source in fingers(netlist):
        names[name] = devices.get((model, gate, frozenset((drain, source))), f"{name} ({drain}/{gate}/{source})")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results")
    parser.add_argument("netlist")
    parser.add_argument("--record", help="netlist of record that names the devices of an extracted netlist")
    args = parser.parse_args(argv)
    try:
        rows = json.loads(Path(args.results).read_text())
        if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
            raise ReportError(f"{args.results} is not a list of rows")
        print(corner_table(rows, device_names(args.netlist, args.record)), end="")
    except (OSError, ValueError, KeyError, ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
