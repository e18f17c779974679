#!/usr/bin/env python3
"""The block's benches on its extracted netlist at the crossings of process and temperature."""

import argparse
import json
import math
import multiprocessing
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from cccdta_bench import bench_text, parse_figures  # noqa: E402
from stitchcells_sim import SimulationError, run_ngspice  # noqa: E402
import cccdta_tune  # noqa: E402

VDD = 1.8
SPECIFICATION = ROOT / "signoff" / "cccdta.limits.toml"
CONFIGURATION = ROOT / "signoff" / "cccdta.toml"
BENCHES = ("dc", "rin", "gm", "ac", "offset", "supply", "chain", "chain_x", "tune")

# Benches whose figures a script of signoff's post key picks from the run's output
POST = {"tune": cccdta_tune.report}


@dataclass(frozen=True)
class Crossing:
    name: str
    section: str | None
    temperature: float


CROSSINGS = (
    Crossing("ss_cold", "ss", -40),
    Crossing("sf_cold", "sf", -40),
    Crossing("fs_cold", "fs", -40),
    Crossing("ff_hot", "ff", 125),
    Crossing("sf_hot", "sf", 125),
    Crossing("fs_hot", "fs", 125),
)


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    source: str


class CrossingError(Exception):
    pass


# Rows

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{what} is '{value}', which is not a number")
    return float(value)


def read_rows(paths, benches=BENCHES):
    """Rows judged here, and the names of those left out with the reason.

    A row over mismatch, one held to named corners and one on the layout's own figures
    are left out, because this study runs the benches once at corners of its own.
    """
    rows = []
    left_out = []
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"{path}: {error}") from None

        for spec in data.get("spec", []):
            name = spec.get("name")
            figure = spec.get("figure", "")
            bench, _, figure_name = figure.partition(".")
            if not name or not figure_name:
                raise CrossingError(f"{path}: row '{name}' has no figure of the form BENCH.NAME")
            if "samples" in spec:
                left_out.append((name, f"over {spec['samples']} mismatch samples"))
                continue
            if "corners" in spec:
                left_out.append((name, f"held to {', '.join(spec['corners'])} alone"))
                continue
            if bench not in benches:
                left_out.append((name, f"{figure}, which no bench prints"))
                continue

            low = number(spec["min"], f"{name} min") if "min" in spec else None
            high = number(spec["max"], f"{name} max") if "max" in spec else None
            if low is None and high is None:
                raise CrossingError(f"{path}: row '{name}' has neither min nor max")
            if low is not None and high is not None and low > high:
                raise CrossingError(f"{path}: row '{name}' has min {low} above max {high}")
            rows.append(Row(name, bench, figure_name, low, high, spec.get("unit", ""),
                            bool(spec.get("stretch", False)), Path(path).name))
    if not rows:
        raise CrossingError("no row to judge")
    return rows, left_out


def figure_names(rows, bench):
    names = sorted({row.figure for row in rows if row.bench == bench})
    if not names:
        raise CrossingError(f"no row judges a figure of {bench}")
    return names


# Judging

def margin(row, value):
    """How far a value lies inside the row's limits, in the row's unit, negative outside.

    signoff fails a value that meets a lone max only by being negative, so such a value
    counts as lying outside by its size.
    """
    value = number(value, row.name)
    if row.low is None and value < 0:
        return value
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def worst(row, values):
    """The value of least margin, the first of equals."""
    if not values:
        raise CrossingError(f"{row.name}: no value")
    return min(values, key=lambda value: margin(row, value))


def meets(row, value):
    return margin(row, value) >= 0


# Runs

