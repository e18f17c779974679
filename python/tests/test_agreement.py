from pathlib import Path

import pytest

from cccdta_bench import bench_text, run_bench
from sizing import SizingError, cccdta
from sizing.agreement import compare

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "designs" / "cccdta" / "cccdta.spice"
FIGURES = ["alpha_p", "alpha_n", "rp", "rn", "gm"]


def test_just_inside_and_just_past_15_percent_in_both_directions():
    bench = {"gm": [0.2]}
    assert compare({"gm": 0.2 * 1.149}, bench, ["gm"])[1] == []
    assert compare({"gm": 0.2 * 1.151}, bench, ["gm"])[1] == ["gm"]
    assert compare({"gm": 0.2 * 0.851}, bench, ["gm"])[1] == []
    assert compare({"gm": 0.2 * 0.849}, bench, ["gm"])[1] == ["gm"]


def test_bench_figure_is_the_mean_of_its_values():
    rows, misses = compare({"alpha_p": 0.99}, {"alpha_p": [0.98, 1.0]}, ["alpha_p"])
    assert rows[0][2] == pytest.approx(0.99)
    assert misses == []


def test_missing_or_unusable_figure_fails():
    with pytest.raises(SizingError, match="bench printed no gm"):
        compare({"gm": 0.2}, {"rp": [1.7]}, ["gm"])
    with pytest.raises(SizingError, match="sizing code gave no rp"):
        compare({"gm": 0.2}, {"rp": [1.7]}, ["rp"])
    with pytest.raises(SizingError, match="cannot be compared"):
        compare({"gm": float("nan")}, {"gm": [0.2]}, ["gm"])


def test_sizing_code_agrees_with_the_benches_at_tt_27_c(tmp_path):
    hand = cccdta.figures(NETLIST, tmp_path / "op", "tt", 27)
    bench = {}
    for deck, names in (("dc", ["alpha_p", "alpha_n"]), ("rin", ["rp", "rn"]), ("gm", ["gm"])):
        text = bench_text(ROOT / "benches" / f"{deck}.sp", NETLIST, "tt", 27)
        bench.update(run_bench(text, tmp_path / deck, names))

    rows, misses = compare(hand, bench, FIGURES)
    assert misses == [], rows
