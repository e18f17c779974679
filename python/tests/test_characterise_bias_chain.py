import pytest

from characterise import CharacterisationError, Output, runner
from characterise.sweeps import bias, chain
from printouts import recorded, replaced, without


# bias sweep

def test_bias_reads_the_recorded_run():
    figures = bias.read(recorded("bias_tt"))
    at_20 = bias.IB_UA.index(20)
    assert figures["vib1_v"][at_20] == pytest.approx(0.722169)
    assert figures["vp_v"][0] == pytest.approx(0.874797)
    assert figures["vn_v"][0] == pytest.approx(0.874793)
    assert figures["idd_ib1_ua"][0] == pytest.approx(33.2996)
    assert figures["idd_ib1_ua"][at_20] == pytest.approx(144.501)
    assert figures["idd_ib2_ua"][1] == pytest.approx(131.39)
    assert all(len(values) == len(bias.IB_UA) for values in figures.values())


@pytest.mark.parametrize("change", [
    lambda text: without(text, lambda line: line.startswith("bias_ib1 ib1 20e-6")),
    lambda text: without(text, lambda line: line.startswith("bias_ib2")),
    lambda text: replaced(text, "vib1 0.722169", "vib1 0.72.2169"),
    lambda text: replaced(text, "vib1 0.722169 vp", "vp 0.722169 vib1"),
    lambda text: replaced(text, "idd 0.00013139", "idd -0.00013139"),
    lambda text: replaced(text, "bias_ib2 ib2 5e-6", "bias_ib2 ib2 6e-6"),
    lambda text: text + "bias_ib1 ib1 55e-6 vib1 1 vp 1 vn 1 idd 1\n",
])
def test_bias_refuses_a_missing_or_garbled_point(change):
    with pytest.raises(CharacterisationError):
        bias.read(change(recorded("bias_tt")))


def bias_section(shift=0.0, key=None):
    figures = bias.read(recorded("bias_tt"))
    if key is not None:
        figures[key][bias.IB_UA.index(20)] += shift
    return {"ib_ua": list(bias.IB_UA), "tt": figures}


def point_outputs(tmp_path, text=None):
    return {"bias_point_tt": Output(recorded("bias_point_tt") if text is None else text, tmp_path)}


def test_bias_checks_pass_on_the_recorded_run(tmp_path):
    found = bias.checks(bias_section(), point_outputs(tmp_path))
    assert [check["name"] for check in found] == [f"bias.{key}" for key, *_ in bias.CHECKED]
    assert all(check["passed"] for check in found)


@pytest.mark.parametrize("key, shift, passed", [
    ("vib1_v", 0.99e-4, True), ("vib1_v", -0.99e-4, True), ("vib1_v", 1.01e-4, False), ("vib1_v", -1.01e-4, False),
    ("vn_v", 1.01e-4, False),
    ("idd_ib1_ua", 0.049, True), ("idd_ib1_ua", -0.049, True), ("idd_ib1_ua", 0.051, False),
    ("idd_ib1_ua", -0.051, False),
])
def test_bias_checks_hold_to_their_tolerance_either_way(tmp_path, key, shift, passed):
    found = {check["name"]: check for check in bias.checks(bias_section(shift, key), point_outputs(tmp_path))}
    assert found[f"bias.{key}"]["passed"] is passed


def test_bias_checks_catch_swapped_pins(tmp_path):
    section = bias_section()
    entry = section["tt"]
    entry["vib1_v"], entry["vib2_v"] = entry["vib2_v"], entry["vib1_v"]
    found = {check["name"]: check for check in bias.checks(section, point_outputs(tmp_path))}
    assert not found["bias.vib1_v"]["passed"] and not found["bias.vib2_v"]["passed"]


def test_bias_checks_fail_on_a_missing_or_garbled_point(tmp_path):
    with pytest.raises(CharacterisationError):
        bias.checks(bias_section(), {})
    garbled = replaced(recorded("bias_point_tt"), "idd = 144.501", "idd = 144.5x")
    with pytest.raises(CharacterisationError):
        bias.checks(bias_section(), point_outputs(tmp_path, garbled))
    missing = without(recorded("bias_point_tt"), lambda line: line.startswith("vp ="))
    with pytest.raises(CharacterisationError):
        bias.checks(bias_section(), point_outputs(tmp_path, missing))