def run_case(netlist, crossing, bench, folder, names, library=None, decks=ROOT / "benches"):
    """One bench at one crossing, in a worker's folder; the figures printed and ngspice's processor time.

    Processor time rather than wall time is kept, because the other worker's run shares the cores.
    """
    deck = Path(decks) / f"{bench}.sp"
    name = f"{crossing.name}_{bench}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        text = bench_text(deck, netlist, crossing.section, crossing.temperature, vdd=VDD, library=library)
        output = run_ngspice(text, folder, name)
        if bench in POST:
            output = POST[bench](output)
        figures = parse_figures(output, names)
    except (SimulationError, cccdta_tune.TuneError) as error:
        raise CrossingError(f"{bench} at {crossing.name} ({Path(folder) / name}.sp): {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return figures, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


worker_folder = None


def claim_folder(folders):
    global worker_folder
    worker_folder = Path(folders.get())
    worker_folder.mkdir(parents=True)


def job(task):
    netlist, crossing, bench, names, library = task
    return crossing.name, bench, *run_case(netlist, crossing, bench, worker_folder, names, library)


def check_netlist(netlist):
    path = Path(netlist)
    if not path.is_file():
        raise CrossingError(f"the netlist {path} does not exist")
    heads = [line.split() for line in path.read_text().splitlines() if line.lower().startswith(".subckt")]
    if not any(len(head) > 1 and head[1].lower() == "cccdta" for head in heads):
        raise CrossingError(f"{path} holds no subcircuit cccdta")


def run_all(netlist, rows, out, workers, crossings=CROSSINGS, benches=BENCHES, library=None):
    """Every bench at every crossing, each worker in a folder of its own; figures and seconds by crossing and bench."""
    check_netlist(netlist)
    if not 1 <= workers <= 2:
        raise CrossingError(f"{workers} workers, where 1 or 2 are allowed")

    out = Path(out)
    for folder in out.glob("worker*"):
        shutil.rmtree(folder)
    folders = [out / f"worker{index}" for index in range(1, workers + 1)]
    queue = multiprocessing.Queue()
    for folder in folders:
        queue.put(str(folder))

    tasks = [(Path(netlist).resolve(), crossing, bench, figure_names(rows, bench), library)
             for crossing in crossings for bench in benches]
    figures = {}
    seconds = {}
    with ProcessPoolExecutor(max_workers=workers, initializer=claim_folder, initargs=(queue,)) as pool:
        pending = {pool.submit(job, task) for task in tasks}
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                if future.exception() is not None:
                    pool.shutdown(cancel_futures=True)
                    raise future.exception()
                crossing, bench, values, wall = future.result()
                figures.setdefault(crossing, {})[bench] = values
                seconds.setdefault(crossing, {})[bench] = wall
            print(f"{len(tasks) - len(pending)} of {len(tasks)} runs", flush=True)
    return figures, seconds


def judge(rows, figures, crossings=CROSSINGS):
    """The worst value of every row at every crossing, and whether it meets the row."""
    results = []
    for row in rows:
        cells = []
        for crossing in crossings:
            try:
                values = figures[crossing.name][row.bench][row.figure]
            except KeyError:
                raise CrossingError(f"{row.name}: no {row.bench}.{row.figure} at {crossing.name}") from None
            value = worst(row, values)
            cells.append({"crossing": crossing.name, "worst": value, "meets": meets(row, value)})
        results.append({"row": row, "cells": cells})
    return results


def worst_crossing(row, cells):
    """The cell of least margin over the crossings, the first of equals."""
    if not cells:
        raise CrossingError(f"{row.name}: no crossing")
    return min(cells, key=lambda cell: margin(row, cell["worst"]))


# Report

def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule]) + "\n"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    if row.low is not None:
        return f">= {row.low:g}{unit}"
    return f"<= {row.high:g}{unit}"


def value_text(value):
    return f"{value:.4g}"


def temperature_text(crossing):
    return f"{crossing.temperature:g} C"


def listing(names):
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


def misses(results):
    """Rows missed at some crossing, with their worst value there, specification rows first."""
    lines = []
    for stretch in (False, True):
        for result in results:
            row = result["row"]
            if row.stretch != stretch:
                continue
            for cell in result["cells"]:
                if not cell["meets"]:
                    kind = "stretch row" if stretch else "row"
                    lines.append(f"{kind} ``{row.name}`` ({limit_text(row)}) at {cell['crossing']}: "
                                 f"{value_text(cell['worst'])}")
    return lines


def processor_totals(seconds, crossings=CROSSINGS, benches=BENCHES):
    """Processor seconds of each bench summed over the crossings."""
    totals = {}
    for bench in benches:
        values = []
        for crossing in crossings:
            try:
                values.append(number(seconds[crossing.name][bench], f"time of {bench} at {crossing.name}"))
            except KeyError:
                raise CrossingError(f"no time of {bench} at {crossing.name}") from None
        totals[bench] = sum(values)
    return totals


def shortest_bench(totals):
    """The bench of least time, the first of equals, and the others within 5% of it."""
    if not totals:
        raise CrossingError("no bench was timed")
    shortest = min(totals, key=lambda bench: totals[bench])
    close = [bench for bench, total in totals.items() if bench != shortest and total <= 1.05 * totals[shortest]]
    return shortest, close


