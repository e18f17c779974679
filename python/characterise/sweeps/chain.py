"""Two blocks in a chain, z of the first into p of the second: the gain and bandwidth of Iz over Ip."""

from ..case import Case
from ..errors import CharacterisationError
from . import check, collect_cases, figures, on_grid, points, read_case, records, reference_case

PREFIX = "chain_"
SINGLE_PREFIX = "chain_single_"
CONDITION = "tt_27"
SECTION, TEMPERATURE = "tt", 27
IB_UA = (5, 20, 50)
CHECK_UA = 20

# checks: the chain against two single blocks in cascade, which sets its gain to
# the square of one block's and its -3 dB where one block has fallen 1.5 dB.
# The second block's input is not the 1 kOhm of the single block, so the
# bandwidth gets a wider tolerance than the gain
GAIN_TOLERANCE = 0.02
BANDWIDTH_TOLERANCE = 0.25


def cases(corners):
    return [Case(PREFIX + CONDITION, "chain.sp", SECTION, TEMPERATURE, {"points": points(IB_UA)}),
            Case(SINGLE_PREFIX + CONDITION, "chain_single.sp", SECTION, TEMPERATURE, {"ib": f"{CHECK_UA:g}u"})]


def read(stdout):
    rows = records(stdout, "chain", ("ib", "gain", "bw"))
    on_grid([row[0] * 1e6 for row in rows], IB_UA, "IB of the chain")
    gain = [row[1] for row in rows]
    bandwidth = [row[2] for row in rows]
    if any(value <= 0 for value in gain + bandwidth):
        raise CharacterisationError(f"the chain's gain or bandwidth is not positive: {gain}, {bandwidth}")
    return {"ib_ua": list(IB_UA), "gain": gain, "bw_mhz": bandwidth}


def collect(outputs):
    return collect_cases(outputs, PREFIX, read, leave_out=SINGLE_PREFIX)


def single(stdout):
    values = figures(stdout, ["single_gain", "single_f1p5db"])
    if values["single_gain"] <= 0 or values["single_f1p5db"] <= 0:
        raise CharacterisationError(f"the single block's gain or frequency is not positive: {values}")
    return values


def checks(section, outputs):
    case, name = reference_case(outputs, SINGLE_PREFIX, section, "the chain checks")
    reference = read_case(case, outputs[case], single)
    index = IB_UA.index(CHECK_UA)
    expected_gain = reference["single_gain"] ** 2
    expected_bandwidth = reference["single_f1p5db"]
    return [
        check("chain.gain", section[name]["gain"][index], expected_gain, "1",
              f"|Iz/Ip| of the chain at 1 kHz at {name} and IB1 = IB2 = {CHECK_UA} uA, against the square of one "
              f"block's |Iz/Ip| into 1 kOhm, within {GAIN_TOLERANCE * 100:g} %", GAIN_TOLERANCE * expected_gain),
        check("chain.bw", section[name]["bw_mhz"][index], expected_bandwidth, "MHz",
              f"-3 dB of the chain at {name} and IB1 = IB2 = {CHECK_UA} uA, against the frequency where one block's "
              f"|Iz/Ip| into 1 kOhm has fallen 1.5 dB, as two equal blocks in cascade would give, within "
              f"{BANDWIDTH_TOLERANCE * 100:g} %", BANDWIDTH_TOLERANCE * expected_bandwidth),
    ]
