import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load("cccdta_study", "study/cccdta_study.py")
report = load("cccdta_report", "study/report.py")

TABLE = {"device": {
    "MA": {"kind": "nfet", "w": 2.0, "l": 2.0, "nf": 1},
    "MB": {"kind": "pfet", "w": 1.0, "l": 1.0, "nf": 4},
}}


def run_figures(alpha_p=0.99, alpha_n=0.98, margin_a=80.0, margin_b=120.0):
    figures = {"iz0": 0.1, "vp": 1.0, "vn": 1.0, "idd": 200.0, "sens0": 1.0, "sens.MA": 1.2, "sens.MB": 0.6}
    for terminal, alpha, sign in (("p", alpha_p, 1), ("n", alpha_n, -1)):
        for current in (2.5, 5, 7.5, 10, 20):
            figures[f"dc.{terminal}.pos{current:g}"] = 0.1 + sign * alpha * current
            figures[f"dc.{terminal}.neg{current:g}"] = 0.1 - sign * alpha * current
        figures[f"rin.r{terminal}"] = 1500.0
        figures[f"ac.bw_{terminal}"] = 70e6
        figures[f"ac.peak_{terminal}"] = 1.0
    # Ix moves 0.4 uA for 2 mV of Vz: 0.2 mS
    figures.update({"gm.ixneg": -0.2e-6, "gm.ixpos": 0.2e-6, "gm.vzneg": 0.899, "gm.vzpos": 0.901})
    figures.update({"hr_p0.MA": margin_a, "hr_p0.MB": margin_b})
    return figures


def test_chord_gains_with_the_sign_of_each_input():
    out = study.summarize(run_figures(alpha_p=0.99, alpha_n=0.98), TABLE)
    assert out["alpha_p"] == pytest.approx(0.99)
    assert out["alpha_n"] == pytest.approx(0.98)
    assert out["gm"] == pytest.approx(0.2)
    assert out["rin_p"] == pytest.approx(1.5)

    # an n path of the wrong sign reads as a negative alpha_n, never as +1
    out = study.summarize(run_figures(alpha_n=-0.98), TABLE)
    assert out["alpha_n"] == pytest.approx(-0.98)


def test_least_margin_in_both_orders():
    assert study.summarize(run_figures(margin_a=49.0, margin_b=120.0), TABLE)["hr_worst"] == "hr_p0.MA"
    assert study.summarize(run_figures(margin_a=120.0, margin_b=49.0), TABLE)["hr_worst"] == "hr_p0.MB"


def test_budget_by_hand():
    out = study.summarize(run_figures(), TABLE)
    # MA: 0.2 uA/mV, 3.356 mV um over 2 um; MB: 0.4 uA/mV, 5.856 mV um over 2 um
    a = 0.2 * 3.356 / 2
    b = 0.4 * 5.856 / 2
    assert out["budget"]["sigma_ua"] == pytest.approx(math.hypot(a, b))
    assert [row["device"] for row in out["budget"]["rows"]] == ["MB", "MA"]


def test_missing_figure_fails():
    figures = run_figures()
    del figures["dc.n.neg10"]
    with pytest.raises(study.StudyError, match="dc.n.neg10"):
        study.summarize(figures, TABLE)


def test_run_without_probes_fails_the_budget():
    with pytest.raises(study.StudyError, match="no probe slopes"):
        study.budget({}, TABLE)


def test_garbled_or_failed_run_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.run_deck("* deck\n.control\necho alpha = 0.9x\n.endc\n.end\n", tmp_path / "garbled")
    with pytest.raises(study.StudyError):
        study.run_deck("* deck\nxmissing a b nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path / "error")


def test_report_budget_and_mismatch_statistics():
    sigma, rows = report.budget({"sens0": 1.0, "sens.MA": 1.2, "sens.MB": 0.6}, TABLE["device"])
    assert sigma == pytest.approx(math.hypot(0.2 * 3.356 / 2, 0.4 * 5.856 / 2))

    samples = {f"mc_single:tt:{seed}": {"iz0": value, "dc.p.pos10": 10.0, "dc.p.neg10": -10.0,
                                         "dc.n.pos10": -9.8, "dc.n.neg10": 9.8}
               for seed, value in enumerate([0.1, -0.3, 0.5])}
    stats = report.mc(samples, "mc_single")
    assert stats["iz"][0] == pytest.approx(0.1)
    assert stats["iz"][1] == pytest.approx(0.4)
    assert stats["an"][0] == pytest.approx(0.98)

    with pytest.raises(report.ReportError):
        report.mc({"mc_single:tt:1": samples["mc_single:tt:0"]}, "mc_single")


def test_report_least_margin_in_both_orders():
    assert report.margins({"hr_p0.MA": 40.0, "hr_p0.MB": 90.0}) == (40.0, "MA")
    assert report.margins({"hr_p0.MA": 90.0, "hr_p0.MB": 40.0}) == (40.0, "MB")
    assert report.margins({"hr_p0.M22": 10.0, "hr_p0.MB": 40.0}, exclude={"M22"}) == (40.0, "MB")
    with pytest.raises(report.ReportError):
        report.margins({})


def test_report_refuses_a_missing_corner(tmp_path):
    results = tmp_path / "results.json"
    results.write_text(json.dumps({}))
    table = tmp_path / "devices.toml"
    table.write_text('[device.MA]\nkind = "nfet"\nw = 1\nl = 1\nnf = 1\n')
    with pytest.raises(report.ReportError, match="no standalone run"):
        report.main([str(table), str(results), "--run", "test", "--out", str(tmp_path / "out.rst")])
