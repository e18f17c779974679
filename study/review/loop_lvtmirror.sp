* First-order low-pass from one block: p driven, z on a capacitor, x fed back into n, variant lvtmirror
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/study/review/fix/cccdta_lvtmirror.spice
.temp 27
.param cz=1p

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 20u
I2 vdd ib2 20u
Ip 0 p dc 0 ac 1
Cz z vref {cz}
Vfb x n 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta_lvtmirror

.control
set wr_singlescale
set wr_vecnames
op
let vzq = v(z)
let ixq = i(Vfb)
let vnq = v(n)
echo "row vz $&vzq ix $&ixq vn $&vnq"
ac dec 40 10k 1g
let gain = mag(i(Vfb))
wrdata loop.txt gain
.endc
.end
