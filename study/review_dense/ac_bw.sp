* Extracted CCCDTA bandwidths, -3 dB of Iz over Ip and over In into 1 kOhm
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER}
.include {NETLIST}
.temp {TEMP}

Vdd vdd 0 1.8
Vref vref 0 0.9
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0 ac 0
Iin 0 n dc 0 ac 0
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
alter iip acmag = 1
ac dec 40 1k 10g
let gain = db(i(vzm))
meas ac low find gain at=1k
let target = low - 3.0103
meas ac bw when gain=target fall=1
let bw_p = bw / 1e6
echo bw_p = $&bw_p
alter iip acmag = 0
alter iin acmag = 1
ac dec 40 1k 10g
let gain = db(i(vzm))
meas ac low find gain at=1k
let target = low - 3.0103
meas ac bw when gain=target fall=1
let bw_n = bw / 1e6
echo bw_n = $&bw_n
.endc
.end
