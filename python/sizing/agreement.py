"""The sizing code's figures held against the benches' at one operating point."""

import math

from .errors import SizingError

# Agreement asked of the hand analysis, as a fraction of the bench figure
TOLERANCE = 0.15


def compare(hand, bench, names, tolerance=TOLERANCE):
    """(name, hand, bench, relative difference) of each figure, and the names that miss.

    Each bench figure is the mean of the values its bench printed. A figure
    missing from either side, or one that is not a finite number, raises
    SizingError, because a comparison that cannot be made is no agreement.
    """
    rows, misses = [], []
    for name in names:
        if name not in hand:
            raise SizingError(f"the sizing code gave no {name}")
        values = bench.get(name)
        if not values:
            raise SizingError(f"the bench printed no {name}")
        measured = sum(values) / len(values)
        if not all(math.isfinite(value) for value in (hand[name], measured)) or measured == 0:
            raise SizingError(f"{name} cannot be compared: {hand[name]} against {measured}")

        difference = (hand[name] - measured) / measured
        rows.append((name, hand[name], measured, difference))
        if abs(difference) > tolerance:
            misses.append(name)
    return rows, misses
