* Extracted CCCDTA offsets at z and x, one mismatch sample per run
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {HERE}/netlists/cccdta_c_probe.spice
.temp 27
.param cadd_md=0 cadd_m16d=0 cadd_m17d=0 cadd_p=0 cadd_n=0 cadd_z=0 cadd_fn=0 cadd_fp=0
.param dv_nbias=0 dv_pbias=0 dv_m22=0 dv_m23=0 dv_m24=0 dv_m25=0

Vdd vdd 0 1.8
Vref vref 0 0.9
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
op
let iz = i(vzm) * 1e6
let ix = i(vxm) * 1e6
let vp = v(p)
let vn = v(n)
let vm16d = v(xdut.m16d)
let vm17d = v(xdut.m17d)
let vmd = v(xdut.md)
echo iz = $&iz
echo ix = $&ix
echo vp = $&vp
echo vn = $&vn
echo vm16d = $&vm16d
echo vm17d = $&vm17d
echo vmd = $&vmd
.endc
.end
