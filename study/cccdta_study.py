#!/usr/bin/env python3
"""Topology study of the CCCDTA: standalone and chained figures of a
candidate netlist at the specification's corners, one ngspice run per
corner and case, each in a folder of its own."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "designs" / "cccdta"))
import make_netlist  # noqa: E402

CORNERS = {
    "tt": ("tt", 27),
    "ss": ("ss", 27),
    "ff": ("ff", 27),
    "sf": ("sf", 27),
    "fs": ("fs", 27),
    "tt_cold": ("tt", -40),
    "tt_hot": ("tt", 125),
    "ss_cold": ("ss", -40),
}

# Kit mismatch of Vth, mV um (models_global.spice of the kit)
AVT = {"nfet": 3.356, "pfet": 5.856}
KIT_MODEL = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RESULT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
IB1 = 20e-6
IB2 = 20e-6
CHORDS = [2.5e-6, 5e-6, 7.5e-6, 10e-6]
HEADROOM_POINTS = [("p", 0.0), ("p", 10e-6), ("p", -10e-6), ("n", 10e-6), ("n", -10e-6)]


class StudyError(Exception):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    return path


def instance(path, name, kind, finger=0):
    return f"@m.{path}.x{name.lower()}_{finger}.m{KIT_MODEL[kind]}"


def block(name, pins):
    return f"X{name} {' '.join(pins)} cccdta"


def bias(name):
    return (
        f"Iib1{name} vdd ib1{name} {IB1}\n"
        f"Iib2{name} vdd ib2{name} {IB2}\n"
    )


def pole_node(node):
    """A port of the block is a node of the testbench, any other node is inside xa."""
    return node if node in ("p", "n", "z", "x") else f"xa.{node}"


def margin_lines(path, table, tag):
    """Vds beyond Vdsat of finger 0 of every device, printed in mV."""
    lines = []
    for name, device in table["device"].items():
        probe = instance(path, name, device["kind"])
        lines.append(f"let vds_ = abs({probe}[vds])")
        lines.append(f"let vdsat_ = abs({probe}[vdsat])")
        lines.append(f"let m_ = 1000*(vds_ - vdsat_)")
        lines.append(f"echo {tag}.{name} = $&m_")
    return lines


def header(title, netlist, section, temp, seed):
    """Title, kit section, netlist, temperature, mismatch seed and supplies."""
    lines = [f"* {title}", f".lib {kit_library()} {section}", f".include {netlist}", f".temp {temp}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + ["Vdd vdd 0 1.8", "Vref vref 0 0.9"]


def bandwidth_lines(source, response, tag):
    """-3 dB frequency of a response to a unit AC current from a source."""
    return [
        f"alter {source} acmag = 1",
        "ac dec 40 1k 10g",
        f"let gain_db = db({response})",
        "meas ac low find gain_db at=1k",
        "let target = low - 3.0103",
        "meas ac bw when gain_db=target fall=1",
        f"echo {tag} = $&bw",
    ]


def probe_lines(table, current):
    """Iz in uA at rest and with each device's gate probe moved by 1 mV, for the budget."""
    lines = ["op", f"let s_ = 1e6*{current}", "echo sens0 = $&s_"]
    for name in table["device"]:
        probe = f"vprobe_{name.lower()}"
        lines += [
            f"alter v.xa.{probe} dc = 1m",
            "op",
            f"let s_ = 1e6*{current}",
            f"echo sens.{name} = $&s_",
            f"alter v.xa.{probe} dc = 0",
        ]
    return lines


