import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
LINEAR = ROOT / "tests" / "cases" / "linear_cccdta.spice"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    # the workers find their function by its module's name
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


crossings = load("crossings", "study/crossings.py")
Row = crossings.Row
CrossingError = crossings.CrossingError

# one row of each kind of limit
LOW = Row("bw_p", "ac", "bw_p", 50.0, None, "MHz", False, "test")
HIGH = Row("idd", "supply", "idd", None, 250.0, "uA", True, "test")
BOTH = Row("gm", "gm", "gm", 0.1, 0.4, "mS", False, "test")

# the stand-in without the kit, at one crossing
ROOM = (crossings.Crossing("room", None, 27),)


@pytest.mark.parametrize("row, value, expected", [
    (LOW, 50.01, True),
    (LOW, 49.99, False),
    (HIGH, 249.9, True),
    (HIGH, 250.1, False),
    (HIGH, -1.0, False),
    (BOTH, 0.101, True),
    (BOTH, 0.099, False),
    (BOTH, 0.399, True),
    (BOTH, 0.401, False),
])
def test_limit_just_inside_and_just_past(row, value, expected):
    assert crossings.meets(row, value) is expected


@pytest.mark.parametrize("row, values, expected", [
    (LOW, [60.0, 55.0], 55.0),
    (HIGH, [200.0, 240.0], 240.0),
    (BOTH, [0.12, 0.39], 0.39),
    (BOTH, [0.38, 0.11], 0.11),
    (HIGH, [10.0, -2.0], -2.0),
])
def test_worst_in_both_orders(row, values, expected):
    assert crossings.worst(row, values) == expected
    assert crossings.worst(row, list(reversed(values))) == expected


def test_worst_crossing_in_both_orders():
    cells = [{"crossing": "ss_cold", "worst": 57.0}, {"crossing": "fs_hot", "worst": 55.3}]
    assert crossings.worst_crossing(LOW, cells)["crossing"] == "fs_hot"
    assert crossings.worst_crossing(LOW, list(reversed(cells)))["crossing"] == "fs_hot"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.2", None])
def test_garbled_value_fails(value):
    with pytest.raises(CrossingError, match="not a number"):
        crossings.meets(BOTH, value)


def test_no_value_fails():
    with pytest.raises(CrossingError, match="no value"):
        crossings.worst(BOTH, [])


def test_rows_of_the_specification_and_ours():
    rows, left_out = crossings.read_rows([crossings.SPECIFICATION, crossings.CONFIGURATION])
    names = {row.name for row in rows}
    assert {"alpha_p", "gm", "bw_n", "offset_corners", "idd", "chain_gm", "chain_offset_corners"} <= names
    assert {"tune_alpha_least", "tune_alpha_greatest"} <= names
    assert {name for name, _ in left_out} == {"offset", "chain_offset", "chain_alpha_p_cold", "chain_alpha_n_cold",
                                              "area", "area_stretch", "offset_cold", "tune_alpha_least_hot",
                                              "tune_alpha_greatest_hot"}


@pytest.mark.parametrize("totals", [{"dc": 9.0, "offset": 4.0, "supply": 4.1, "chain": 20.0},
                                    {"chain": 20.0, "supply": 4.1, "offset": 4.0, "dc": 9.0}])
def test_shortest_bench_in_both_orders(totals):
    assert crossings.shortest_bench(totals) == ("offset", ["supply"])


def test_missing_time_fails():
    with pytest.raises(CrossingError, match="no time of gm at room"):
        crossings.processor_totals({"room": {"dc": 1.0}}, ROOM, ("dc", "gm"))
    with pytest.raises(CrossingError, match="not a number"):
        crossings.processor_totals({"room": {"dc": "1.0"}}, ROOM, ("dc",))


def test_row_without_limits_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gm"\nfigure = "gm.gm"\nunit = "mS"\n')
    with pytest.raises(CrossingError, match="neither min nor max"):
        crossings.read_rows([limits])


def test_stand_in_judged_by_hand(tmp_path):
    rows, _ = crossings.read_rows([crossings.SPECIFICATION, crossings.CONFIGURATION])
    figures, seconds = crossings.run_all(LINEAR, rows, tmp_path, 2, crossings=ROOM)
    results = crossings.judge(rows, figures, ROOM)
    worst = {result["row"].name: result["cells"][0]["worst"] for result in results}
    assert worst["alpha_n"] == pytest.approx(1.02)
    assert worst["idd"] == pytest.approx(140.0)
    assert worst["chain_gm"] == pytest.approx(0.2)

    # only the stretch row of linearity misses, at 2 %
    assert crossings.misses(results) == ["stretch row ``linear_range`` (<= 1 %) at room: 2"]
    assert set(seconds["room"]) == set(crossings.BENCHES)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(CrossingError, match="no value for nosuchfigure"):
        crossings.run_case(LINEAR, ROOM[0], "offset", tmp_path, ["iz", "nosuchfigure"])


@pytest.mark.parametrize("printed, message", [("12x", "no number"), ("nan", "not finite")])
def test_garbled_figure_fails(tmp_path, printed, message):
    decks = tmp_path / "benches"
    decks.mkdir()
    lines = ["* supply that prints a garbled figure", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
             f"echo idd = {printed}", ".endc", ".end"]
    (decks / "supply.sp").write_text("\n".join(lines) + "\n")
    with pytest.raises(CrossingError, match=f"supply at room.*{message}"):
        crossings.run_case(LINEAR, ROOM[0], "supply", tmp_path / "run", ["idd"], decks=decks)


def test_ngspice_error_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt cccdta p n z x vref ib1 ib2 vdd vss\nXmissing p n nosuchcell\n.ends\n")
    rows, _ = crossings.read_rows([crossings.SPECIFICATION])
    with pytest.raises(CrossingError, match="offset|dc|rin|gm|ac|supply|chain"):
        crossings.run_all(broken, rows, tmp_path, 1, crossings=ROOM)


def test_missing_netlist_fails_without_report(tmp_path, capsys):
    report = tmp_path / "report.rst"
    status = crossings.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "runs"),
                             "--report", str(report)])
    assert status != 0
    assert not report.exists()
    assert "does not exist" in capsys.readouterr().err


def test_netlist_without_block_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt nokit a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(CrossingError, match="no subcircuit cccdta"):
        crossings.check_netlist(other)
