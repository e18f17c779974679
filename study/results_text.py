#!/usr/bin/env python3
"""Write one candidate's study figures as plain text from the driver's results."""

import argparse
import json
import math
import statistics
import sys
import time
from pathlib import Path

import cccdta_study as study

# Design margins of the topology study
ALPHA_MIN = 0.98
BW_MIN_MHZ = 55.0
OFFSET_MAX_UA = 1.2
HEADROOM_MIN_MV = 50.0
RIN_KOHM = (1.0, 4.0)
SPEC_CORNERS = ["tt", "ss", "ff", "sf", "fs", "tt_cold", "tt_hot"]

# The transconductor is judged near vref only, so the z chains leave it out
TRANSCONDUCTOR = {"M22", "M23", "M24", "M25", "M31", "M32"}


class ResultsError(Exception):
    pass


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not data:
        raise ResultsError(f"{path}: holds no results")
    return data


def figure(figures, key, where):
    try:
        return figures[key]
    except KeyError:
        raise ResultsError(f"{where}: '{key}' is missing") from None


def least(margins, where, leave_out=()):
    """Smallest Vds - Vdsat and its device, from hr_ figures of one run."""
    rows = {key: value for key, value in margins.items()
            if key.startswith("hr_") and key.split(".", 1)[1] not in leave_out}
    if not rows:
        raise ResultsError(f"{where}: no headroom figures")
    worst = min(rows, key=rows.get)
    return rows[worst], worst.split(".", 1)[1]


def chain_budget(figures, table, where):
    sens0 = figure(figures, "sens0", where)
    sens = {key[5:]: value - sens0 for key, value in figures.items() if key.startswith("sens.")}
    if not sens:
        raise ResultsError(f"{where}: no sensitivity figures")
    return study.budget(sens, table)["sigma_ua"]


def gain(figures, terminal):
    return (figures[f"chain.izb.{terminal}pos"] - figures[f"chain.izb.{terminal}neg"]) / 20.0


def corner_rows(results, table, corners):
    rows = []
    for corner in corners:
        single = figure(results, f"single:{corner}", "results")
        chain_p = figure(results, f"chain_p:{corner}", "results")
        chain_n = figure(results, f"chain_n:{corner}", "results")
        chain_x = figure(results, f"chain_x:{corner}", "results")
        where = f"corner {corner}"
        row = {"corner": corner}
        for key in ("alpha_p", "alpha_n", "rin_p", "rin_n", "gm", "bw_p", "bw_n", "iz0", "vp", "vn", "idd",
                    "hr_min", "hr_worst", "peak_p", "peak_n"):
            row[key] = figure(single, key, where)
        row["budget"] = figure(figure(single, "budget", where), "sigma_ua", where)
        row["iz0a"] = figure(chain_n, "iz0a", where)
        row["vlink"] = figure(chain_n, "vlink", where)
        row["budget_chain"] = chain_budget(chain_n, table, f"{where} chain_n")
        for kind, figures in (("p", chain_p), ("n", chain_n)):
            row[f"hr_chain_{kind}"] = least(figures, f"{where} chain_{kind}", TRANSCONDUCTOR)
            row[f"hr_chain_{kind}_all"] = least(figures, f"{where} chain_{kind}")
        row["hr_chain_x"] = least(chain_x, f"{where} chain_x")
        alpha_p, alpha_n = row["alpha_p"], row["alpha_n"]
        row["chain"] = [
            ("z into p, Ip", gain(chain_p, "p"), alpha_p * alpha_p),
            ("z into p, In", gain(chain_p, "n"), -alpha_n * alpha_p),
            ("z into n, Ip", gain(chain_n, "p"), -alpha_p * alpha_n),
            ("z into n, In", gain(chain_n, "n"), alpha_n * alpha_n),
        ]
        row["chain_bw"] = (figure(chain_p, "chain.bw", where) / 1e6, figure(chain_n, "chain.bw", where) / 1e6)
        ix = figure(chain_x, "gm.ixpos", where) - figure(chain_x, "gm.ixneg", where)
        vz = figure(chain_x, "gm.vzpos", where) - figure(chain_x, "gm.vzneg", where)
        row["gm_chain_x"] = 1e3 * ix / vz
        rows.append(row)
    return rows


def monte_carlo(results):
    samples = {key: value for key, value in results.items() if key.startswith("mc_single:")}
    if len(samples) < 2:
        raise ResultsError("Monte Carlo: fewer than two samples")
    offsets = [figure(value, "iz0", key) for key, value in samples.items()]
    alpha_p = [(figure(v, "dc.p.pos10", k) - figure(v, "dc.p.neg10", k)) / 20.0 for k, v in samples.items()]
    alpha_n = [-(figure(v, "dc.n.pos10", k) - figure(v, "dc.n.neg10", k)) / 20.0 for k, v in samples.items()]
    mean = statistics.fmean(offsets)
    sigma = statistics.stdev(offsets)
    return {
        "samples": len(offsets),
        "mean": mean,
        "sigma": sigma,
        "limit": abs(mean) + 3 * sigma,
        "largest": max(offsets, key=abs),
        "alpha_p": (min(alpha_p), max(alpha_p)),
        "alpha_n": (min(alpha_n), max(alpha_n)),
    }


