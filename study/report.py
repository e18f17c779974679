#!/usr/bin/env python3
"""Write the study's figure tables (doc/cccdta_figures.rst) from the driver's results."""

import argparse
import json
import math
import statistics
import sys
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

CORNERS = ["tt", "ss", "ff", "sf", "fs", "tt_cold", "tt_hot", "ss_cold"]
LABEL = {"tt": "tt 27 C", "ss": "ss 27 C", "ff": "ff 27 C", "sf": "sf 27 C", "fs": "fs 27 C",
         "tt_cold": "tt -40 C", "tt_hot": "tt 125 C", "ss_cold": "ss -40 C"}
STAGE = {"M22", "M23", "M24", "M25", "M31", "M32"}
READ_UP = 1.0


class ReportError(Exception):
    pass


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def need(figures, key, where):
    if key not in figures:
        raise ReportError(f"{where}: figure '{key}' is missing")
    return figures[key]


def margins(figures, exclude=()):
    found = {k: v for k, v in figures.items() if k.startswith("hr_") and k.split(".")[1] not in exclude}
    if not found:
        raise ReportError("no headroom figures")
    worst = min(found, key=found.get)
    return found[worst], worst.split(".")[1]


def budget(figures, devices):
    """Offset sigma at z from the probe slopes and the kit's Vth mismatch."""
    avt = {"nfet": 3.356, "pfet": 5.856}
    base = need(figures, "sens0", "budget")
    rows = []
    for name, device in devices.items():
        slope = need(figures, f"sens.{name}", "budget") - base
        area = device["w"] * device["l"] * device["nf"]
        rows.append((name, abs(slope) * avt[device["kind"]] / math.sqrt(area), slope))
    return math.sqrt(sum(row[1] ** 2 for row in rows)), rows


def mc(results, kind):
    samples = [f for key, f in results.items() if key.startswith(kind + ":")]
    if len(samples) < 2:
        raise ReportError(f"fewer than two samples of {kind}")
    if kind == "mc_single":
        iz = [f["iz0"] for f in samples]
        an = [-(f["dc.n.pos10"] - f["dc.n.neg10"]) / 20 for f in samples]
        ap = [(f["dc.p.pos10"] - f["dc.p.neg10"]) / 20 for f in samples]
    else:
        iz = [f["iz0a"] for f in samples]
        an = [-(f["chain.iza.npos"] - f["chain.iza.nneg"]) / 20 for f in samples]
        ap = [(f["chain.iza.ppos"] - f["chain.iza.pneg"]) / 20 for f in samples]
    return {name: (statistics.mean(xs), statistics.stdev(xs), len(xs)) for name, xs in
            (("iz", iz), ("an", an), ("ap", ap))}


def operating(netlist, corner, folder):
    """gm, Id and Cgg of every device at a corner, from the sizing code's runner."""
    from sizing import cccdta, group_fingers, mos_instances, operating_point

    section, temperature = {"tt": ("tt", 27), "tt_cold": ("tt", -40), "ss_cold": ("ss", -40)}[corner]
    instances = {f"xdut.{d.name}": d.kind for d in mos_instances(netlist, "cccdta")}
    point = operating_point(cccdta.TESTBENCH.format(netlist=Path(netlist).resolve()), folder, section,
                            temperature, instances)
    return {name: device.values for name, device in group_fingers(point.devices).items()}


