* CCCDTA transconductance dIx/dVz at Vz = vref, x held at vref
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0
Iin 0 n dc 0
Vz z zs 0
Vzs zs vref 0
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
* Ix out of x for Vz 1 mV either side of vref, in mS
alter vzs dc = -1m
op
let ix = i(vxm)
set below = "$&ix"
alter vzs dc = 1m
op
let gm = (i(vxm) - $below) / 2m * 1000
echo gm = $&gm
.endc
.end