def standalone_deck(netlist, table, section, temp, seed=None, probes=False):
    """One block, z into 1 kOhm to vref, x held at vref."""
    lines = header("CCCDTA study, standalone", netlist, section, temp, seed) + [
        bias("a"),
        "Iip 0 p dc 0",
        "Iin 0 n dc 0",
        "Vzm z zl 0",
        "Rzl zl vref 1k",
        "Vxm x vref 0",
        block("a", ["p", "n", "z", "x", "vref", "ib1a", "ib2a", "vdd", "0"]),
    ]
    poles = [] if seed is not None else table.get("pole_nodes", [])
    for node in poles:
        lines.append(f"Iac_{node} 0 {pole_node(node)} dc 0 ac 0")
    lines.append(".control")
    control = []
    if seed is not None:
        control += ["op", "let iz = 1e6*i(vzm)", "echo iz0 = $&iz"]
        for terminal, source in (("p", "iip"), ("n", "iin")):
            for sign, value in (("pos", 10e-6), ("neg", -10e-6)):
                control += [
                    f"alter {source} dc = {value}",
                    "op",
                    "let iz = 1e6*i(vzm)",
                    f"echo dc.{terminal}.{sign}10 = $&iz",
                ]
            control.append(f"alter {source} dc = 0")
        control += [".endc", ".end"]
        return "\n".join(lines + control) + "\n"

    control += [
        "op",
        "let iz = 1e6*i(vzm)",
        "echo iz0 = $&iz",
        "let vpq = v(p)",
        "echo vp = $&vpq",
        "let vnq = v(n)",
        "echo vn = $&vnq",
        "let idd = -1e6*i(vdd)",
        "echo idd = $&idd",
    ]
    for node in table.get("report_nodes", []):
        control += [f"let v_ = v(xa.{node})", f"echo node.{node} = $&v_"]

    # headroom at zero and full input
    for terminal, current in HEADROOM_POINTS:
        source = "iip" if terminal == "p" else "iin"
        tag = f"hr_{terminal}{'+' if current > 0 else '-' if current < 0 else '0'}"
        tag = tag.replace("+", "pos").replace("-", "neg")
        control.append(f"alter {source} dc = {current}")
        control.append("op")
        control += margin_lines("xa", table, tag)
        control.append(f"alter {source} dc = 0")

    # chord gains
    for terminal, source in (("p", "iip"), ("n", "iin")):
        for current in CHORDS + [20e-6]:
            for sign, value in (("pos", current), ("neg", -current)):
                control += [
                    f"alter {source} dc = {value}",
                    "op",
                    "let iz = 1e6*i(vzm)",
                    f"echo dc.{terminal}.{sign}{current * 1e6:g} = $&iz",
                ]
            control.append(f"alter {source} dc = 0")

    # transconductance through the block's own z, about 1 mV around vref
    for value in (-1e-6, 1e-6):
        control += [
            f"alter iip dc = {value}",
            "op",
            "let ix = i(vxm)",
            "let vz = v(z)",
            f"echo gm.ix{'pos' if value > 0 else 'neg'} = $&ix",
            f"echo gm.vz{'pos' if value > 0 else 'neg'} = $&vz",
        ]
    control.append("alter iip dc = 0")

    # small-signal responses
    for terminal, source in (("p", "iip"), ("n", "iin")):
        control += bandwidth_lines(source, "i(vzm)", f"ac.bw_{terminal}") + [
            "let gain = abs(i(vzm))",
            f"let rin = abs(v({terminal}))",
            f"meas ac r_{terminal} find rin at=1k",
            f"echo rin.r{terminal} = $&r_{terminal}",
            "let peak_ = vecmax(gain)",
            "let g0_ = gain[0]",
            "let pk_ = peak_/g0_",
            f"echo ac.peak_{terminal} = $&pk_",
            f"alter {source} ac = 0",
            "destroy all",
        ]

    # pole of each node: -3 dB of its impedance to ground
    for node in poles:
        control += bandwidth_lines(f"iac_{node}", f"v({pole_node(node)})", f"pole.{node}") + [
            f"alter iac_{node} acmag = 0",
            "destroy all",
        ]

    if probes:
        control += probe_lines(table, "i(vzm)")

    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def chain_deck(netlist, table, section, temp, into, probes=False, seed=None):
    """Block a drives block b: z into p or n of b, or x into p of b."""
    lines = header(f"CCCDTA study, chain into {into}", netlist, section, temp, seed) + [
        bias("a"),
        bias("b"),
        "Iip 0 pa dc 0",
        "Vzmb zb zlb 0",
        "Rzlb zlb vref 1k",
        "Vxmb xb vref 0",
    ]
    if into in ("p", "n"):
        # z of a into p or n of b, x of a at vref, the other input of b open
        other = "n" if into == "p" else "p"
        lines += [
            "Vza za link 0",
            "Vxma xa vref 0",
            block("a", ["pa", "na", "za", "xa", "vref", "ib1a", "ib2a", "vdd", "0"]),
            block("b", ["link" if into == "p" else "pb", "link" if into == "n" else "nb",
                        "zb", "xb", "vref", "ib1b", "ib2b", "vdd", "0"]),
        ]
        pins_b_open = f"{other}b"
        lines.append(f"Iopen 0 {pins_b_open} dc 0")
        lines.append("Iin 0 na dc 0")
    else:
        # x of a into p of b, z of a through 1 kOhm to vref
        lines += [
            "Vza za zla 0",
            "Rzla zla vref 1k",
            "Vxa xa link 0",
            block("a", ["pa", "na", "za", "xa", "vref", "ib1a", "ib2a", "vdd", "0"]),
            block("b", ["link", "nb", "zb", "xb", "vref", "ib1b", "ib2b", "vdd", "0"]),
            "Iin 0 na dc 0",
            "Iopen 0 nb dc 0",
        ]
    lines.append(".control")
    control = [
        "op",
        "let vlink = v(link)",
        "echo vlink = $&vlink",
        "let iza = 1e6*i(vza)",
        "echo iz0a = $&iza",
        "let izb = 1e6*i(vzmb)",
        "echo iz0b = $&izb",
    ]
    for terminal, current in (("p", 0.0), ("p", 10e-6), ("p", -10e-6), ("n", 10e-6), ("n", -10e-6)):
        if seed is not None:
            break
        source = "iip" if terminal == "p" else "iin"
        tag = f"hr_{terminal}" + ("0" if current == 0 else "pos" if current > 0 else "neg")
        control += [f"alter {source} dc = {current}", "op"]
        control += margin_lines("xa", table, tag)
        control.append(f"alter {source} dc = 0")

    if into in ("p", "n"):
        # gains of block a with its z held at the input of block b, and of the chain
        for source in ("iip", "iin"):
            for value in (-10e-6, 10e-6):
                tag = f"{source[2]}{'pos' if value > 0 else 'neg'}"
                control += [
                    f"alter {source} dc = {value}",
                    "op",
                    "let izb = 1e6*i(vzmb)",
                    f"echo chain.izb.{tag} = $&izb",
                    "let iza = 1e6*i(vza)",
                    f"echo chain.iza.{tag} = $&iza",
                ]
            control.append(f"alter {source} dc = 0")
        if seed is not None:
            control += [".endc", ".end"]
            return "\n".join(lines + control) + "\n"
        control += ["alter iip dc = 0"] + bandwidth_lines("iip", "i(vzmb)", "chain.bw") + [
            "alter iip ac = 0",
            "destroy all",
        ]
        if probes:
            control += probe_lines(table, "i(vza)")
    else:
        for value in (-1e-6, 1e-6):
            control += [
                f"alter iip dc = {value}",
                "op",
                "let ix = i(vxa)",
                "let vz = v(za)",
                f"echo gm.ix{'pos' if value > 0 else 'neg'} = $&ix",
                f"echo gm.vz{'pos' if value > 0 else 'neg'} = $&vz",
            ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_deck(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800
    )
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed in {folder} (exit {result.returncode})")
    figures = {}
    for line in result.stderr.splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE):
            raise StudyError(f"ngspice error in {folder}: {line.strip()}")
    for line in result.stdout.splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE):
            raise StudyError(f"ngspice error in {folder}: {line.strip()}")
        match = RESULT.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"{folder}: '{line.strip()}' is not a number") from None
    return figures


