#!/usr/bin/env python3
"""Least and greatest chord gain of the tune bench, read from the log of its ngspice run."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# tuning points in uA, as benches/tune.sp sweeps them
VALUES = (2.5, 5, 10, 20, 30, 40, 50)
POINTS = [(ib1, 20) for ib1 in VALUES] + [(20, ib2) for ib2 in VALUES if ib2 != 20]
FRACTIONS = (0.25, 0.5, 0.75, 1, -0.25, -0.5, -0.75, -1)
GAINS = {"alpha_p": "Ip", "alpha_n": "In"}
SPAN_UA = 10

LINE = re.compile(r"^\s*tune\s+ib1\s+(\S+)\s+ib2\s+(\S+)\s+(alpha_[pn])\s+(\S+)\s+(\S+)\s*$")


class TuneError(Exception):
    pass


@dataclass(frozen=True)
class Chord:
    ib1: float
    ib2: float
    gain: str
    current: float
    alpha: float

    def where(self):
        return (f"at IB1 {self.ib1 * 1e6:g} uA, IB2 {self.ib2 * 1e6:g} uA, "
                f"{GAINS[self.gain]} {self.current * 1e6:g} uA")


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise TuneError(f"no number in: {line.strip()}") from None
    if not math.isfinite(value):
        raise TuneError(f"not a finite number in: {line.strip()}")
    return value


def chords(text):
    """Every chord that the deck printed; a line of the bench that does not read fails."""
    found = []
    for line in text.splitlines():
        if line.split()[:1] != ["tune"]:
            continue
        match = LINE.match(line)
        if not match:
            raise TuneError(f"garbled line: {line.strip()}")
        ib1, ib2, gain, current, alpha = match.groups()
        found.append(Chord(number(ib1, line), number(ib2, line), gain, number(current, line), number(alpha, line)))
    if not found:
        raise TuneError("the log holds no line of the tune bench")
    return found


def expected_currents(ib1_ua):
    span = min(ib1_ua / 2, SPAN_UA)
    return sorted(round(span * fraction, 6) for fraction in FRACTIONS)


def check_points(found):
    """Every point of the sweep must be there with its eight chords on each input, and nothing else."""
    table = {}
    for chord in found:
        key = (round(chord.ib1 * 1e6, 6), round(chord.ib2 * 1e6, 6), chord.gain)
        table.setdefault(key, []).append(round(chord.current * 1e6, 6))

    wanted = {(float(ib1), float(ib2), gain) for ib1, ib2 in POINTS for gain in GAINS}
    if missing := sorted(wanted - table.keys()):
        raise TuneError("no chords at " + ", ".join(f"IB1 {ib1:g} uA, IB2 {ib2:g} uA ({gain})" for ib1, ib2, gain in missing))
    if extra := sorted(table.keys() - wanted):
        raise TuneError("chords at a point outside the sweep: " + ", ".join(f"IB1 {ib1:g} uA, IB2 {ib2:g} uA" for ib1, ib2, _ in extra))
    for (ib1, ib2, gain), currents in sorted(table.items()):
        if sorted(currents) != expected_currents(ib1):
            raise TuneError(f"{gain} at IB1 {ib1:g} uA, IB2 {ib2:g} uA has chords to {sorted(currents)} uA, "
                            f"not {expected_currents(ib1)} uA")


def extremes(found):
    """The chords of least and of greatest alpha; of equal ones, the first printed."""
    least = min(found, key=lambda chord: chord.alpha)
    greatest = max(found, key=lambda chord: chord.alpha)
    return least, greatest


def report(text):
    found = chords(text)
    check_points(found)
    least, greatest = extremes(found)
    return "\n".join([
        f"alpha_least = {least.alpha:.6g}",
        f"alpha_greatest = {greatest.alpha:.6g}",
        f"least {least.gain} {least.alpha:.6g} {least.where()}",
        f"greatest {greatest.gain} {greatest.alpha:.6g} {greatest.where()}",
    ])


def main(argv):
    if len(argv) != 2:
        print("usage: cccdta_tune.py LOG", file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
        print(report(text))
    except (OSError, TuneError) as error:
        print(f"cccdta_tune: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
