import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("area_offset", ROOT / "study/area_offset/area_offset.py")
area_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area_offset)
AreaError = area_offset.AreaError


def device(kind="nfet", gate="g1", w=1.0, l=1.0, nf=1):
    return {"kind": kind, "g": gate, "w": w, "l": l, "nf": nf}


@pytest.mark.parametrize("weights", [{"a": 1.0, "b": 3.0}, {"a": 3.0, "b": 1.0}])
def test_lagrange_allocation_in_both_orders(weights):
    least = area_offset.allocate(weights, 1.0)
    assert least == {name: pytest.approx(4 * weight) for name, weight in weights.items()}
    assert sum(w ** 2 / least[n] for n, w in weights.items()) == pytest.approx(1.0)
    assert sum(least.values()) == pytest.approx(16.0)

    # the same total split evenly leaves more variance
    assert sum(w ** 2 / 8.0 for w in weights.values()) > 1.0


def test_pair_of_unequal_slopes_is_one_group_in_either_order():
    for first, second in ((0.6, 0.5), (0.5, 0.6)):
        table = {"device": {"M1": device(), "M2": device()}}
        result = area_offset.least_areas({"M1": first, "M2": -second}, table, 0.0, [1.5, 1.2])
        (group,) = result["groups"]
        assert group["group"] == "M1/M2"
        weight = math.sqrt(2 * ((first ** 2 + second ** 2) * 3.356 ** 2))
        assert result["limits"][1.5]["least"]["M1/M2"] == pytest.approx(weight ** 2 / 0.5 ** 2)


def test_bias_copy_scales_with_its_unit():
    table = {"device": {"M1": device(nf=4), "M2": device(nf=4), "M7": device(nf=2), "M9": device(gate="g2", nf=2)}}
    result = area_offset.least_areas({"M1": 0.3, "M2": -0.3, "M7": 0.0, "M9": 0.0}, table, 0.0, [1.5, 1.2])
    (group,) = result["groups"]
    assert group["copies"] == ["M7"]
    least = result["limits"][1.5]
    assert least["copies"]["M1/M2"] == pytest.approx(least["least"]["M1/M2"] / 8 * 2)
    assert least["block"] == pytest.approx(least["contributors"] + least["copies"]["M1/M2"] + 2)


def test_just_past_the_limit_needs_more_area_than_drawn():
    # sigma 1 uA at 9 um2 and a mean of 0.3 uA, so the row is exactly 3.3 uA
    table = {"device": {"M1": device(w=3.0, l=3.0)}}
    slope = 3.0 / 3.356
    at = area_offset.least_areas({"M1": slope}, table, 0.3, [3.3, 3.299])["limits"]
    assert at[3.3]["block"] == pytest.approx(9.0)
    assert at[3.299]["block"] > 9.0
    assert area_offset.least_areas({"M1": slope}, table, -0.3, [3.301, 3.3])["limits"][3.301]["block"] < 9.0


def test_mean_at_the_limit_fails():
    with pytest.raises(AreaError, match="alone reaches"):
        area_offset.allowed_sigma(1.5, -1.5)
    assert area_offset.allowed_sigma(1.5, -1.49) == pytest.approx(0.01 / 3)


def test_devices_outside_the_allocation_taking_the_row_fail():
    table = {"device": {"M1": device(), "M2": device(gate="g2")}}
    with pytest.raises(AreaError, match="outside the allocation"):
        area_offset.least_areas({"M1": 1.0, "M2": 0.2}, table, 0.0, [0.1, 0.1], share=0.5)


def test_monte_carlo_ratio_scales_the_area_as_its_square():
    table = {"device": {"M1": device()}}
    plain = area_offset.least_areas({"M1": 0.5}, table, 0.0, [1.5, 1.2])["limits"][1.5]["block"]
    read_up = area_offset.least_areas({"M1": 0.5}, table, 0.0, [1.5, 1.2], mc_ratio=1.1)["limits"][1.5]["block"]
    assert read_up == pytest.approx(1.21 * plain)


def test_missing_slope_fails():
    table = {"device": {"M1": device(), "M2": device()}}
    results = {"chain_n:tt_cold": {"sens0": 1.0, "sens.M1": 1.2, "iz0a": -0.04}}
    with pytest.raises(AreaError, match="no slope for M2"):
        area_offset.run_slopes(results, table, "tt_cold", "chain_n")


@pytest.mark.parametrize("value", [float("nan"), "0.3", None, True])
def test_garbled_slope_fails(value):
    table = {"device": {"M1": device()}}
    results = {"chain_n:tt_cold": {"sens0": 1.0, "sens.M1": value, "iz0a": -0.04}}
    with pytest.raises(AreaError):
        area_offset.run_slopes(results, table, "tt_cold", "chain_n")


