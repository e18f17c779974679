"""The characterisation's results file, checked whole on every write and every load."""

import json
import math
import os
import re
from datetime import date, datetime
from pathlib import Path

from sizing.runner import SECTIONS as KIT_SECTIONS

from .errors import CharacterisationError

SECTIONS = (
    "generator", "run", "signoff", "corners", "transfer", "tuning", "bias", "ac", "output_resistance",
    "gm_range", "noise", "supply", "quiescent", "offset", "chain", "output_range", "checks",
)

COMMIT = re.compile(r"[0-9a-f]{40}")
MD5 = re.compile(r"[0-9a-f]{32}")
CONDITION = re.compile(r"(tt|ss|ff|sf|fs)_(m|-)?(\d+)")


# Values

def _where(path):
    return ".".join(str(part) for part in path) or "the file"


def _fail(path, words):
    raise CharacterisationError(f"{_where(path)}: {words}")


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _number(value, path):
    if not _is_number(value):
        _fail(path, f"is not a number ({value!r})")
    if not math.isfinite(value):
        _fail(path, f"is not a finite number ({value!r})")
    return value


def _text(value, path):
    if not isinstance(value, str) or not value.strip():
        _fail(path, f"is not a non-empty string ({value!r})")
    return value


def _count(value, path, least=0):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        _fail(path, f"is not a whole number of at least {least} ({value!r})")
    return value


def _table(value, path):
    if not isinstance(value, dict):
        _fail(path, "is missing or not an object")
    return value


def _get(table, key, path):
    if key not in table:
        _fail(path + [key], "is missing")
    return table[key]


def _date(value, path):
    _text(value, path)
    try:
        (date if len(value) == 10 else datetime).fromisoformat(value)
    except ValueError:
        _fail(path, f"is not an ISO date ({value!r})")


def _commit(value, path):
    if not isinstance(value, str) or not COMMIT.fullmatch(value):
        _fail(path, f"is not a commit of 40 hex digits ({value!r})")


def _axis(value, path):
    if not isinstance(value, list) or len(value) < 2:
        _fail(path, "is not a list of two or more points")
    for index, point in enumerate(value):
        _number(point, path + [index])
    if any(later <= earlier for earlier, later in zip(value, value[1:])):
        _fail(path, "does not rise strictly")
    return value


def _along(value, axis, axis_name, path):
    if not isinstance(value, list):
        _fail(path, f"is not a list along {axis_name}")
    if len(value) != len(axis):
        _fail(path, f"holds {len(value)} values along {axis_name} of {len(axis)} points")
    for index, point in enumerate(value):
        _number(point, path + [index])


def _window(value, path):
    if not isinstance(value, list) or len(value) != 2:
        _fail(path, "is not a pair [low, high]")
    low, high = (_number(point, path + [index]) for index, point in enumerate(value))
    if low > high:
        _fail(path, f"has its low end above its high end ({low} > {high})")


def _finite_everywhere(value, path):
    if isinstance(value, dict):
        for key, item in value.items():
            _finite_everywhere(item, path + [key])
    elif isinstance(value, list):
        for index, item in enumerate(value):
            _finite_everywhere(item, path + [index])
    elif _is_number(value):
        _number(value, path)


def parse_condition(name):
    """Kit section and temperature of a condition name such as tt_27 or tt_-40 (tt_m40)."""
    found = CONDITION.fullmatch(name) if isinstance(name, str) else None
    if not found:
        raise CharacterisationError(f"condition {name!r} is not named SECTION_TEMP, as tt_27")
    section, minus, degrees = found.groups()
    return section, -int(degrees) if minus else int(degrees)


# Sections

def _check_run(run, path):
    _table(run, path)
    _commit(_get(run, "commit", path), path + ["commit"])
    _date(_get(run, "date", path), path + ["date"])
    _text(_get(run, "command", path), path + ["command"])
    _count(_get(run, "workers", path), path + ["workers"], least=1)
    seconds = _number(_get(run, "wall_seconds", path), path + ["wall_seconds"])
    if seconds < 0:
        _fail(path + ["wall_seconds"], "is negative")


def _check_signoff(signoff, path):
    _table(signoff, path)
    _commit(_get(signoff, "commit", path), path + ["commit"])
    _date(_get(signoff, "date", path), path + ["date"])
    _text(_get(signoff, "verdict", path), path + ["verdict"])
    md5 = _get(signoff, "netlist_md5", path)
    if not isinstance(md5, str) or not MD5.fullmatch(md5):
        _fail(path + ["netlist_md5"], f"is not an md5 of 32 hex digits ({md5!r})")
    _text(_get(signoff, "parasitics", path), path + ["parasitics"])

    rows = _get(signoff, "rows", path)
    if not isinstance(rows, list) or not rows:
        _fail(path + ["rows"], "is not a non-empty list")
    for index, row in enumerate(rows):
        _table(row, path + ["rows", index])
        for key in ("name", "status", "text"):
            _text(_get(row, key, path + ["rows", index]), path + ["rows", index, key])


