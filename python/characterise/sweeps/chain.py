"""Two blocks in a chain, z of the first into p of the second: the gain and bandwidth of Iz over Ip."""

from ..case import Case
from ..errors import CharacterisationError
from . import figures, on_grid, read_case, records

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
    points = " ".join(f"{current:g}e-6" for current in IB_UA)
    return [Case(PREFIX + CONDITION, "chain.sp", SECTION, TEMPERATURE, {"points": points}),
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
    return {name.removeprefix(PREFIX): read_case(name, output, read)
            for name, output in outputs.items() if not name.startswith(SINGLE_PREFIX)}


def single(stdout):
    values = figures(stdout, ["single_gain", "single_f1p5db"])
    if values["single_gain"] <= 0 or values["single_f1p5db"] <= 0:
        raise CharacterisationError(f"the single block's gain or frequency is not positive: {values}")
    return values


def checks(section, outputs):
    singles = [name for name in outputs if name.startswith(SINGLE_PREFIX)]
    if len(singles) != 1:
        raise CharacterisationError(f"the chain checks need one single-block case, not {singles}")
    name = singles[0].removeprefix(SINGLE_PREFIX)
    if name not in section:
        raise CharacterisationError(f"the chain has no condition {name} to check")
    reference = read_case(singles[0], outputs[singles[0]], single)
    index = IB_UA.index(CHECK_UA)
    gain = section[name]["gain"][index]
    bandwidth = section[name]["bw_mhz"][index]
    expected_gain = reference["single_gain"] ** 2
    expected_bandwidth = reference["single_f1p5db"]
    return [
        {
            "name": "chain.gain",
            "figure": gain,
            "reference": expected_gain,
            "unit": "1",
            "how": (f"|Iz/Ip| of the chain at 1 kHz at {name} and IB1 = IB2 = {CHECK_UA} uA, against the square "
                    f"of one block's |Iz/Ip| into 1 kOhm, within {GAIN_TOLERANCE * 100:g} %"),
            "tolerance": GAIN_TOLERANCE * expected_gain,
            "passed": abs(gain - expected_gain) <= GAIN_TOLERANCE * expected_gain,
        },
        {
            "name": "chain.bw",
            "figure": bandwidth,
            "reference": expected_bandwidth,
            "unit": "MHz",
            "how": (f"-3 dB of the chain at {name} and IB1 = IB2 = {CHECK_UA} uA, against the frequency where one "
                    f"block's |Iz/Ip| into 1 kOhm has fallen 1.5 dB, as two equal blocks in cascade would give, "
                    f"within {BANDWIDTH_TOLERANCE * 100:g} %"),
            "tolerance": BANDWIDTH_TOLERANCE * expected_bandwidth,
            "passed": abs(bandwidth - expected_bandwidth) <= BANDWIDTH_TOLERANCE * expected_bandwidth,
        },
    ]
