#!/usr/bin/env python3
"""Monte Carlo of the CCCDTA offset over the kit's mismatch at every corner of the specification."""

import argparse
import json
import math
import multiprocessing
import shutil
import statistics
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from datetime import date
from pathlib import Path

from stitchcells_sim import SimulationError, check_log, kit_library, parse_results, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "designs" / "cccdta" / "cccdta.spice"

CORNERS = [("tt", 27), ("ss", 27), ("ff", 27), ("sf", 27), ("fs", 27), ("tt", -40), ("tt", 125)]
LOADS = ("standalone", "chained")
COPIES = 10
SEEDS = 50

# |mean| + 3 sigma of Iz, uA
LIMIT_UA = 1.5
TARGET_UA = 1.2

# tt 27 C standalone, from CCCDTA figures of the netlist of record
BUDGET_SIGMA_UA = 0.387
STUDY_SIGMA_UA = 0.427
STUDY_SAMPLES = 40


class MonteCarloError(Exception):
    pass


def corner_name(section, temperature):
    return f"{section} {temperature} C"


def run_key(load, section, temperature):
    return f"{load}:{section}:{temperature}"


# Testbench

def block_lines(copy):
    """The block under test of one copy, with its bias and x held at vref."""
    return [
        f"Iib1a_{copy} vdd ib1a_{copy} 20u",
        f"Iib2a_{copy} vdd ib2a_{copy} 20u",
        f"Vxa_{copy} xa_{copy} vref 0",
        f"Xa_{copy} pa_{copy} na_{copy} za_{copy} xa_{copy} vref ib1a_{copy} ib2a_{copy} vdd 0 cccdta",
    ]


def load_lines(load, copy):
    """The load on z of one copy, where Vz_COPY carries the z current of the block under test."""
    if load == "standalone":
        return [f"Vz_{copy} za_{copy} zl_{copy} 0", f"Rz_{copy} zl_{copy} vref 1k"]

    if load != "chained":
        raise MonteCarloError(f"unknown load '{load}'")
    return [
        f"Vz_{copy} za_{copy} link_{copy} 0",
        f"Iib1b_{copy} vdd ib1b_{copy} 20u",
        f"Iib2b_{copy} vdd ib2b_{copy} 20u",
        f"Xb_{copy} pb_{copy} link_{copy} zb_{copy} xb_{copy} vref ib1b_{copy} ib2b_{copy} vdd 0 cccdta",
        f"Rzb_{copy} zb_{copy} vref 1k",
        f"Vxb_{copy} xb_{copy} vref 0",
    ]


