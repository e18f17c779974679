* Gains, input resistance and offset against IB1, IB2 held at 20 uA, low-Vt n-side mirror
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/study/review/fix/cccdta_lvtmirror.spice
.temp 27

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 20u
I2 vdd ib2 20u
Ip 0 p 0
In 0 n 0
Rz z zl 1k
Vzl zl vref 0
Vx x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta_lvtmirror

.control
foreach ib 4u 6u 8u 10u 12u 15u 20u 25u 30u 40u 50u 60u 80u
  alter I1 = $ib
  dc Ip -10u 10u 2.5u
  let iz = i(Vzl)
  let ap_lo = (iz[4] - iz[0]) / 10u
  let ap_hi = (iz[8] - iz[4]) / 10u
  let rp = (v(p)[5] - v(p)[3]) / 5u
  let iz0 = iz[4]
  let vp0 = v(p)[4]
  let fp0 = v(xdut.fp)[4]
  let gpb0 = v(xdut.gpb)[4]
  let vcn0 = v(xdut.vcn)[4]
  let vcp0 = v(xdut.vcp)[4]
  let idd = -i(Vdd)[4]
  echo "row ib1 $ib alpha_p- $&ap_lo alpha_p+ $&ap_hi rp $&rp iz0 $&iz0 vp $&vp0 fp $&fp0 gpb $&gpb0 vcn $&vcn0 vcp $&vcp0 idd $&idd"
  dc In -10u 10u 2.5u
  let izn = i(Vzl)
  let an_lo = -(izn[4] - izn[0]) / 10u
  let an_hi = -(izn[8] - izn[4]) / 10u
  let rn = (v(n)[5] - v(n)[3]) / 5u
  let md0 = v(xdut.md)[4]
  echo "row ib1 $ib alpha_n- $&an_lo alpha_n+ $&an_hi rn $&rn md $&md0"
end
.endc
.end