def test_bias_cases_hold_every_corner_and_the_point():
    corners = runner.corners()
    cases = bias.cases(corners)
    assert [case.name for case in cases] == [f"bias_{name}" for name in corners] + ["bias_point_tt"]


# chain of two blocks

def test_chain_reads_the_recorded_run():
    figures = chain.read(recorded("chain_tt_27"))
    assert figures["ib_ua"] == [5, 20, 50]
    assert figures["gain"] == pytest.approx([0.952651, 0.97465, 0.981591])
    assert figures["bw_mhz"] == pytest.approx([33.6461, 138.059, 276.955])


@pytest.mark.parametrize("change", [
    lambda text: without(text, lambda line: line.startswith("chain ib 50e-6")),
    lambda text: replaced(text, "gain 0.97465", "gain 0.97.465"),
    lambda text: replaced(text, "gain 0.97465 bw", "bw 0.97465 gain"),
    lambda text: replaced(text, "chain ib 20e-6", "chain ib 25e-6"),
    lambda text: replaced(text, "bw 138.059", "bw -138.059"),
    lambda text: text + "chain ib 60e-6 gain 1 bw 1\n",
])
def test_chain_refuses_a_missing_or_garbled_point(change):
    with pytest.raises(CharacterisationError):
        chain.read(change(recorded("chain_tt_27")))


def chain_section(gain_ratio=1.0, bandwidth_ratio=1.0):
    figures = chain.read(recorded("chain_tt_27"))
    index = chain.IB_UA.index(chain.CHECK_UA)
    # the recorded single block gives 0.987248 squared and 146.416 MHz
    figures["gain"][index] = 0.987248 ** 2 * gain_ratio
    figures["bw_mhz"][index] = 146.416 * bandwidth_ratio
    return {"tt_27": figures}


def single_outputs(tmp_path, text=None):
    return {"chain_single_tt_27": Output(recorded("chain_single_tt_27") if text is None else text, tmp_path)}


def test_chain_checks_pass_on_the_recorded_run(tmp_path):
    section = {"tt_27": chain.read(recorded("chain_tt_27"))}
    found = chain.checks(section, single_outputs(tmp_path))
    assert [check["name"] for check in found] == ["chain.gain", "chain.bw"]
    assert all(check["passed"] for check in found)
    assert found[0]["reference"] == pytest.approx(0.987248 ** 2)


@pytest.mark.parametrize("gain_ratio, bandwidth_ratio, gain_passed, bandwidth_passed", [
    (1.0199, 1.0, True, True), (0.9801, 1.0, True, True), (1.0201, 1.0, False, True), (0.9799, 1.0, False, True),
    (1.0, 1.249, True, True), (1.0, 0.751, True, True), (1.0, 1.251, True, False), (1.0, 0.749, True, False),
    (2.0, 0.5, False, False),
])
def test_chain_checks_hold_to_their_tolerance_either_way(tmp_path, gain_ratio, bandwidth_ratio, gain_passed,
                                                        bandwidth_passed):
    gain, bandwidth = chain.checks(chain_section(gain_ratio, bandwidth_ratio), single_outputs(tmp_path))
    assert gain["passed"] is gain_passed
    assert bandwidth["passed"] is bandwidth_passed


def test_chain_checks_fail_on_a_missing_or_garbled_single_block(tmp_path):
    with pytest.raises(CharacterisationError):
        chain.checks(chain_section(), {})
    garbled = replaced(recorded("chain_single_tt_27"), "single_f1p5db = 146.416", "single_f1p5db = x")
    with pytest.raises(CharacterisationError):
        chain.checks(chain_section(), single_outputs(tmp_path, garbled))
    with pytest.raises(CharacterisationError):
        chain.checks({"ss_27": chain_section()["tt_27"]}, single_outputs(tmp_path))


def test_chain_cases_are_the_chain_and_one_block_at_tt_27():
    cases = chain.cases(runner.corners())
    assert [(case.name, case.deck, case.section, case.temperature) for case in cases] == [
        ("chain_tt_27", "chain.sp", "tt", 27), ("chain_single_tt_27", "chain_single.sp", "tt", 27)]
