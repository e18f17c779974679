#!/usr/bin/env python3
"""Linear-range attempts of the CCCDTA, each device table at the specification's corners."""

import argparse
import copy
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "designs" / "cccdta"))
sys.path.insert(0, str(ROOT / "study"))
import make_netlist  # noqa: E402
from cccdta_bench import bench_text, parse_figures, run_bench  # noqa: E402
from cccdta_study import budget, margin_lines  # noqa: E402
from stitchcells_sim import SimulationError, run_ngspice  # noqa: E402

# The attempts were written as copies of the record at this commit
BASE_COMMIT = "9e0169d"
RECORD = "designs/cccdta/devices.toml"

ATTEMPTS = {
    "record": None,
    "cascoded_sinks": HERE / "cascoded_sinks.toml",
    "cascoded_sinks_1p5": HERE / "cascoded_sinks_1p5.toml",
    "regulated_1p5": HERE / "regulated_1p5.toml",
}

CORNERS = {
    "tt": ("tt", 27),
    "ss": ("ss", 27),
    "ff": ("ff", 27),
    "sf": ("sf", 27),
    "fs": ("fs", 27),
    "tt_cold": ("tt", -40),
    "tt_hot": ("tt", 125),
}
RANGE_CORNERS = ("tt_cold", "sf")
RANGE_IB1 = "50u"
BUDGET_CORNER = "tt"

BENCHES = {
    "dc": ["alpha_p", "alpha_n", "lin_err_pct"],
    "rin": ["rp", "rn"],
    "ac": ["bw_p", "bw_n"],
    "supply": ["idd"],
}
BIAS_LINE = "Iib1 vdd ib1 20u"

# largest |Iz| over its value at 1 kHz, for each input in turn
PEAK_LINES = []
for source, terminal in (("iip", "p"), ("iin", "n")):
    PEAK_LINES += [
        "alter iip acmag = 0",
        "alter iin acmag = 0",
        f"alter {source} acmag = 1",
        "ac dec 40 1k 10g",
        "let response = abs(i(vzm))",
        "let peak = vecmax(response) / response[0]",
        f"echo peak_{terminal} = $&peak",
    ]
FIGURE = re.compile(r"^\s*(margin|sens|node)\.(\w+)\s*=\s*(\S+)\s*$")


def with_ib1(text, ib1):
    """A deck with IB1 changed at its one bias line."""
    if text.count(BIAS_LINE) != 1:
        raise SimulationError(f"the deck must hold '{BIAS_LINE}' exactly once")
    return text.replace(BIAS_LINE, f"Iib1 vdd ib1 {ib1}")


def before_end(text, lines):
    """A deck with control lines added just before its .endc."""
    if text.count(".endc") != 1:
        raise SimulationError("the deck must hold exactly one .endc")
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


def device_figures(output, kind, names):
    """Every device's margin or probe figure from a run's output; a missing or garbled one fails."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) != kind:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise SimulationError(f"{kind}.{match.group(2)} has no number: {line.strip()}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{kind}.{match.group(2)} is not finite: {line.strip()}")
        values[match.group(2)] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"no {kind} was printed for {', '.join(missing)}")
    return {name: values[name] for name in names}


def least(margins):
    """The device with the least Vds - Vdsat, and that margin."""
    if not margins:
        raise SimulationError("no margins to pick from")
    device = min(margins, key=lambda name: margins[name])
    return device, margins[device]


def furthest_from_one(values):
    """The chord that departs most from 1."""
    if not values:
        raise SimulationError("no chords to pick from")
    return max(values, key=lambda value: abs(value - 1))


def margin_deck(netlist, table, section, temperature, ib1):
    """The offset bench with its nodes and Vds - Vdsat of finger 0 of every device, in mV."""
    text = bench_text(ROOT / "benches" / "offset.sp", netlist, section, temperature)
    lines = margin_lines("xdut", table, "margin")
    for node in table.get("report_nodes", []):
        lines += [f"let v_ = v(xdut.{node})", f"echo node.{node} = $&v_"]
    return before_end(with_ib1(text, ib1), lines)


def budget_deck(netlist, table, section, temperature):
    """The offset bench with each device's gate probe moved by 1 mV in turn."""
    text = bench_text(ROOT / "benches" / "offset.sp", netlist, section, temperature)
    lines = []
    for name in table["device"]:
        probe = f"v.xdut.vprobe_{name.lower()}"
        lines += [
            f"alter {probe} dc = 1m",
            "op",
            "let s_ = 1e6 * i(vzm)",
            f"echo sens.{name} = $&s_",
            f"alter {probe} dc = 0",
        ]
    return before_end(text, lines)


