* CCCDTA output noise current at z, with z held at vref by a 0 V source and no load
Vdd vdd 0 'vdd'
Vref vref 0 'vdd/2'
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0 ac 0
Iin 0 n dc 0 ac 0
Vzn z vref 0
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

* The noise analysis takes a voltage, so a noiseless 1 Ohm transresistance reads the current
* through Vzn, and its density in V/sqrt(Hz) is the current's in A/sqrt(Hz)
Hzn nz 0 Vzn 1

.control
op
{operating_point}

noise v(nz) iip dec 20 1k 100meg
let total = onoise_total
echo total = $&total
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {table} onoise_spectrum
.endc
.end
