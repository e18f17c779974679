#!/usr/bin/env python3
"""Least gate area that the CCCDTA's offset row needs, per contributor, from the study's offset budget."""

import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "study"))
import cccdta_study as study  # noqa: E402

make_netlist = study.make_netlist

LOADS = {"single": ("standalone", "iz0"), "chain_n": ("z at a second block's n", "iz0a")}
MARGIN_MV = 50.0
CONDITIONS = ("rest", "ppos", "pneg", "npos", "nneg")
CORNERS = dict(study.CORNERS, ff_hot=("ff", 125), sf_hot=("sf", 125))


class AreaError(Exception):
    pass


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AreaError(f"{what} is missing or not a number ({value!r})")
    return float(value)


def gate_area(device, name):
    for key in ("kind", "g", "w", "l", "nf"):
        if key not in device:
            raise AreaError(f"device {name}: '{key}' is missing")
    if device["kind"] not in study.AVT:
        raise AreaError(f"device {name}: kind {device['kind']!r} has no mismatch constant")
    area = 1.0
    for key in ("w", "l", "nf"):
        area *= finite(device[key], f"{key} of {name}")
    if area <= 0:
        raise AreaError(f"device {name}: gate area {area} is not positive")
    return area


def run_slopes(results, table, corner, load):
    """dIz/dVth of every device in uA/mV and Iz at rest in uA, from one run of the study."""
    key = f"{load}:{corner}"
    if key not in results:
        raise AreaError(f"the results hold no run {key}")
    figures = results[key]
    if load == "single":
        rows = figures.get("budget", {}).get("rows")
        if not rows:
            raise AreaError(f"{key} holds no offset budget (run the study with its probes)")
        slopes = {row.get("device"): row.get("slope_ua_per_mv") for row in rows}
    else:
        base = finite(figures.get("sens0"), f"sens0 of {key}")
        slopes = {name[5:]: finite(value, f"{name} of {key}") - base
                  for name, value in figures.items() if name.startswith("sens.")}
    missing = sorted(set(table["device"]) - set(slopes))
    if missing:
        raise AreaError(f"{key} has no slope for {', '.join(missing)}")
    slopes = {name: finite(slopes[name], f"slope of {name} in {key}") for name in table["device"]}
    return slopes, finite(figures.get(LOADS[load][1]), f"{LOADS[load][1]} of {key}")


def allowed_sigma(limit, mean, mc_ratio=1.0):
    """Budget sigma that keeps |mean| + 3 sigma of the Monte Carlo within the limit."""
    room = finite(limit, "limit") - abs(finite(mean, "mean"))
    if room <= 0:
        raise AreaError(f"the mean of {mean:+.3f} uA alone reaches the limit of {limit} uA")
    return room / (3 * finite(mc_ratio, "Monte Carlo ratio"))


def allocate(weights, variance, caps=None):
    """Least total area with sum(K^2 / A) <= variance: each A in proportion to its K, or at its cap."""
    if not weights:
        raise AreaError("no contributor to allocate")
    caps = dict(caps or {})
    unknown = sorted(set(caps) - set(weights))
    if unknown:
        raise AreaError(f"a cap is given for {', '.join(unknown)}, which is no contributor")
    held = {}
    while True:
        free = {name: finite(weight, "weight") for name, weight in weights.items() if name not in held}
        left = variance - sum(weights[name] ** 2 / area for name, area in held.items())
        if not free or not left > 0:
            raise AreaError(f"no variance is left for the contributors ({left:.3g} uA2)")
        total = sum(free.values())
        if not total > 0:
            raise AreaError("the contributors' weights are all zero")
        least = {name: weight * total / left for name, weight in free.items()}
        over = {name: caps[name] for name in least if name in caps and least[name] > caps[name]}
        if not over:
            return {**least, **held}
        held.update(over)


def groups(names, table):
    """Contributors drawn alike on one gate line, as one group each (M14/M15)."""
    found = {}
    for name in names:
        device = table["device"][name]
        key = (device["kind"], device["g"], device["w"], device["l"], device["nf"])
        found.setdefault(key, []).append(name)
    return {"/".join(sorted(members, key=lambda n: int(n[1:]))): members for members in found.values()}


def copies(members, table, contributors):
    """Bias devices that share a group's unit and gate line, so their unit scales with the group."""
    unit = table["device"][members[0]]
    return [name for name, device in table["device"].items()
            if name not in contributors and device["kind"] == unit["kind"] and device["g"] == unit["g"]
            and device["w"] == unit["w"] and device["l"] == unit["l"]]


