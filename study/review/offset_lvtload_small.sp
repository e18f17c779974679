* Offsets at z and x with the lvtload_small transconductor load
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/study/review/fix/cccdta_lvtload_small.spice
.temp 27
.param vxpin=0.9

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 20u
I2 vdd ib2 20u
Rz z zl 1k
Vzl zl vref 0
Vx x 0 {vxpin}
Xdut p n z x vref ib1 ib2 vdd 0 cccdta_lvtload_small

.control
op
let iz = i(Vzl)
let ix = i(Vx)
let idd = -i(Vdd)
print iz ix idd v(p) v(n) v(z) v(xdut.vcn) v(xdut.vcp) v(xdut.gpb)
.endc
.end
