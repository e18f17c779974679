"""Iz into the 1 kOhm load against Ip and against In, at every corner."""

from ..case import Case
from . import collect_cases, digits, on_grid, records

PREFIX = "transfer_"
INPUT_UA = [float(current) for current in range(-20, 21)]


def cases(corners):
    return [Case(PREFIX + name, "transfer.sp", corner["section"], corner["temp_c"]) for name, corner in corners.items()]


def currents(stdout, tag):
    rows = records(stdout, tag, ("in", "iz"))
    on_grid([current * 1e6 for current, _ in rows], INPUT_UA, f"the input of {tag}")
    return [digits(iz, 1e6, 6) for _, iz in rows]


def read(stdout):
    return {
        "in_ua": list(INPUT_UA),
        "iz_from_p_ua": currents(stdout, "iz_from_p"),
        "iz_from_n_ua": currents(stdout, "iz_from_n"),
    }


def collect(outputs):
    return collect_cases(outputs, PREFIX, read)
