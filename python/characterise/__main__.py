"""python -m characterise copy --from DIR | run [--workers N] [--only SWEEP,...] | datasheet"""

import argparse
import importlib
import json
import sys
import time
from datetime import datetime, timezone

from . import results, runner, signoff_run
from .errors import CharacterisationError
from .sweeps import MODULES, section_key

RESULTS = runner.ROOT / "doc" / "cccdta_characterisation.json"
PARTIAL = runner.BUILD / "cccdta_characterisation_partial.json"
TIMES = runner.BUILD / "case_seconds.json"
GENERATOR = "python -m characterise run (python/characterise/); generated, not to be edited by hand"


def commit_of_project(full=True):
    # the results name this commit, so the code that ran must be the commit's own
    if full:
        return signoff_run.committed(runner.ROOT, "a full run names the project's commit, and the checkout")
    return signoff_run.head(runner.ROOT)


def load_module(name):
    try:
        return importlib.import_module(f"{__package__}.{name}")
    except ModuleNotFoundError as error:
        raise CharacterisationError(f"the module {name} cannot be imported: {error}") from error


def sweep_names(only):
    if only is None:
        return list(MODULES)
    names = [name.strip() for name in only.split(",") if name.strip()]
    if unknown := [name for name in names if name not in MODULES]:
        raise CharacterisationError(f"no sweep {', '.join(unknown)}; the sweeps are {', '.join(MODULES)}")
    if not names or len(set(names)) != len(names):
        raise CharacterisationError(f"--only {only!r} does not name each sweep once")
    return [name for name in MODULES if name in names]


def run(workers, only, command):
    start = time.monotonic()
    date = datetime.now(timezone.utc).isoformat(timespec="seconds")
    names = sweep_names(only)
    netlist, signoff, _ = signoff_run.read()
    corners = runner.corners()
    commit = commit_of_project(full=not only)
    modules = {name: load_module(f"sweeps.{name}") for name in names}

    data = {
        "generator": GENERATOR,
        "run": {"commit": commit, "date": date, "command": command, "workers": workers},
        "signoff": signoff,
        "corners": corners,
    }
    checks = []
    with runner.holding():
        cases = {name: module.cases(corners) for name, module in modules.items()}
        outputs, seconds = runner.run_cases([case for own in cases.values() for case in own], netlist, workers)
        for name, module in modules.items():
            own = {case.name: outputs[case.name] for case in cases[name]}
            section = module.collect(own)
            data[section_key(name)] = section
            if hasattr(module, "checks"):
                checks += module.checks(section, own)
    data["checks"] = checks
    data["run"]["wall_seconds"] = round(time.monotonic() - start, 1)

    # Seconds of ngspice of each sweep, the sum over its cases as they ran on their workers
    runner.BUILD.mkdir(parents=True, exist_ok=True)
    TIMES.write_text(json.dumps(seconds, indent=1) + "\n")
    for name in names:
        total = sum(seconds[case.name] for case in cases[name])
        print(f"{name}: {len(cases[name])} cases, {total:.1f} s of ngspice")
    print(f"wall time {data['run']['wall_seconds']} s with {workers} workers")

    # A run of some sweeps is marked and kept out of doc/, so it cannot stand for a full run
    if only:
        data["run"]["only"] = names
        PARTIAL.write_text(json.dumps(data, indent=1) + "\n")
        print(f"wrote {PARTIAL} (only {', '.join(names)})")
    else:
        results.write(RESULTS, data)
        print(f"wrote {RESULTS}")

    failed = [check for check in checks if not check["passed"]]
    for check in checks:
        unit = "" if check["unit"] == "1" else f" {check['unit']}"
        print(f"{'PASS' if check['passed'] else 'FAIL'}  {check['name']}: {check['figure']:.6g}{unit} against "
              f"{check['reference']:.6g}{unit}, tolerance {check['tolerance']:.3g}{unit}")
    return 1 if failed else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["datasheet"]:
        return load_module("datasheet").main(argv[1:])

    parser = argparse.ArgumentParser(prog="python -m characterise")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("datasheet", help="write doc/cccdta_datasheet.rst and its plots from the results file")
    copy = commands.add_parser("copy", help="copy a finished signoff run to build/characterise/signoff/")
    copy.add_argument("--from", dest="source", required=True, help="the run's folder (build/signoff/cccdta)")
    sweep = commands.add_parser("run", help="run the sweeps and write doc/cccdta_characterisation.json")
    sweep.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, each in its own folder")
    sweep.add_argument("--only", help="some sweeps, comma separated; writes under build/ only")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "copy":
            fields = signoff_run.copy(arguments.source)
            print(f"copied the signoff run of {fields['commit']} ({fields['date']}, {fields['verdict']}) "
                  f"to {runner.SIGNOFF}")
            return 0
        return run(arguments.workers, arguments.only, " ".join(["python -m characterise", *argv]))
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
