"""Reading emitted LEF views into OpenROAD after the kit's technology LEF."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from stitchcells_sim import kit_file

TECH_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")

# Markers that the script prints through OpenROAD's own logger, so that they
# come out in order with the messages of read_lef
TECH_DONE = "stitchcells: technology LEF read"
OURS_DONE = "stitchcells: cell LEF read"

# Paths reach the script through the environment, so no path needs Tcl quoting
SCRIPT = f"""\
read_lef $::env(STITCHCELLS_TECH_LEF)
utl::report {{{TECH_DONE}}}
read_lef $::env(STITCHCELLS_LEF)
utl::report {{{OURS_DONE}}}
"""

# openroad -exit stops at the first Tcl error, and exits with 1
COMMAND = ["openroad", "-exit", "-no_init", "-no_splash", "read_lef.tcl"]

# Generous: reading one technology LEF and one cell takes well under a second
TIMEOUT = 300

# Warnings and errors come as "[WARNING ODB-0176] ...", "[ERROR ODB-0292] ...",
# "Error: script, line ..." and untagged continuation lines. Any line that is
# not a tagged INFO line counts, not just lines with those words, because the
# words may also be in a path that an INFO line prints.
INFO_LINE = re.compile(r"^\[INFO [A-Z]+-\d+\] ")
CELLS_CREATED = re.compile(r"\[INFO ODB-0227\] LEF file: (.*), created (\d+) library cells$")


class LefCheckError(Exception):
    pass


def tech_lef():
    return kit_file(TECH_LEF, "the kit's technology LEF", LefCheckError)


def built_lefs(folder):
    """Every LEF in the folder, which must hold at least one."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LefCheckError(f"the LEF folder {folder} does not exist; run make views first")
    lefs = sorted(folder.glob("*.lef"))
    if not lefs:
        raise LefCheckError(f"the LEF folder {folder} holds no .lef file")
    return lefs


def added_lines(output):
    """What the cell's LEF added to OpenROAD's output.

    OpenROAD prints on stdout alone, Tcl errors included. Read by itself, the
    technology LEF prints one line, "[INFO ODB-0227] LEF file: ...nom.tlef,
    created 14 layers, 25 vias", and no warning; but whatever it prints, up to
    the first marker, is its own and is not judged. Everything after that
    marker, up to the second marker or the end when a Tcl error stopped the
    script, is what the cell's LEF added.
    """
    lines = output.splitlines()
    if TECH_DONE not in lines:
        raise LefCheckError(f"openroad stopped before it had read the technology LEF:\n{output}")
    start = lines.index(TECH_DONE) + 1
    end = lines.index(OURS_DONE) if OURS_DONE in lines else len(lines)
    return lines[start:end], OURS_DONE in lines


def run_openroad(lef, folder):
    """Reads the technology LEF, then one cell's LEF; returns the output."""
    tech = tech_lef()
    if shutil.which("openroad") is None:
        raise LefCheckError("openroad is not on PATH; it is not a Debian package, so it must come with the machine")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "read_lef.tcl").write_text(SCRIPT)

    # In batch, openroad reads and writes nothing under HOME (-no_init skips
    # ~/.openroad), so an empty or unset HOME is enough; see the tests
    env = dict(os.environ)
    env.update(
        STITCHCELLS_TECH_LEF=str(tech),
        STITCHCELLS_LEF=str(Path(lef).resolve()),
    )
    try:
        completed = subprocess.run(
            COMMAND,
            cwd=folder,
            env=env,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=TIMEOUT,
        )
    except FileNotFoundError:
        raise LefCheckError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LefCheckError(f"openroad took more than {TIMEOUT} s to read {lef}") from None
    (folder / "openroad.log").write_text(completed.stdout)
    return completed.returncode, completed.stdout


def check_lef(lef, folder):
    """Fails on any parser error or warning that the cell's LEF causes."""
    lef = Path(lef)
    returncode, output = run_openroad(lef, folder)
    added, finished = added_lines(output)
    shown = "\n".join(added)

    problems = [line for line in added if line.strip() and not INFO_LINE.match(line)]
    if problems or not finished or returncode != 0:
        raise LefCheckError(f"{lef.name}: openroad exited with {returncode} and printed:\n{shown}")

    created = [CELLS_CREATED.match(line) for line in added]
    if not any(m and m.group(1) == str(lef.resolve()) and int(m.group(2)) > 0 for m in created):
        raise LefCheckError(f"{lef.name}: openroad created no library cell from it:\n{shown}")
