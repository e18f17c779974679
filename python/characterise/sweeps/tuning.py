"""Rp, Rn, alpha and bandwidth against IB1, and gm against IB2, at every corner, with power-law fits."""

import math
import re

from ..case import Case
from ..errors import CharacterisationError
from ..runner import SIGNOFF
from ..signoff_run import REPORT, read_report
from . import check, figures, on_grid, points, power_law, read_case, records, reference_case

PREFIX = "tuning_"
BENCH_PREFIX = "rin_bench_"
IB_UA = (2.5, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50)
FRACTIONS = (0.25, 0.5, 0.75, 1, -0.25, -0.5, -0.75, -1)
SPAN_UA = 10
WINDOW = (0.95, 1.05)

# checks: the fit against the slope between two points, and Rp against the rin bench
TWO_POINTS_UA = (5, 50)
EXPONENT_TOLERANCE = 0.05
RP_POINT_UA = 20
RP_TOLERANCE = 0.005

FITTED = {"rp": ("rp_kohm", "Rp", "IB1"), "rn": ("rn_kohm", "Rn", "IB1"), "gm": ("gm_ms", "gm", "IB2")}
ROW_TEXT = re.compile(r"^\s*(\S+)\s+(?:\S+\s+)?\(.*?\)\s+at\s+([A-Za-z0-9_]+)\b")


def typical(corners):
    """The corner at tt and 27 C, where the checks are made."""
    found = [name for name, corner in corners.items() if corner["section"] == "tt" and corner["temp_c"] == 27]
    if len(found) != 1:
        raise CharacterisationError(f"the corners hold {len(found)} at tt and 27 C, where the checks need one")
    return found[0]


def cases(corners):
    found = [Case(PREFIX + name, "tuning.sp", corner["section"], corner["temp_c"], {"points": points(IB_UA)})
             for name, corner in corners.items()]
    return found + [Case(BENCH_PREFIX + typical(corners), "benches/rin.sp", "tt", 27)]


def chord_currents(ib1_ua):
    span = min(ib1_ua / 2, SPAN_UA)
    return [span * fraction for fraction in FRACTIONS]


def worst_chord(chords):
    """The chord of least margin to the specification's window; of equal ones, the first."""
    low, high = WINDOW
    return min(chords, key=lambda alpha: min(alpha - low, high - alpha))


def alphas(stdout, tag):
    """The worst of the eight chords at each IB1, which must all be there in the deck's order."""
    rows = records(stdout, tag, ("ib1", "in", "alpha"))
    if len(rows) != len(IB_UA) * len(FRACTIONS):
        raise CharacterisationError(f"{len(rows)} {tag} lines, where {len(IB_UA) * len(FRACTIONS)} are expected")
    worst = []
    for index, ib1 in enumerate(IB_UA):
        point = rows[index * len(FRACTIONS):(index + 1) * len(FRACTIONS)]
        on_grid([row[0] * 1e6 for row in point], [ib1] * len(FRACTIONS), f"IB1 of {tag}")
        on_grid([row[1] * 1e6 for row in point], chord_currents(ib1), f"the chords of {tag} at IB1 {ib1:g} uA")
        worst.append(worst_chord([row[2] for row in point]))
    return worst


def swept(stdout, tag, bias, names):
    """Each named figure at every point of IB_UA, in order."""
    rows = records(stdout, tag, (bias, *names))
    on_grid([row[0] * 1e6 for row in rows], IB_UA, f"{bias.upper()} of {tag}")
    return [[row[index + 1] for row in rows] for index in range(len(names))]


def read(stdout):
    rp, rn = swept(stdout, "input_resistance", "ib1", ("rp", "rn"))
    bw_p, bw_n = swept(stdout, "bandwidth", "ib1", ("bw_p", "bw_n"))
    (gm,) = swept(stdout, "transconductance", "ib2", ("gm",))
    for name, values in (("rp", rp), ("rn", rn), ("bw_p", bw_p), ("bw_n", bw_n), ("gm", gm)):
        if any(value <= 0 for value in values):
            raise CharacterisationError(f"{name} is not positive over IB: {values}")
    return {
        "rp_kohm": rp,
        "rn_kohm": rn,
        "alpha_p": alphas(stdout, "chord_p"),
        "alpha_n": alphas(stdout, "chord_n"),
        "bw_p_mhz": bw_p,
        "bw_n_mhz": bw_n,
        "gm_ms": gm,
    }