def table_at(commit, path=RECORD):
    """A device table as committed, read with git show."""
    try:
        result = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("git is not on PATH") from None
    if result.returncode != 0:
        raise SimulationError(f"git show {commit}:{path} failed: {result.stderr.strip()}")
    try:
        return tomllib.loads(result.stdout)
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{commit}:{path}: {error}") from None


def overlay(record, base, attempt):
    """The attempt's differences from the base laid over a record.

    Returns the table and the fields that the record had also changed from the base, where the
    attempt's value is taken.
    """
    table = copy.deepcopy(record)
    clashes = []
    for key, value in attempt.items():
        if key != "device" and base.get(key) != value:
            table[key] = copy.deepcopy(value)

    devices = table["device"]
    for name, device in attempt["device"].items():
        before = base["device"].get(name)
        if before is None:
            if name in devices:
                clashes.append(name)
            devices[name] = dict(device)
            continue
        if name not in devices:
            clashes.append(name)
            devices[name] = dict(before)
        for field, value in device.items():
            if before.get(field) == value:
                continue
            if devices[name].get(field) != before.get(field):
                clashes.append(f"{name}.{field}")
            devices[name][field] = value
    for name in base["device"]:
        if name not in attempt["device"]:
            devices.pop(name, None)
    return table, clashes


def job(args):
    table, kind, corner, folder = args
    section, temperature = CORNERS[corner]
    netlist = folder.parent / ("cccdta_probes.spice" if kind == "budget" else "cccdta.spice")

    if kind == "ac":
        text = before_end(bench_text(ROOT / "benches" / "ac.sp", netlist, section, temperature), PEAK_LINES)
        return run_bench(text, folder, BENCHES["ac"] + ["peak_p", "peak_n"])
    if kind in BENCHES:
        text = bench_text(ROOT / "benches" / f"{kind}.sp", netlist, section, temperature)
        return run_bench(text, folder, BENCHES[kind])
    if kind == "dc_range":
        text = with_ib1(bench_text(ROOT / "benches" / "dc.sp", netlist, section, temperature), RANGE_IB1)
        return run_bench(text, folder, BENCHES["dc"])
    if kind in ("margin", "margin_range"):
        ib1 = "20u" if kind == "margin" else RANGE_IB1
        output = run_ngspice(margin_deck(netlist, table, section, temperature, ib1), folder)
        figures = {"margins": device_figures(output, "margin", list(table["device"]))}
        figures["nodes"] = device_figures(output, "node", table.get("report_nodes", []))
        return figures
    if kind == "budget":
        output = run_ngspice(budget_deck(netlist, table, section, temperature), folder)
        rest = parse_figures(output, ["iz"])["iz"][0]
        probed = device_figures(output, "sens", list(table["device"]))
        return budget({name: value - rest for name, value in probed.items()}, table)
    raise SimulationError(f"unknown run kind {kind}")


def jobs_of(attempt, table, build):
    folder = build / attempt
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cccdta.spice").write_text(make_netlist.netlist(table))
    (folder / "cccdta_probes.spice").write_text(make_netlist.netlist(table, probes=True))

    jobs = []
    for corner in CORNERS:
        for kind in list(BENCHES) + ["margin"]:
            jobs.append((table, kind, corner, folder / f"{kind}_{corner}"))
    for corner in RANGE_CORNERS:
        for kind in ("dc_range", "margin_range"):
            jobs.append((table, kind, corner, folder / f"{kind}_{corner}"))
    jobs.append((table, "budget", BUDGET_CORNER, folder / f"budget_{BUDGET_CORNER}"))
    return jobs


def gate_area(table):
    return sum(device["w"] * device["l"] * device["nf"] for device in table["device"].values())


def summary(attempt, table, record, results):
    """One attempt's figures, worst first where a row picks one."""
    rows = {}
    for corner in CORNERS:
        dc = results[("dc", corner)]
        device, margin = least(results[("margin", corner)]["margins"])
        rows[corner] = {
            "lin_err_pct": dc["lin_err_pct"][0],
            "alpha_p": furthest_from_one(dc["alpha_p"]),
            "alpha_n": furthest_from_one(dc["alpha_n"]),
            "rp": results[("rin", corner)]["rp"][0],
            "rn": results[("rin", corner)]["rn"][0],
            "bw_p": results[("ac", corner)]["bw_p"][0],
            "bw_n": results[("ac", corner)]["bw_n"][0],
            "peak_p_db": 20 * math.log10(results[("ac", corner)]["peak_p"][0]),
            "peak_n_db": 20 * math.log10(results[("ac", corner)]["peak_n"][0]),
            "idd": results[("supply", corner)]["idd"][0],
            "least_margin_mv": margin,
            "least_margin_device": device,
            "margins": results[("margin", corner)]["margins"],
            "nodes": results[("margin", corner)]["nodes"],
        }
    tuning = {}
    for corner in RANGE_CORNERS:
        dc = results[("dc_range", corner)]
        device, margin = least(results[("margin_range", corner)]["margins"])
        tuning[corner] = {
            "alpha_p": furthest_from_one(dc["alpha_p"]),
            "alpha_n": furthest_from_one(dc["alpha_n"]),
            "lin_err_pct": dc["lin_err_pct"][0],
            "least_margin_mv": margin,
            "least_margin_device": device,
            "margins": results[("margin_range", corner)]["margins"],
            "nodes": results[("margin_range", corner)]["nodes"],
        }
    return {
        "table": "record" if ATTEMPTS[attempt] is None else str(ATTEMPTS[attempt].relative_to(ROOT)),
        "corners": rows,
        "ib1_50u": tuning,
        "budget": results[("budget", BUDGET_CORNER)],
        "gate_area_um2": gate_area(table),
        "gate_area_added_um2": gate_area(table) - gate_area(record),
    }


