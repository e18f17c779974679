* CCCDTA output resistance at x at 1 kHz by the AC voltage method, z held at vref
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0
Iin 0 n dc 0
Vzs z vref 0
Vxs x xs 0
Vxo xs vref dc 0 ac 1
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
ac lin 1 1k 1k
let rx = 1 / mag(i(vxs)) / 1e6
echo rx_1khz_mohm = $&rx
.endc
.end