def least_areas(slopes, table, mean, limits, share=0.01, mc_ratio=1.0, caps=None):
    """Least gate area of every contributor group and of the block, for each limit on |mean| + 3 sigma."""
    area = {name: gate_area(device, name) for name, device in table["device"].items()}
    coefficient = {name: abs(slopes[name]) * study.AVT[table["device"][name]["kind"]] for name in area}
    variance = {name: coefficient[name] ** 2 / area[name] for name in area}
    total = sum(variance.values())
    if not total > 0:
        raise AreaError("every slope is zero, so the budget holds no contributor")

    # The devices left out keep their drawn area, copies included, since their share is far below 1%.
    contributors = [name for name in area if variance[name] >= share * total]
    fixed = sum(variance[name] for name in area if name not in contributors)
    grouped = groups(contributors, table)
    weights = {label: math.sqrt(len(members) * sum(coefficient[n] ** 2 for n in members))
               for label, members in grouped.items()}

    out = {"sigma": math.sqrt(total), "mean": mean, "row": abs(mean) + 3 * mc_ratio * math.sqrt(total),
           "fixed_sigma": math.sqrt(fixed), "groups": [], "limits": {}}
    for label, members in grouped.items():
        bias = copies(members, table, contributors)
        out["groups"].append({
            "group": label, "kind": table["device"][members[0]]["kind"],
            "coefficient": [coefficient[n] for n in members],
            "sigma": math.sqrt(sum(variance[n] for n in members)),
            "share": sum(variance[n] for n in members) / total,
            "area": sum(area[n] for n in members),
            "copies": bias, "copies_area": sum(area[n] for n in bias),
        })
    rest = sum(area[name] for name in area if name not in contributors
               and not any(name in group["copies"] for group in out["groups"]))

    for limit in limits:
        sigma = allowed_sigma(limit, mean, mc_ratio)
        if sigma ** 2 <= fixed:
            raise AreaError(f"the devices outside the allocation alone take the {limit} uA row")
        least = allocate(weights, sigma ** 2 - fixed, caps)
        scaled = {group["group"]: least[group["group"]] / group["area"] * group["copies_area"] for group in out["groups"]}
        out["limits"][limit] = {
            "sigma": sigma, "least": least, "copies": scaled,
            "contributors": sum(least.values()), "block": sum(least.values()) + sum(scaled.values()) + rest,
        }
    out["rest"] = rest
    out["area"] = sum(area.values())
    out["caps"] = dict(caps or {})
    return out


def scaled_table(text, table, result, limit):
    """The device table with every group and its copies redrawn at its least area, W/L and fingers kept."""
    ratios = {}
    for group in result["groups"]:
        ratio = result["limits"][limit]["least"][group["group"]] / group["area"]
        for name in group["group"].split("/") + group["copies"]:
            ratios[name] = ratio
    for name, ratio in ratios.items():
        header = f"[device.{name}]\n"
        start = text.find(header)
        if start < 0:
            raise AreaError(f"the table's text has no section for {name}")
        end = text.find("\n[", start + len(header))
        end = len(text) if end < 0 else end
        body = text[start:end]
        device = table["device"][name]
        for key, value in (("w", device["w"] * math.sqrt(ratio)), ("l", device["l"] * math.sqrt(ratio))):
            line = f"\n{key} = {device[key]}\n"
            if line not in body:
                raise AreaError(f"device {name}: no plain '{key} =' line to rewrite")
            body = body.replace(line, f"\n{key} = {round(value / 0.005) * 0.005:.3f}\n", 1)
        text = text[:start] + body + text[end:]
    return text


# operating points

def tag(ib1):
    return f"ib{ib1 * 1e6:g}".replace(".", "p")