def misses(rows, mc):
    found = []
    for row in rows:
        corner = row["corner"]
        for key in ("alpha_p", "alpha_n"):
            if row[key] < ALPHA_MIN:
                found.append(f"{key} {row[key]:.4f} at {corner}")
        for key in ("rin_p", "rin_n"):
            if not RIN_KOHM[0] <= row[key] <= RIN_KOHM[1]:
                found.append(f"{key} {row[key]:.3f} kOhm at {corner}")
        if row["hr_min"] < HEADROOM_MIN_MV:
            found.append(f"Vds - Vdsat {row['hr_min']:.0f} mV ({row['hr_worst']}) at {corner}")
        for kind in ("p", "n", "x"):
            value, device = row[f"hr_chain_{kind}"]
            if value < HEADROOM_MIN_MV:
                found.append(f"Vds - Vdsat {value:.0f} mV ({device}) in the chain into {kind} at {corner}")
        for label, measured, product in row["chain"]:
            if abs(measured) < ALPHA_MIN * ALPHA_MIN:
                found.append(f"chain gain {measured:.4f} ({label}) at {corner}")
        standalone = abs(row["iz0"]) + 3 * row["budget"]
        chained = abs(row["iz0a"]) + 3 * row["budget_chain"]
        if standalone > OFFSET_MAX_UA:
            found.append(f"|iz0| + 3 budget sigma {standalone:.3f} uA at {corner}")
        if chained > OFFSET_MAX_UA:
            found.append(f"|iz0a| + 3 budget sigma {chained:.3f} uA chained at {corner}")
        if corner == "tt_hot":
            for key in ("bw_p", "bw_n"):
                if row[key] < BW_MIN_MHZ:
                    found.append(f"{key} {row[key]:.1f} MHz at {corner}")
    if mc["limit"] > OFFSET_MAX_UA:
        found.append(f"Monte Carlo |mean| + 3 sigma {mc['limit']:.3f} uA at tt 27 C")
    return found


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


def branch_lines(branch):
    header = ["corner", "I(M1) uA", "I(M4) uA", "I(M14) uA", "I(M8) uA", "M14 Vds-Vdsat mV",
              "M8 Vds-Vdsat mV", "V(gn)", "V(mid)", "V(gp)", "I(M2), I(M5) uA", "I(M3), I(M6) uA"]
    lines = []
    for corner in SPEC_CORNERS:
        f = figure(branch, corner, "branch results")
        lines.append([
            corner, f"{f['id.M1']:.2f}", f"{f['id.M4']:.2f}", f"{f['id.M14']:.2f}", f"{f['id.M8']:.2f}",
            f"{f['hr.M14']:.0f}", f"{f['hr.M8']:.0f}", f"{f['v.gn']:.3f}", f"{f['v.mid']:.3f}",
            f"{f['v.gp']:.3f}", f"{f['id.M2']:.2f}, {f['id.M5']:.2f}", f"{f['id.M3']:.2f}, {f['id.M6']:.2f}",
        ])
    return table(header, lines)