def deck(load, section, temperature, seed, copies=COPIES, netlist=NETLIST):
    """Testbench of several copies, each with its own mismatch, whose Iz are printed in uA."""
    lines = [
        f"* CCCDTA offset, {load}, {section}_mm, {temperature} C, seed {seed}, {copies} copies",
        f".lib {kit_library()} {section}_mm",
        f".include {netlist}",
        f".temp {temperature}",
        f".option seed={seed}",
        "Vdd vdd 0 1.8",
        "Vref vref 0 0.9",
    ]

    # The kit's draws follow the order of the instances, so every block under test comes before
    # the second blocks. Copy c of a seed then draws the same block under test for both loads.
    for copy in range(1, copies + 1):
        lines += block_lines(copy)
    for copy in range(1, copies + 1):
        lines += load_lines(load, copy)

    lines += [".control", "op"]
    for copy in range(1, copies + 1):
        lines += [f"let iz_{copy} = 1e6*i(vz_{copy})", f"echo iz_{copy} = $&iz_{copy}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_samples(output, copies):
    """Iz of every copy from a run's output, in copy order."""
    names = [f"iz_{copy}" for copy in range(1, copies + 1)]
    try:
        check_log(output)
        values = parse_results(output, names)
    except SimulationError as error:
        raise MonteCarloError(str(error)) from None
    return [values[name] for name in names]


def run_deck(text, folder, name, copies):
    """Run one deck in a worker's folder, keeping the deck and its log beside the others."""
    try:
        output = run_ngspice(text, folder, name)
    except SimulationError as error:
        raise MonteCarloError(str(error)) from None
    try:
        return read_samples(output, copies)
    except MonteCarloError as error:
        raise MonteCarloError(f"{Path(folder) / name}.sp: {error}") from None


# Workers

worker_folder = None


def claim_folder(folders):
    global worker_folder
    worker_folder = Path(folders.get())
    worker_folder.mkdir(parents=True)


def job(task):
    load, section, temperature, seed = task
    name = f"{load}_{section}_{temperature}_seed{seed}"
    text = deck(load, section, temperature, seed)
    return task, run_deck(text, worker_folder, name, COPIES)


def run(workers, out, seeds=SEEDS):
    """Every seed of every corner and load, spread over the workers, each in a folder of its own."""
    tasks = [(load, section, temperature, seed)
             for section, temperature in CORNERS for load in LOADS for seed in range(1, seeds + 1)]
    # Clear the last run, so that a failed run leaves no samples behind
    (out / "samples.json").unlink(missing_ok=True)
    for folder in out.glob("worker*"):
        shutil.rmtree(folder)
    folders = [out / f"worker{index}" for index in range(1, workers + 1)]
    queue = multiprocessing.Queue()
    for folder in folders:
        queue.put(str(folder))

    runs = {}
    with ProcessPoolExecutor(max_workers=workers, initializer=claim_folder, initargs=(queue,)) as pool:
        pending = {pool.submit(job, task) for task in tasks}
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                if future.exception() is not None:
                    pool.shutdown(cancel_futures=True)
                    raise future.exception()
                (load, section, temperature, seed), values = future.result()
                runs.setdefault(run_key(load, section, temperature), {})[str(seed)] = values
            print(f"{len(tasks) - len(pending)} of {len(tasks)} runs", flush=True)
    return runs


# Statistics

def samples(runs, key, seeds=SEEDS, copies=COPIES):
    """Samples in order, where copy c of seed N is sample copies (N - 1) + c and none may be missing."""
    by_seed = runs.get(key)
    if not isinstance(by_seed, dict):
        raise MonteCarloError(f"{key}: no runs")

    values = []
    for seed in range(1, seeds + 1):
        copy_values = by_seed.get(str(seed))
        if not isinstance(copy_values, list) or len(copy_values) != copies:
            raise MonteCarloError(f"{key}: seed {seed} does not hold {copies} samples")
        for value in copy_values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MonteCarloError(f"{key}: seed {seed} holds '{value}', which is not a number")
        values += copy_values
    return values


def summary(values):
    """Mean, sample sigma and the three-sigma bounds of the offset, uA."""
    if len(values) < 2:
        raise MonteCarloError("fewer than two samples")
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return {
        "samples": len(values),
        "mean": mean,
        "sigma": sigma,
        "low": mean - 3 * sigma,
        "high": mean + 3 * sigma,
        "worst": abs(mean) + 3 * sigma,
    }


def verdict(worst):
    if not math.isfinite(worst):
        raise MonteCarloError(f"'{worst}' is not a number")
    if worst <= TARGET_UA:
        return "target"
    if worst <= LIMIT_UA:
        return "limit"
    return "miss"


def worst_case(rows):
    if not rows:
        raise MonteCarloError("no cases")
    return max(rows, key=lambda row: row["worst"])


def load_shift(runs, seeds=SEEDS, copies=COPIES):
    """Chained minus standalone offset of each sample pair: the least and greatest mean over the
    corners, and the greatest size of any one difference."""
    means = []
    largest = 0.0
    for section, temperature in CORNERS:
        standalone = samples(runs, run_key("standalone", section, temperature), seeds, copies)
        chained = samples(runs, run_key("chained", section, temperature), seeds, copies)
        differences = [after - before for before, after in zip(standalone, chained)]
        means.append(statistics.mean(differences))
        largest = max(largest, max(abs(value) for value in differences))
    return min(means), max(means), largest


def case_rows(runs, seeds=SEEDS, copies=COPIES):
    rows = []
    for section, temperature in CORNERS:
        for load in LOADS:
            row = summary(samples(runs, run_key(load, section, temperature), seeds, copies))
            row.update(corner=corner_name(section, temperature), load=load, verdict=verdict(row["worst"]))
            rows.append(row)
    return rows


# Report

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule]) + "\n"


