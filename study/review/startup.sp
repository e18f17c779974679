* Supply ramp from zero with the bias sources fed from vdd
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/designs/cccdta/cccdta.spice
.temp 27
.param tramp=1u

* The bias sources lose their current below about 0.1 V across them, as a mirror output would.
Vdd vdd 0 pwl(0 0 {tramp} 1.8)
Vref vref 0 pwl(0 0 {tramp} 0.9)
B1 vdd ib1 i = 20u * tanh(max(v(vdd, ib1), 0) / 0.05)
B2 vdd ib2 i = 20u * tanh(max(v(vdd, ib2), 0) / 0.05)
Rz z zl 1k
Vzl zl vref 0
Vx x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

* Gear integration is used because the trapezoidal rule rings from point to point after a 100 ns ramp.
.option method=gear
.tran 1n {5*tramp} uic
.control
set wr_singlescale
set wr_vecnames
run
let iz = i(Vzl)
let ix = i(Vx)
let idd = -i(Vdd)
wrdata startup.txt iz ix idd v(p) v(n) v(z) v(xdut.vcn) v(xdut.vcp) v(xdut.gpb) v(xdut.md) v(xdut.fp) v(xdut.fn)
print iz[length(iz)-1] ix[length(ix)-1] idd[length(idd)-1] v(p)[length(iz)-1] v(xdut.md)[length(iz)-1] v(xdut.vcn)[length(iz)-1]
.endc
.end
