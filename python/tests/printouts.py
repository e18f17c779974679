"""Recorded ngspice printouts of the characterisation's decks, and the edits that garble them."""

from pathlib import Path

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "characterise" / "run"


def recorded(name):
    return (CASES / f"{name}.out").read_text()


def without(text, predicate):
    return "\n".join(line for line in text.splitlines() if not predicate(line)) + "\n"


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)
