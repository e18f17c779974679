* Source-gate voltage of a diode-connected load candidate at 10 uA
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param wl=4 ll=1
Vdd vdd 0 1.8
I1 od 0 10u
X1 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wl} l={ll}
X2 odh odh vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
I2 odh 0 10u
.control
op
print v(od) v(odh)
.endc
.end
