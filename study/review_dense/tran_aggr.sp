* Extracted CCCDTA with a user's met5 clock across the sink array, Iz into 1 kOhm
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER}
.include {NETLIST}
.temp {TEMP}
.param swing=1.8

Vdd vdd 0 1.8
Vref vref 0 0.9
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
* 25 MHz clock with 100 ps edges
Vclk aggr 0 pulse(0 {swing} 5n 100p 100p 19.9n 40n)
Xdut p n z x vref ib1 ib2 vdd 0 aggr cccdta

.control
tran 5p 125n 40n
let iz = i(vzm) * 1e6
meas tran izmax max iz
meas tran izmin min iz
echo iz_max = $&izmax
echo iz_min = $&izmin
let dev = abs(iz - iz[0])
meas tran spike_q integ dev from=44.9n to=64n
let spike_fc = spike_q * 1e9
echo spike_fc = $&spike_fc
meas tran over_1ua when dev=1 cross=last from=44.9n to=64n
let over_ns = over_1ua * 1e9 - 45
echo spike_over_1ua_ns = $&over_ns
.endc
.end