def operating_deck(netlist, table, corner, points, devices):
    """Vds - Vdsat, Vdsat, gm and Id of finger 0 of each device, at each IB1 with the inputs open and at the chord ends."""
    section, temperature = CORNERS[corner]
    lines = study.header("CCCDTA operating points", netlist, section, temperature, None) + [
        study.bias("a"),
        "Iip 0 p dc 0",
        "Iin 0 n dc 0",
        "Vzm z zl 0",
        "Rzl zl vref 1k",
        "Vxm x vref 0",
        study.block("a", ["p", "n", "z", "x", "vref", "ib1a", "ib2a", "vdd", "0"]),
        ".control",
    ]
    for ib1 in points:
        chord = min(ib1 / 2, 10e-6)
        lines.append(f"alter iib1a dc = {ib1}")
        for condition in CONDITIONS:
            source = {"p": "iip", "n": "iin"}.get(condition[0])
            if source:
                lines.append(f"alter {source} dc = {chord if condition.endswith('pos') else -chord}")
            lines.append("op")
            for name in devices:
                probe = study.instance("xa", name, table["device"][name]["kind"])
                prefix = f"op.{tag(ib1)}.{condition}.{name}"
                lines += [
                    f"let m_ = 1000*(abs({probe}[vds]) - abs({probe}[vdsat]))",
                    f"echo {prefix}.margin = $&m_",
                    f"let v_ = 1000*abs({probe}[vdsat])",
                    f"echo {prefix}.vdsat = $&v_",
                    f"let g_ = 1e6*{probe}[gm]",
                    f"echo {prefix}.gm = $&g_",
                    f"let i_ = 1e6*abs({probe}[id])",
                    f"echo {prefix}.id = $&i_",
                ]
            if source:
                lines.append(f"alter {source} dc = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_job(job):
    table_path, corner, points, devices, work = job
    table = make_netlist.load(table_path)
    folder = Path(work).resolve() / corner
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cccdta.spice"
    netlist.write_text(make_netlist.netlist(table))
    return corner, study.run_deck(operating_deck(netlist, table, corner, points, devices), folder)


def operating(table_path, table, corners, points, devices, work, jobs):
    """Per corner, IB1 and condition, each device's margin and Vdsat in mV, gm in uS and Id in uA, whole device."""
    unknown = [name for name in devices if name not in table["device"]]
    if unknown:
        raise AreaError(f"no device {', '.join(unknown)} in the table")
    work_list = [(table_path, corner, points, devices, work) for corner in corners]
    out = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for corner, figures in pool.map(operating_job, work_list):
            for ib1 in points:
                for condition in CONDITIONS:
                    for name in devices:
                        # Fingers of the schematic are identical, so finger 0 times nf is the device
                        fingers = table["device"][name]["nf"]
                        prefix = f"op.{tag(ib1)}.{condition}.{name}"
                        values = {q: finite(figures.get(f"{prefix}.{q}"), f"{prefix}.{q} at {corner}")
                                  for q in ("margin", "vdsat", "gm", "id")}
                        values["gm"] *= fingers
                        values["id"] *= fingers
                        out[(corner, ib1, condition, name)] = values
    return out


def least_margin(points, name, ib1):
    """The least Vds - Vdsat of one device at one IB1 over every corner and condition."""
    found = [(values["margin"], corner, condition) for (corner, current, condition, device), values in points.items()
             if device == name and current == ib1]
    if not found:
        raise AreaError(f"no operating point of {name} at IB1 = {ib1 * 1e6:g} uA")
    return min(found)


# report

def table_text(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule]) + "\n"


