import json

import pytest

import stitchcells_mc as mc


def runs_of(values_by_seed, key="standalone:tt:27"):
    return {key: {str(seed): values for seed, values in values_by_seed.items()}}


def test_statistics_by_hand():
    row = mc.summary([1.0, 2.0, 3.0])
    assert row["mean"] == pytest.approx(2.0)
    assert row["sigma"] == pytest.approx(1.0)
    assert row["low"] == pytest.approx(-1.0)
    assert row["high"] == pytest.approx(5.0)
    assert row["worst"] == pytest.approx(5.0)

    # a negative mean counts by its size
    assert mc.summary([-1.0, -2.0, -3.0])["worst"] == pytest.approx(5.0)


def test_one_sample_fails():
    with pytest.raises(mc.MonteCarloError, match="fewer than two"):
        mc.summary([0.1])


def test_samples_in_seed_and_copy_order():
    runs = runs_of({2: [0.3, 0.4], 1: [0.1, 0.2]})
    assert mc.samples(runs, "standalone:tt:27", seeds=2, copies=2) == [0.1, 0.2, 0.3, 0.4]


def test_chained_deck_places_every_block_under_test_first(monkeypatch):
    monkeypatch.setattr(mc, "kit_library", lambda: "sky130.lib.spice")
    lines = mc.deck("chained", "tt", 27, 1, copies=3).splitlines()
    blocks = [line.split()[0] for line in lines if line.startswith("X")]
    assert blocks == ["Xa_1", "Xa_2", "Xa_3", "Xb_1", "Xb_2", "Xb_3"]
    assert ".option seed=1" in lines
    assert ".lib sky130.lib.spice tt_mm" in lines


def test_load_shift_by_hand():
    runs = {}
    for section, temperature in mc.CORNERS:
        runs[mc.run_key("standalone", section, temperature)] = {"1": [0.1, -0.2]}
        runs[mc.run_key("chained", section, temperature)] = {"1": [0.09, -0.21]}
    runs["chained:tt:-40"] = {"1": [0.04, -0.2]}
    least, greatest, largest = mc.load_shift(runs, seeds=1, copies=2)
    assert least == pytest.approx(-0.03)
    assert greatest == pytest.approx(-0.01)
    assert largest == pytest.approx(0.06)


def test_worst_case_in_both_orders():
    wide = {"corner": "tt -40 C", "load": "chained", "worst": 1.31}
    narrow = {"corner": "tt 27 C", "load": "standalone", "worst": 1.09}
    assert mc.worst_case([wide, narrow]) is wide
    assert mc.worst_case([narrow, wide]) is wide


def test_verdict_just_past_each_limit():
    assert mc.verdict(1.2) == "target"
    assert mc.verdict(1.2001) == "limit"
    assert mc.verdict(1.5) == "limit"
    assert mc.verdict(1.5001) == "miss"
    with pytest.raises(mc.MonteCarloError):
        mc.verdict(float("nan"))


@pytest.mark.parametrize("values_by_seed", [
    {1: [0.1, 0.2]},
    {1: [0.1, 0.2], 2: [0.3]},
    {1: [0.1, 0.2], 2: [0.3, None]},
    {1: [0.1, 0.2], 2: [0.3, "0.4x"]},
    {1: [0.1, 0.2], 2: [0.3, float("nan")]},
])
def test_missing_or_garbled_sample_fails(values_by_seed):
    with pytest.raises(mc.MonteCarloError, match="seed 2"):
        mc.samples(runs_of(values_by_seed), "standalone:tt:27", seeds=2, copies=2)


def test_missing_case_fails():
    with pytest.raises(mc.MonteCarloError, match="no runs"):
        mc.samples(runs_of({1: [0.1, 0.2]}), "chained:tt:27", seeds=1, copies=2)


@pytest.mark.parametrize("output", [
    "iz_1 = 0.312362\n",
    "iz_1 = 0.312362\niz_2 = 0.02x\n",
    "iz_1 = 0.312362\niz_2 = nan\n",
    "iz_1 = 0.312362\niz_1 = 0.1\niz_2 = 0.1\n",
    "Error: no such vector vz_2#branch\niz_1 = 0.312362\niz_2 = 0.1\n",
])
def test_missing_or_garbled_run_output_fails(output):
    with pytest.raises(mc.MonteCarloError):
        mc.read_samples(output, 2)


def test_clean_run_output_reads_in_copy_order():
    assert mc.read_samples("iz_2 = -0.5\nnoise\niz_1 = 0.25\n", 2) == [0.25, -0.5]


def test_unreadable_samples_file_fails(tmp_path):
    path = tmp_path / "samples.json"
    path.write_text("{\"runs\": ")
    with pytest.raises(mc.MonteCarloError):
        mc.load_runs(path)
    path.write_text(json.dumps({"runs": {}}))
    with pytest.raises(mc.MonteCarloError, match="command"):
        mc.load_runs(path)


def test_report_names_the_run_and_judges_every_case():
    runs = {}
    for section, temperature in mc.CORNERS:
        for load in mc.LOADS:
            runs[mc.run_key(load, section, temperature)] = {"1": [0.1, -0.1], "2": [0.3, -0.3]}
    runs["chained:tt:-40"] = {"1": [1.0, -0.2], "2": [0.6, 0.2]}
    data = {"command": "make mc MC_WORKERS=2", "date": "2026-12-24", "workers": 2, "wall_seconds": 600,
            "copies": 2, "seeds": 2, "runs": runs}
    text = mc.report(data)
    assert "``make mc MC_WORKERS=2`` on 2026-12-24" in text
    # tt -40 C chained: mean 0.4, sigma 0.5164, |mean| + 3 sigma 1.949
    assert "At tt -40 C chained the offset misses" in text
    assert "The worst case is tt -40 C chained, at 1.95 uA" in text
    assert text.count("target\n") == 13


# ngspice runs, three in all

def test_copies_differ_and_a_seed_repeats(tmp_path):
    runs = [mc.run_deck(mc.deck("standalone", "tt", 27, seed, copies=2), tmp_path, f"seed{seed}_{index}", 2)
            for index, seed in enumerate((1, 1, 2))]
    first, again, other = runs
    assert first[0] != first[1]
    assert first == again
    assert set(other).isdisjoint(first)
