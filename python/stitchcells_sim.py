"""Operating points of emitted SPICE views in ngspice."""

import math
import os
import re
import subprocess
from pathlib import Path

# One thread per run, and the kit's usual compatibility mode
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

RESULT_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class SimulationError(Exception):
    pass


def kit_file(relative, what, error=SimulationError):
    """A file of the kit under PDK_ROOT, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set; it must name the folder that holds sky130A")

    path = Path(root) / relative
    if not path.is_file():
        raise error(f"{what} {path} does not exist")
    return path


def kit_library():
    return kit_file("sky130A/libs.tech/combined/sky130.lib.spice", "the kit library")


def check_log(output):
    for line in output.splitlines():
        if ERROR_LINE.match(line):
            raise SimulationError(f"ngspice reported an error: {line.strip()}")


def parse_results(output, names):
    values = {}
    for line in output.splitlines():
        match = RESULT_LINE.match(line)
        if not match or match.group(1) not in names:
            continue

        name, text = match.groups()
        if name in values:
            raise SimulationError(f"{name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{name} has no number: {line.strip()}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite: {line.strip()}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return values


def run_ngspice(deck, folder, name="deck"):
    """Run one deck as NAME.sp in its folder and return what ngspice printed.

    The log is kept beside the deck, as NAME.log, or ngspice.log for the
    default name. A missing ngspice, a non-zero exit and an
    error line each raise SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)

    # No time-out, because the analyses are bounded by ngspice's own iteration counts
    try:
        completed = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    output = completed.stdout + completed.stderr
    (folder / ("ngspice.log" if name == "deck" else f"{name}.log")).write_text(output)

    if completed.returncode != 0:
        raise SimulationError(f"ngspice exited with {completed.returncode} on {folder / name}.sp:\n{output}")
    check_log(output)
    return output


def run_deck(deck, folder, names):
    """Run one deck in its own folder and return the named results."""
    return parse_results(run_ngspice(deck, folder), names)
