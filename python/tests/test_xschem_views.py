import shutil
import subprocess
from pathlib import Path

import pytest

import cccdta_xschem as views
from stitchcells_sim import SimulationError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "xschem"
SYMBOL = ROOT / "designs" / "cccdta" / "cccdta.sym"
PORTS = ["p", "n", "z", "x", "vref", "ib1", "ib2", "vdd", "vss"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """alpha_p of the dc bench on the netlist of record, run once for the module."""
    return views.bench_alpha(tmp_path_factory.mktemp("dc"))


def copy_of_testbench(folder, patch=None, symbol=True):
    """The testbench beside its symbol and the netlist of record, the symbol patched if asked."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(views.TESTBENCH, folder)
    shutil.copy(views.RECORD, folder)
    if symbol:
        shutil.copy(SYMBOL, folder)
    if patch:
        subprocess.run(["patch", "--batch", "--silent", "--no-backup-if-mismatch",
                        str(folder / "cccdta.sym"), str(CASES / patch)], check=True)
    return folder / "cccdta_tb.sch"


# Symbol read straight from its file

def test_symbol_pins_follow_the_subckt_line_and_the_port_table():
    assert views.subckt_ports(views.RECORD) == PORTS
    assert [name for name, _ in views.symbol_pins(SYMBOL)] == PORTS
    assert views.port_directions() == {
        "p": "in", "n": "in", "z": "out", "x": "out", "vref": "in",
        "ib1": "in", "ib2": "in", "vdd": "inout", "vss": "inout",
    }
    assert views.check_symbol(SYMBOL, views.RECORD) == PORTS


@pytest.mark.parametrize("patch, order", [("swap_p_n.patch", "n p z x"), ("swap_ib1_ib2.patch", "vref ib2 ib1")])
def test_swapped_pins_fail_the_static_checks(tmp_path, patch, order):
    schematic = copy_of_testbench(tmp_path, patch)
    with pytest.raises(views.XschemError, match=f"emits its pins as .*{order}"):
        views.check_symbol(tmp_path / "cccdta.sym", views.RECORD)

    netlist = views.netlist_schematic(schematic, tmp_path / "xschem")
    with pytest.raises(views.XschemError, match="where the .subckt order needs"):
        views.check_instance(netlist.read_text(), PORTS)


def test_garbled_symbol_fails(tmp_path):
    text = SYMBOL.read_text()
    broken = tmp_path / "cccdta.sym"

    broken.write_text(text.replace("{name=z dir=out}", "{name=z dir=out"))
    with pytest.raises(views.XschemError, match="not understood"):
        views.symbol_pins(broken)
    broken.write_text(text.replace("{name=z dir=out}", "{name=z}"))
    with pytest.raises(views.XschemError, match="without name= and dir="):
        views.symbol_pins(broken)
    broken.write_text(text.replace("{name=z dir=out}", "{name=z dir=in}"))
    with pytest.raises(views.XschemError, match="z is in, not out"):
        views.check_symbol(broken, views.RECORD)
    broken.write_text(text.replace("{name=z dir=out}", "{name=z dir=out sim_pinnumber=1}"))
    with pytest.raises(views.XschemError, match="sim_pinnumber"):
        views.symbol_pins(broken)
    with pytest.raises(views.XschemError, match="does not exist"):
        views.symbol_pins(tmp_path / "nosuch.sym")


def test_port_table_without_rows_fails(tmp_path):
    document = tmp_path / "design.rst"
    document.write_text("Ports\n-----\n\nNo table yet.\n\nDevice map\n----------\n\n``p``    in   x\n")
    with pytest.raises(views.XschemError, match="no table rows"):
        views.port_directions(document)
    document.write_text("Pins\n----\n")
    with pytest.raises(views.XschemError, match="no Ports section"):
        views.port_directions(document)
    with pytest.raises(views.XschemError, match="cannot read"):
        views.port_directions(tmp_path / "nosuch.rst")
    document.write_text("Ports\n-----\n\n``p``    bidir   current input\n")
    with pytest.raises(views.XschemError, match="port p has the direction bidir"):
        views.port_directions(document)


# Netlisted by xschem and simulated

def test_committed_testbench_matches_the_dc_bench(tmp_path, bench):
    testbench, reference, differences = views.check(tmp_path, bench=bench)
    assert len(testbench) == len(reference) == 8
    assert max(differences) <= views.TOLERANCE

    netlist = (tmp_path / "xschem" / "cccdta_tb.spice").read_text()
    assert views.instance_nodes(netlist) == ["p", "n", "z", "x", "vref", "ib1", "ib2", "vdd", "0"]


def test_swapped_inputs_fail_in_simulation(tmp_path, bench):
    schematic = copy_of_testbench(tmp_path, "swap_p_n.patch")
    netlist = views.netlist_schematic(schematic, tmp_path / "xschem")
    testbench = views.testbench_alpha(netlist, tmp_path / "testbench")

    # current into the n port reads as alpha_n of the wrong sign
    assert testbench == pytest.approx([-value for value in bench], rel=0.05)
    with pytest.raises(views.XschemError, match="beyond 0.1%"):
        views.compare(testbench, bench)
    with pytest.raises(views.XschemError, match="emits its pins as n p"):
        views.check(tmp_path / "check", schematic, bench=bench)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    schematic = copy_of_testbench(tmp_path / "copy")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(views.XschemError, match="xschem is not on PATH"):
        views.netlist_schematic(schematic, tmp_path / "xschem")


def test_missing_symbol_fails(tmp_path):
    schematic = copy_of_testbench(tmp_path, symbol=False)
    with pytest.raises(views.XschemError, match="a symbol is missing"):
        views.netlist_schematic(schematic, tmp_path / "xschem")
    with pytest.raises(views.XschemError, match="does not exist"):
        views.check(tmp_path / "check", schematic, bench=[1.0] * 8)


@pytest.mark.parametrize("deck, message", [("garbled_alpha_p.spice", "no number"),
                                           ("no_alpha_p.spice", "no value for alpha_p")])
def test_garbled_or_missing_value_fails(tmp_path, deck, message):
    with pytest.raises(SimulationError, match=message):
        views.testbench_alpha(CASES / deck, tmp_path)


# Comparison

@pytest.mark.parametrize("factor, passes", [(1.0011, False), (0.9989, False), (1.0009, True), (0.9991, True)])
@pytest.mark.parametrize("position", [0, 7])
def test_each_chord_within_a_tenth_of_a_percent(factor, passes, position):
    bench = [0.98] * 8
    testbench = list(bench)
    testbench[position] *= factor
    if passes:
        assert max(views.compare(testbench, bench)) == pytest.approx(abs(factor - 1))
    else:
        with pytest.raises(views.XschemError, match=f"chord {position + 1} of the testbench"):
            views.compare(testbench, bench)


@pytest.mark.parametrize("testbench, chord", [([0.9805, 0.98108], 2), ([0.98108, 0.9805], 1)])
def test_the_worst_chord_is_named_in_either_order(testbench, chord):
    with pytest.raises(views.XschemError, match=f"chord {chord} of the testbench is 0.98108"):
        views.compare(testbench, [0.98, 0.98])


@pytest.mark.parametrize("testbench", [[0.9805, 0.98088], [0.98088, 0.9805]])
def test_the_worst_passing_chord_is_found_in_either_order(testbench):
    assert max(views.compare(testbench, [0.98, 0.98])) == pytest.approx(0.00088 / 0.98)


def test_unequal_count_or_zero_reference_fails():
    with pytest.raises(views.XschemError, match="printed 7 alpha_p chords, the dc bench 8"):
        views.compare([0.98] * 7, [0.98] * 8)
    with pytest.raises(views.XschemError, match="printed 8 alpha_p chords, the dc bench 7"):
        views.compare([0.98] * 8, [0.98] * 7)
    with pytest.raises(views.XschemError, match="no alpha_p chord"):
        views.compare([], [])
    with pytest.raises(views.XschemError, match="chord 2 is zero"):
        views.compare([0.98, 0.98], [0.98, 0.0])
    with pytest.raises(views.XschemError, match="chord 1 is not finite"):
        views.compare([float("nan"), 0.98], [0.98, 0.98])
    with pytest.raises(views.XschemError, match="chord 2 is not finite"):
        views.compare([0.98, 0.98], [0.98, float("inf")])


# Picture for the datasheet

def test_committed_picture_is_the_generators(tmp_path):
    drawn = tmp_path / "cccdta_symbol.svg"
    views.picture(SYMBOL, drawn)
    text = drawn.read_text()
    for label in [*PORTS, "cccdta", "x1", "Iz = alpha_p Ip - alpha_n In", "Ix = gm (Vz - Vref)"]:
        assert f">{label}</text>" in text
    assert text == views.PICTURE.read_text()
