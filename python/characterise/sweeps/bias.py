"""Bias pin voltages, input quiescent voltages and the block's supply current against IB1 and IB2."""

from ..case import Case
from ..errors import CharacterisationError
from . import check, collect_cases, digits, figures, points, read_case, reference_case
from .tuning import IB_UA, swept, typical

PREFIX = "bias_"
POINT_PREFIX = "bias_point_"
POINT_UA = 20

# checks: one point of the sweep against the operating-point deck, whose supply
# current is read through a probe in the vdd pin rather than as a difference
VOLTAGE_TOLERANCE_V = 1e-4
CURRENT_TOLERANCE_UA = 0.05
CHECKED = (
    ("vib1_v", "vib1", "V", "the ib1 pin voltage", VOLTAGE_TOLERANCE_V),
    ("vib2_v", "vib2", "V", "the ib2 pin voltage", VOLTAGE_TOLERANCE_V),
    ("vp_v", "vp", "V", "the quiescent voltage at p", VOLTAGE_TOLERANCE_V),
    ("vn_v", "vn", "V", "the quiescent voltage at n", VOLTAGE_TOLERANCE_V),
    ("idd_ib1_ua", "idd", "uA", "the block's supply current", CURRENT_TOLERANCE_UA),
)


def cases(corners):
    found = [Case(PREFIX + name, "bias.sp", corner["section"], corner["temp_c"], {"points": points(IB_UA)})
             for name, corner in corners.items()]
    return found + [Case(POINT_PREFIX + typical(corners), "bias_point.sp", "tt", 27)]


def read(stdout):
    vib1, vp, vn, idd_ib1 = swept(stdout, "bias_ib1", "ib1", ("vib1", "vp", "vn", "idd"))
    vib2, idd_ib2 = swept(stdout, "bias_ib2", "ib2", ("vib2", "idd"))
    for name, values in (("vib1", vib1), ("vib2", vib2), ("idd over IB1", idd_ib1), ("idd over IB2", idd_ib2)):
        if any(value <= 0 for value in values):
            raise CharacterisationError(f"{name} is not positive over IB: {values}")
    return {
        "vib1_v": vib1,
        "vp_v": vp,
        "vn_v": vn,
        "idd_ib1_ua": [digits(value, 1e6, 6) for value in idd_ib1],
        "vib2_v": vib2,
        "idd_ib2_ua": [digits(value, 1e6, 6) for value in idd_ib2],
    }


def collect(outputs):
    return {"ib_ua": list(IB_UA), **collect_cases(outputs, PREFIX, read, leave_out=POINT_PREFIX)}


def point(stdout):
    return figures(stdout, ["vib1", "vib2", "vp", "vn", "idd"])


def checks(section, outputs):
    case, corner = reference_case(outputs, POINT_PREFIX, section, "the bias checks")
    reference = read_case(case, outputs[case], point)
    index = IB_UA.index(POINT_UA)
    return [check(f"bias.{key}", section[corner][key][index], reference[name], unit,
                  f"{what} of the bias sweep at IB1 = IB2 = {POINT_UA} uA at {corner}, against a second simulation "
                  f"of the operating point alone, in which the block's vdd pin has a probe of its own", tolerance)
            for key, name, unit, what, tolerance in CHECKED]
