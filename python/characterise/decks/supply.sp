* CCCDTA supply current and the rejection of Iz into 1 kOhm of a signal on the supply
Vdd vdd 0 dc {vdd} ac 1
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
* current out of the supply in uA, bias sources included, as the supply bench
op
let idd = -i(vdd) * 1e6
echo idd = $&idd

* |dIz/dVdd| in uA/V for a unit AC voltage on vdd, vref held
ac lin 1 1k 1k
let psrr = mag(i(vzm)) * 1e6
echo psrr_1khz = $&psrr
ac lin 1 10meg 10meg
let psrr = mag(i(vzm)) * 1e6
echo psrr_10mhz = $&psrr
.endc
.end
