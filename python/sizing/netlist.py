import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from spicelib import SpiceEditor

from .errors import OperatingPointError
from .sources import absolute_includes, read_source

KIT_PREFIX = "sky130_fd_pr__"
MOS_KIND = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
FINGER = re.compile(r"^x?m(\d+)(?:_(\d+))?$")
LIBRARY_LINE = re.compile(r"^\s*\.lib\b", re.IGNORECASE)

# Summed over the fingers of a device, every other value is taken from finger 0
SUMMED = ("gm", "gmbs", "gds", "id", "cgg")


@dataclass(frozen=True)
class MosInstance:
    """One kit transistor, named by its path below the subcircuit in ngspice's lower case."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float


@dataclass(frozen=True)
class Device:
    """The fingers of one device and their combined values."""

    name: str
    instances: tuple
    values: dict


def parse_copy(text, folder, target):
    """Write the netlist where spicelib can read it.

    spicelib 1.6.4 looks up an element's letter case-sensitively and refuses a
    lower-case x, so the first letter of every element line is raised. Kit
    libraries are left out because they hold no subcircuit of ours.
    """
    lines = ["* parse copy for spicelib"]
    for line in absolute_includes(text, folder).splitlines():
        if LIBRARY_LINE.match(line):
            continue
        stripped = line.lstrip()
        if stripped[:1].isalpha():
            line = stripped[0].upper() + stripped[1:]
        lines.append(line)
    lines.append(".end")
    target.write_text("\n".join(lines) + "\n")


def find_subcircuit(editor, name):
    for candidate in editor.get_subcircuit_names():
        if candidate.lower() == name.lower():
            return editor.get_subcircuit_named(candidate)
    return editor.get_subcircuit_named(name)


def number(value, what):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise OperatingPointError(f"{what} is not a number: {value!r}") from None


def collect(editor, circuit, prefix, found, stack):
    for reference in circuit.get_components():
        name = prefix + reference.lower()
        if reference[0].upper() == "M":
            raise OperatingPointError(f"{name} is a bare MOS element; the kit's transistors are subcircuits")
        if reference[0].upper() != "X":
            continue

        model = circuit.get_component_value(reference)
        nodes = circuit.get_component_nodes(reference)
        if MOS_KIND.match(model.lower()):
            if len(nodes) != 4:
                raise OperatingPointError(f"{name} has {len(nodes)} nodes where d g s b are expected")
            parameters = {key.lower(): value for key, value in circuit.get_component_parameters(reference).items()}
            for key in ("w", "l"):
                if key not in parameters:
                    raise OperatingPointError(f"{name} has no {key}")
            drain, gate, source, body = (node.lower() for node in nodes)
            found.append(
                MosInstance(
                    name=name,
                    kind=model.lower(),
                    drain=drain,
                    gate=gate,
                    source=source,
                    body=body,
                    w=number(parameters["w"], f"w of {name}"),
                    l=number(parameters["l"], f"l of {name}"),
                )
            )
            continue
        if model.lower().startswith(KIT_PREFIX):
            continue

        # One of our own subcircuits, whose transistors sit one level down
        child = find_subcircuit(editor, model)
        if child is None:
            raise OperatingPointError(f"{name} instantiates {model}, which the netlist does not define")
        if model.lower() in stack:
            raise OperatingPointError(f"{name} instantiates {model} inside itself")
        collect(editor, child, name + ".", found, stack + (model.lower(),))


def mos_instances(netlist, subcircuit):
    """Every kit transistor inside subcircuit, with the paths of nested subcircuits.

    netlist is a path or the text of a netlist file. An instance of a subcircuit
    that the netlist does not define, or a bare M element, raises
    OperatingPointError because its transistors cannot be listed.
    """
    text, folder = read_source(netlist, "the netlist")
    with tempfile.TemporaryDirectory(prefix="sizing-netlist-") as scratch:
        copy = Path(scratch) / "netlist.spice"
        parse_copy(text, folder, copy)
        try:
            editor = SpiceEditor(copy, encoding="utf-8")
        except Exception as error:
            raise OperatingPointError(f"spicelib cannot read the netlist: {error}") from error

        circuit = find_subcircuit(editor, subcircuit)
        if circuit is None:
            raise OperatingPointError(f"the netlist defines no subcircuit {subcircuit}")
        found = []
        try:
            collect(editor, circuit, "", found, (subcircuit.lower(),))
        except OperatingPointError:
            raise
        except Exception as error:
            raise OperatingPointError(f"spicelib cannot read subcircuit {subcircuit}: {error}") from error

    if not found:
        raise OperatingPointError(f"subcircuit {subcircuit} holds no kit transistor")
    return found


def group_fingers(devices):
    """Combine per-finger instances (xm2_0, xm2_1, ...) into devices (M2).

    devices maps an instance path to its values, as OperatingPoint.devices does.
    gm, gmbs, gds, id and cgg are summed over the fingers, and every other value
    (vdsat, vds, vgs, vth) is finger 0's. The fingers of a device must be numbered
    0 to n-1 without a gap, and one device name may not occur under two parents.
    """
    fingers = {}
    parents = {}
    for path, values in devices.items():
        parent, _, leaf = path.lower().rpartition(".")
        match = FINGER.match(leaf)
        if not match:
            raise OperatingPointError(f"{path} is not named as a finger of a device (xm2_0)")

        name = f"M{int(match.group(1))}"
        index = None if match.group(2) is None else int(match.group(2))
        if parents.setdefault(name, parent) != parent:
            raise OperatingPointError(f"{name} occurs under both {parents[name] or 'the top'} and {parent or 'the top'}")
        fingers.setdefault(name, []).append((index, path, values))

    grouped = {}
    for name, members in sorted(fingers.items(), key=lambda item: int(item[0][1:])):
        indices = [index for index, _, _ in members]
        if None in indices:
            if len(members) > 1:
                raise OperatingPointError(f"{name} has an unnumbered instance beside numbered fingers")
        elif sorted(indices) != list(range(len(members))):
            raise OperatingPointError(f"{name} has fingers {sorted(indices)}, not 0 to {len(members) - 1}")

        members.sort(key=lambda member: member[0] or 0)
        first = members[0][2]
        for _, path, values in members[1:]:
            if set(values) != set(first):
                raise OperatingPointError(f"{path} has other values than finger 0 of {name}")

        values = dict(first)
        for key in SUMMED:
            if key in first:
                values[key] = sum(member[2][key] for member in members)
        grouped[name] = Device(name=name, instances=tuple(path for _, path, _ in members), values=values)
    return grouped
