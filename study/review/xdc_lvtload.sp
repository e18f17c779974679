* Transconductor transfer with the low-Vt load
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/study/review/fix/cccdta_lvtload.spice
.temp 27
.param vxpin=0.9

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 20u
I2 vdd ib2 20u
Vz z 0 0.9
Vx x 0 {vxpin}
Xdut p n z x vref ib1 ib2 vdd 0 cccdta_lvtload

.control
set wr_singlescale
set wr_vecnames
dc Vz 0.7 1.1 2m
let ix = i(Vx)
wrdata xdc.txt ix v(xdut.tail) v(xdut.od)
.endc
.end
