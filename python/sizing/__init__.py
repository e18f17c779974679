"""Small-signal figures of a block, read from one ngspice operating point."""

from . import equations
from .errors import OperatingPointError, SizingError
from .netlist import Device, MosInstance, group_fingers, mos_instances
from .runner import PARAMETERS, SECTIONS, OperatingPoint, operating_point, read_raw

__all__ = [
    "Device",
    "MosInstance",
    "OperatingPoint",
    "OperatingPointError",
    "PARAMETERS",
    "SECTIONS",
    "SizingError",
    "equations",
    "group_fingers",
    "mos_instances",
    "operating_point",
    "read_raw",
]
