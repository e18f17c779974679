import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy
from spicelib import RawRead

from stitchcells_sim import SimulationError, kit_file, run_deck

from .errors import OperatingPointError
from .netlist import MOS_KIND
from .sources import absolute_includes, read_source

SECTIONS = ("tt", "ss", "ff", "sf", "fs")
PARAMETERS = ("gm", "gmbs", "gds", "vdsat", "id", "vds", "vgs", "vth", "cgg")

# ngspice 45 refuses a write of 1000 vectors or more (too many args), so the vectors are spread over files
VECTORS_PER_FILE = 200

NAME = re.compile(r"^[^\s()\[\]@=,;]+$")
END_LINE = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
OWNED_LINE = re.compile(r"^\s*(\.control|\.endc|\.lib\b|\.temp\b|\.options?\b.*\btemp\s*=)", re.IGNORECASE)

# Failures that ngspice prints without an error prefix, or prints and then carries on after
FAILURE_LINE = re.compile(
    r"is not available|too many args|simulation\(s\) aborted|solution failed|could not be simulated",
    re.IGNORECASE,
)


@dataclass(frozen=True)
class OperatingPoint:
    """Values of one operating point, keyed by ngspice's lower-case names."""

    section: str
    temperature: float
    folder: Path
    devices: dict
    nodes: dict


def vector(path, kind, parameter):
    return f"@m.{path}.m{kind}[{parameter}]"


def checked_name(name, what):
    if not isinstance(name, str) or not NAME.match(name):
        raise OperatingPointError(f"{what} {name!r} is not a plain ngspice name")
    return name.lower()


def bench_body(deck):
    """The testbench without its .end, with its includes made absolute."""
    text, folder = read_source(deck, "the testbench")
    lines = absolute_includes(text, folder).splitlines()
    if not lines or not lines[0].strip():
        raise OperatingPointError("the testbench has no title line")

    body = []
    for line in lines:
        if END_LINE.match(line):
            break
        if OWNED_LINE.match(line):
            raise OperatingPointError(
                f"the testbench may not set the analysis, kit or temperature itself: {line.strip()}"
            )
        body.append(line)
    return body


def run_deck_text(body, library, section, temperature, files):
    lines = [body[0], f".lib {library} {section}", f".temp {temperature}"]
    lines += body[1:]
    lines += [".control", "set filetype=ascii", "op"]
    lines += [f"write {name} {' '.join(vectors)}" for name, vectors in files]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_output(output, folder):
    for line in output.splitlines():
        if FAILURE_LINE.search(line):
            raise OperatingPointError(f"ngspice reported a failure in {folder}: {line.strip()}")


def read_raw(path, names):
    """Values of the named vectors from one ngspice operating-point raw file.

    Every name must be present with exactly one finite value, or
    OperatingPointError names the first that is not.
    """
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"ngspice wrote no raw file {path}")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        present = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise OperatingPointError(f"{path} cannot be read: {error}") from error

    values = {}
    for name in names:
        if name.lower() not in present:
            raise OperatingPointError(f"{path} holds no vector {name}")
        wave = numpy.asarray(raw.get_trace(present[name.lower()]).get_wave(0))
        if wave.shape != (1,):
            raise OperatingPointError(f"{name} in {path} has {wave.size} values where one is expected")
        if not numpy.isrealobj(wave) or not numpy.isfinite(wave[0]):
            raise OperatingPointError(f"{name} in {path} is not a finite number: {wave[0]}")
        values[name] = float(wave[0])
    return values


def operating_point(deck, folder, section, temperature, instances=None, nodes=(), parameters=PARAMETERS):
    """Run one ngspice operating point of a testbench and read what was asked for.

    deck is the testbench (a path or its text), with its title line, its netlist
    included and no .lib, .temp or .control of its own. instances maps each
    hierarchical instance path (xdut.xm2_0) to its kit device
    (sky130_fd_pr__pfet_01v8), and every name in parameters is read for each.
    nodes are read as v(node). The run uses its own folder, one thread and the
    kit library at the given section and temperature in degrees C.

    Any error of ngspice, and any value missing or garbled, raises
    OperatingPointError.
    """
    if section not in SECTIONS:
        raise OperatingPointError(f"section {section!r} is not one of the kit's {', '.join(SECTIONS)}")
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not math.isfinite(temperature):
        raise OperatingPointError(f"temperature {temperature!r} is not a finite number")
    library = kit_file("sky130A/libs.tech/combined/sky130.lib.spice", "the kit library", OperatingPointError)

    # Requested vectors, each under the key it is returned with
    instances = dict(instances or {})
    parameters = [checked_name(parameter, "parameter") for parameter in parameters]
    wanted = []
    for path, kind in instances.items():
        path = checked_name(path, "instance")
        if not isinstance(kind, str) or not MOS_KIND.match(kind.lower()):
            raise OperatingPointError(f"instance {path} has kind {kind!r}, which is not a kit transistor")
        wanted += [(vector(path, kind.lower(), parameter), "device", path, parameter) for parameter in parameters]
    wanted += [(f"v({checked_name(node, 'node')})", "node", node.lower(), None) for node in nodes]
    if not wanted:
        raise OperatingPointError("nothing was asked for")
    if len({entry[0] for entry in wanted}) != len(wanted):
        raise OperatingPointError("an instance or node is asked for twice")

    chunks = [wanted[start : start + VECTORS_PER_FILE] for start in range(0, len(wanted), VECTORS_PER_FILE)]
    files = [(f"op_{index}.raw", [entry[0] for entry in chunk]) for index, chunk in enumerate(chunks)]
    text = run_deck_text(bench_body(deck), library, section, temperature, files)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, _ in files:
        (folder / name).unlink(missing_ok=True)
    try:
        run_deck(text, folder, ())
    except SimulationError as error:
        raise OperatingPointError(str(error)) from error
    check_output((folder / "ngspice.log").read_text(), folder)

    devices = {checked_name(path, "instance"): {} for path in instances}
    node_values = {}
    for (name, vectors), chunk in zip(files, chunks):
        values = read_raw(folder / name, vectors)
        for vector_name, group, key, parameter in chunk:
            if group == "device":
                devices[key][parameter] = values[vector_name]
            else:
                node_values[key] = values[vector_name]

    return OperatingPoint(section=section, temperature=float(temperature), folder=folder, devices=devices, nodes=node_values)
