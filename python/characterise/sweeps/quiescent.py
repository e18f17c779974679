"""Input voltages with both inputs open, over temperature at every kit section of the corners."""

from ..case import Case
from . import collect_cases, on_grid, records

PREFIX = "quiescent_"
TEMPERATURES = (-40, 0, 27, 85, 125)


def cases(corners):
    # one start per section, the deck setting each temperature in turn
    sections = dict.fromkeys(corner["section"] for corner in corners.values())
    temperatures = " ".join(str(temperature) for temperature in TEMPERATURES)
    return [Case(PREFIX + section, "quiescent.sp", section, TEMPERATURES[0], {"temperatures": temperatures})
            for section in sections]


def read(stdout):
    rows = records(stdout, "quiescent", ("temp", "vp", "vn"))
    on_grid([temperature for temperature, _, _ in rows], TEMPERATURES, "the temperature")
    return {"vp_v": [vp for _, vp, _ in rows], "vn_v": [vn for _, _, vn in rows]}


def collect(outputs):
    return {"temp_c": list(TEMPERATURES), **collect_cases(outputs, PREFIX, read)}
