* CCCDTA input resistances at 1 kHz
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0 ac 0
Iin 0 n dc 0 ac 0
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
* a unit AC current into each input in turn, its voltage in kOhm
alter iip acmag = 1
ac lin 1 1k 1k
let r = mag(v(p)) / 1000
echo rp = $&r
alter iip acmag = 0
alter iin acmag = 1
ac lin 1 1k 1k
let r = mag(v(n)) / 1000
echo rn = $&r
.endc
.end