def budget_text(result, limits, label):
    first, second = limits

    def least(limit, group):
        value = result["limits"][limit]["least"][group]
        return f"{value:.1f}" + (" (cap)" if result["caps"].get(group) == value else "")

    rows = []
    for group in sorted(result["groups"], key=lambda g: -g["share"]):
        rows.append([group["group"], group["kind"], " ".join(f"{k:.3f}" for k in group["coefficient"]),
                     f"{group['sigma']:.4f}", f"{100 * group['share']:.1f}", f"{group['area']:.1f}",
                     least(first, group["group"]), least(second, group["group"])])
    text = [f"{label}: budget sigma {result['sigma']:.4f} uA, mean {result['mean']:+.4f} uA, "
            f"|mean| + 3 sigma {result['row']:.3f} uA, sigma of the other devices {result['fixed_sigma']:.4f} uA",
            table_text(["group", "type", "k uA um", "sigma uA", "share %", "area um2",
                        f"least at {first} uA", f"least at {second} uA"], rows)]
    rows = []
    for group in result["groups"]:
        if group["copies"]:
            rows.append([group["group"], " ".join(group["copies"]), f"{group['copies_area']:.1f}",
                         f"{result['limits'][first]['copies'][group['group']]:.1f}",
                         f"{result['limits'][second]['copies'][group['group']]:.1f}"])
    if rows:
        text.append(table_text(["unit of", "copies", "area um2", f"at {first} uA", f"at {second} uA"], rows))
    contributors = sum(group["area"] for group in result["groups"])
    copies_now = sum(group["copies_area"] for group in result["groups"])
    text.append(table_text(
        ["gate area um2", "now", f"at {first} uA", f"at {second} uA"],
        [["contributors", f"{contributors:.1f}"] + [f"{result['limits'][x]['contributors']:.1f}" for x in limits],
         ["their copies", f"{copies_now:.1f}"] + [f"{sum(result['limits'][x]['copies'].values()):.1f}" for x in limits],
         ["other devices", f"{result['rest']:.1f}", f"{result['rest']:.1f}", f"{result['rest']:.1f}"],
         ["block", f"{result['area']:.1f}"] + [f"{result['limits'][x]['block']:.1f}" for x in limits]]))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    budget = sub.add_parser("budget", help="least gate area per contributor from a study run")
    budget.add_argument("table", help="device table of the run")
    budget.add_argument("results", help="results.json of study/cccdta_study.py")
    budget.add_argument("--corner", default="tt_cold")
    budget.add_argument("--loads", default="single,chain_n")
    budget.add_argument("--limits", default="1.5,1.2", help="two limits on |mean| + 3 sigma, uA")
    budget.add_argument("--share", type=float, default=1.0, help="least share of the variance of a contributor, %%")
    budget.add_argument("--mc-ratio", type=float, default=1.0, help="Monte Carlo sigma over budget sigma")
    budget.add_argument("--hand-check", action="store_true", help="compare each contributor's slope with its gm")
    budget.add_argument("--work", default=str(ROOT / "build" / "area_offset" / "op"))
    budget.add_argument("--cap", action="append", default=[], metavar="GROUP=AREA",
                        help="largest gate area of a group in um2, for instance M16/M17=158")
    budget.add_argument("--allocated", help="folder for the table redrawn at each limit, from the chained load")
    headroom = sub.add_parser("headroom", help="margins and Vdsat of named devices over IB1 and corners")
    headroom.add_argument("table")
    headroom.add_argument("--devices", required=True)
    headroom.add_argument("--corners", default=",".join(CORNERS))
    headroom.add_argument("--ib1", default="20,35,50", help="uA")
    headroom.add_argument("--jobs", type=int, default=2)
    headroom.add_argument("--work", default=str(ROOT / "build" / "area_offset" / "headroom"))
    args = parser.parse_args(argv)

    table_path = Path(args.table).resolve()
    try:
        table = make_netlist.load(table_path)
    except make_netlist.TableError as error:
        raise AreaError(str(error)) from None

    if args.command == "budget":
        results = json.loads(Path(args.results).read_text())
        limits = [float(x) for x in args.limits.split(",")]
        if len(limits) != 2:
            raise AreaError("--limits takes exactly two values")
        caps = {}
        for item in args.cap:
            group, _, value = item.partition("=")
            caps[group] = finite(float(value), f"cap of {group}")
        for load in args.loads.split(","):
            if load not in LOADS:
                raise AreaError(f"load {load!r} is not one of {', '.join(LOADS)}")
            slopes, mean = run_slopes(results, table, args.corner, load)
            result = least_areas(slopes, table, mean, limits, args.share / 100, args.mc_ratio, caps)
            print(budget_text(result, limits, f"{args.corner}, {LOADS[load][0]}"))
            if args.allocated and load == "chain_n":
                folder = Path(args.allocated)
                folder.mkdir(parents=True, exist_ok=True)
                for limit in limits:
                    path = folder / f"{table_path.stem}_{limit:g}.toml"
                    path.write_text(scaled_table(table_path.read_text(), table, result, limit))
                    print(f"wrote {path}")
        if args.hand_check:
            # hand check
            slopes, mean = run_slopes(results, table, args.corner, "single")
            result = least_areas(slopes, table, mean, limits, args.share / 100, args.mc_ratio, caps)
            names = [name for group in result["groups"] for name in group["group"].split("/")]
            points = operating(table_path, table, [args.corner], [study.IB1], names, args.work, 1)
            rows = []
            for name in names:
                values = points[(args.corner, study.IB1, "rest", name)]
                expected = values["gm"] / 1000
                rows.append([name, f"{values['id']:.1f}", f"{values['gm'] / values['id']:.2f}", f"{expected:.4f}",
                             f"{abs(slopes[name]):.4f}", f"{abs(slopes[name]) / expected:.3f}"])
            print(f"{args.corner}, standalone: slope against gm/Id times Id")
            print(table_text(["device", "Id uA", "gm/Id 1/V", "gm uA/mV", "|slope| uA/mV", "ratio"], rows))
        return 0

    # headroom
    devices = args.devices.split(",")
    currents = [float(x) * 1e-6 for x in args.ib1.split(",")]
    points = operating(table_path, table, args.corners.split(","), currents, devices, args.work, args.jobs)
    rows = []
    for name in devices:
        for ib1 in currents:
            margin, corner, condition = least_margin(points, name, ib1)
            values = points[(corner, ib1, condition, name)]
            rest = points[(corner, ib1, "rest", name)]
            rows.append([name, f"{ib1 * 1e6:g}", f"{margin:.0f}", f"{corner} {condition}", f"{values['vdsat']:.0f}",
                         f"{rest['id']:.1f}", f"{rest['gm'] / rest['id']:.2f}", f"{margin - MARGIN_MV:+.0f}"])
    print(table_text(["device", "IB1 uA", "least margin mV", "where", "Vdsat mV", "Id uA at rest",
                      "gm/Id 1/V at rest", "room mV"], rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AreaError, study.StudyError, OSError, json.JSONDecodeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