def render(name, results, table_, mc_results, corners, commands, branch=None):
    rows = corner_rows(results, table_, corners)
    mc = monte_carlo(mc_results)
    out = [f"{table_.get('title', name)}", "",
           "Generated by study/results_text.py from the study driver's results.json files; do not edit.", "",
           "Runs:"]
    out += [f"  {command}" for command in commands]
    out += ["", "Standalone, z into 1 kOhm to vref (iz0a is block A's z current in the z->n chain)", ""]
    header = ["corner", "alpha_p", "alpha_n", "Rp kOhm", "Rn kOhm", "gm mS", "bw_p MHz", "bw_n MHz",
              "iz0 uA", "iz0a uA", "least Vds-Vdsat mV", "budget sigma uA", "chained budget uA"]
    lines = []
    for row in rows:
        lines.append([
            row["corner"], f"{row['alpha_p']:.4f}", f"{row['alpha_n']:.4f}", f"{row['rin_p']:.3f}",
            f"{row['rin_n']:.3f}", f"{row['gm']:.4f}", f"{row['bw_p']:.1f}", f"{row['bw_n']:.1f}",
            f"{row['iz0']:+.3f}", f"{row['iz0a']:+.3f}", f"{row['hr_min']:.0f} ({row['hr_worst'].split('.', 1)[1]}, "
            f"{row['hr_worst'].split('.', 1)[0][3:]})", f"{row['budget']:.3f}", f"{row['budget_chain']:.3f}",
        ])
    out += table(header, lines)

    out += ["", "Quiescent points", ""]
    header = ["corner", "V(p)", "V(n)", "V(z of A) chained into n", "idd uA", "peak_p", "peak_n"]
    out += table(header, [[r["corner"], f"{r['vp']:.3f}", f"{r['vn']:.3f}", f"{r['vlink']:.3f}",
                           f"{r['idd']:.1f}", f"{r['peak_p']:.3f}", f"{r['peak_n']:.3f}"] for r in rows])

    out += ["", "Chains, block A's z into block B (gain of Iz of B over the input of A, +-10 uA chord)", ""]
    header = ["corner", "case", "gain", "product of single gains", "error %"]
    lines = []
    for row in rows:
        for label, measured, product in row["chain"]:
            error = 100 * (measured - product) / product if product else math.nan
            lines.append([row["corner"], label, f"{measured:+.4f}", f"{product:+.4f}", f"{error:+.2f}"])
    out += table(header, lines)

    out += ["", "Chain bandwidth, headroom of block A and gm with x driving p. The z chains hold x at vref "
            "while z sits at the next input, so the transconductor (M22 to M25, M31, M32) is left out of "
            "their least margin and shown in the last two columns.", ""]
    header = ["corner", "bw into p MHz", "bw into n MHz", "least margin, z into p mV",
              "least margin, z into n mV", "least margin, x into p mV", "gm, x into p mS",
              "z into p, transconductor included mV", "z into n, transconductor included mV"]
    lines = []
    for row in rows:
        cells = [row["corner"], f"{row['chain_bw'][0]:.1f}", f"{row['chain_bw'][1]:.1f}"]
        for kind in ("p", "n", "x"):
            value, device = row[f"hr_chain_{kind}"]
            cells.append(f"{value:.0f} ({device})")
        cells.append(f"{row['gm_chain_x']:.4f}")
        for kind in ("p", "n"):
            value, device = row[f"hr_chain_{kind}_all"]
            cells.append(f"{value:.0f} ({device})")
        lines.append(cells)
    out += table(header, lines)

    out += ["", f"Monte Carlo of the offset, tt 27 C, {mc['samples']} samples (seeds 1 to {mc['samples']})", ""]
    out += table(["mean uA", "sigma uA", "|mean| + 3 sigma uA", "largest |iz0| uA", "alpha_p range",
                  "alpha_n range"],
                 [[f"{mc['mean']:+.3f}", f"{mc['sigma']:.3f}", f"{mc['limit']:.3f}", f"{mc['largest']:+.3f}",
                   f"{mc['alpha_p'][0]:.4f} to {mc['alpha_p'][1]:.4f}",
                   f"{mc['alpha_n'][0]:.4f} to {mc['alpha_n'][1]:.4f}"]])

    if branch is not None:
        out += ["", "Loop bias branch and output devices at zero input, against the 20 uA of IB1 "
                "(currents of whole devices)", ""]
        out += branch_lines(branch)

    found = misses(rows, mc)
    out += ["", "Rows missed against the study's margins (alpha >= 0.98, a chain gain of at least 0.98 squared, "
            "Rin 1 to 4 kOhm, Vds - Vdsat >= 50 mV standalone and chained, bw >= 55 MHz at tt 125 C, "
            "|offset| + 3 sigma <= 1.2 uA)", ""]
    out += [f"- {item}" for item in found] if found else ["- none"]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidate")
    parser.add_argument("--corners", default="tt,ss,ff,sf,fs,tt_cold,tt_hot,ss_cold")
    parser.add_argument("--branch", action="store_true", help="add the loop branch figures of paper_loop_branch.py")
    parser.add_argument("--output", default=None)
    args = parser.parse_args(argv)

    candidate = Path(args.candidate)
    name = candidate.stem
    build = study.ROOT / "build" / "study"
    try:
        table_ = study.make_netlist.load(candidate)
        results = load(build / name / "results.json")
        mc_results = load(build / f"{name}_mc_tt" / "results.json")
        branch = load(build / f"{name}_branch" / "results.json") if args.branch else None
        stamp = time.strftime("%Y-%m-%d", time.gmtime((build / name / "results.json").stat().st_mtime))
        commands = [
            f"python3 study/cccdta_study.py study/candidates/{name}.toml --jobs 3 ({stamp})",
            f"python3 study/cccdta_study.py study/candidates/{name}.toml --mc 40 --mc-corner tt "
            f"--mc-kinds single --kinds \"\" --out build/study/{name}_mc_tt --jobs 3 ({stamp})",
        ]
        if branch is not None:
            commands.append(f"python3 study/paper_loop_branch.py study/candidates/{name}.toml --jobs 3 ({stamp})")
        text = render(name, results, table_, mc_results, args.corners.split(","), commands, branch)
    except (ResultsError, study.make_netlist.TableError, study.StudyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output = Path(args.output) if args.output else study.ROOT / "study" / "results" / f"{name}.txt"
    output.write_text(text)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
