"""gm = dIx/dVz over Vz - vref from -200 mV to +200 mV, and where it stays within 1 % and 10 % of gm at vref."""

from ..errors import CharacterisationError
from . import digits, on_grid, point_at, relative, window as deviation_window
from .ac import collect_conditions, condition_cases, read_table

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


def window(vd_mv, gm, tolerance):
    """[low, high] of Vz - vref in mV around vref where gm stays within the tolerance of its value there."""
    middle = point_at(vd_mv, 0, "Vz = vref")
    return deviation_window(vd_mv, relative(gm, middle, "gm"), middle, tolerance,
                            f"gm within {tolerance * 100:g} % of its value at vref")


def read(output, name):
    table = read_table(output.folder / f"{name}.txt", COLUMNS)
    vd_mv = [digits(value, 1000) for value in table["vd"]]
    grid = [-SPAN_MV + index * STEP_MV for index in range(2 * SPAN_MV // STEP_MV + 1)]
    on_grid(vd_mv, grid, f"Vz - vref in mV of {name}.txt")
    gm_ms = [digits(slope, 1000, 6) for slope in derivative(table["vd"], table["ix"])]
    windows = {key: window(vd_mv, gm_ms, tolerance) for key, tolerance in WINDOWS.items()}
    return {"vd_mv": vd_mv, "gm_ms": gm_ms, "gm_at_vref_ms": gm_ms[point_at(vd_mv, 0, "Vz = vref")], **windows}


def collect(outputs):
    return collect_conditions(outputs, PREFIX, read, "gm_range")
