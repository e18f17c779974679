* Transconductance and x offset against IB2, IB1 held at 20 uA, low-Vt load
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/study/review/fix/cccdta_lvtload.spice
.temp 27

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 20u
I2 vdd ib2 20u
Vz z 0 0.9
Vx x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta_lvtload

.control
foreach ib 2u 5u 10u 20u 40u 60u 80u 120u
  alter I2 = $ib
  dc Vz 0.8 1.0 2m
  let ix = i(Vx)
  let gm0 = (ix[51] - ix[49]) / 4m
  let ix0 = ix[50]
  let gmlo = (ix[41] - ix[39]) / 4m
  let gmhi = (ix[61] - ix[59]) / 4m
  let tail0 = v(xdut.tail)[50]
  let ixmin = ix[0]
  let ixmax = ix[100]
  echo "row ib2 $ib gm $&gm0 ix0 $&ix0 gm-20mV $&gmlo gm+20mV $&gmhi tail $&tail0 ix@0.8 $&ixmin ix@1.0 $&ixmax"
end
.endc
.end
