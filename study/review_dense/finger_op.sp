* Extracted CCCDTA offset with one finger of a matched device shifted by 1 mV
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER}
.include {NETLIST}
.temp {TEMP}
.param d14=0 d15=0 d1=0 d4=0 d16=0 d17=0

Vdd vdd 0 1.8
Vref vref 0 0.9
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta dv_m14={d14} dv_m15={d15} dv_m1={d1} dv_m4={d4} dv_m16={d16} dv_m17={d17}

.control
op
let iz = i(vzm) * 1e6
echo iz = $&iz
.endc
.end
