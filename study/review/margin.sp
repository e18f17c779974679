* Saturation margin of the headroom-critical devices at the bench point
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/designs/cccdta/cccdta.spice
.temp 27
.param ib1val=20u ib2val=20u ipval=0 inval=0

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 {ib1val}
I2 vdd ib2 {ib2val}
Ip 0 p {ipval}
In 0 n {inval}
Rz z zl 1k
Vzl zl vref 0
Vx x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
op
let iz = i(Vzl)
let ix = i(Vx)
print iz ix v(p) v(n) v(z)
show m : id vgs vds vdsat vth gm gds
.endc
.end
