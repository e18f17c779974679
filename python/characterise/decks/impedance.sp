* CCCDTA output impedance at z and at x, inputs open, each output held at vref by a source that drives it
Vdd vdd 0 'vdd'
Vref vref 0 'vdd/2'
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0
Iin 0 n dc 0
Vzt z vref dc 0 ac 0
Vxt x vref dc 0 ac 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
op
{operating_point}

* a unit AC voltage on each output in turn, the other at AC ground, and the current it draws
alter vzt acmag = 1
ac dec 20 1k 1g
let z_ohm = 1 / mag(i(vzt))
alter vzt acmag = 0

alter vxt acmag = 1
ac dec 20 1k 1g
let x_ohm = 1 / mag(i(vxt))

let z_ohm = ac1.z_ohm
set wr_singlescale
set wr_vecnames
wrdata {table} z_ohm x_ohm
.endc
.end
