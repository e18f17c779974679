* CCCDTA operating point at IB1 = IB2 = 20 uA, with the block's supply current through a probe of its own
Vdd vdd 0 {vdd}
Vddm vdd vddb 0
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vddb 0 cccdta

.control
op
let idd = i(vddm) * 1e6
echo vib1 = $&v(ib1)
echo vib2 = $&v(ib2)
echo vp = $&v(p)
echo vn = $&v(n)
echo idd = $&idd
.endc
.end
