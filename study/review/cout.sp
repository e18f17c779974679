* Output capacitance of z and x at the bench point
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/designs/cccdta/cccdta.spice
.temp 27

Vdd vdd 0 1.8
Vref vref 0 0.9
I1 vdd ib1 20u
I2 vdd ib2 20u
Vz z vref dc 0 ac 1
Vx x vref dc 0 ac 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
ac lin 1 10meg 10meg
let cz = imag(-i(Vz)) / (2 * pi * 10meg)
let gz = real(-i(Vz))
echo "row cz $&cz gz $&gz"
alter Vz ac = 0
alter Vx ac = 1
ac lin 1 10meg 10meg
let cx = imag(-i(Vx)) / (2 * pi * 10meg)
let gx = real(-i(Vx))
echo "row cx $&cx gx $&gx"
.endc
.end
