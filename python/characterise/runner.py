"""Cases of the characterisation in ngspice, N at a time, each worker in its own folder."""

import fcntl
import math
import queue
import re
import shutil
import time
import tomllib
from contextlib import contextmanager
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from cccdta_bench import bench_text
from sizing.runner import FAILURE_LINE, SECTIONS
from stitchcells_sim import SimulationError, run_ngspice

from .case import Output
from .errors import CharacterisationError

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent / "decks"
BUILD = ROOT / "build" / "characterise"
SIGNOFF = BUILD / "signoff"
RUNS = BUILD / "runs"
LIMITS = ROOT / "signoff" / "cccdta.limits.toml"

# every corner of the specification is at 1.8 V, which the benches take as {vdd}
VDD = 1.8

CASE_NAME = re.compile(r"^[A-Za-z0-9_]+$")


def corners(path=LIMITS):
    """The specification's corners, name to section and temperature, in the file's order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"{path} cannot be read: {error}") from error

    found = {}
    for entry in data.get("corner", []):
        name, section, temperature, vdd = (entry.get(key) for key in ("name", "process", "temp", "vdd"))
        if not isinstance(name, str) or not CASE_NAME.match(name) or name in found:
            raise CharacterisationError(f"{path} has a corner with the name {name!r}")
        if section not in SECTIONS:
            raise CharacterisationError(f"corner {name} of {path} has the process {section!r}, not one of the kit's")
        if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not math.isfinite(temperature):
            raise CharacterisationError(f"corner {name} of {path} has the temperature {temperature!r}")
        if vdd != VDD:
            raise CharacterisationError(f"corner {name} of {path} is at {vdd!r} V, and the sweeps run at {VDD} V only")
        found[name] = {"section": section, "temp_c": temperature}
    if not found:
        raise CharacterisationError(f"{path} has no corner")
    return found


def deck_path(case):
    """A deck of decks/ by its name, or a deck of the project (benches/rin.sp) by its path from the root."""
    path = ROOT / case.deck if "/" in case.deck else DECKS / case.deck
    if not path.is_file():
        raise CharacterisationError(f"case {case.name}: deck {path} does not exist")
    return path


def case_text(case, netlist):
    path = deck_path(case)
    try:
        text = bench_text(path, netlist, case.section, case.temperature, vdd=VDD)
    except SimulationError as error:
        raise CharacterisationError(f"case {case.name}: {error}") from error

    # Only the case's own fields are filled, because {vdd} and {vdd/2} belong to ngspice
    for key, value in case.params.items():
        field = "{" + key + "}"
        if field not in text:
            raise CharacterisationError(f"case {case.name}: deck {path} has no field {field}")
        text = text.replace(field, str(value))
    return text


def ngspice_output(text, folder, name):
    """What ngspice printed for the deck, where a failed analysis, which ngspice can report without an error
    prefix and then carry on after, fails as an error line does."""
    stdout = run_ngspice(text, folder, name)
    for line in stdout.splitlines():
        if FAILURE_LINE.search(line):
            raise SimulationError(line.strip())
    return stdout


def run_case(case, netlist, folder):
    """One case in the given folder; any failure names the case, its deck and the folder."""
    text = case_text(case, netlist)
    where = f"case {case.name} (deck {deck_path(case)}, folder {folder})"
    try:
        stdout = ngspice_output(text, folder, case.name)
    except SimulationError as error:
        raise CharacterisationError(f"{where} failed: {error}") from error
    return Output(stdout, Path(folder))


@contextmanager
def holding(runs=RUNS):
    """The run folders for this process alone, until the sweeps have read what their cases wrote.

    run_cases empties the folders first, so a second run at the same time
    would delete the first one's decks and tables.
    """
    runs = Path(runs)
    runs.parent.mkdir(parents=True, exist_ok=True)
    with open(runs.with_name(runs.name + ".lock"), "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise CharacterisationError(f"another characterisation run is using {runs}") from None
        yield


def check_cases(cases):
    names = set()
    for case in cases:
        if not CASE_NAME.match(case.name):
            raise CharacterisationError(f"case name {case.name!r} is not a plain file name")
        if case.name in names:
            raise CharacterisationError(f"case {case.name} is given twice")
        if case.section not in SECTIONS:
            raise CharacterisationError(f"case {case.name} has the section {case.section!r}, not one of the kit's")
        names.add(case.name)


def run_cases(cases, netlist, workers, runs=RUNS):
    """Every case over the given number of workers, in runs/0, runs/1 and so on.

    Gives the outputs and the seconds of each case by name. The first case
    that fails stops the cases not yet started and is raised once the running
    ones have ended.
    """
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise CharacterisationError(f"workers must be a whole number of at least 1, not {workers!r}")
    check_cases(cases)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacterisationError(f"the netlist {netlist} does not exist")

    runs = Path(runs)
    shutil.rmtree(runs, ignore_errors=True)
    folders = queue.Queue()
    for index in range(workers):
        (runs / str(index)).mkdir(parents=True)
        folders.put(runs / str(index))

    seconds = {}

    def task(case):
        folder = folders.get()
        try:
            start = time.monotonic()
            output = run_case(case, netlist, folder)
            seconds[case.name] = time.monotonic() - start
            return output
        finally:
            folders.put(folder)

    # Each worker is a thread that waits on its own ngspice process
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(task, case) for case in cases]
        _, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()

    failed = [future.exception() for future in futures if not future.cancelled() and future.exception()]
    if failed:
        more = f" ({len(failed) - 1} more failed)" if len(failed) > 1 else ""
        raise CharacterisationError(f"{failed[0]}{more}") from failed[0]
    return {case.name: future.result() for case, future in zip(cases, futures)}, seconds
