"""gm = dIx/dVz over Vz - vref from -200 mV to +200 mV, and where it stays within 1 % and 10 % of gm at vref."""

from ..errors import CharacterisationError
from . import read_case
from .ac import CONDITIONS, condition_cases, digits, read_table

PREFIX = "gm_range_"
COLUMNS = ("v-sweep", "vd", "ix")
SPAN_MV = 200
STEP_MV = 1
WINDOWS = {"within_1pct_mv": 0.01, "within_10pct_mv": 0.1}


def cases(corners):
    return condition_cases(PREFIX, "gm_range.sp")


def derivative(x, y):
    """dy/dx at every point, by central differences inside and one-sided ones at the ends."""
    if len(x) != len(y) or len(x) < 3:
        raise CharacterisationError(f"a derivative needs three points or more, not {len(x)} against {len(y)}")
    if any(b <= a for a, b in zip(x, x[1:])):
        raise CharacterisationError("a derivative needs a rising sweep")
    slopes = [(y[1] - y[0]) / (x[1] - x[0])]
    slopes += [(y[index + 1] - y[index - 1]) / (x[index + 1] - x[index - 1]) for index in range(1, len(x) - 1)]
    slopes.append((y[-1] - y[-2]) / (x[-1] - x[-2]))
    return slopes


def centre(vd_mv):
    found = [index for index, value in enumerate(vd_mv) if abs(value) < 1e-6]
    if len(found) != 1:
        raise CharacterisationError(f"the sweep has {len(found)} points at Vz = vref, where one is expected")
    return found[0]


def edge(vd_mv, gm, start, step, tolerance):
    """Vz - vref where gm first leaves the band, walking from start by step, interpolated linearly."""
    reference = gm[start]
    index = start
    while 0 <= index + step < len(gm):
        inside = abs(gm[index] / reference - 1)
        outside = abs(gm[index + step] / reference - 1)
        if outside > tolerance:
            fraction = (tolerance - inside) / (outside - inside)
            return vd_mv[index] + fraction * (vd_mv[index + step] - vd_mv[index])
        index += step
    side = "below" if step < 0 else "above"
    raise CharacterisationError(f"gm stays within {tolerance * 100:g} % of its value at vref up to the end of "
                                f"the sweep {side} vref, {vd_mv[index]:g} mV")


def window(vd_mv, gm, tolerance):
    """[low, high] of Vz - vref in mV around vref where gm stays within the tolerance of its value there."""
    middle = centre(vd_mv)
    if not gm[middle] > 0:
        raise CharacterisationError(f"gm at vref is {gm[middle]} mS, not above zero")
    return [edge(vd_mv, gm, middle, -1, tolerance), edge(vd_mv, gm, middle, 1, tolerance)]


def read(output, name):
    table = read_table(output.folder / f"{name}.txt", COLUMNS)
    vd_mv = [digits(value, 1000) for value in table["vd"]]
    grid = [-SPAN_MV + index * STEP_MV for index in range(2 * SPAN_MV // STEP_MV + 1)]
    if len(vd_mv) != len(grid) or any(abs(value - point) > 1e-6 for value, point in zip(vd_mv, grid)):
        raise CharacterisationError(f"Vz - vref of {name}.txt does not run from {-SPAN_MV} mV to {SPAN_MV} mV "
                                    f"in steps of {STEP_MV} mV")
    gm_ms = [digits(slope, 1000, 6) for slope in derivative(table["vd"], table["ix"])]
    windows = {key: [digits(value, 1, 6) for value in window(vd_mv, gm_ms, tolerance)]
               for key, tolerance in WINDOWS.items()}
    return {"vd_mv": vd_mv, "gm_ms": gm_ms, "gm_at_vref_ms": gm_ms[centre(vd_mv)], **windows}


def collect(outputs):
    expected = {PREFIX + condition for condition in CONDITIONS}
    if set(outputs) != expected:
        raise CharacterisationError(f"the gm_range sweep has the cases {sorted(outputs)}, not {sorted(expected)}")
    return {name.removeprefix(PREFIX): read_case(name, output, lambda _: read(output, name))
            for name, output in outputs.items()}
