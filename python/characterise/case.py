"""One ngspice run of the characterisation and what a sweep gives back."""

from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class Case:
    """A deck of decks/ at one kit section and temperature.

    params are substituted into the deck's {name} fields after the runner
    has put the kit section, the netlist, the temperature and vdd under the
    title line, as the signoff benches have them.
    """

    name: str
    deck: str
    section: str
    temperature: float
    params: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Output:
    """What one case printed, and the folder that holds the files it wrote."""

    stdout: str
    folder: Path