def attempt_row(label, results, mc_results):
    """Worst figures of one candidate over the corners it was run at."""
    singles = {c: results[f"single:{c}"] for c in CORNERS if f"single:{c}" in results}
    if not singles:
        raise ReportError(f"{label}: no standalone run")

    def least(key):
        corner = min(singles, key=lambda c: singles[c][key])
        value = singles[corner][key]
        return f"{value:.1f} ({LABEL[corner]})" if value > 10 else f"{value:.3f} ({LABEL[corner]})"

    rin = [singles[c][k] for c in singles for k in ("rin_p", "rin_n")]
    offset = {c: abs(f["iz0"]) + 3 * f["budget"]["sigma_ua"] for c, f in singles.items() if "budget" in f}
    chained = {}
    for c in singles:
        chain = results.get(f"chain_n:{c}")
        if chain and "sens0" in chain:
            chained[c] = abs(chain["iz0a"]) + 3 * budget_sigma(chain, results["devices"])
    margin = {c: margins({"hr_" + k[3:]: v for k, v in f["margins"].items()}) for c, f in singles.items()}
    worst = min(margin, key=lambda c: margin[c][0])
    chain_margin = {c: margins(results[f"{kind}:{c}"], exclude=STAGE)
                    for kind in ("chain_p", "chain_n") for c in singles if f"{kind}:{c}" in results}
    chain_worst = min(chain_margin, key=lambda c: chain_margin[c][0]) if chain_margin else None
    cells = [label, least("alpha_p"), least("alpha_n"), f"{min(rin):.2f} to {max(rin):.2f}", least("bw_p"),
             least("bw_n"), f"{margin[worst][0]:.0f} {margin[worst][1]} ({LABEL[worst]})",
             f"{chain_margin[chain_worst][0]:.0f} {chain_margin[chain_worst][1]} ({LABEL[chain_worst]})"
             if chain_worst else ""]
    if offset:
        c = max(offset, key=offset.get)
        cells.append(f"{offset[c]:.2f} ({LABEL[c]})")
    else:
        cells.append("")
    if chained:
        c = max(chained, key=chained.get)
        cells.append(f"{chained[c]:.2f} ({LABEL[c]})")
    else:
        cells.append("")
    if mc_results:
        corner = next(key.split(":")[1] for key in mc_results)
        kind = "mc_chain_n" if any(key.startswith("mc_chain_n:") for key in mc_results) else "mc_single"
        mean, sigma, n = mc(mc_results, kind)["iz"]
        load = "chained" if kind == "mc_chain_n" else "standalone"
        cells.append(f"{abs(mean) + 3 * sigma:.2f} ({LABEL[corner]}, {load}, {n})")
    else:
        cells.append("")
    return cells


