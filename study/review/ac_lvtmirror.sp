* Current gains against frequency with capacitance at z and at the inputs, low-Vt n-side mirror
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/study/review/fix/cccdta_lvtmirror.spice
.temp 27
.param cz=0 cin=0

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 20u
I2 vdd ib2 20u
Ip 0 p dc 0 ac 1
In 0 n dc 0 ac 0
Cp p 0 {cin}
Cn n 0 {cin}
Rz z zl 1k
Cz z vref {cz}
Vzl zl vref 0
Vx x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta_lvtmirror

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
let gain = mag(i(Vzl))
let ix = mag(i(Vx))
wrdata ac_p.txt gain ix
alter Ip ac = 0
alter In ac = 1
ac dec 40 1k 10g
let gain = mag(i(Vzl))
wrdata ac_n.txt gain
.endc
.end
