* Extracted CCCDTA offset and bias-source currents, inputs open
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER}
.include {NETLIST}
.temp {TEMP}
.param zload=0.9

Vdd vdd 0 1.8
Vref vref 0 0.9
Vzl zl 0 {zload}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Vzm z zr 0
Rzl zr vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
op
let iz = i(vzm) * 1e6
let ix = i(vxm) * 1e6
let vp = v(p)
let vn = v(n)
echo iz = $&iz
echo ix = $&ix
echo vp = $&vp
echo vn = $&vn
.endc
.end
