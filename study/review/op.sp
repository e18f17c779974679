* Operating point at the bench conditions, tt 27 C
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/designs/cccdta/cccdta.spice
.temp 27

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 20u
I2 vdd ib2 20u
Rz z zl 1k
Vzl zl vref 0
Vx x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
op
print v(p) v(n) v(z) v(xdut.fp) v(xdut.fn) v(xdut.md) v(xdut.m16d) v(xdut.m17d) v(xdut.vcn) v(xdut.vcp) v(xdut.gpb) v(ib1) v(ib2) v(xdut.tail) v(xdut.od)
print i(Vzl) i(Vx) i(Vdd)
.endc
.end
