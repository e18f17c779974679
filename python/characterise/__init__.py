"""Characterisation sweeps of the CCCDTA on the extracted netlist of a named signoff run."""

from .case import Case, Output
from .errors import CharacterisationError

__all__ = ["Case", "CharacterisationError", "Output"]