class Figures(dict):
    """A run's printed figures, where a missing one is an error and never a zero."""

    def __missing__(self, key):
        raise StudyError(f"figure '{key}' was not printed")


def summarize(figures, table):
    figures = Figures(figures)
    out = {}
    for key in ("iz0", "vp", "vn", "idd"):
        out[key] = figures[key]
    for terminal, sign in (("p", 1), ("n", -1)):
        chords = []
        for current in CHORDS:
            up = figures[f"dc.{terminal}.pos{current * 1e6:g}"]
            down = figures[f"dc.{terminal}.neg{current * 1e6:g}"]
            chords.append(sign * (up - down) / (2 * current * 1e6))
        out[f"alpha_{terminal}"] = chords[-1]
        out[f"alpha_{terminal}_chords"] = chords
        up = figures[f"dc.{terminal}.pos20"]
        down = figures[f"dc.{terminal}.neg20"]
        out[f"alpha_{terminal}_20"] = sign * (up - down) / 40
        out[f"rin_{terminal}"] = figures[f"rin.r{terminal}"] / 1e3
        out[f"bw_{terminal}"] = figures[f"ac.bw_{terminal}"] / 1e6
        out[f"peak_{terminal}"] = figures[f"ac.peak_{terminal}"]
    out["gm"] = 1e3 * (figures["gm.ixpos"] - figures["gm.ixneg"]) / (figures["gm.vzpos"] - figures["gm.vzneg"])
    margins = {k: v for k, v in figures.items() if k.startswith("hr_")}
    worst = min(margins, key=margins.get)
    out["hr_min"] = margins[worst]
    out["hr_worst"] = worst
    out["margins"] = margins
    out["nodes"] = {k[5:]: v for k, v in figures.items() if k.startswith("node.")}
    out["poles"] = {k[5:]: v / 1e6 for k, v in figures.items() if k.startswith("pole.")}
    sens = {k[5:]: v - figures["sens0"] for k, v in figures.items() if k.startswith("sens.")}
    if sens:
        out["budget"] = budget(sens, table)
    return out


