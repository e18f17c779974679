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


def points(currents_ua):
    """Bias currents in uA as the list of points in A that a deck's foreach takes."""
    return " ".join(f"{current:g}e-6" for current in currents_ua)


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


def digits(value, factor=1, significant=8):
    """A value in other units, rounded to the eight significant digits that wrdata writes or to fewer.

    Six digits are what ngspice's print and echo give.
    """
    return float(f"{value * factor:.{significant}g}")


def on_grid(values, grid, what, tolerance=1e-6, relative=False):
    """The values must be the grid's points in order, each within the tolerance, or within that part of the
    point where relative is set."""
    def off(value, point):
        return abs(value - point) > (tolerance * abs(point) if relative else tolerance)

    if len(values) != len(grid) or any(off(value, point) for value, point in zip(values, grid)):
        shown = f"{values[0]:g} to {values[-1]:g}" if values else "nothing"
        raise CharacterisationError(f"{what} runs over {len(values)} points from {shown}, "
                                    f"not the {len(grid)} points from {grid[0]:g} to {grid[-1]:g}")


def read_case(name, output, reader):
    """What the reader makes of one case's printout; an error names the case and its folder."""
    try:
        return reader(output.stdout)
    except CharacterisationError as error:
        raise CharacterisationError(f"case {name} (folder {output.folder}): {error}") from None


def collect_cases(outputs, prefix, reader, leave_out=None):
    """What the reader makes of each case's printout, by the case's name without the prefix, leaving out the
    cases whose names begin with leave_out."""
    return {name.removeprefix(prefix): read_case(name, output, reader)
            for name, output in outputs.items() if leave_out is None or not name.startswith(leave_out)}


# checks

def reference_case(outputs, prefix, section, what):
    """The one case of the second simulation, and the corner or condition of the section that it names."""
    names = [name for name in outputs if name.startswith(prefix)]
    if len(names) != 1:
        raise CharacterisationError(f"{what} need one case of {prefix}*, not {names}")
    corner = names[0].removeprefix(prefix)
    if corner not in section:
        raise CharacterisationError(f"{what} find no {corner} in the sweep")
    return names[0], corner


def check(name, figure, reference, unit, how, tolerance):
    """A figure against its hand calculation or second simulation, which it must meet within the tolerance."""
    return {
        "name": name,
        "figure": figure,
        "reference": reference,
        "unit": unit,
        "how": how,
        "tolerance": tolerance,
        "passed": abs(figure - reference) <= tolerance,
    }


# windows around vref

def point_at(scale, value, what):
    """The index of the one point of the scale at value."""
    found = [index for index, point in enumerate(scale) if abs(point - value) < 1e-6]
    if len(found) != 1:
        raise CharacterisationError(f"the sweep has {len(found)} points at {what}, where one is expected")
    return found[0]


def relative(values, middle, what):
    """|value / value at vref - 1| at every point."""
    if not values[middle] > 0:
        raise CharacterisationError(f"{what} at vref is {values[middle]}, not above zero")
    return [abs(value / values[middle] - 1) for value in values]


def edge(scale, deviations, start, step, limit, what):
    """Where a deviation first exceeds its limit, walking from start by step, interpolated linearly."""
    index = start
    while 0 <= index + step < len(scale):
        inside, outside = deviations[index], deviations[index + step]
        if outside > limit:
            fraction = (limit - inside) / (outside - inside)
            return scale[index] + fraction * (scale[index + step] - scale[index])
        index += step
    side = "below" if step < 0 else "above"
    raise CharacterisationError(f"{what} holds up to the end of the sweep {side} vref, at {scale[index]:g}, so its "
                                f"range is not found")


def window(scale, deviations, middle, limit, what):
    """[low, high] of the scale around the point middle where the deviation stays within its limit."""
    return [digits(edge(scale, deviations, middle, step, limit, what), 1, 6) for step in (-1, 1)]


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
