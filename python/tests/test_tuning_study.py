import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tuning = load("tuning_study", "study/tuning/tuning.py")
report = load("tuning_report", "study/tuning/report.py")

NETLIST = """\
* tuning study cells
.subckt other a b c d
XM9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends other
.subckt cccdta p n z x vref ib1 ib2 vdd vss
XM1_0 p g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD1 p g p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2_0 n g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC1 p n vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XR1 p n vss sky130_fd_pr__res_xhigh_po_0p35 l=10
XB1 p n vdd vss buffer
.ends cccdta
XM8 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.5
"""


def write(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_transistors_skip_dummies_and_other_devices(tmp_path):
    assert tuning.transistors(write(tmp_path, NETLIST)) == [
        ("xm1_0", "sky130_fd_pr__nfet_01v8", "p", "g", "vss"),
        ("xm2_0", "sky130_fd_pr__pfet_01v8", "n", "g", "vdd"),
    ]


@pytest.mark.parametrize("text", [
    ".subckt cccdta p n vss\nXD1 p g p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\nXB1 p n vss vss buffer\n.ends cccdta\n",
    ".subckt other p n vss\nXM1 p g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends other\n"
    ".subckt cccdta p n vss\n.ends cccdta\n",
])
def test_no_kit_transistor_in_cccdta_fails(tmp_path, text):
    with pytest.raises(tuning.StudyError, match="no kit transistor"):
        tuning.transistors(write(tmp_path, text))


def test_subcircuit_name_in_capitals(tmp_path):
    text = ".SUBCKT CCCDTA p n vss\nXM1 p g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ENDS CCCDTA\n"
    assert [t[0] for t in tuning.transistors(write(tmp_path, text))] == ["xm1"]


def test_gm_tags_match_the_tuning_tags(tmp_path):
    netlist = write(tmp_path, NETLIST)
    points = [2.5e-6, 10e-6, 30e-6]
    tune = tuning.deck(netlist, "tt", 27, points, "kit.lib")
    gm = tuning.gm_deck(netlist, "tt", 27, points, "kit.lib")
    assert set(re.findall(r"row (ib2_\S+) gm", gm)) == set(re.findall(r"row (ib2_\S+) rp", tune))
    assert set(re.findall(r"@m\.xdut\.(\w+)\.m", tune)) == {"xm1_0", "xm2_0"}


@pytest.mark.parametrize("flip", [False, True])
def test_summarise_takes_extremes_in_both_orders(flip):
    def order(values):
        return list(reversed(values)) if flip else values
    rows = {"ib1_10": {
        "ap": order([["0.99"], ["0.97"], ["1.03"]]),
        "an": order([["1.01"], ["0.96"], ["1.04"]]),
        "margin0": order([["120.5", "xm4_0"], ["48.2", "xm3_1"]]),
        "margin_ap+1": order([["75.0", "xm6_0"], ["49.1", "xm2_0"]]),
        "rp": [["1450"]],
        "bw_n": [["2.5e7"]],
        "gm": [["0.21"]],
    }}
    (out,) = tuning.summarise("tt", rows)
    assert (out["corner"], out["tag"]) == ("tt", "ib1_10")
    assert (out["ap_min"], out["ap_max"]) == (0.97, 1.03)
    assert (out["an_min"], out["an_max"]) == (0.96, 1.04)
    assert (out["margin"], out["margin_dev"], out["margin_at"]) == (48.2, "xm3_1", "margin0")
    assert out["rp"] == 1450.0
    assert out["bw_n"] == pytest.approx(25.0)
    assert out["gm"] == 0.21


def points_of(key, values, currents=(5.0, 10.0, 20.0)):
    return [(current, {"corner": "tt", "tag": f"ib1_{current:g}", key: value})
            for current, value in zip(currents, values)]


def holds(row):
    return report.number(row, "margin") >= report.MARGIN_MV


@pytest.mark.parametrize("margins, expected", [
    ((120.0, 50.0, 49.9), 10.0),
    ((49.9, 120.0, 120.0), None),
    ((120.0, 49.9, 120.0), 5.0),
])
def test_highest_held_just_past_the_limit(margins, expected):
    assert report.highest_held(points_of("margin", margins), holds) == expected


@pytest.mark.parametrize("bandwidths, expected", [
    ((20.0, 40.0, 80.0), 10.0 * 2 ** 0.25),
    ((30.0, 49.9, 50.0), 20.0),
    ((55.0, 60.0, 80.0), 5.0),
    ((20.0, 40.0, 49.9), None),
])
def test_least_bandwidth_current_by_hand(bandwidths, expected):
    found = report.least_bandwidth_current(points_of("bw_n", bandwidths))
    if expected is None:
        assert found is None
    else:
        assert found == pytest.approx(expected)


def tuning_row(tag, ap=(0.99, 1.01), an=(0.98, 1.02), margin=120.0, dev="xm4_0", bw=80.0, gm=0.2):
    return {"corner": "tt", "tag": tag, "ap_min": ap[0], "ap_max": ap[1], "an_min": an[0], "an_max": an[1],
            "margin": margin, "margin_dev": dev, "margin_at": "margin0", "rp": 1500.0, "bw_n": bw, "gm": gm}


def corner_rows():
    return [
        tuning_row("ib1_5", margin=200.0, bw=20.0),
        tuning_row("ib1_10", margin=60.0, bw=40.0),
        tuning_row("ib1_20", margin=45.0, dev="xm3_0", bw=80.0),
        tuning_row("ib1_40", margin=80.0, bw=120.0),
        tuning_row("ib2_5", ap=(0.96, 1.01), margin=150.0, gm=0.1),
        tuning_row("ib2_10", an=(0.98, 1.04), margin=40.0, dev="xm6_1", gm=0.2),
        tuning_row("ib2_20", margin=90.0, gm=0.3),
    ]


def cells(table):
    (line,) = [line for line in table.splitlines() if line.startswith("tt 27 C")]
    return re.split(r"\s{2,}", line.strip())


@pytest.mark.parametrize("flip", [False, True])
def test_corner_table_in_both_orders(flip):
    rows = corner_rows()
    if flip:
        rows.reverse()
    table = report.corner_table(rows, {"xm6_1": "M6"})
    assert cells(table) == ["tt 27 C", "0.9600", "1.0400", "40 M6, IB2 10", "10", "11.9", "yes"]


def test_missing_sweep_fails():
    rows = [row for row in corner_rows() if not row["tag"].startswith("ib2_")]
    with pytest.raises(report.ReportError, match="no ib2 sweep at tt"):
        report.corner_table(rows, {})


@pytest.mark.parametrize("tag, key, value", [
    ("ib1_20", "margin", None),
    ("ib2_5", "ap_min", float("nan")),
    ("ib2_10", "gm", "0.2"),
    ("ib1_5", "bw_n", None),
    ("ib1_10", "an_max", "missing"),
])
def test_garbled_value_fails(tag, key, value):
    rows = corner_rows()
    for row in rows:
        if row["tag"] == tag:
            if value == "missing":
                del row[key]
            else:
                row[key] = value
    with pytest.raises(report.ReportError, match=key):
        report.corner_table(rows, {})


def test_garbled_bandwidth_past_the_crossing_fails():
    rows = corner_rows()
    rows[3]["bw_n"] = None
    with pytest.raises(report.ReportError, match="bw_n"):
        report.corner_table(rows, {})


def test_main_fails_on_a_garbled_results_file(tmp_path, capsys):
    results = write(tmp_path, json.dumps(corner_rows())[:200], "results.json")
    netlist = write(tmp_path, NETLIST)
    assert report.main([str(results), str(netlist)]) == 1
    assert capsys.readouterr().err.startswith("error:")


def test_main_fails_on_results_that_are_not_rows(tmp_path):
    results = write(tmp_path, json.dumps({"tt": corner_rows()}), "results.json")
    netlist = write(tmp_path, NETLIST)
    assert report.main([str(results), str(netlist)]) == 1
