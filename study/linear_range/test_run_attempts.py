import copy
import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("run_attempts", HERE / "run_attempts.py")
attempts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(attempts)
SimulationError = attempts.SimulationError


@pytest.mark.parametrize("margins", [{"M11": 49.0, "M15": 51.0}, {"M15": 51.0, "M11": 49.0}])
def test_least_margin_in_both_orders(margins):
    assert attempts.least(margins) == ("M11", 49.0)


def test_least_margin_below_zero():
    assert attempts.least({"M11": -0.5, "M14": 0.5}) == ("M11", -0.5)


def test_least_of_nothing_fails():
    with pytest.raises(SimulationError):
        attempts.least({})


@pytest.mark.parametrize("chords", [[0.989, 1.0105], [1.0105, 0.989]])
def test_furthest_chord_in_both_orders(chords):
    assert attempts.furthest_from_one(chords) == 0.989


def test_furthest_chord_above_one():
    assert attempts.furthest_from_one([0.995, 1.006]) == 1.006


def test_furthest_of_nothing_fails():
    with pytest.raises(SimulationError):
        attempts.furthest_from_one([])


def test_device_figures_read_every_device():
    output = "iz = 0.1\nmargin.M14 = 70.5\nmargin.M15 = -3\nsens.M14 = 0.2\n"
    assert attempts.device_figures(output, "margin", ["M14", "M15"]) == {"M14": 70.5, "M15": -3.0}
    assert attempts.device_figures(output, "sens", ["M14"]) == {"M14": 0.2}


@pytest.mark.parametrize("output, message", [
    ("margin.M14 = 70.5\n", "no margin was printed for M15"),
    ("margin.M14 = 70.5\nmargin.M15 = 7x\n", "no number"),
    ("margin.M14 = 70.5\nmargin.M15 = nan\n", "not finite"),
    ("", "no margin was printed for M14, M15"),
])
def test_device_figures_missing_or_garbled_fail(output, message):
    with pytest.raises(SimulationError, match=message):
        attempts.device_figures(output, "margin", ["M14", "M15"])


def test_ib1_is_changed_at_its_one_line():
    deck = "* title\nIib1 vdd ib1 20u\nIib2 vdd ib2 20u\n"
    assert "Iib1 vdd ib1 50u\nIib2 vdd ib2 20u" in attempts.with_ib1(deck, "50u")


@pytest.mark.parametrize("deck", ["* title\nIib2 vdd ib2 20u\n", "* title\nIib1 vdd ib1 20u\nIib1 vdd ib1 20u\n"])
def test_ib1_line_missing_or_twice_fails(deck):
    with pytest.raises(SimulationError):
        attempts.with_ib1(deck, "50u")


def test_lines_go_before_endc():
    deck = "* title\n.control\nop\n.endc\n.end\n"
    assert attempts.before_end(deck, ["echo a = 1"]) == "* title\n.control\nop\necho a = 1\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        attempts.before_end("* title\n.end\n", ["echo a = 1"])


def test_every_attempt_table_types_out():
    for name, path in attempts.ATTEMPTS.items():
        if path is None:
            continue
        table = attempts.make_netlist.load(path)
        text = attempts.make_netlist.netlist(table)
        assert text.count(".subckt cccdta p n z x vref ib1 ib2 vdd vss") == 1, name


BASE = {"title": "base", "device": {
    "M14": {"kind": "nfet", "w": 6.15, "l": 3.5, "nf": 6, "d": "fp"},
    "M27": {"kind": "pfet", "w": 5.6, "l": 3.35, "nf": 1, "d": "vcn"},
}}


def test_overlay_on_its_own_base_is_the_attempt():
    attempt = {"title": "attempt", "device": {
        "M14": {"kind": "nfet", "w": 6.15, "l": 3.5, "nf": 7, "d": "sp"},
        "M33": {"kind": "nfet", "w": 5, "l": 0.5, "nf": 12, "d": "fp"},
    }}
    table, clashes = attempts.overlay(BASE, BASE, attempt)
    assert table == attempt
    assert clashes == []


def test_overlay_keeps_the_records_other_changes_and_names_clashes():
    record = copy.deepcopy(BASE)
    record["device"]["M14"].update(w=5.0, nf=10)
    record["device"]["M27"]["l"] = 2.83
    attempt = copy.deepcopy(BASE)
    attempt["device"]["M14"]["nf"] = 7
    attempt["device"]["M14"]["d"] = "sp"
    table, clashes = attempts.overlay(record, BASE, attempt)
    assert table["device"]["M14"] == {"kind": "nfet", "w": 5.0, "l": 3.5, "nf": 7, "d": "sp"}
    assert table["device"]["M27"]["l"] == 2.83
    assert clashes == ["M14.nf"]


def test_overlay_drops_what_the_attempt_dropped():
    attempt = {"title": "base", "device": {"M14": dict(BASE["device"]["M14"])}}
    table, _ = attempts.overlay(BASE, BASE, attempt)
    assert list(table["device"]) == ["M14"]


def test_unknown_commit_fails():
    with pytest.raises(SimulationError, match="git show"):
        attempts.table_at("0000000000000000000000000000000000000000")


def test_attempt_tables_are_copies_of_the_base_record():
    base = attempts.table_at(attempts.BASE_COMMIT)
    for name, path in attempts.ATTEMPTS.items():
        if path is None:
            continue
        table = attempts.make_netlist.load(path)
        assert attempts.overlay(base, base, table)[0] == table, name
