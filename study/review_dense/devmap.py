"""Gate map of the block: every gate shape with its device type, nets and position."""
import json
import sys
import klayout.db as db

GDS = sys.argv[1] if len(sys.argv) > 1 else "../../build/gds/cccdta.gds"


def load(path):
    layout = db.Layout()
    layout.read(path)
    return layout


def build(layout):
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(number, datatype, name):
        return l2n.make_layer(layout.layer(number, datatype), name)

    nwell = layer(64, 20, "nwell")
    diff = layer(65, 20, "diff")
    tap = layer(65, 44, "tap")
    poly = layer(66, 20, "poly")
    licon = layer(66, 44, "licon")
    li = layer(67, 20, "li")
    mcon = layer(67, 44, "mcon")
    metals = [layer(68 + index, 20, "met%d" % (index + 1)) for index in range(5)]
    vias = [layer(68 + index, 44, "via%d" % (index + 1)) for index in range(4)]
    nsdm = layer(93, 44, "nsdm")
    psdm = layer(94, 20, "psdm")
    labels = l2n.make_text_layer(layout.layer(72, 5), "met5_label")

    pdiff = diff & nwell & psdm
    ndiff = (diff - nwell) & nsdm
    ptap = (tap - nwell) & psdm
    ntap = tap & nwell & nsdm
    pgate = pdiff & poly
    ngate = ndiff & poly
    psd = pdiff - pgate
    nsd = ndiff - ngate
    substrate = l2n.make_layer("substrate")

    extract_p = db.DeviceExtractorMOS4Transistor("PMOS")
    l2n.extract_devices(extract_p, {"SD": psd, "G": pgate, "P": poly, "W": nwell, "tG": poly, "tS": psd, "tD": psd, "tB": nwell})
    extract_n = db.DeviceExtractorMOS4Transistor("NMOS")
    l2n.extract_devices(extract_n, {"SD": nsd, "G": ngate, "P": poly, "W": substrate, "tG": poly, "tS": nsd, "tD": nsd, "tB": substrate})

    for region in [nwell, poly, licon, li, mcon, psd, nsd, ptap, ntap] + metals + vias:
        l2n.connect(region)
    l2n.connect(nwell, ntap)
    for region in (psd, nsd, ptap, ntap, poly):
        l2n.connect(region, licon)
    l2n.connect(licon, li)
    l2n.connect(li, mcon)
    l2n.connect(mcon, metals[0])
    for index in range(4):
        l2n.connect(metals[index], vias[index])
        l2n.connect(vias[index], metals[index + 1])
    l2n.connect(metals[4], labels)
    l2n.connect_global(ptap, "vss")
    l2n.connect_global(substrate, "vss")
    l2n.extract_netlist()
    layers = dict(nwell=nwell, diff=diff, tap=tap, poly=poly, li=li, pdiff=pdiff, ndiff=ndiff, ptap=ptap,
                  ntap=ntap, pgate=pgate, ngate=ngate, psd=psd, nsd=nsd, nsdm=nsdm, psdm=psdm)
    for index in range(5):
        layers["met%d" % (index + 1)] = metals[index]
    for index in range(4):
        layers["via%d" % (index + 1)] = vias[index]
    return l2n, layers


def name_nets(devices):
    """Name internal nets from the circuit's topology, starting from the ports."""
    names = {}

    def find(kind, w, l, **terms):
        hits = []
        for device in devices:
            if device["kind"] != kind or abs(device["w"] - w) > 0.01 or abs(device["l"] - l) > 0.01:
                continue
            if all(device[key] == value for key, value in terms.items()):
                hits.append(device)
        return hits

    def rename(old, new):
        for device in devices:
            for key in ("g", "s", "d", "b"):
                if device[key] == old:
                    device[key] = new

    def take(hits, key, new, exclude=()):
        values = {device[key] for device in hits} - set(exclude)
        named = {"p", "n", "z", "x", "vref", "ib1", "ib2", "vdd", "vss", "fp", "fn", "gpb", "vcn", "md", "vcp", "m16d", "m17d", "od", "tail"}
        values = {value for value in values if value not in named}
        if len(values) == 1:
            rename(values.pop(), new)

    # drains of the common gates
    for body, name in (("p", "fp"), ("n", "fn")):
        hits = [device for device in find("PMOS", 5, 0.5, g="vss", b=body)]
        nets = {device["s"] for device in hits} | {device["d"] for device in hits}
        take([dict(d=net) for net in nets], "d", name)
    hits = find("PMOS", 3.6, 2.75, b="vdd")
    take(hits, "g", "gpb")
    hits = [device for device in find("NMOS", 5, 0.5) if "z" in (device["s"], device["d"])]
    take(hits, "g", "vcn")
    hits = [device for device in find("NMOS", 5, 0.5, g="vcn") if "fn" in (device["s"], device["d"])]
    nets = {device["s"] for device in hits} | {device["d"] for device in hits}
    take([dict(d=net) for net in nets], "d", "md")
    hits = [device for device in find("PMOS", 5, 0.5) if "z" in (device["s"], device["d"]) and device["g"] != "vss"]
    take(hits, "g", "vcp")
    take(hits, "b", "m17d")
    hits = [device for device in find("PMOS", 5, 0.5) if "md" in (device["s"], device["d"]) and device["g"] == "vcp"]
    take(hits, "b", "m16d")
    hits = find("PMOS", 4, 1)
    take(hits, "g", "od")
    hits = find("NMOS", 10, 0.5, g="vref")
    nets = {device["s"] for device in hits} | {device["d"] for device in hits}
    take([dict(d=net) for net in nets], "d", "tail")
    return devices


def devices_of(l2n, layout):
    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(layout.top_cell().name)
    devices = []
    for device in circuit.each_device():
        klass = device.device_class()
        entry = dict(id=device.id(), kind=klass.name,
                     w=round(device.parameter("W"), 3), l=round(device.parameter("L"), 3))
        for key, terminal in (("s", "S"), ("g", "G"), ("d", "D"), ("b", "B")):
            net = device.net_for_terminal(terminal)
            entry[key] = net.expanded_name() if net else "?"
        entry["x"] = device.trans.disp.x
        entry["y"] = device.trans.disp.y
        devices.append(entry)
    return devices


if __name__ == "__main__":
    layout = load(GDS)
    l2n, layers = build(layout)
    raw = devices_of(l2n, layout)
    before = [dict(device) for device in raw]
    devices = name_nets(raw)
    names = {}
    for old, new in zip(before, devices):
        for key in ("g", "s", "d", "b"):
            names[old[key]] = new[key]
    json.dump(names, open("netnames.json", "w"), indent=0)
    json.dump(devices, open("devices.json", "w"), indent=0)
    print(len(devices), "devices")
    counts = {}
    for device in devices:
        key = (device["kind"], device["w"], device["l"], device["g"], device["s"], device["d"], device["b"])
        counts[key] = counts.get(key, 0) + 1
    for key, count in sorted(counts.items()):
        print(count, *key)