def listing(names):
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


def cases_with(rows, outcome):
    """Corners of one verdict, naming the load only where the other load differs."""
    names = []
    for row in rows:
        if row["verdict"] != outcome:
            continue
        other = next(r for r in rows if r["corner"] == row["corner"] and r["load"] != row["load"])
        if other["verdict"] != outcome:
            names.append(f"{row['corner']} {row['load']}")
        elif row["load"] == LOADS[0]:
            names.append(row["corner"])
    return names


def verdict_text(rows):
    """Which corners meet the target, the limit alone, or neither."""
    phrases = {
        "target": f"the design target of {TARGET_UA} uA",
        "limit": f"the specification's {LIMIT_UA} uA but not the design target",
        "miss": f"the specification's {LIMIT_UA} uA",
    }
    sentences = []
    for outcome in ("target", "limit", "miss"):
        names = cases_with(rows, outcome)
        verb = "misses" if outcome == "miss" else "meets"
        if names == [corner_name(*corner) for corner in CORNERS]:
            sentences.append(f"At every corner, standalone and chained, the offset {verb} {phrases[outcome]}.")
        elif names:
            sentences.append(f"At {listing(names)} the offset {verb} {phrases[outcome]}.")
    if not cases_with(rows, "miss"):
        sentences.append("No case misses the specification.")

    worst = worst_case(rows)
    sentences.append(f"The worst case is {worst['corner']} {worst['load']}, at {worst['worst']:.2f} uA.")
    return " ".join(sentences)


def shift_text(least, greatest, largest):
    return (
        f"Copy c of a seed draws the same mismatch for the block under test with either load, so the loads "
        f"can be compared sample by sample. The chained offset differs from the standalone one by "
        f"{least:+.3f} uA to {greatest:+.3f} uA on average at the seven corners, and by at most "
        f"{largest:.3f} uA in any one sample."
    )


def relative(value, reference):
    change = 100 * (value / reference - 1)
    return f"{abs(change):.1f}% {'above' if change >= 0 else 'below'}"


def comparison_text(rows):
    row = next(r for r in rows if r["corner"] == corner_name("tt", 27) and r["load"] == "standalone")
    sigma = row["sigma"]
    budget = relative(sigma, BUDGET_SIGMA_UA)
    study = relative(sigma, STUDY_SIGMA_UA)
    error = 100 / math.sqrt(2 * (row["samples"] - 1))
    study_error = 100 / math.sqrt(2 * (STUDY_SAMPLES - 1))
    return (
        f"At tt 27 C standalone the {row['samples']} samples give a sigma of {sigma:.3f} uA, {budget} "
        f"the {BUDGET_SIGMA_UA} uA of the study's offset budget and {study} the "
        f"{STUDY_SIGMA_UA} uA of its {STUDY_SAMPLES}-sample Monte Carlo (*CCCDTA figures of the netlist of "
        f"record*, sections \"Offset budget, tt 27 C, standalone\" and \"Monte Carlo\"). The standard error of "
        f"a sample sigma is about {error:.0f}% of it at {row['samples']} samples and {study_error:.0f}% at "
        f"{STUDY_SAMPLES}."
    )


