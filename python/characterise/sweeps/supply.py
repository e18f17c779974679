"""Supply current and the supply rejection of Iz, at every corner."""

from ..case import Case
from ..errors import CharacterisationError
from . import collect_cases, figures

PREFIX = "supply_"


def cases(corners):
    return [Case(PREFIX + name, "supply.sp", corner["section"], corner["temp_c"]) for name, corner in corners.items()]


def read(stdout):
    values = figures(stdout, ["idd", "psrr_1khz", "psrr_10mhz"])
    if values["idd"] <= 0:
        raise CharacterisationError(f"idd is {values['idd']} uA, so the block draws no current")
    if values["psrr_1khz"] < 0 or values["psrr_10mhz"] < 0:
        raise CharacterisationError(f"a magnitude of dIz/dVdd is negative: {values}")
    return {
        "idd_ua": values["idd"],
        "psrr_1khz_ua_per_v": values["psrr_1khz"],
        "psrr_10mhz_ua_per_v": values["psrr_10mhz"],
    }


def collect(outputs):
    return collect_cases(outputs, PREFIX, read)
