* CCCDTA review: -3 dB of Iz over Ip and over In into 1 kOhm at several IB1
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include {ROOT}/study/review_tuning/reviewed.spice
.param vdd=1.8
.temp @TEMP@

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0 ac 0
Iin 0 n dc 0 ac 0
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
foreach ib1 20e-6 2.5e-6 10e-6 50e-6
  alter iib1 dc = $ib1
  alter iin acmag = 0
  alter iip acmag = 1
  ac dec 40 1k 10g
  let gain = db(i(vzm))
  meas ac low find gain at=1k
  let target = low - 3.0103
  meas ac bw when gain=target fall=1
  let bwp = bw / 1e6
  set bwp = "$&bwp"
  alter iip acmag = 0
  alter iin acmag = 1
  ac dec 40 1k 10g
  let gain = db(i(vzm))
  meas ac low find gain at=1k
  let target = low - 3.0103
  meas ac bw when gain=target fall=1
  let bwn = bw / 1e6
  echo bandwidth ib1 $ib1 bw_p $bwp bw_n $&bwn
end
.endc
.end