def report(data):
    copies = data["copies"]
    seeds = data["seeds"]
    rows = case_rows(data["runs"], seeds, copies)
    count = copies * seeds
    minutes = data["wall_seconds"] / 60
    title = "CCCDTA offset over the kit's mismatch"
    header = ["corner", "load", "samples", "mean uA", "sigma uA", "mean-3 sigma", "mean+3 sigma",
              "|mean|+3 sigma", "meets"]
    body = [[row["corner"], row["load"], row["samples"], f"{row['mean']:+.3f}", f"{row['sigma']:.3f}",
             f"{row['low']:+.3f}", f"{row['high']:+.3f}", f"{row['worst']:.3f}", row["verdict"]]
            for row in rows]

    text = [
        title,
        "=" * len(title),
        "",
        f"Generated by python/stitchcells_mc.py from the run ``{data['command']}`` on {data['date']} "
        f"({minutes:.0f} min of wall time with {data['workers']} workers); do not edit.",
        "",
        f"The offset of the netlist of record is Iz with both inputs open, at IB1 = IB2 = 20 uA into the pins, "
        f"vdd 1.8 V and vref 0.9 V, over {count} samples of the kit's mismatch at every corner of the "
        f"specification. Each corner uses the kit's mismatch section of its process corner (tt_mm, ss_mm, ff_mm, "
        f"sf_mm or fs_mm). Standalone, ``z`` runs through 1 kOhm to ``vref`` and ``x`` is held at ``vref``. "
        f"Chained, ``z`` drives the ``n`` input of a second block with its own IB1 and IB2, ``x`` is held at "
        f"``vref``, and the offset is the first block's ``z`` current with ``z`` at the second block's input "
        f"voltage. Both blocks of a chain draw their own mismatch.",
        "",
        "Samples",
        "-------",
        "",
        f"Every ngspice run holds {copies} copies of the testbench, and the kit draws the mismatch of every "
        f"transistor instance on its own, so one run gives {copies} samples. A run is seeded with "
        f"``.option seed=N``, and sample {copies} (N - 1) + c is copy c of seed N, so seeds 1 to {seeds} give "
        f"samples 1 to {count}. The same seeds are used at every corner and for both loads.",
        "",
        "Results",
        "-------",
        "",
        f"The specification holds mean - 3 sigma and mean + 3 sigma inside -{LIMIT_UA} uA to {LIMIT_UA} uA, "
        f"and the design target is |mean| + 3 sigma of at most {TARGET_UA} uA. The last column gives the "
        f"tightest of the two that the case meets, or ``miss``. A corner named alone in the text below holds "
        f"for both loads.",
        "",
        table(header, body),
        verdict_text(rows),
        "",
        shift_text(*load_shift(data["runs"], seeds, copies)),
        "",
        comparison_text(rows),
        "",
    ]
    return "\n".join(text)


def load_runs(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MonteCarloError(f"{path}: {error}") from None
    for key in ("command", "date", "workers", "wall_seconds", "copies", "seeds", "runs"):
        if key not in data:
            raise MonteCarloError(f"{path}: '{key}' is missing")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="run every seed and write samples.json")
    run_parser.add_argument("--workers", type=int, default=2)
    run_parser.add_argument("--out", default=str(ROOT / "build" / "mc"))
    run_parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds 1 to N of every corner and load")
    run_parser.add_argument("--label", help="the command as it was given, for the report")
    report_parser = commands.add_parser("report", help="write the report from samples.json")
    report_parser.add_argument("samples")
    report_parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            if args.workers < 1 or args.seeds < 1:
                raise MonteCarloError("--workers and --seeds must be at least 1")
            out = Path(args.out).resolve()
            out.mkdir(parents=True, exist_ok=True)
            command = args.label or " ".join(["python/stitchcells_mc.py"] + (sys.argv[1:] if argv is None else argv))
            started = time.monotonic()
            today = date.today().isoformat()
            runs = run(args.workers, out, args.seeds)
            data = {"command": command, "date": today, "workers": args.workers,
                    "wall_seconds": time.monotonic() - started, "copies": COPIES, "seeds": args.seeds, "runs": runs}
            case_rows(runs, args.seeds)
            (out / "samples.json").write_text(json.dumps(data, indent=1, sort_keys=True))
            print(f"wrote {out / 'samples.json'} in {data['wall_seconds'] / 60:.1f} minutes")
        else:
            text = report(load_runs(args.samples))
            Path(args.out).write_text(text)
            print(f"wrote {args.out}")
    except (MonteCarloError, SimulationError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