def collect(outputs):
    section = {"ib_ua": list(IB_UA)}
    fits = {}
    for name, output in outputs.items():
        if name.startswith(BENCH_PREFIX):
            continue
        corner = name.removeprefix(PREFIX)
        section[corner] = read_case(name, output, read)
        fits[corner] = {figure: power_law(IB_UA, section[corner][key]) for figure, (key, _, _) in FITTED.items()}
    section["fits"] = fits
    return section


def two_point_slope(values):
    low, high = (values[IB_UA.index(current)] for current in TWO_POINTS_UA)
    return math.log(high / low) / math.log(TWO_POINTS_UA[1] / TWO_POINTS_UA[0])


def exponent_check(section, corner, figure):
    key, label, bias = FITTED[figure]
    fitted = section["fits"][corner][figure]["exponent"]
    slope = two_point_slope(section[corner][key])
    return check(f"tuning.{figure}_exponent", fitted, slope, "1",
                 f"exponent of the power law fitted to {label} over {bias} from {IB_UA[0]:g} uA to {IB_UA[-1]:g} uA "
                 f"at {corner}, against the slope ln({label}({TWO_POINTS_UA[1]} uA) / {label}({TWO_POINTS_UA[0]} uA)) "
                 f"/ ln({TWO_POINTS_UA[1]} / {TWO_POINTS_UA[0]}) of the same sweep", EXPONENT_TOLERANCE)


def signoff_rp(report, corner):
    """The rp of the rin bench at the corner and None, or None and what the report's rp row gives instead.

    The row gives one value, at the corner of least margin, and the range of
    the others, so it carries the corner's value only when that is the corner.
    """
    rows = [item for item in report.get("checks", {}).get("spec", {}).get("items", []) if item.get("name") == "rp"]
    if not rows:
        return None, "no rp row"
    match = ROW_TEXT.match(rows[0].get("text", ""))
    if not match:
        raise CharacterisationError(f"the rp row of the signoff report does not read: {rows[0].get('text')!r}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise CharacterisationError(f"the rp row of the signoff report has no number: {rows[0]['text']!r}") from None
    if match.group(2) != corner:
        return None, f"rp only at {match.group(2)}"
    return value, None


def rp_check(section, outputs, corner, report):
    figure = section[corner]["rp_kohm"][IB_UA.index(RP_POINT_UA)]
    reference, missing = signoff_rp(report, corner)
    if reference is None:
        name = BENCH_PREFIX + corner
        if name not in outputs:
            raise CharacterisationError(f"the Rp check needs the case {name}, which did not run")
        reference = read_case(name, outputs[name], bench_rp)
        how = (f"Rp of the tuning sweep at IB1 = {RP_POINT_UA} uA at {corner}, against rp of benches/rin.sp run "
               f"on the same netlist at {corner} as a second simulation, because the signoff report gives "
               f"{missing}")
    else:
        how = f"Rp of the tuning sweep at IB1 = {RP_POINT_UA} uA at {corner}, against rp of the signoff report"
    return check("tuning.rp_at_20ua", figure, reference, "kOhm", how + f", within {RP_TOLERANCE * 100:g} % of it",
                 RP_TOLERANCE * reference)


def bench_rp(stdout):
    return figures(stdout, ["rp", "rn"])["rp"]


def checks(section, outputs, report=None):
    _, corner = reference_case(outputs, BENCH_PREFIX, section, "the tuning checks")
    if report is None:
        report = read_report(SIGNOFF / REPORT)
    return [exponent_check(section, corner, figure) for figure in FITTED] + [rp_check(section, outputs, corner, report)]