def _check_corners(corners, path):
    _table(corners, path)
    if not corners:
        _fail(path, "names no corner")
    for name, corner in corners.items():
        _table(corner, path + [name])
        if _get(corner, "section", path + [name]) not in KIT_SECTIONS:
            _fail(path + [name, "section"], f"is not a kit section ({corner['section']!r})")
        _number(_get(corner, "temp_c", path + [name]), path + [name, "temp_c"])


def _same_corners(table, corners, path, extra=()):
    found = set(table) - set(extra)
    if found != set(corners):
        missing = sorted(set(corners) - found)
        unknown = sorted(found - set(corners))
        _fail(path, f"has corners missing {missing} and unknown {unknown}")


def _check_sweep(entry, axis_name, curves, scalars, path, windows=()):
    _table(entry, path)
    axis = _axis(_get(entry, axis_name, path), path + [axis_name])
    for key in curves:
        _along(_get(entry, key, path), axis, axis_name, path + [key])
    for key in scalars:
        _number(_get(entry, key, path), path + [key])
    for key in windows:
        _window(_get(entry, key, path), path + [key])


def _check_conditions(section, path, check):
    _table(section, path)
    if not section:
        _fail(path, "names no condition")
    for name, entry in section.items():
        try:
            parse_condition(name)
        except CharacterisationError as error:
            _fail(path + [name], str(error))
        check(entry, path + [name])


def _check_transfer(transfer, corners, path):
    _table(transfer, path)
    _same_corners(transfer, corners, path)
    for corner in corners:
        _check_sweep(transfer[corner], "in_ua", ("iz_from_p_ua", "iz_from_n_ua"), (), path + [corner])


TUNING_CURVES = ("rp_kohm", "rn_kohm", "alpha_p", "alpha_n", "bw_p_mhz", "bw_n_mhz", "gm_ms")
FITTED = ("rp", "rn", "gm")


def _check_tuning(tuning, corners, path):
    _table(tuning, path)
    axis = _axis(_get(tuning, "ib_ua", path), path + ["ib_ua"])
    fits = _table(_get(tuning, "fits", path), path + ["fits"])
    _same_corners(tuning, corners, path, extra=("ib_ua", "fits"))
    _same_corners(fits, corners, path + ["fits"])
    for corner in corners:
        entry = _table(tuning[corner], path + [corner])
        for key in TUNING_CURVES:
            _along(_get(entry, key, path + [corner]), axis, "ib_ua", path + [corner, key])
        for figure in FITTED:
            fit = _table(_get(fits[corner], figure, path + ["fits", corner]), path + ["fits", corner, figure])
            for key in ("exponent", "at_20ua"):
                _number(_get(fit, key, path + ["fits", corner, figure]), path + ["fits", corner, figure, key])


BIAS_CURVES = ("vib1_v", "vp_v", "vn_v", "idd_ib1_ua", "vib2_v", "idd_ib2_ua")


def _check_bias(bias, corners, path):
    _table(bias, path)
    axis = _axis(_get(bias, "ib_ua", path), path + ["ib_ua"])
    _same_corners(bias, corners, path, extra=("ib_ua",))
    for corner in corners:
        entry = _table(bias[corner], path + [corner])
        for key in BIAS_CURVES:
            _along(_get(entry, key, path + [corner]), axis, "ib_ua", path + [corner, key])


OUTPUT_RANGE_CURVES = ("alpha_worst", "iz_rest_ua", "gm_ms", "ix_ua")
OUTPUT_RANGE_WINDOWS = ("z_chord_within_1pct_v", "z_rest_within_0p1ua_v", "x_within_1pct_v", "x_within_10pct_v",
                        "x_line_within_0p1ua_v")


def _check_output_range(section, corners, path):
    _table(section, path)
    _same_corners(section, corners, path)
    for corner in corners:
        _check_sweep(section[corner], "v_v", OUTPUT_RANGE_CURVES, ("rx_at_vref_mohm",), path + [corner],
                     windows=OUTPUT_RANGE_WINDOWS)


def _check_ac(entry, path):
    _check_sweep(entry, "freq_hz", ("iz_ip_db", "iz_ip_deg", "iz_in_db", "iz_in_deg", "ix_vz_ms", "ix_vz_deg"),
                 ("temp_c",), path)
    section = _get(entry, "section", path)
    if (section, entry["temp_c"]) != parse_condition(path[-1]):
        _fail(path, f"holds section {section!r} at {entry['temp_c']} C against its name")


def _check_supply(supply, corners, path):
    _table(supply, path)
    _same_corners(supply, corners, path)
    for corner in corners:
        entry = _table(supply[corner], path + [corner])
        for key in ("idd_ua", "psrr_1khz_ua_per_v", "psrr_10mhz_ua_per_v"):
            _number(_get(entry, key, path + [corner]), path + [corner, key])