def budget_sigma(figures, devices):
    return budget(figures, devices)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("study", help="results.json of the corner runs")
    parser.add_argument("--mc", nargs="*", default=[], help="results.json of mismatch runs, one per corner")
    parser.add_argument("--netlist", default=str(ROOT / "designs" / "cccdta" / "cccdta.spice"))
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "report"))
    parser.add_argument("--run", required=True, help="how the results were made, for the document")
    parser.add_argument("--out", default=str(ROOT / "doc" / "cccdta_figures.rst"))
    parser.add_argument("--attempt", nargs=4, action="append", default=[],
                        metavar=("LABEL", "TABLE", "RESULTS", "MC"),
                        help="a recorded attempt: its label, device table, corner results and tt Monte Carlo (or -)")
    args = parser.parse_args(argv)

    devices = tomllib.loads(Path(args.table).read_text())["device"]
    results = json.loads(Path(args.study).read_text())
    text = [
        "CCCDTA figures of the netlist of record",
        "=======================================",
        "",
        f"Generated by study/report.py from {args.run}; do not edit.",
        "",
    ]

    # standalone
    rows = []
    singles = {}
    for corner in CORNERS:
        f = results.get(f"single:{corner}")
        if f is None:
            raise ReportError(f"no standalone run at {corner}")
        sigma = f["budget"]["sigma_ua"]
        margin, device = margins({"hr_" + k[3:]: v for k, v in f["margins"].items()})
        singles[corner] = f
        rows.append([LABEL[corner], f"{f['vp']:.3f}", f"{f['alpha_p']:.4f}", f"{f['alpha_n']:.4f}",
                     f"{f['rin_p']:.2f}", f"{f['rin_n']:.2f}", f"{f['gm']:.3f}", f"{f['bw_p']:.0f}",
                     f"{f['bw_n']:.1f}", f"{f['iz0']:+.3f}", f"{sigma:.3f}", f"{abs(f['iz0']) + 3 * sigma:.2f}",
                     f"{margin:.0f} {device}", f"{f['idd']:.0f}"])
    text += ["Standalone", "----------", "",
             "z into 1 kOhm to vref, x held at vref, IB1 = IB2 = 20 uA. Gains are chords over +-10 uA, bandwidths "
             "the -3 dB points of Iz, the offset sigma is the budget of the kit's Vth mismatch, and the margin is "
             "the least Vds - Vdsat over every device at zero input and at +-10 uA on p and on n.", "",
             table(["corner", "V(p) V", "alpha_p", "alpha_n", "Rp kOhm", "Rn kOhm", "gm mS", "bw_p MHz",
                    "bw_n MHz", "Iz0 uA", "sigma uA", "|Iz0|+3 sigma", "margin mV", "Idd uA"], rows)]

    # chains
    rows = []
    for corner in CORNERS:
        f = singles[corner]
        for into, sign in (("p", 1), ("n", -1)):
            c = results.get(f"chain_{into}:{corner}")
            if c is None:
                raise ReportError(f"no chain into {into} at {corner}")
            gain = sign * (need(c, "chain.izb.ppos", corner) - need(c, "chain.izb.pneg", corner)) / 20
            expected = f["alpha_p"] * (f["alpha_p"] if into == "p" else f["alpha_n"])
            sigma, _ = budget(c, devices)
            an = -(c["chain.iza.npos"] - c["chain.iza.nneg"]) / 20
            margin, device = margins(c, exclude=STAGE)
            rows.append([LABEL[corner], f"z to {into}", f"{c['vlink']:.3f}", f"{gain:.4f}", f"{expected:.4f}",
                         f"{100 * (gain / expected - 1):+.2f}", f"{c['chain.bw'] / 1e6:.0f}", f"{an:.4f}",
                         f"{c['iz0a']:+.3f}", f"{sigma:.3f}", f"{abs(c['iz0a']) + 3 * sigma:.2f}",
                         f"{margin:.0f} {device}"])
        x = results.get(f"chain_x:{corner}")
        if x is None:
            raise ReportError(f"no chain from x at {corner}")
        gm = 1e3 * (x["gm.ixpos"] - x["gm.ixneg"]) / (x["gm.vzpos"] - x["gm.vzneg"])
        margin, device = margins(x)
        rows.append([LABEL[corner], "x to p", f"{x['vlink']:.3f}", f"gm {gm:.3f} mS", "", "", "", "", "", "", "",
                     f"{margin:.0f} {device}"])
    text += ["Chained", "-------", "",
             "Block a's z drives p or n of block b with x of a held at vref, or a's x drives p of b with a's z "
             "through 1 kOhm to vref. The gain is that of the chain from a's p to b's z, against the product of "
             "the standalone gains. alpha_n, Iz0, sigma and the margin are block a's with its z at b's input. "
             "The margin of the z chains leaves out the transconductor, whose output is defined only near vref.", "",
             table(["corner", "chain", "V link V", "gain", "product", "error %", "bw MHz", "alpha_n a",
                    "Iz0 a uA", "sigma uA", "|Iz0|+3 sigma", "margin mV"], rows)]

    # budget tables
    for corner in ("tt", "tt_cold", "ss_cold"):
        values = operating(args.netlist, corner, Path(args.work) / corner)
        for kind in ("single", "chain_n"):
            f = results[f"{kind}:{corner}"]
            if kind == "single":
                sigma, rows_ = f["budget"]["sigma_ua"], [(r["device"], r["sigma_ua"], r["slope_ua_per_mv"])
                                                         for r in f["budget"]["rows"]]
            else:
                sigma, rows_ = budget(f, devices)
            rows_ = sorted(rows_, key=lambda row: -row[1])
            rows = []
            poles = results[f"single:{corner}"]["poles"]
            for name, share, slope in rows_:
                d = devices[name]
                v = values[name]
                node = d["g"] if d["g"] in poles and d["g"] not in ("z",) else d["d"]
                pole = f"{node} {poles[node]:.0f}" if node in poles else ""
                rows.append([name, d["kind"], f"{d['w'] * d['nf']:.2f}", f"{d['l']:.2f}", d["nf"],
                             f"{d['w'] * d['l'] * d['nf']:.1f}", f"{1e6 * abs(v['id']):.1f}",
                             f"{v['gm'] / abs(v['id']):.1f}", f"{slope:+.4f}", f"{share:.4f}",
                             f"{100 * share ** 2 / sigma ** 2:.2f}", pole])
            title = f"Offset budget, {LABEL[corner]}, {'standalone' if kind == 'single' else 'z at the input of a second block'}"
            text += [title, "-" * len(title), "",
                     f"Sigma at z {sigma:.3f} uA. The pole is that of the device's signal node (its gate for "
                     "the mirror and load devices, its drain otherwise), the -3 dB frequency of the node's impedance "
                     "in the standalone run, in MHz.", "",
                     table(["device", "type", "W um", "L um", "fingers", "area um2", "Id uA", "gm/Id 1/V",
                            "dIz/dVth uA/mV", "sigma uA", "share %", "pole MHz"], rows)]

    # mismatch
    rows = []
    for path in args.mc:
        data = json.loads(Path(path).read_text())
        corner = next(key.split(":")[1] for key in data)
        for kind in ("mc_single", "mc_chain_n"):
            if not any(key.startswith(kind + ":") for key in data):
                continue
            stats = mc(data, kind)
            (mi, si, n), (ma, sa, _), _ = stats["iz"], stats["an"], stats["ap"]
            sigma = singles[corner]["budget"]["sigma_ua"] if kind == "mc_single" else budget(
                results[f"chain_n:{corner}"], devices)[0]
            rows.append([LABEL[corner], "standalone" if kind == "mc_single" else "z at b's n", n, f"{mi:+.3f}",
                         f"{si:.3f}", f"{abs(mi) + 3 * si:.2f}", f"{sigma:.3f}", f"{100 * (si / sigma - 1):+.1f}",
                         f"{ma:.4f}", f"{sa:.4f}", f"{ma - 3 * sa:.4f}"])
    if rows:
        text += ["Monte Carlo", "-----------", "",
                 "The kit's mismatch sections (tt_mm, ss_mm), each sample its own ngspice run with .option seed=N, "
                 "seeds 1 to 40. In a chain both blocks draw their own mismatch.", "",
                 table(["corner", "load", "samples", "mean Iz0 uA", "sigma uA", "|mean|+3 sigma", "budget sigma",
                        "MC over budget %", "alpha_n mean", "alpha_n sigma", "alpha_n -3 sigma"], rows)]

    # recorded attempts
    rows = []
    for label, table_path, study, mc_path in args.attempt:
        data = json.loads(Path(study).read_text())
        data["devices"] = tomllib.loads(Path(table_path).read_text())["device"]
        mc_data = json.loads(Path(mc_path).read_text()) if mc_path != "-" else None
        rows.append(attempt_row(label, data, mc_data))
    if rows:
        text += ["Recorded attempts", "-----------------", "",
                 "The worst figure of each attempt over the corners it was run at, with that corner. The offset "
                 "columns are |Iz0| + 3 sigma of the budget standalone and with ``z`` at a second block's ``n``, "
                 "and |mean| + 3 sigma of a 40-sample Monte Carlo (chained where it was run so). The chained margin is block a's "
                 "with its ``z`` at a second block's input, the transconductor left out.", "",
                 table(["attempt", "alpha_p", "alpha_n", "Rin kOhm", "bw_p MHz", "bw_n MHz", "margin mV",
                        "chained margin mV", "offset uA", "chained uA", "Monte Carlo uA"], rows)]

    Path(args.out).write_text("\n".join(text))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, KeyError, OSError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
