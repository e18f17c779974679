from stitchcells_sim import SimulationError


class SizingError(Exception):
    """A figure that cannot be computed from the values it was given."""


class OperatingPointError(SizingError, SimulationError):
    """An operating point that did not run, or did not give every value asked for."""
