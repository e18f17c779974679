import re
import sys

devices = {}
names = []
for line in open(sys.argv[1]):
    fields = line.split()
    if not fields:
        continue
    if fields[0] == "device":
        names = [re.sub(r"^m\.xdut\.x(m\d+_\d+)\..*$", r"\1", f) for f in fields[1:]]
        for name in names:
            devices.setdefault(name, {})
    elif names and fields[0] in ("id", "vgs", "vds", "vdsat", "vth", "gm", "gds") and len(fields) == len(names) + 1:
        for name, value in zip(names, fields[1:]):
            devices[name][fields[0]] = float(value)
wanted = sys.argv[2].split(",") if len(sys.argv) > 2 else sorted(devices)
for name in wanted:
    d = devices[name]
    print("%-7s id %8.2f uA  vds %+6.3f  vdsat %+6.3f  margin %+6.3f  vgs-vth %+6.3f  gm/id %5.1f" % (
        name, d["id"] * 1e6, d["vds"], d["vdsat"], abs(d["vds"]) - abs(d["vdsat"]), abs(d["vgs"]) - abs(d["vth"]), d["gm"] / abs(d["id"])))
