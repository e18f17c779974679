"""The offset over mismatch, read from the table of the Monte Carlo report; no case is run."""

import re

from ..errors import CharacterisationError
from ..runner import ROOT
from . import number

REPORT = ROOT / "doc" / "cccdta_mc.rst"
TITLE = "CCCDTA offset over the kit's mismatch"
COLUMNS = ("corner", "load", "samples", "mean uA", "sigma uA")
BOUNDS = {"mean-3 sigma": -3, "mean+3 sigma": 3}
LOADS = ("standalone", "chained")

RULE = re.compile(r"^=+( +=+)+ *$")
CORNER = re.compile(r"^(tt|ss|ff|sf|fs) (-?\d+) C$")

# the report prints mean and sigma to 1 nA, so mean + 3 sigma can be off by 2.5 nA after rounding
BOUND_TOLERANCE_UA = 0.003


def cases(corners):
    return []


def columns(rule):
    starts = [match.start() for match in re.finditer(r"=+", rule)]
    return list(zip(starts, starts[1:] + [None]))


def cells(line, spans):
    return [line[start:end].strip() for start, end in spans]


def table(lines, path):
    """Header and rows of the first simple table after the title."""
    rules = [index for index, line in enumerate(lines) if RULE.match(line)]
    if len(rules) < 3 or rules[1] != rules[0] + 2:
        raise CharacterisationError(f"{path} holds no table of the offset")
    first, _, last = rules[:3]
    spans = columns(lines[first])
    header = cells(lines[first + 1], spans)
    rows = [cells(line, spans) for line in lines[first + 3:last] if line.strip()]
    return header, rows


def read(text, path=REPORT):
    lines = text.splitlines()
    if not lines or lines[0].strip() != TITLE:
        raise CharacterisationError(f"{path} does not begin with the title {TITLE!r}")
    header, body = table(lines, path)
    if missing := [name for name in COLUMNS if name not in header]:
        raise CharacterisationError(f"the table of {path} has no column {', '.join(missing)}")
    place = {name: header.index(name) for name in header}

    rows, samples, seen = [], set(), set()
    for cell in body:
        line = "  ".join(cell)
        corner = CORNER.match(cell[place["corner"]])
        load = cell[place["load"]]
        if not corner or load not in LOADS or not cell[place["samples"]].isdigit():
            raise CharacterisationError(f"garbled row of {path}: {line}")
        section, temperature = corner.group(1), int(corner.group(2))
        if (section, temperature, load) in seen:
            raise CharacterisationError(f"{path} gives {section} {temperature} C {load} twice")
        seen.add((section, temperature, load))

        mean = number(cell[place["mean uA"]], line)
        sigma = number(cell[place["sigma uA"]], line)
        if sigma <= 0:
            raise CharacterisationError(f"sigma is not positive in the row of {path}: {line}")
        for name, factor in BOUNDS.items():
            if name in place and abs(number(cell[place[name]], line) - (mean + factor * sigma)) > BOUND_TOLERANCE_UA:
                raise CharacterisationError(f"{name} does not agree with mean and sigma in the row of {path}: {line}")
        samples.add(int(cell[place["samples"]]))
        rows.append({"corner": section, "temp_c": temperature, "load": load, "mean_ua": mean, "sigma_ua": sigma})

    if not rows:
        raise CharacterisationError(f"the table of {path} has no row")
    if len(samples) != 1 or 0 in samples:
        raise CharacterisationError(f"the rows of {path} hold {sorted(samples)} samples, where one count is expected")
    return {"source": TITLE, "samples": samples.pop(), "rows": rows}


def collect(outputs, path=REPORT):
    if outputs:
        raise CharacterisationError(f"the offset runs no case, yet was given {', '.join(outputs)}")
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacterisationError(f"{path} cannot be read: {error}") from error
    return read(text, path)
