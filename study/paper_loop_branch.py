#!/usr/bin/env python3
"""Branch current and source and sink margins of the paper's input loop at the specification's corners."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import cccdta_study as study

SPEC_CORNERS = ["tt", "ss", "ff", "sf", "fs", "tt_cold", "tt_hot"]
BRANCH = ["M14", "M1", "M4", "M8"]
OUTPUTS = ["M2", "M5", "M3", "M6"]
NODES = ["gn", "mid", "gp"]


def deck(netlist, table, section, temp):
    lines = [
        "* CCCDTA study, input loop branch",
        f".lib {study.kit_library()} {section}",
        f".include {netlist}",
        f".temp {temp}",
        "Vdd vdd 0 1.8",
        "Vref vref 0 0.9",
        study.bias("a"),
        "Iip 0 p dc 0",
        "Iin 0 n dc 0",
        "Rzl z vref 1k",
        "Vxm x vref 0",
        study.block("a", ["p", "n", "z", "x", "vref", "ib1a", "ib2a", "vdd", "0"]),
        ".control",
        "op",
    ]
    for name in BRANCH + OUTPUTS:
        device = table["device"][name]
        probe = study.instance("xa", name, device["kind"])
        lines.append(f"let i_ = 1e6*{device['nf']}*abs({probe}[id])")
        lines.append(f"echo id.{name} = $&i_")
    lines += study.margin_lines("xa", {"device": {n: table["device"][n] for n in BRANCH + OUTPUTS}}, "hr")
    for node in NODES + ["p", "n"]:
        path = node if node in ("p", "n") else f"xa.{node}"
        lines += [f"let v_ = v({path})", f"echo v.{node} = $&v_"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def job(args):
    candidate, corner, build = args
    table = study.make_netlist.load(candidate)
    for name in BRANCH + OUTPUTS:
        if name not in table["device"]:
            raise study.StudyError(f"{candidate}: device {name} of the loop is missing")
    folder = build / f"branch_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cccdta.spice"
    netlist.write_text(study.make_netlist.netlist(table))
    section, temp = study.CORNERS[corner]
    figures = study.run_deck(deck(netlist, table, section, temp), folder)
    expected = [f"id.{n}" for n in BRANCH + OUTPUTS] + [f"hr.{n}" for n in BRANCH + OUTPUTS]
    missing = [key for key in expected if key not in figures]
    if missing:
        raise study.StudyError(f"{folder}: no figure for {', '.join(missing)}")
    return corner, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidate")
    parser.add_argument("--corners", default=",".join(SPEC_CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    candidate = Path(args.candidate).resolve()
    build = Path(args.out) if args.out else study.ROOT / "build" / "study" / f"{candidate.stem}_branch"
    build = build.resolve()
    jobs = [(candidate, corner, build) for corner in args.corners.split(",")]
    for _, corner, _ in jobs:
        if corner not in study.CORNERS:
            raise study.StudyError(f"unknown corner {corner}")
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(job, jobs))
    (build / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True))
    print(f"wrote {build / 'results.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