def report(results, seconds, left_out, data, crossings=CROSSINGS, benches=BENCHES):
    title = "CCCDTA at the crossings of process and temperature"
    header = ["row", "limit"] + [crossing.name for crossing in crossings] + ["worst", "at", "meets"]
    body = []
    for result in results:
        row = result["row"]
        worst_cell = worst_crossing(row, result["cells"])
        name = f"{row.name} (stretch)" if row.stretch else row.name
        marks = [value_text(cell["worst"]) + ("" if cell["meets"] else " x") for cell in result["cells"]]
        body.append([name, limit_text(row), *marks, value_text(worst_cell["worst"]), worst_cell["crossing"],
                     "yes" if all(cell["meets"] for cell in result["cells"]) else "no"])

    corner_lines = [[crossing.name, crossing.section, temperature_text(crossing), f"{VDD:g} V"]
                    for crossing in crossings]

    totals = processor_totals(seconds, crossings, benches)
    shortest, close = shortest_bench(totals)
    tie_text = ""
    if close:
        verb = "bench took" if len(close) == 1 else "benches took"
        tie_text = (f" The {listing(close)} {verb} within 5% of that time, so among these the kit's loading, "
                    f"not the analyses, sets the time.")
    time_lines = [[bench, f"{totals[bench]:.1f}",
                   f"{max(seconds[crossing.name][bench] for crossing in crossings):.1f}"] for bench in benches]

    missed = misses(results)
    if missed:
        missed_text = ["The following rows are missed (marked x in the table):", ""]
        missed_text += [f"- {line}" for line in missed]
    else:
        missed_text = ["No row is missed at any crossing."]

    left_lines = [[name, reason] for name, reason in left_out]
    minutes = data["wall_seconds"] / 60
    text = [
        title,
        "=" * len(title),
        "",
        f"Generated by study/crossings.py from the run ``{data['command']}`` on {data['date']} at commit "
        f"{data['commit']} ({minutes:.0f} min of wall time with {data['workers']} workers); do not edit.",
        "",
        "The block's benches are run once, without mismatch, on the netlist that ``signoff extract "
        "signoff/cccdta.toml cccdta`` writes from the layout, at the crossings of process and temperature "
        "that the specification's ranges allow beyond its seven corners. Every bench is the deck that signoff "
        "runs, with the kit's section, the temperature and vdd put in front, IB1 = IB2 = 20 uA into the "
        "bias pins and vref at mid-rail. The sections are named as the kit names them.",
        "",
        table(["crossing", "section", "temperature", "vdd"], corner_lines),
        "Results",
        "-------",
        "",
        "Each cell holds the value of least margin that the bench printed for the row's figure at that "
        "crossing, where every value printed is judged, as in signoff. The worst column gives the least "
        "margin over the crossings. The limits are read from the specification and, for the chained rows, "
        "from the block's configuration. A stretch row gates nothing in signoff.",
        "",
        table(header, body),
        *missed_text,
        "",
        "Rows not judged here",
        "--------------------",
        "",
        "These rows need mismatch samples, corners of their own or the layout, which this study does not run.",
        "",
        table(["row", "reason"], left_lines),
        "Run times",
        "---------",
        "",
        f"Each bench was run once at each crossing, and the processor time of its ngspice run (user and "
        f"system) was measured. It includes the kit's loading, which every run repeats. By that time, summed "
        f"over the {len(crossings)} crossings, the shortest bench is {shortest}.{tie_text}",
        "",
        table(["bench", "processor s, all crossings", "longest run, s"], time_lines),
    ]
    return "\n".join(text)


def commit_text():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"git: {error}") from None
    return f"{head} with uncommitted changes" if changes else head


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True, help="run folders and figures.json")
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--label", default="study/crossings.py")
    args = parser.parse_args(argv)

    try:
        (args.out / "figures.json").unlink(missing_ok=True)
        rows, left_out = read_rows([SPECIFICATION, CONFIGURATION])
        start = time.monotonic()
        figures, seconds = run_all(args.netlist, rows, args.out, args.workers)
        wall = time.monotonic() - start
        results = judge(rows, figures)
        data = {"command": args.label, "date": date.today().isoformat(), "commit": commit_text(),
                "workers": args.workers, "wall_seconds": wall}
        text = report(results, seconds, left_out, data)
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "figures.json").write_text(json.dumps({**data, "figures": figures, "seconds": seconds}, indent=1))
    args.report.write_text(text)
    for line in misses(results):
        print(f"missed: {line}")
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
