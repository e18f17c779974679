* Output characteristic at z with both inputs open, x held at vref
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/designs/cccdta/cccdta.spice
.temp 27

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 20u
I2 vdd ib2 20u
Vz z 0 0.9
Vx x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
set wr_singlescale
set wr_vecnames
dc Vz 0 1.8 10m
let iz = -i(Vz)
let ix = i(Vx)
wrdata zout.txt iz ix v(xdut.fp) v(xdut.m17d) v(p)
.endc
.end