def rst_table(name, figures):
    """The attempt's figures at every corner, as a reStructuredText table."""
    columns = list(CORNERS)
    header = ["figure"] + [f"{CORNERS[corner][0]} {CORNERS[corner][1]} C" for corner in columns]
    lines = []
    for key, label, form in (
        ("lin_err_pct", "lin_err_pct %", "{:.2f}"),
        ("alpha_p", "alpha_p", "{:.4f}"),
        ("alpha_n", "alpha_n", "{:.4f}"),
        ("rp", "Rp kOhm", "{:.3f}"),
        ("bw_p", "bw_p MHz", "{:.1f}"),
        ("bw_n", "bw_n MHz", "{:.1f}"),
        ("peak_p_db", "peak of Iz/Ip dB", "{:.2f}"),
        ("peak_n_db", "peak of Iz/In dB", "{:.2f}"),
        ("idd", "idd uA", "{:.1f}"),
        ("least_margin_mv", "least margin mV", "{:.0f}"),
        ("least_margin_device", "device", "{}"),
    ):
        lines.append([label] + [form.format(figures["corners"][corner][key]) for corner in columns])
    widths = [max(len(row[i]) for row in lines + [header]) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    body = [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in lines]
    head = " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip()
    return "\n".join([f"{name}:", "", rule, head, rule] + body + [rule, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("attempts", nargs="*", default=list(ATTEMPTS), help="attempts to run, all by default")
    parser.add_argument("--record", default=None,
                        help=f"device table to lay the attempts over, the record of {BASE_COMMIT} unless given")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "linear_range"))
    args = parser.parse_args(argv)

    unknown = [name for name in args.attempts if name not in ATTEMPTS]
    if unknown:
        parser.error(f"unknown attempt {', '.join(unknown)}")
    base = table_at(BASE_COMMIT)
    record = make_netlist.load(args.record) if args.record else base

    tables = {}
    for attempt in args.attempts:
        if ATTEMPTS[attempt] is None:
            tables[attempt] = record
            continue
        tables[attempt], clashes = overlay(record, base, make_netlist.load(ATTEMPTS[attempt]))
        if clashes:
            print(f"{attempt}: the record also changed {', '.join(clashes)}; the attempt's values are used")

    build = Path(args.out).resolve()
    jobs = [job_ for attempt in args.attempts for job_ in jobs_of(attempt, tables[attempt], build)]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(job, jobs))
    results = {attempt: {} for attempt in args.attempts}
    for attempt in args.attempts:
        for (table, kind, corner, folder), outcome in zip(jobs, outcomes):
            if folder.parent.name == attempt:
                results[attempt][(kind, corner)] = outcome

    summaries = {attempt: summary(attempt, tables[attempt], record, results[attempt]) for attempt in args.attempts}
    summaries["record_table"] = args.record or f"{BASE_COMMIT}:{RECORD}"
    (build / "results.json").write_text(json.dumps(summaries, indent=1, sort_keys=True))
    for attempt in args.attempts:
        figures = summaries[attempt]
        print(rst_table(attempt, figures))
        for corner, row in figures["ib1_50u"].items():
            print(f"{attempt} IB1 = {RANGE_IB1}A {corner}: alpha_p {row['alpha_p']:.4f} alpha_n {row['alpha_n']:.4f} "
                  f"least margin {row['least_margin_mv']:.0f} mV ({row['least_margin_device']})")
        print(f"{attempt} offset sigma at tt 27 C from the budget: {figures['budget']['sigma_ua']:.3f} uA")
        print(f"{attempt} gate area {figures['gate_area_um2']:.1f} um2, added {figures['gate_area_added_um2']:+.1f} um2")
        print()
    print(f"wrote {build / 'results.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
