"""Iz/Ip and Iz/In into 1 kOhm, and Ix/Vz, from 1 kHz to 10 GHz at three conditions."""

import math

from ..case import Case
from ..errors import CharacterisationError
from . import number, on_grid, read_case

PREFIX = "ac_"

# fs at 125 C has the least bw_n of the kit's five sections at -40, 27 and 125 C on benches/ac.sp
CONDITIONS = {"tt_27": ("tt", 27), "tt_125": ("tt", 125), "fs_125": ("fs", 125)}

START_HZ = 1e3
STOP_HZ = 1e10
PER_DECADE = 20
COLUMNS = ("frequency", "iz_ip_db", "iz_ip_deg", "iz_in_db", "iz_in_deg", "ix_vz_ms", "ix_vz_deg")

# half power below the value at the first point
DROP_DB = 10 * math.log10(2)


def condition_cases(prefix, deck, params=None):
    """One case of the deck at each condition, which writes its table as CASE_NAME.txt."""
    found = []
    for condition, (section, temperature) in CONDITIONS.items():
        name = prefix + condition
        found.append(Case(name, deck, section, temperature, {"table": f"{name}.txt", **(params or {})}))
    return found


def cases(corners):
    return condition_cases(PREFIX, "ac.sp")


def log_grid(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def read_table(path, names):
    """The columns of a file that ngspice's wrdata wrote with one scale and the vector names.

    The header must give exactly the names in order, and every row a number
    for each. A missing file, an empty table and a short or garbled row fail.
    """
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"{path} cannot be read: {error}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise CharacterisationError(f"{path} is empty")
    if lines[0].split() != list(names):
        raise CharacterisationError(f"{path} has the columns {lines[0].split()}, not {list(names)}")
    if len(lines) < 2:
        raise CharacterisationError(f"{path} has no rows")

    columns = {name: [] for name in names}
    for index, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise CharacterisationError(f"{path} line {index} has {len(words)} values, not {len(names)}")
        for name, word in zip(names, words):
            columns[name].append(number(word, f"{path} line {index}"))
    return columns


def table_of(output, name, columns, grid):
    """The table that a case wrote as NAME.txt, whose scale must be the grid's points within a part in a million."""
    table = read_table(output.folder / f"{name}.txt", columns)
    on_grid(table[columns[0]], grid, f"the scale of {name}.txt", relative=True)
    return table


def bandwidth(frequencies, gains_db):
    """The first frequency at which the gain falls 3.01 dB below its value at the first point.

    The crossing is interpolated linearly in dB against log frequency. A
    response that never falls that far, or has fewer than two points, fails.
    """
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise CharacterisationError(f"a bandwidth needs two points or more, not {len(frequencies)} "
                                    f"frequencies and {len(gains_db)} gains")
    target = gains_db[0] - DROP_DB
    for index in range(1, len(gains_db)):
        if gains_db[index] < target:
            low_f, high_f = frequencies[index - 1], frequencies[index]
            low_g, high_g = gains_db[index - 1], gains_db[index]
            fraction = (low_g - target) / (low_g - high_g)
            return 10 ** (math.log10(low_f) + fraction * (math.log10(high_f) - math.log10(low_f)))
    raise CharacterisationError(f"the gain never falls {DROP_DB:.2f} dB below {gains_db[0]:.3f} dB "
                                f"up to {frequencies[-1]:g} Hz")


def read(output, name):
    table = table_of(output, name, COLUMNS, log_grid(START_HZ, STOP_HZ, PER_DECADE))
    if any(value <= 0 for value in table["ix_vz_ms"]):
        raise CharacterisationError(f"{name}.txt has a transconductance magnitude that is not positive")
    section, temperature = CONDITIONS[name.removeprefix(PREFIX)]
    return {
        "section": section,
        "temp_c": temperature,
        "freq_hz": table["frequency"],
        **{key: table[key] for key in COLUMNS[1:]},
    }


def collect_conditions(outputs, prefix, read, what):
    """What read(output, name) makes of each case of condition_cases, by its condition; every condition must run."""
    expected = {prefix + condition for condition in CONDITIONS}
    if set(outputs) != expected:
        raise CharacterisationError(f"the {what} sweep has the cases {sorted(outputs)}, not {sorted(expected)}")
    return {name.removeprefix(prefix): read_case(name, output, lambda _: read(output, name))
            for name, output in outputs.items()}


def collect(outputs):
    return collect_conditions(outputs, PREFIX, read, "ac")
