import pytest

from characterise import CharacterisationError, Output
from characterise.sweeps import check, collect_cases, on_grid, point_at, reference_case


@pytest.mark.parametrize("figure, passed", [(10.99, True), (11.01, False), (9.01, True), (8.99, False)])
def test_check_holds_to_its_tolerance_either_side(figure, passed):
    found = check("test.figure", figure, 10.0, "V", "test", 1.0)
    assert found["passed"] is passed
    assert (found["figure"], found["reference"], found["tolerance"]) == (figure, 10.0, 1.0)


def test_reference_case_names_the_corner():
    outputs = {"sweep_tt": None, "bench_tt": None}
    assert reference_case(outputs, "bench_", {"tt": {}}, "the test checks") == ("bench_tt", "tt")


@pytest.mark.parametrize("outputs, message", [
    ({"sweep_tt": None}, "need one case"),
    ({"bench_tt": None, "bench_ss": None}, "need one case"),
    ({"bench_ff": None}, "no ff"),
])
def test_reference_case_refuses_none_two_or_an_unknown_corner(outputs, message):
    with pytest.raises(CharacterisationError, match=message):
        reference_case(outputs, "bench_", {"tt": {}}, "the test checks")


def test_collect_cases_leaves_out_the_reference_case():
    outputs = {"chain_tt": Output("1", None), "chain_single_tt": Output("2", None)}
    assert collect_cases(outputs, "chain_", float, leave_out="chain_single_") == {"tt": 1.0}


@pytest.mark.parametrize("values, relative, passed", [
    ([1e6 * (1 + 0.9e-6), 2e6], True, True),
    ([1e6 * (1 + 1.1e-6), 2e6], True, False),
    ([1e6, 2e6 * (1 - 1.1e-6)], True, False),
    ([0.9e-6, 1.0], False, True),
    ([1.1e-6, 1.0], False, False),
])
def test_on_grid_holds_each_point_to_its_tolerance(values, relative, passed):
    grid = [1e6, 2e6] if relative else [0.0, 1.0]
    if passed:
        on_grid(values, grid, "test", relative=relative)
    else:
        with pytest.raises(CharacterisationError, match="not the 2 points"):
            on_grid(values, grid, "test", relative=relative)


@pytest.mark.parametrize("values", [[0.0], [0.0, 1.0, 2.0], []])
def test_on_grid_refuses_a_short_or_long_sweep(values):
    with pytest.raises(CharacterisationError):
        on_grid(values, [0.0, 1.0], "test")


def test_point_at_needs_exactly_one_point():
    assert point_at([0.8, 0.9, 1.0], 0.9, "vref") == 1
    with pytest.raises(CharacterisationError, match="0 points at vref"):
        point_at([0.8, 1.0], 0.9, "vref")
    with pytest.raises(CharacterisationError, match="2 points at vref"):
        point_at([0.9, 0.9], 0.9, "vref")
