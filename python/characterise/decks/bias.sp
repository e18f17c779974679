* CCCDTA bias pins, input quiescent voltages and supply current against IB1 and against IB2
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
* The bias sources hang from vdd, so the block's own supply current is what
* leaves the source less IB1 and IB2
foreach ib1 {points}
  alter iib1 dc = $ib1
  op
  let idd = -i(vdd) - $ib1 - 20e-6
  echo bias_ib1 ib1 $ib1 vib1 $&v(ib1) vp $&v(p) vn $&v(n) idd $&idd
end
alter iib1 dc = 20e-6

foreach ib2 {points}
  alter iib2 dc = $ib2
  op
  let idd = -i(vdd) - 20e-6 - $ib2
  echo bias_ib2 ib2 $ib2 vib2 $&v(ib2) idd $&idd
end
.endc
.end
