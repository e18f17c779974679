* Gains and offset against the supply voltage, vref held at 0.9 V, low-Vt n-side mirror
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
foreach supply 1.55 1.6 1.62 1.65 1.7 1.75 1.8 1.9 1.98
  alter Vdd = $supply
  dc Ip -10u 10u 2.5u
  let iz = i(Vzl)
  let ap_lo = (iz[4] - iz[0]) / 10u
  let ap_hi = (iz[8] - iz[4]) / 10u
  let iz0 = iz[4]
  let ix0 = i(Vx)[4]
  let md0 = v(xdut.md)[4]
  let fn0 = v(xdut.fn)[4]
  let idd = -i(Vdd)[4]
  echo "row supply $supply alpha_p- $&ap_lo alpha_p+ $&ap_hi iz0 $&iz0 ix0 $&ix0 md $&md0 fn $&fn0 idd $&idd"
  dc In -10u 10u 2.5u
  let izn = i(Vzl)
  let an_lo = -(izn[4] - izn[0]) / 10u
  let an_hi = -(izn[8] - izn[4]) / 10u
  echo "row supply $supply alpha_n- $&an_lo alpha_n+ $&an_hi"
end
.endc
.end
