* Extracted CCCDTA with a user's clock on one free LEF track over it, Iz into 1 kOhm
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {HERE}/netlists/cccdta_wires_ports.spice
.temp 27
.param on_m2=0 on_m3=0 on_m4=0

Vdd vdd 0 1.8
Vref vref 0 0.9
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
* 25 MHz clock with 100 ps edges on the wire selected, the other wires held at ground
Vclk clk 0 pulse(0 1.8 5n 100p 100p 19.9n 40n)
Em2 w2 0 clk 0 {on_m2}
Em3 w3 0 clk 0 {on_m3}
Em4 w4 0 clk 0 {on_m4}
Xdut p n z x vref ib1 ib2 vdd 0 w3 w4 w2 cccdta

.control
tran 5p 125n 40n
let iz = i(vzm) * 1e6
meas tran izmax max iz
meas tran izmin min iz
meas tran izavg avg iz
echo iz_max = $&izmax
echo iz_min = $&izmin
echo iz_avg = $&izavg
let dev = abs(iz - iz[0])
meas tran spike_q integ dev from=44.9n to=60n
meas tran spike_w when dev=1 cross=last from=44.9n to=60n
let spike_fc = spike_q * 1e6
let spike_end_ns = spike_w * 1e9 - 45
echo spike_fc = $&spike_fc
echo spike_over_1ua_ns = $&spike_end_ns
.endc
.end
