* Step response of the one-block low-pass of loop.sp
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/designs/cccdta/cccdta.spice
.temp 27
.param cz=1p

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 20u
I2 vdd ib2 20u
Ip 0 p pulse(0 2u 20n 1n 1n 1 2)
Cz z vref {cz}
Vfb x n 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.option method=gear
.tran 0.1n 600n
.control
set wr_singlescale
set wr_vecnames
run
let ix = i(Vfb)
wrdata loop_tran.txt ix v(z)
.endc
.end
