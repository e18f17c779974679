"""Netgen comparison of a block's emitted SPICE view with its netlist of record."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from stitchcells_sim import kit_file

SETUP = Path("sky130A/libs.tech/netgen/sky130A_setup.tcl")

# The kit's setup merges parallel fingers and adds their W, so one finger of
# eight that is 5% too wide stays inside its 1% tolerance. We turn merging off
# for the models we know after the kit's setup has run, so that every finger
# meets a finger of its own, and refuse any other model.
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
WRAPPER = """\
source $::env(STITCHCELLS_NETGEN_SETUP)
foreach model {%s} {
    if {[lsearch $cells1 $model] >= 0} { property "-circuit1 $model" parallel disable }
    if {[lsearch $cells2 $model] >= 0} { property "-circuit2 $model" parallel disable }
}
""" % " ".join(MODELS)

# Generous: the block compares in well under a second
TIMEOUT = 300

PARAMETER = re.compile(r"^([a-z]+)=(\S+)$")
DEVICE_COUNT = re.compile(r"^Number of devices: (\d+)\s*\|Number of devices: (\d+)\s*$")
UNIQUE = "Final result: Circuits match uniquely."
FAILURE_WORDS = ("mismatch", "property error", "do not match", "failed")


class ViewCheckError(Exception):
    pass


@dataclass
class Device:
    number: int
    name: str
    nets: list
    model: str
    sizes: dict

    def is_dummy(self):
        return len(set(self.nets[:3])) == 1


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    lines: list


def parse_device(text, number, where):
    tokens = text.split()
    if len(tokens) < 6 or tokens[0][0] not in "Xx":
        raise ViewCheckError(f"{where}: not a kit instance with drain, gate, source, body and model: {text}")

    name, *nets, model = tokens[:6]
    if model not in MODELS:
        raise ViewCheckError(f"{where}: model {model} is none of {', '.join(MODELS)}")

    sizes = {}
    for token in tokens[6:]:
        match = PARAMETER.match(token.lower())
        if not match:
            raise ViewCheckError(f"{where}: {token} is not a parameter of the form key=value")
        key, value = match.groups()
        try:
            sizes[key] = float(value)
        except ValueError:
            raise ViewCheckError(f"{where}: {key} has no number: {token}") from None
        if not (math.isfinite(sizes[key]) and sizes[key] > 0):
            raise ViewCheckError(f"{where}: {key} must be a positive number: {token}")
    if "w" not in sizes or "l" not in sizes:
        raise ViewCheckError(f"{where}: an instance needs w= and l=: {text}")
    return Device(number, name, nets, model, sizes)


def read_subcircuit(path):
    """The one flat subcircuit of a file; any line that is not understood fails."""
    path = Path(path)
    if not path.is_file():
        raise ViewCheckError(f"{path} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ViewCheckError(f"{path} is not a text file") from None

    name, ports, devices, lines, ended = None, None, [], text.splitlines(), False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        stripped = line.strip()
        words = stripped.lower().split()
        if not stripped or stripped.startswith("*"):
            continue
        if ended:
            raise ViewCheckError(f"{where}: text after .ends: {stripped}")

        if words[0] == ".subckt":
            if name is not None:
                raise ViewCheckError(f"{where}: a second .subckt, where one flat subcircuit is expected")
            if len(words) < 3:
                raise ViewCheckError(f"{where}: .subckt without a name and ports")
            name, *ports = stripped.split()[1:]
        elif words[0] == ".ends":
            if name is None or words[1:] not in ([], [name.lower()]):
                raise ViewCheckError(f"{where}: .ends does not close the subcircuit: {stripped}")
            ended = True
        elif name is None:
            raise ViewCheckError(f"{where}: text before .subckt: {stripped}")
        else:
            devices.append(parse_device(stripped, number, where))

    if not ended:
        raise ViewCheckError(f"{path}: no .ends, so the file is cut short")
    if not devices:
        raise ViewCheckError(f"{path}: the subcircuit {name} contains no device")
    return Subcircuit(name, ports, devices, lines)


def parse_report(report, counts, name):
    """Passes only a whole report that ends in a unique match without property errors."""
    lines = [line.rstrip() for line in report.splitlines()]
    finals = [index for index, line in enumerate(lines) if line.startswith("Final result:")]
    if not finals:
        raise ViewCheckError("the netgen report has no final result, so it is cut short")

    last = finals[-1]
    if lines[last] != UNIQUE:
        raise ViewCheckError(f"netgen: {lines[last]}")
    trailing = [line for line in lines[last + 1 :] if line]
    if trailing != ["."]:
        raise ViewCheckError(f"netgen's match is followed by: {' '.join(trailing)}")

    # Words of a failure anywhere, since netgen can still print a unique match
    flagged = [line for line in lines if any(word in line.lower() for word in FAILURE_WORDS)]
    if flagged:
        raise ViewCheckError(f"netgen reported: {flagged[0].strip()}")

    # netgen must have read every device that we pass it
    summaries = [line for line in lines if line.startswith("Number of devices:")]
    if len(summaries) != 1 or not DEVICE_COUNT.match(summaries[0]):
        raise ViewCheckError(f"the netgen report has no single device summary of {name}")
    read = tuple(int(count) for count in DEVICE_COUNT.match(summaries[0]).groups())
    if read != tuple(counts):
        raise ViewCheckError(f"netgen read {read[0]} and {read[1]} devices, where the files hold {counts[0]} and {counts[1]}")

    if f"Device classes {name} and {name} are equivalent." not in lines:
        raise ViewCheckError(f"the netgen report does not find the classes {name} equivalent")


def run_netgen(folder, name):
    setup = kit_file(SETUP, "the kit's netgen setup", ViewCheckError)
    if shutil.which("netgen") is None:
        raise ViewCheckError("netgen is not on PATH")

    (folder / "setup.tcl").write_text(WRAPPER)
    report = folder / "netgen.out"
    report.unlink(missing_ok=True)
    command = ["netgen", "-batch", "lvs", f"view.spice {name}", f"record.spice {name}", "setup.tcl", report.name]
    env = dict(os.environ, STITCHCELLS_NETGEN_SETUP=str(setup))
    try:
        completed = subprocess.run(
            command,
            cwd=folder,
            env=env,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise ViewCheckError(f"netgen took more than {TIMEOUT} s") from None
    (folder / "netgen.log").write_text(completed.stdout)

    if completed.returncode != 0:
        raise ViewCheckError(f"netgen exited with {completed.returncode}; see {folder / 'netgen.log'}")
    if not report.is_file():
        raise ViewCheckError(f"netgen wrote no report; see {folder / 'netgen.log'}")
    return report.read_text()


def compare(view_path, record_path, folder):
    """Compares the view with the record; returns the fingers compared and the dummies left out."""
    view = read_subcircuit(view_path)
    record = read_subcircuit(record_path)

    if view.name != record.name:
        raise ViewCheckError(f"the view defines {view.name} and the record {record.name}")
    if view.ports != record.ports:
        raise ViewCheckError(f"the ports are in another order: view {' '.join(view.ports)}, record {' '.join(record.ports)}")

    # A finger whose drain, gate and source are one net is a dummy, and is
    # left out of the view alone. The record holds no such device, so a real
    # finger of the view that is wired as one goes missing and netgen finds
    # one device fewer.
    shorted = [device.name for device in record.devices if device.is_dummy()]
    if shorted:
        raise ViewCheckError(f"the record has devices whose drain, gate and source are one net: {' '.join(shorted)}")
    dummies = {device.number for device in view.devices if device.is_dummy()}
    kept = [line for number, line in enumerate(view.lines, 1) if number not in dummies]

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "view.spice").write_text("\n".join(kept) + "\n")
    (folder / "record.spice").write_text("\n".join(record.lines) + "\n")

    counts = (len(view.devices) - len(dummies), len(record.devices))
    parse_report(run_netgen(folder, view.name), counts, view.name)
    return counts[0], len(view.devices) - counts[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("view")
    parser.add_argument("record")
    parser.add_argument("--out", default="build/view_lvs")
    args = parser.parse_args(argv)
    try:
        fingers, dummies = compare(args.view, args.record, args.out)
    except ViewCheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.view} matches {args.record}: {fingers} fingers, {dummies} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
