* Drain current of one finger against SA and SB
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER}
.temp {TEMP}
.param sav=0 wv=1 lv=1 vgs=0.8
Vg g 0 {vgs}
Vd d 0 0.9
Vs s 0 0
Xn d g s s sky130_fd_pr__nfet_01v8 w={wv} l={lv} sa={sav} sb={sav}
Vgp gp 0 {1.8-vgs}
Vdp dp 0 0.9
Vsp sp 0 1.8
Xp dp gp sp sp sky130_fd_pr__pfet_01v8 w={wv} l={lv} sa={sav} sb={sav}
.control
op
let idn = -i(vd) * 1e6
let idp = i(vdp) * 1e6
echo idn = $&idn
echo idp = $&idp
.endc
.end
