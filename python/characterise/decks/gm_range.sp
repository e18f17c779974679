* CCCDTA transconductor input range: Ix out of x, held at vref, over Vz from vref - 200 mV to vref + 200 mV
Vdd vdd 0 'vdd'
Vref vref 0 'vdd/2'
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0
Iin 0 n dc 0
Vzs z vref 0
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
dc vzs -200m 200m 1m
let vd = v(z) - v(vref)
let ix = i(vxm)
set wr_singlescale
set wr_vecnames
wrdata {table} vd ix
.endc
.end
