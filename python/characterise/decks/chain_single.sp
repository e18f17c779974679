* One CCCDTA into 1 kOhm at vref, the reference of the chain: its gain and where it has fallen 1.5 dB
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 {ib}
Iib2 vdd ib2 {ib}
Iip 0 p dc 0 ac 1
Iin 0 n dc 0
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
ac dec 40 1k 10g
let gain = mag(i(vzm))
let gain_db = db(i(vzm))
meas ac low find gain at=1k
meas ac low_db find gain_db at=1k
let target = low_db - 1.50515
meas ac f15 when gain_db=target fall=1
let f = f15 / 1e6
echo single_gain = $&low
echo single_f1p5db = $&f
.endc
.end
