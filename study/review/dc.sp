* DC transfer curves at the bench conditions
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/designs/cccdta/cccdta.spice
.temp 27
.param ib1val=20u

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 {ib1val}
I2 vdd ib2 20u
Ip 0 p 0
In 0 n 0
Rz z zl 1k
Vzl zl vref 0
Vx x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
set wr_singlescale
set wr_vecnames
* Iz against Ip, n open
dc Ip -25u 25u 0.5u
let iz = i(Vzl)
wrdata dc_ip.txt iz v(z) v(xdut.fp) v(p)
* Iz against In, p open
dc In -25u 25u 0.5u
let iz = i(Vzl)
wrdata dc_in.txt iz v(xdut.fn) v(xdut.md) v(xdut.m17d) v(n)
.endc
.end
