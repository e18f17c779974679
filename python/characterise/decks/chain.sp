* Two CCCDTAs in a chain: z of block a into p of block b, z of b through 1 kOhm to vref
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1a vdd ib1a 20u
Iib2a vdd ib2a 20u
Iib1b vdd ib1b 20u
Iib2b vdd ib2b 20u
Iipa 0 pa dc 0 ac 1
Iina 0 na dc 0
Vza za pb 0
Vxa xa vref 0
Xa pa na za xa vref ib1a ib2a vdd 0 cccdta
Vzb zb zlb 0
Rzlb zlb vref 1k
Vxb xb vref 0
Xb pb nb zb xb vref ib1b ib2b vdd 0 cccdta

.control
* |Izb/Ipa| at 1 kHz and its -3 dB frequency in MHz, both blocks at the same IB1 and IB2
foreach ib {points}
  alter iib1a dc = $ib
  alter iib2a dc = $ib
  alter iib1b dc = $ib
  alter iib2b dc = $ib
  ac dec 40 1k 10g
  let gain = mag(i(vzb))
  let gain_db = db(i(vzb))
  meas ac low find gain at=1k
  meas ac low_db find gain_db at=1k
  let target = low_db - 3.0103
  meas ac bw when gain_db=target fall=1
  let f = bw / 1e6
  echo chain ib $ib gain $&low bw $&f
  destroy all
end
.endc
.end
