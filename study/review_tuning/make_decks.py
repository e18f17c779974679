#!/usr/bin/env python3
"""Writes the review decks that need the per-device headroom block inlined."""

devices = [("m4", "p"), ("m3", "p"), ("m6", "p"), ("m1", "p"), ("m2", "p"), ("m5", "p"),
           ("m14", "n"), ("m15", "n"), ("m12", "n"), ("m11", "n"),
           ("m16", "p"), ("m26", "p"), ("m17", "p"), ("m20", "p"),
           ("m7", "n"), ("m9", "n"), ("m10", "p"), ("m27", "p"), ("m28", "n"), ("m30", "n"),
           ("m29", "p"), ("m22", "n"), ("m23", "n"), ("m24", "p"), ("m25", "p"),
           ("m32", "n"), ("m31", "n")]


def headroom(instance, indent="  "):
    lines = [f"{indent}set hmin = 1", f"{indent}set hdev = none"]
    for name, kind in devices:
        ref = f"@m.{instance}.x{name}_0.msky130_fd_pr__{kind}fet_01v8"
        lines += [f"{indent}let h = abs({ref}[vds]) - abs({ref}[vdsat])",
                  f"{indent}if h < $hmin",
                  f"{indent}  set hmin = \"$&h\"",
                  f"{indent}  set hdev = {name}",
                  f"{indent}end"]
    return "\n".join(lines)


tune = open("tune_hr.sp.in").read().replace("@HEADROOM@", headroom("xdut"))
open("tune_hr.sp", "w").write(tune)
chain = open("chain_tune.sp.in").read().replace("@HEADROOM@", headroom("xa"))
open("chain_tune.sp", "w").write(chain)
