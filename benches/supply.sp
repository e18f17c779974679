* CCCDTA supply current, the two bias sources fed from the same supply
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
op
let idd = -i(vdd) * 1e6
echo idd = $&idd
.endc
.end
