"""The block's benches run outside signoff, with the kit, the netlist and the supply put in front."""

import math
import re
from pathlib import Path

from stitchcells_sim import SimulationError, kit_library, run_ngspice

RESULT_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def bench_text(deck, netlist, section, temperature, vdd=1.8, seed=None, library=None):
    """The deck with the kit section, the netlist, the temperature and the supply after its title.

    A section of None leaves the kit out, for a netlist that holds no kit device.
    """
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{deck} has no title line")
    header = [f".include {Path(netlist).resolve()}", f".temp {temperature}", f".param vdd={vdd}"]
    if section is not None:
        header.insert(0, f".lib {library or kit_library()} {section}")
    if seed is not None:
        header.append(f".option seed={seed}")
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def parse_figures(output, names):
    """Every value printed under each name, in order; a name printed never is an error."""
    figures = {name: [] for name in names}
    for line in output.splitlines():
        match = RESULT_LINE.match(line)
        if not match or match.group(1) not in figures:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{match.group(1)} has no number: {line.strip()}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{match.group(1)} is not finite: {line.strip()}")
        figures[match.group(1)].append(value)

    missing = [name for name, values in figures.items() if not values]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return figures


def run_bench(text, folder, names):
    """Run a deck's text in its own folder and return the values printed under each name."""
    return parse_figures(run_ngspice(text, folder), names)
