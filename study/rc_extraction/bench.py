"""bw_p and bw_n of the two extractions and of variants that change one thing at a time."""

import argparse
import collections
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from cccdta_bench import bench_text, run_bench  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = HERE / "build"
SIZES = ("ad", "as", "pd", "ps")


def read(path):
    return Path(path).read_text().splitlines()


def net(node):
    return node.split("__")[0]


def merged(lines, short):
    """The netlist with the nodes of every wire resistor that short() picks joined into one."""
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    kept = []
    for line in lines:
        words = line.split()
        if words and words[0].startswith("Rw") and short(float(words[3])):
            a, b = find(words[1]), find(words[2])
            if a != b:
                # the port's own name survives, so the subcircuit's pins stay connected
                keep, drop = (a, b) if "__" not in a or "__" in b and a < b else (b, a)
                parent[drop] = keep
            continue
        kept.append(line)
    out = []
    for line in kept:
        words = line.split()
        if words and words[0][0] in "XRC" and not line.startswith(".subckt"):
            count = 4 if words[0][0] == "X" else 2
            words[1:1 + count] = [find(node) for node in words[1:1 + count]]
            line = " ".join(words)
        out.append(line)
    return out


def without(lines, drop):
    return [line for line in lines if not (line.startswith("Rw") and drop(float(line.split()[3])))]


def devices(lines):
    return [n for n, line in enumerate(lines) if line.startswith("X")]


def sizes_from(lines, donor, pick):
    """The netlist with the source and drain sizes of the devices that pick() selects taken from donor, device by device."""
    mine, theirs = devices(lines), devices(donor)
    out = list(lines)
    for here, there in zip(mine, theirs):
        words, other = out[here].split(), donor[there].split()
        if [net(n) for n in words[1:5]] != [net(n) for n in other[1:5]]:
            raise SystemExit(f"the two netlists order their devices differently at {words[0]}")
        if pick(words):
            values = dict(word.split("=") for word in other[6:])
            words = words[:6] + [f"{key}={values[key]}" if key in SIZES else f"{key}={value}"
                                 for key, value in (word.split("=") for word in words[6:])]
            out[here] = " ".join(words)
    return out


def dummy(words):
    """An end dummy: drain, gate and source on one net."""
    return len({net(node) for node in words[1:4]}) == 1


def drawn(lines, totals):
    """Each end dummy's empty side given what its net's own diffusion leaves over, so every net counts its diffusion once."""
    given = collections.Counter()
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        kind = "pfet" if "pfet" in words[5] else "nfet"
        values = dict(word.split("=") for word in words[6:])
        given[net(words[1]), kind, "a"] += float(values["ad"])
        given[net(words[1]), kind, "p"] += float(values["pd"])
        given[net(words[3]), kind, "a"] += float(values["as"])
        given[net(words[3]), kind, "p"] += float(values["ps"])
    empty = collections.Counter()
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and dummy(words) and dict(word.split("=") for word in words[6:])["as"] == "0":
            empty[net(words[1]), "pfet" if "pfet" in words[5] else "nfet"] += 1

    # the leftover is shared among the net's empty sides, since only their sum reaches the node
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and dummy(words):
            kind = "pfet" if "pfet" in words[5] else "nfet"
            values = dict(word.split("=") for word in words[6:])
            name = net(words[1])
            if (name, kind) in totals and values["as"] == "0":
                area, perimeter = totals[name, kind]
                share = empty[name, kind]
                values["as"] = f"{max(area - given[name, kind, 'a'], 0) / share:.6g}"
                values["ps"] = f"{max(perimeter - given[name, kind, 'p'], 0) / share:.6g}"
                words = words[:6] + [f"{key}={value}" for key, value in values.items()]
                line = " ".join(words)
        out.append(line)
    return out


