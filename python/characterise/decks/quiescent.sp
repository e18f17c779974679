* CCCDTA input voltages with both inputs open, over temperature
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
* The temperature is set in the loop, so one start of ngspice holds every point
foreach celsius {temperatures}
  option temp = $celsius
  op
  echo quiescent temp $celsius vp $&v(p) vn $&v(n)
end
.endc
.end