def test_missing_run_mean_or_budget_fails():
    table = {"device": {"M1": device()}}
    with pytest.raises(AreaError, match="no run"):
        area_offset.run_slopes({}, table, "tt_cold", "single")
    with pytest.raises(AreaError, match="iz0a"):
        area_offset.run_slopes({"chain_n:tt_cold": {"sens0": 1.0, "sens.M1": 1.2}}, table, "tt_cold", "chain_n")
    with pytest.raises(AreaError, match="no offset budget"):
        area_offset.run_slopes({"single:tt_cold": {"iz0": 0.0}}, table, "tt_cold", "single")


def test_garbled_device_fails():
    with pytest.raises(AreaError, match="'l' is missing"):
        area_offset.least_areas({"M1": 0.5}, {"device": {"M1": {"kind": "nfet", "g": "g1", "w": 1.0, "nf": 1}}},
                                0.0, [1.5, 1.2])
    with pytest.raises(AreaError, match="mismatch constant"):
        area_offset.least_areas({"M1": 0.5}, {"device": {"M1": device(kind="res")}}, 0.0, [1.5, 1.2])


def test_zero_slopes_fail():
    with pytest.raises(AreaError, match="no contributor"):
        area_offset.least_areas({"M1": 0.0}, {"device": {"M1": device()}}, 0.0, [1.5, 1.2])


@pytest.mark.parametrize("margins", [(61.0, 49.0), (49.0, 61.0)])
def test_least_margin_in_both_orders(margins):
    points = {("tt", 20e-6, "rest", "M15"): {"margin": margins[0]},
              ("sf", 20e-6, "nneg", "M15"): {"margin": margins[1]}}
    corner = "sf" if margins[1] < margins[0] else "tt"
    assert area_offset.least_margin(points, "M15", 20e-6)[1] == corner
    assert area_offset.least_margin(points, "M15", 20e-6)[0] == 49.0


def test_least_margin_of_nothing_fails():
    with pytest.raises(AreaError):
        area_offset.least_margin({}, "M15", 20e-6)


@pytest.mark.parametrize("weights", [{"a": 1.0, "b": 3.0}, {"a": 3.0, "b": 1.0}])
def test_capped_group_holds_its_cap_and_the_other_takes_the_rest(weights):
    big = max(weights, key=weights.get)
    small = min(weights, key=weights.get)
    least = area_offset.allocate(weights, 1.0, {big: 10.0})
    assert least[big] == 10.0
    assert least[small] == pytest.approx(1.0 / (1.0 - 9.0 / 10.0))
    assert sum(w ** 2 / least[n] for n, w in weights.items()) == pytest.approx(1.0)


def test_cap_above_the_optimum_changes_nothing():
    assert area_offset.allocate({"a": 1.0, "b": 3.0}, 1.0, {"b": 12.0}) == pytest.approx({"a": 4.0, "b": 12.0})


def test_cap_that_leaves_no_variance_fails():
    with pytest.raises(AreaError, match="no variance is left"):
        area_offset.allocate({"a": 1.0, "b": 3.0}, 1.0, {"b": 9.0})


def test_cap_on_no_contributor_fails():
    with pytest.raises(AreaError, match="no contributor"):
        area_offset.allocate({"a": 1.0}, 1.0, {"M16/M17": 100.0})


TABLE_TEXT = """title = "test"
[device.M1]
kind = "nfet"
g = "g1"
w = 4
l = 2
nf = 2

[device.M2]
kind = "nfet"
g = "g1"
w = 4
l = 2
nf = 2

[device.M7]
kind = "nfet"
g = "g1"
w = 4
l = 2
nf = 1
"""


def test_scaled_table_redraws_the_group_and_its_copy_at_equal_w_over_l():
    import tomllib
    table = tomllib.loads(TABLE_TEXT)
    result = area_offset.least_areas({"M1": 0.5, "M2": -0.5, "M7": 0.0}, table, 0.0, [1.5, 1.2])
    scaled = tomllib.loads(area_offset.scaled_table(TABLE_TEXT, table, result, 1.2))
    ratio = result["limits"][1.2]["least"]["M1/M2"] / 32.0
    for name in ("M1", "M2", "M7"):
        device = scaled["device"][name]
        assert device["w"] / device["l"] == pytest.approx(2.0, rel=0.01)
        assert device["w"] * device["l"] == pytest.approx(8.0 * ratio, rel=0.01)


def test_scaled_table_without_the_device_section_fails():
    import tomllib
    table = tomllib.loads(TABLE_TEXT)
    result = area_offset.least_areas({"M1": 0.5, "M2": -0.5, "M7": 0.0}, table, 0.0, [1.5, 1.2])
    with pytest.raises(AreaError, match="no section for M7"):
        area_offset.scaled_table(TABLE_TEXT.replace("[device.M7]", "[device.M8]"), table, result, 1.2)
