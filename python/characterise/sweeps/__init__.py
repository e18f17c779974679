"""Sweeps of the characterisation, and the reading and fitting they share."""

import math

import numpy

from cccdta_bench import parse_figures
from stitchcells_sim import SimulationError

from ..errors import CharacterisationError

# the modules in the order of the results file, and the key of a section named otherwise
MODULES = ("transfer", "tuning", "bias", "supply", "quiescent", "offset", "ac", "impedance", "gm_range", "noise",
           "chain", "output_range")
KEYS = {"impedance": "output_resistance"}


def section_key(module):
    return KEYS.get(module, module)


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise CharacterisationError(f"no number in: {line.strip()}") from None
    if not math.isfinite(value):
        raise CharacterisationError(f"not a finite number in: {line.strip()}")
    return value


def records(stdout, tag, names):
    """Every line that begins with tag, as the values that follow each of names in turn.

    A deck prints such a line as `tag name1 value1 name2 value2`. A line of
    the tag in any other shape, and a tag printed never, are errors.
    """
    found = []
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        pairs = words[1:]
        if len(pairs) != 2 * len(names) or pairs[0::2] != list(names):
            raise CharacterisationError(f"garbled line: {line.strip()}")
        found.append(tuple(number(word, line) for word in pairs[1::2]))
    if not found:
        raise CharacterisationError(f"ngspice printed no {tag} line")
    return found


def figures(stdout, names):
    """The one value printed as `name = value` for each name."""
    try:
        found = parse_figures(stdout, names)
    except SimulationError as error:
        raise CharacterisationError(str(error)) from None
    for name, values in found.items():
        if len(values) != 1:
            raise CharacterisationError(f"{name} is printed {len(values)} times where once is expected")
    return {name: values[0] for name, values in found.items()}


def scaled(value, factor):
    """A printed value in other units, rounded to the six digits ngspice printed."""
    return float(f"{value * factor:.6g}")


def on_grid(values, grid, what, tolerance=1e-6):
    """The values must be the grid's points in order, each within the tolerance."""
    if len(values) != len(grid) or any(abs(value - point) > tolerance for value, point in zip(values, grid)):
        raise CharacterisationError(f"{what}: {[f'{value:g}' for value in values]} where {list(grid)} is expected")


def read_case(name, output, reader):
    """What the reader makes of one case's printout; an error names the case and its folder."""
    try:
        return reader(output.stdout)
    except CharacterisationError as error:
        raise CharacterisationError(f"case {name} (folder {output.folder}): {error}") from None


def power_law(currents, values):
    """Exponent k and value at 20 uA of a * x ** k, fitted by least squares in log-log over every point."""
    x = numpy.asarray(currents, dtype=float)
    y = numpy.asarray(values, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or numpy.unique(x).size < 2:
        raise CharacterisationError(f"a power law needs two or more distinct points, not {len(x)} against {len(y)}")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y)) and numpy.all(x > 0) and numpy.all(y > 0)):
        raise CharacterisationError(f"a power law needs positive finite points: {list(zip(x, y))}")
    exponent, intercept = numpy.polyfit(numpy.log(x), numpy.log(y), 1)
    return {"exponent": float(exponent), "at_20ua": float(math.exp(intercept + exponent * math.log(20.0)))}