def budget(sens, table):
    if not sens:
        raise StudyError("no probe slopes were printed")
    rows = []
    total = 0.0
    for name, slope in sens.items():
        device = table["device"][name]
        area = device["w"] * device["l"] * device["nf"]
        sigma_vth = AVT[device["kind"]] / math.sqrt(area)
        sigma = abs(slope) * sigma_vth
        total += sigma ** 2
        rows.append({"device": name, "area": area, "sigma_vth_mv": sigma_vth,
                     "slope_ua_per_mv": slope, "sigma_ua": sigma})
    rows.sort(key=lambda row: -row["sigma_ua"])
    return {"rows": rows, "sigma_ua": math.sqrt(total)}


def job(args):
    kind, candidate, corner, build, probes, seed = args
    table = make_netlist.load(candidate)
    folder = build / (f"{kind}_{corner}" if seed is None else f"{kind}_{corner}_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cccdta.spice"
    netlist.write_text(make_netlist.netlist(table, probes=probes))
    section, temp = CORNERS[corner]
    if seed is not None:
        if kind == "mc_single":
            text = standalone_deck(netlist, table, section + "_mm", temp, seed=seed)
        else:
            text = chain_deck(netlist, table, section + "_mm", temp, kind.split("_")[-1], seed=seed)
        return kind, corner, seed, run_deck(text, folder)
    if kind == "single":
        text = standalone_deck(netlist, table, section, temp, probes=probes)
        return kind, corner, None, summarize(run_deck(text, folder), table)
    into = kind.split("_")[1]
    figures = run_deck(chain_deck(netlist, table, section, temp, into, probes=probes), folder)
    return kind, corner, None, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidate", help="device table of the candidate")
    parser.add_argument("--corners", default="tt,ss,ff,sf,fs,tt_cold,tt_hot,ss_cold")
    parser.add_argument("--kinds", default="single,chain_p,chain_n,chain_x")
    parser.add_argument("--mc", type=int, default=0, help="mismatch samples at tt 27 C, seeds 1 to N")
    parser.add_argument("--mc-corner", default="tt")
    parser.add_argument("--mc-kinds", default="single", help="single, chain_p or chain_n")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    candidate = Path(args.candidate).resolve()
    build = Path(args.out) if args.out else ROOT / "build" / "study" / candidate.stem
    build = build.resolve()
    jobs = []
    for corner in args.corners.split(","):
        for kind in args.kinds.split(","):
            if kind:
                jobs.append((kind, candidate, corner, build, True, None))
    for kind in args.mc_kinds.split(","):
        for seed in range(1, args.mc + 1):
            jobs.append((f"mc_{kind}", candidate, args.mc_corner, build, False, seed))

    results = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for kind, corner, seed, figures in pool.map(job, jobs):
            key = f"{kind}:{corner}" if seed is None else f"{kind}:{corner}:{seed}"
            results[key] = figures
    (build / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True))
    print(f"wrote {build / 'results.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