def _check_quiescent(quiescent, path):
    _table(quiescent, path)
    axis = _axis(_get(quiescent, "temp_c", path), path + ["temp_c"])
    sections = [key for key in quiescent if key != "temp_c"]
    if not sections:
        _fail(path, "names no kit section")
    for section in sections:
        if section not in KIT_SECTIONS:
            _fail(path + [section], "is not a kit section")
        entry = _table(quiescent[section], path + [section])
        for key in ("vp_v", "vn_v"):
            _along(_get(entry, key, path + [section]), axis, "temp_c", path + [section, key])


def _check_offset(offset, path):
    _table(offset, path)
    _text(_get(offset, "source", path), path + ["source"])
    _count(_get(offset, "samples", path), path + ["samples"], least=2)
    rows = _get(offset, "rows", path)
    if not isinstance(rows, list) or not rows:
        _fail(path + ["rows"], "is not a non-empty list")
    for index, row in enumerate(rows):
        where = path + ["rows", index]
        _table(row, where)
        if _get(row, "corner", where) not in KIT_SECTIONS:
            _fail(where + ["corner"], f"is not a section of the kit ({row['corner']!r})")
        _text(_get(row, "load", where), where + ["load"])
        for key in ("temp_c", "mean_ua", "sigma_ua"):
            _number(_get(row, key, where), where + [key])
        if row["sigma_ua"] < 0:
            _fail(where + ["sigma_ua"], "is negative")


def _check_checks(checks, path):
    if not isinstance(checks, list):
        _fail(path, "is not a list")
    for index, check in enumerate(checks):
        where = path + [index]
        _table(check, where)
        for key in ("name", "unit", "how"):
            _text(_get(check, key, where), where + [key])
        figure, reference, tolerance = (_number(_get(check, key, where), where + [key])
                                        for key in ("figure", "reference", "tolerance"))
        if tolerance < 0:
            _fail(where + ["tolerance"], "is negative")

        # the verdict is recomputed, so a file cannot carry a pass that its own numbers refuse
        passed = _get(check, "passed", where)
        if passed is not (abs(figure - reference) <= tolerance):
            _fail(where + ["passed"], f"is {passed!r}, where {figure} against {reference} within {tolerance} "
                                      f"gives otherwise")


def validate(data):
    """Raise CharacterisationError on the first key or value that the results file may not hold."""
    if not isinstance(data, dict):
        raise CharacterisationError("the results file is not a JSON object")
    for section in SECTIONS:
        if section not in data:
            raise CharacterisationError(f"the results file has no section {section!r}")
    _finite_everywhere(data, [])

    _text(data["generator"], ["generator"])
    if "synthetic" in data:
        _text(data["synthetic"], ["synthetic"])
    _check_run(data["run"], ["run"])
    _check_signoff(data["signoff"], ["signoff"])
    _check_corners(data["corners"], ["corners"])
    corners = list(data["corners"])

    _check_transfer(data["transfer"], corners, ["transfer"])
    _check_tuning(data["tuning"], corners, ["tuning"])
    _check_bias(data["bias"], corners, ["bias"])
    _check_conditions(data["ac"], ["ac"], _check_ac)
    _check_conditions(data["output_resistance"], ["output_resistance"], lambda entry, path: _check_sweep(
        entry, "freq_hz", ("z_ohm", "x_ohm"), ("z_1khz_mohm", "x_1khz_mohm"), path))
    _check_conditions(data["gm_range"], ["gm_range"], lambda entry, path: _check_sweep(
        entry, "vd_mv", ("gm_ms",), ("gm_at_vref_ms",), path, windows=("within_1pct_mv", "within_10pct_mv")))
    _check_conditions(data["noise"], ["noise"], lambda entry, path: _check_sweep(
        entry, "freq_hz", ("iz_pa_rthz",), ("integrated_1k_50meg_na",), path))
    _check_supply(data["supply"], corners, ["supply"])
    _check_quiescent(data["quiescent"], ["quiescent"])
    _check_offset(data["offset"], ["offset"])
    _check_conditions(data["chain"], ["chain"], lambda entry, path: _check_sweep(
        entry, "ib_ua", ("gain", "bw_mhz"), (), path))
    _check_output_range(data["output_range"], corners, ["output_range"])
    _check_checks(data["checks"], ["checks"])
    return data


# Files

def _refuse_constant(name):
    raise CharacterisationError(f"the results file holds {name}, which is not a finite number")


def load(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"cannot read the results file {path}: {error}") from error
    try:
        data = json.loads(text, parse_constant=_refuse_constant)
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"the results file {path} is not JSON: {error}") from error
    try:
        return validate(data)
    except CharacterisationError as error:
        raise CharacterisationError(f"{path}: {error}") from error


def write(path, data):
    """Check the data whole and only then write it, through a temporary file renamed into place."""
    validate(data)
    try:
        text = json.dumps(data, indent=1, allow_nan=False) + "\n"
    except (TypeError, ValueError) as error:
        raise CharacterisationError(f"the results cannot be written as JSON: {error}") from error

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text, encoding="utf-8")
    os.replace(partial, path)
