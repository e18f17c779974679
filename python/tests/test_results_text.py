#!/usr/bin/env python3
"""Tests of the study's results text."""

import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "study"))
import results_text  # noqa: E402


def row(**changes):
    base = {
        "corner": "tt_hot", "alpha_p": 0.99, "alpha_n": 0.99, "rin_p": 1.7, "rin_n": 1.7, "hr_min": 80.0,
        "hr_worst": "hr_p0.M3", "hr_chain_p": (80.0, "M3"), "hr_chain_n": (80.0, "M3"),
        "hr_chain_x": (80.0, "M3"), "chain": [("z into p, Ip", 0.98, 0.98)], "iz0": 0.1, "iz0a": 0.1,
        "budget": 0.3, "budget_chain": 0.3, "bw_p": 60.0, "bw_n": 60.0,
    }
    base.update(changes)
    return base


MC = {"limit": 1.0}


class Least(unittest.TestCase):
    def test_picks_least_in_both_orders(self):
        for margins in ({"hr_p0.M3": 40.0, "hr_p0.M12": 90.0}, {"hr_p0.M12": 90.0, "hr_p0.M3": 40.0}):
            self.assertEqual(results_text.least(margins, "case"), (40.0, "M3"))

    def test_leaves_out_named_devices(self):
        margins = {"hr_npos.M22": -50.0, "hr_p0.M12": 90.0, "hr_p0.M3": 60.0}
        self.assertEqual(results_text.least(margins, "case", {"M22"}), (60.0, "M3"))

    def test_no_margins_fails(self):
        with self.assertRaises(results_text.ResultsError):
            results_text.least({"iz0a": 0.1}, "case")


class Misses(unittest.TestCase):
    def test_at_limits_no_miss(self):
        self.assertEqual(results_text.misses([row(alpha_p=0.98, hr_min=50.0, bw_p=55.0)], MC), [])

    def test_just_past_each_limit(self):
        cases = [
            dict(alpha_p=0.9799), dict(alpha_n=0.9799), dict(rin_p=0.999), dict(rin_n=4.001),
            dict(hr_min=49.9), dict(hr_chain_n=(49.9, "M17")), dict(bw_p=54.9), dict(bw_n=54.9),
            dict(iz0=0.3001, budget=0.3), dict(iz0a=-0.3001, budget_chain=0.3),
            dict(chain=[("z into n, In", 0.9603, 0.97)]),
        ]
        for change in cases:
            with self.subTest(change=change):
                self.assertEqual(len(results_text.misses([row(**change)], MC)), 1)

    def test_bandwidth_judged_hot_only(self):
        self.assertEqual(results_text.misses([row(corner="tt", bw_p=20.0)], MC), [])

    def test_monte_carlo_just_past(self):
        self.assertEqual(len(results_text.misses([row()], {"limit": 1.2001})), 1)


class MonteCarlo(unittest.TestCase):
    def sample(self, iz0):
        return {"iz0": iz0, "dc.p.pos10": 10.0, "dc.p.neg10": -10.0, "dc.n.pos10": -9.9, "dc.n.neg10": 9.9}

    def test_figures(self):
        result = results_text.monte_carlo({"mc_single:tt:1": self.sample(1.0), "mc_single:tt:2": self.sample(-0.5)})
        self.assertAlmostEqual(result["mean"], 0.25)
        self.assertAlmostEqual(result["largest"], 1.0)
        self.assertAlmostEqual(result["alpha_n"][0], 0.99)

    def test_one_sample_fails(self):
        with self.assertRaises(results_text.ResultsError):
            results_text.monte_carlo({"mc_single:tt:1": self.sample(1.0)})

    def test_missing_figure_fails(self):
        broken = self.sample(0.1)
        del broken["dc.n.neg10"]
        with self.assertRaises(results_text.ResultsError):
            results_text.monte_carlo({"mc_single:tt:1": self.sample(1.0), "mc_single:tt:2": broken})


class Load(unittest.TestCase):
    def test_missing_garbled_and_empty_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.json"
            garbled.write_text('{"single:tt": ')
            empty = Path(folder) / "empty.json"
            empty.write_text(json.dumps({}))
            for path in (Path(folder) / "missing.json", garbled, empty):
                with self.subTest(path=path.name), self.assertRaises(results_text.ResultsError):
                    results_text.load(path)

    def test_missing_corner_fails(self):
        with self.assertRaises(results_text.ResultsError):
            results_text.corner_rows({"single:tt": {}}, {"device": {}}, ["tt"])


if __name__ == "__main__":
    unittest.main()
