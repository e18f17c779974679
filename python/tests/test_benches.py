import math
from pathlib import Path

import pytest

from cccdta_bench import bench_text, parse_figures, run_bench
from stitchcells_sim import SimulationError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
LINEAR = ROOT / "tests" / "cases" / "linear_cccdta.spice"


def linear(tmp_path, **values):
    """The linear stand-in with some of its parameters changed."""
    text = LINEAR.read_text()
    for name, value in values.items():
        text = text.replace(f" {name}=", f" {name}={value} old_{name}=", 1)
    path = tmp_path / "linear.spice"
    path.write_text(text)
    return path


def figures(tmp_path, bench, names, netlist=None):
    text = bench_text(BENCHES / f"{bench}.sp", netlist or LINEAR, None, 27)
    return run_bench(text, tmp_path / bench, names)


def test_gains_of_each_sign_by_hand(tmp_path):
    out = figures(tmp_path, "dc", ["alpha_p", "alpha_n", "lin_err_pct"])
    assert out["alpha_p"] == pytest.approx([0.98] * 8)
    assert out["alpha_n"] == pytest.approx([1.02] * 8)
    assert out["lin_err_pct"] == pytest.approx([2.0])

    # an n path of the wrong sign reads as alpha_n near -1, never as +1
    out = figures(tmp_path, "dc", ["alpha_n", "lin_err_pct"], linear(tmp_path, an=-1.02))
    assert out["alpha_n"] == pytest.approx([-1.02] * 8)
    assert out["lin_err_pct"] == pytest.approx([202.0])


@pytest.mark.parametrize("ap, an", [(0.97, 0.99), (0.99, 0.97)])
def test_linearity_takes_the_worse_input_in_both_orders(tmp_path, ap, an):
    out = figures(tmp_path, "dc", ["lin_err_pct"], linear(tmp_path, ap=ap, an=an))
    assert out["lin_err_pct"] == pytest.approx([3.0])


def test_small_signal_figures_by_hand(tmp_path):
    rin = figures(tmp_path, "rin", ["rp", "rn"])
    # 1.5 kOhm with 1 pF across, at 1 kHz
    assert rin["rp"] == pytest.approx([1.5], rel=1e-4)
    assert rin["rn"] == pytest.approx([1.5], rel=1e-4)
    assert figures(tmp_path, "gm", ["gm"])["gm"] == pytest.approx([0.2])

    # the current through 1.5 kOhm falls 3 dB at 1 / (2 pi 1.5 kOhm 1 pF)
    bandwidth = 1 / (2 * math.pi * 1.5e3 * 1e-12) / 1e6
    ac = figures(tmp_path, "ac", ["bw_p", "bw_n"])
    assert ac["bw_p"] == pytest.approx([bandwidth], rel=0.01)
    assert ac["bw_n"] == pytest.approx([bandwidth], rel=0.01)


def test_offset_and_supply_by_hand(tmp_path):
    assert figures(tmp_path, "offset", ["iz"])["iz"] == pytest.approx([0.1])
    # 100 uA of the block and 20 uA of each bias source
    assert figures(tmp_path, "supply", ["idd"])["idd"] == pytest.approx([140.0])


def test_chained_figures_by_hand(tmp_path):
    chain = figures(tmp_path, "chain", ["alpha_p", "alpha_n", "iz"])
    assert chain["alpha_p"] == pytest.approx([0.98] * 16)
    assert chain["alpha_n"] == pytest.approx([1.02] * 16)
    assert chain["iz"] == pytest.approx([0.1, 0.1])

    mismatch = figures(tmp_path, "chain_mc", ["alpha_p", "alpha_n", "iz"])
    assert mismatch["alpha_p"] == pytest.approx([0.98])
    assert mismatch["alpha_n"] == pytest.approx([1.02])
    assert mismatch["iz"] == pytest.approx([0.1])
    assert figures(tmp_path, "chain_x", ["gm"])["gm"] == pytest.approx([0.2])


def test_missing_or_garbled_figure_fails():
    with pytest.raises(SimulationError, match="no value for gm"):
        parse_figures("alpha = 1.0\n", ["gm"])
    with pytest.raises(SimulationError, match="no number"):
        parse_figures("gm = 0.2x\n", ["gm"])
    with pytest.raises(SimulationError, match="not finite"):
        parse_figures("gm = nan\n", ["gm"])


def test_failed_run_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt cccdta p n z x vref ib1 ib2 vdd vss\nXmissing p n nosuchcell\n.ends\n")
    with pytest.raises(SimulationError):
        figures(tmp_path, "offset", ["iz"], broken)
