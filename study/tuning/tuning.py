#!/usr/bin/env python3
"""Tuning range of a CCCDTA netlist: alpha, headroom, gm, Rp and bw_n over IB1 and IB2,
one ngspice run per corner, each in a folder of its own."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

CORNERS = {
    "tt": ("tt", 27),
    "ss": ("ss", 27),
    "ff": ("ff", 27),
    "sf": ("sf", 27),
    "fs": ("fs", 27),
    "tt_cold": ("tt", -40),
    "tt_hot": ("tt", 125),
    "ff_hot": ("ff", 125),
    "sf_hot": ("sf", 125),
    "ss_cold": ("ss", -40),
}
POINTS = [2.5e-6, 5e-6, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6]
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
KIT_FET = re.compile(r"sky130_fd_pr__([np])fet_01v8$")
ROW = re.compile(r"^row (\S+) (.*)$")


class StudyError(Exception):
    pass


def transistors(netlist):
    """Kit transistors of subcircuit cccdta that are not dummies: (name, model, d, g, s)."""
    found = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "cccdta"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        if not KIT_FET.match(words[5]):
            continue
        d, g, s = words[1:4]
        if d == s:
            continue
        found.append((words[0].lower(), words[5], d, g, s))
    if not found:
        raise StudyError(f"{netlist} holds no kit transistor in cccdta")
    return found


def margin_lines(devices, tag):
    """Least Vds beyond Vdsat over the devices, in mV, and which device, as one row."""
    lines = ["let mmin = 1e9", "set mdev = none"]
    for name, model, *_ in devices:
        probe = f"@m.xdut.{name}.m{model}"
        lines += [
            f"let mm = 1000*(abs({probe}[vds]) - abs({probe}[vdsat]))",
            "if mm < mmin",
            "let mmin = mm",
            f"set mdev = {name}",
            "end",
        ]
    lines.append(f'echo "row {tag} $&mmin $mdev"')
    return lines


def header(title, netlist, section, temperature, library):
    """Title, kit section, netlist, temperature, supplies and bias sources."""
    return [
        f"* {title}",
        f".lib {library} {section}",
        f".include {Path(netlist).resolve()}",
        f".temp {temperature}",
        "Vdd vdd 0 1.8",
        "Vref vref 0 0.9",
        "Iib1 vdd ib1 20u",
        "Iib2 vdd ib2 20u",
    ]


def deck(netlist, section, temperature, points, library):
    devices = transistors(netlist)
    lines = header("CCCDTA tuning range", netlist, section, temperature, library) + [
        "Iip 0 p dc 0 ac 0",
        "Iin 0 n dc 0 ac 0",
        "Vzm z zl 0",
        "Rzl zl vref 1k",
        "Vxm x vref 0",
        "Xdut p n z x vref ib1 ib2 vdd 0 cccdta",
        ".control",
    ]
    for which in ("ib1", "ib2"):
        for value in points:
            other = "ib2" if which == "ib1" else "ib1"
            ib1 = value if which == "ib1" else 20e-6
            chord = min(ib1 / 2, 10e-6)
            tag = f"{which}_{value * 1e6:g}"
            lines += [
                f"alter iib{which[-1]} dc = {value}",
                f"alter iib{other[-1]} dc = 20u",
                f"set chord = {chord}",
                "op",
                "let iz0v = i(vzm)",
                'set iz0 = "$&iz0v"',
                f'echo "row {tag} iz0 $iz0"',
                "let idd = -i(vdd)",
                f'echo "row {tag} idd $&idd"',
                f'echo "row {tag} nodes $&v(p) $&v(n) $&v(xdut.fp) $&v(xdut.fn) $&v(xdut.md) $&v(xdut.vcn) $&v(xdut.vcp) $&v(xdut.gpb) $&v(xdut.od) $&v(xdut.tail)"',
            ]
            lines += margin_lines(devices, f"{tag} margin0")
            for source, sign, name in (("iip", "", "ap"), ("iin", "-", "an")):
                for fraction in (0.25, 0.5, 0.75, 1.0, -0.25, -0.5, -0.75, -1.0):
                    lines += [
                        f"alter {source} dc = {fraction * chord}",
                        "op",
                        f"let a = {sign}(i(vzm) - $iz0) / {fraction * chord}",
                        f'echo "row {tag} {name} $&a"',
                    ]
                    if abs(fraction) == 1.0:
                        lines += margin_lines(devices, f"{tag} margin_{name}{fraction:+g}")
                lines.append(f"alter {source} dc = 0")
            # Rp at 1 kHz and bw_n
            lines += [
                "op",
                "alter iip acmag = 1",
                "ac lin 1 1k 1k",
                "let rp = mag(v(p))",
                f'echo "row {tag} rp $&rp"',
                "alter iip acmag = 0",
                "alter iin acmag = 1",
                "ac dec 20 1k 10g",
                "let g = db(i(vzm))",
                "meas ac low find g at=1k",
                "let target = low - 3.0103",
                "meas ac bw when g=target fall=1",
                f'echo "row {tag} bw_n $&bw"',
                "alter iin acmag = 0",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gm_deck(netlist, section, temperature, points, library):
    lines = header("CCCDTA gm against IB2", netlist, section, temperature, library) + [
        "Vz z zs 0",
        "Vzs zs vref 0",
        "Vxm x vref 0",
        "Xdut p n z x vref ib1 ib2 vdd 0 cccdta",
        ".control",
    ]
    for value in points:
        lines += [
            f"alter iib2 dc = {value}",
            "alter vzs dc = -1m",
            "op",
            "let belowv = i(vxm)",
            'set below = "$&belowv"',
            "alter vzs dc = 1m",
            "op",
            "let gm = (i(vxm) - $below) / 2m * 1000",
            f'echo "row ib2_{value * 1e6:g} gm $&gm"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(job):
    netlist, corner, out, points = job
    section, temperature = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    rows = {}
    for kind, make in (("tune", deck), ("gm", gm_deck)):
        folder = Path(out) / corner / kind
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(make(netlist, section, temperature, points, library))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "out.txt").write_text(result.stdout + result.stderr)
        for line in result.stdout.splitlines():
            match = ROW.match(line.strip())
            if not match:
                continue
            tag, rest = match.groups()
            words = rest.split()
            rows.setdefault(tag, {}).setdefault(words[0], []).append(words[1:])
    return corner, rows


def summarise(corner, rows):
    out = []
    for tag, data in rows.items():
        def num(key):
            return [float(w[0]) for w in data.get(key, [])]
        ap, an = num("ap"), num("an")
        margins = []
        for key, values in data.items():
            if key.startswith("margin"):
                for w in values:
                    margins.append((float(w[0]), w[1], key))
        least = min(margins) if margins else (float("nan"), "?", "?")
        out.append({
            "corner": corner, "tag": tag,
            "ap_min": min(ap) if ap else None, "ap_max": max(ap) if ap else None,
            "an_min": min(an) if an else None, "an_max": max(an) if an else None,
            "margin": least[0], "margin_dev": least[1], "margin_at": least[2],
            "rp": num("rp")[0] if num("rp") else None,
            "bw_n": num("bw_n")[0] / 1e6 if num("bw_n") else None,
            "gm": num("gm")[0] if num("gm") else None,
            "iz0": num("iz0")[0] * 1e6 if num("iz0") else None,
            "idd": num("idd")[0] * 1e6 if num("idd") else None,
            "nodes": data.get("nodes", [[]])[0],
        })
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", required=True)
    parser.add_argument("--points", default="2.5,5,10,20,30,40,50")
    args = parser.parse_args()
    points = [float(p) * 1e-6 for p in args.points.split(",")]
    jobs = [(args.netlist, c, args.out, points) for c in args.corners.split(",")]
    table = []
    with ProcessPoolExecutor(args.workers) as pool:
        for corner, rows in pool.map(run, jobs):
            table += summarise(corner, rows)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "results.json").write_text(json.dumps(table, indent=1))
    print(f"{'corner':8} {'point':9} {'ap_min':>7} {'ap_max':>7} {'an_min':>7} {'an_max':>7} {'margin':>7} {'dev':10} {'rp':>7} {'bw_n':>6} {'gm':>6} {'iz0':>6}")
    for r in table:
        def f(v, fmt):
            return format(v, fmt) if isinstance(v, float) else "    -"
        print(f"{r['corner']:8} {r['tag']:9} {f(r['ap_min'], '7.4f')} {f(r['ap_max'], '7.4f')} {f(r['an_min'], '7.4f')} {f(r['an_max'], '7.4f')} {f(r['margin'], '7.1f')} {r['margin_dev']:10} {f(r['rp'], '7.0f')} {f(r['bw_n'], '6.1f')} {f(r['gm'], '6.3f')} {f(r['iz0'], '6.2f')}")


if __name__ == "__main__":
    sys.exit(main())
