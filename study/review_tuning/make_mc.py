#!/usr/bin/env python3
"""Writes mc_offset.sp.in: COUNT standalone blocks and COUNT chained pairs (z into n of a second block)
in one circuit, so that every instance draws its own mismatch in one ngspice run.

Forty samples in one circuit took 14 GB of memory while parsing, so we run four a deck and
tell the decks apart by their seed."""

import sys
count = int(sys.argv[1]) if len(sys.argv) > 1 else 40
out = [f"* CCCDTA review: offset and chained chords over {count} mismatch samples in one run",
       ".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@",
       ".include {ROOT}/study/review_tuning/reviewed.spice",
       ".param vdd=1.8",
       ".temp @TEMP@",
       ".option seed=@SEED@",
       "",
       "Vdd vdd 0 {vdd}",
       "Vref vref 0 {vdd/2}",
       ""]
for k in range(count):
    out += [f"* sample {k}, standalone",
            f"Is1_{k} vdd s1_{k} 20u",
            f"Is2_{k} vdd s2_{k} 20u",
            f"Vsz_{k} sz_{k} szl_{k} 0",
            f"Rsz_{k} szl_{k} vref 1k",
            f"Vsx_{k} sx_{k} vref 0",
            f"Xs_{k} sp_{k} sn_{k} sz_{k} sx_{k} vref s1_{k} s2_{k} vdd 0 cccdta",
            f"* sample {k}, z of a into n of b",
            f"Ia1_{k} vdd a1_{k} 20u",
            f"Ia2_{k} vdd a2_{k} 20u",
            f"Iap_{k} 0 ap_{k} dc 0",
            f"Ian_{k} 0 an_{k} dc 0",
            f"Vaz_{k} az_{k} bn_{k} 0",
            f"Vax_{k} ax_{k} vref 0",
            f"Xa_{k} ap_{k} an_{k} az_{k} ax_{k} vref a1_{k} a2_{k} vdd 0 cccdta",
            f"Ib1_{k} vdd b1_{k} 20u",
            f"Ib2_{k} vdd b2_{k} 20u",
            f"Vbz_{k} bz_{k} bzl_{k} 0",
            f"Rbz_{k} bzl_{k} vref 1k",
            f"Vbx_{k} bx_{k} vref 0",
            f"Xb_{k} bp_{k} bn_{k} bz_{k} bx_{k} vref b1_{k} b2_{k} vdd 0 cccdta",
            ""]


def setall(prefix, value):
    return [f"alter {prefix}_{k} dc = {value}" for k in range(count)]


def keep(name, expression):
    lines = []
    for k in range(count):
        lines += [f"let value = {expression.format(k=k)}", f"set {name}_{k} = \"$&value\""]
    return lines


ctl = [".control", "op"]
for k in range(count):
    ctl.append(f"echo sample {k} iz_ua $&i(vsz_{k}) chain_iz_ua $&i(vaz_{k}) vz $&v(az_{k}) ix_ua $&i(vsx_{k})")
ctl += setall("iap", "-10u") + ["op"] + keep("low", "i(vaz_{k})")
ctl += setall("iap", "10u") + ["op"]
for k in range(count):
    ctl += [f"let alpha = (i(vaz_{k}) - $low_{k}) / 20u", f"echo sample {k} chain_alpha_p $&alpha"]
ctl += setall("iap", "0") + setall("ian", "-10u") + ["op"] + keep("low", "i(vaz_{k})")
ctl += setall("ian", "10u") + ["op"]
for k in range(count):
    ctl += [f"let alpha = -(i(vaz_{k}) - $low_{k}) / 20u", f"echo sample {k} chain_alpha_n $&alpha"]
ctl += [".endc", ".end"]
open("mc_offset.sp.in", "w").write("\n".join(out + ctl) + "\n")