def diffusion(ext, names):
    """{(net, nfet or pfet): (area, perimeter)} of the n+ and p+ diffusion of each signal net in Magic's node records."""
    unit = 0.005
    found = {}
    for line in read(ext):
        words = line.split()
        if words and words[0] in ("node", "substrate"):
            name = names.get(words[1].strip('"'))
            if name:
                classes = [int(word) for word in words[7:]]
                found[name, "nfet"] = (classes[8] * unit * unit, classes[9] * unit)
                found[name, "pfet"] = (classes[10] * unit * unit, classes[11] * unit)
    return found


def magic_names(c_ext, c_netlist):
    """Magic's node names in the capacitance-only extraction against the net names of its netlist, by device order."""
    magic = [line.split()[1:5] for line in read(Path(c_ext).with_name("flat.spice")) if line.startswith("X")]
    named = [line.split()[1:5] for line in read(c_netlist) if line.startswith("X")]
    pairs = {}
    for ours, theirs in zip(magic, named):
        for a, b in zip(ours, theirs):
            pairs[a.rstrip("#") + ("#" if a.endswith("#") else "")] = b
    return pairs


def variants(c_path, rc_path, c_ext):
    c, rc = read(c_path), read(rc_path)
    # diffusion is measured only where a net is no well, since a dummy's junction to its own well carries nothing
    wells = {"vdd", "vss", "p", "n", "m16d", "m17d"}
    totals = {key: value for key, value in diffusion(c_ext, magic_names(c_ext, c_path)).items() if key[0] not in wells}
    return {
        "c": c,
        "rc": rc,
        "rc, every wire resistor shorted": merged(rc, lambda ohms: True),
        "rc, resistors over 1 MOhm shorted": merged(rc, lambda ohms: ohms > 1e6),
        "rc, resistors over 1 MOhm removed": without(rc, lambda ohms: ohms > 1e6),
        "c, end dummies sized as in rc": sizes_from(c, rc, dummy),
        "rc, end dummies sized as in c": sizes_from(rc, c, dummy),
        "c, diffusion counted once": drawn(sizes_from(c, rc, dummy), totals),
        "rc, diffusion counted once": drawn(rc, totals),
    }


def slug(name):
    return re.sub(r"\W+", "_", name).strip("_")


def run(name, lines, corner, temperature):
    netlist = BUILD / "netlists" / f"{slug(name)}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("\n".join(lines) + "\n")
    text = bench_text(ROOT / "benches" / "ac.sp", netlist, corner, temperature)
    figures = run_bench(text, BUILD / "runs" / f"{slug(name)}_{corner}_{temperature}", ["bw_p", "bw_n"])
    return {"variant": name, "bw_p": figures["bw_p"][0], "bw_n": figures["bw_n"][0]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--c", default=BUILD / "c/cccdta.spice")
    parser.add_argument("--rc", default=BUILD / "rc/cccdta.spice")
    parser.add_argument("--c-ext", default=BUILD / "job_c/cells/cccdta/flat.ext", help="Magic's .ext of the capacitance-only extraction")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--only", help="variant names separated by semicolons")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--json", help="default build/bench_CORNER_TEMP.json")
    args = parser.parse_args()
    chosen = variants(args.c, args.rc, args.c_ext)
    if args.only:
        chosen = {name: lines for name, lines in chosen.items() if name in args.only.split(";")}
    temperature = f"{args.temp:g}"
    with ThreadPoolExecutor(max_workers=min(args.workers, 2)) as pool:
        results = list(pool.map(lambda item: run(*item, args.corner, temperature), chosen.items()))
    base = results[0] if results[0]["variant"] == "c" else None
    for row in results:
        extra = f"  ({100 * (row['bw_p'] / base['bw_p'] - 1):+.1f}%, {100 * (row['bw_n'] / base['bw_n'] - 1):+.1f}%)" if base else ""
        print(f"{row['variant']:36} bw_p {row['bw_p']:7.2f} MHz  bw_n {row['bw_n']:6.2f} MHz{extra}")
    Path(args.json or BUILD / f"bench_{args.corner}_{temperature}.json").write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
