import os
import re
from pathlib import Path

from .errors import OperatingPointError

INCLUDE_LINE = re.compile(r"^(\s*\.inc(?:lude)?\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)


def read_source(source, what):
    """Text of a deck or netlist, and the folder that its relative includes start from.

    A Path, or a str without a line break, names a file. Any other str is the text
    itself, whose relative includes are taken from the current folder.
    """
    if isinstance(source, str) and "\n" in source:
        return source, Path.cwd()

    path = Path(source)
    if not path.is_file():
        raise OperatingPointError(f"{what} {path} does not exist")
    return path.read_text(), path.resolve().parent


def absolute_includes(text, folder):
    """Rewrite every relative .include path against folder.

    The text is moved into a run folder of its own, where ngspice would look for a
    relative include and not find it.
    """
    lines = []
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        if match:
            head, name, tail = match.groups()
            name = os.path.expanduser(os.path.expandvars(name.strip("\"'")))
            path = Path(name) if Path(name).is_absolute() else Path(folder) / name
            line = f"{head}{path}{tail}"
        lines.append(line)
    return "\n".join(lines) + "\n"
