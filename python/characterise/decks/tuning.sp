* CCCDTA over its tuning range: chords, input resistances and bandwidths against IB1, gm against IB2
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0 ac 0
Iin 0 n dc 0 ac 0
Vzm z zl 0
Rzl zl zs 1k
Vzs zs vref 0
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
* Vectors made after an analysis vanish with the next one's plot, so values that must
* outlive it are kept as variables
foreach ib1 {points}
  alter iib1 dc = $ib1

  * chords at 1/4 to 1 of min(IB1/2, 10 uA) either way, as the tune bench takes them
  op
  let iz = i(vzm)
  set iz0 = "$&iz"
  let span = $ib1 / 2
  if span > 10e-6
    let span = 10e-6
  end
  set span = "$&span"

  foreach fraction 0.25 0.5 0.75 1 -0.25 -0.5 -0.75 -1
    let in = $span * $fraction
    set in = "$&in"
    alter iip dc = $in
    op
    let alpha = (i(vzm) - $iz0) / $in
    echo chord_p ib1 $ib1 in $in alpha $&alpha
  end
  alter iip dc = 0

  foreach fraction 0.25 0.5 0.75 1 -0.25 -0.5 -0.75 -1
    let in = $span * $fraction
    set in = "$&in"
    alter iin dc = $in
    op
    let alpha = -(i(vzm) - $iz0) / $in
    echo chord_n ib1 $ib1 in $in alpha $&alpha
  end
  alter iin dc = 0

  * input resistances at 1 kHz in kOhm, as the rin bench
  alter iip acmag = 1
  ac lin 1 1k 1k
  let r = mag(v(p)) / 1000
  set rp = "$&r"
  alter iip acmag = 0
  alter iin acmag = 1
  ac lin 1 1k 1k
  let r = mag(v(n)) / 1000
  set rn = "$&r"
  alter iin acmag = 0
  echo input_resistance ib1 $ib1 rp $rp rn $rn

  * -3 dB of Iz over Ip and over In in MHz, as the ac bench
  alter iip acmag = 1
  ac dec 40 1k 10g
  let gain = db(i(vzm))
  meas ac low find gain at=1k
  let target = low - 3.0103
  meas ac bw when gain=target fall=1
  let f = bw / 1e6
  set bwp = "$&f"
  alter iip acmag = 0
  alter iin acmag = 1
  ac dec 40 1k 10g
  let gain = db(i(vzm))
  meas ac low find gain at=1k
  let target = low - 3.0103
  meas ac bw when gain=target fall=1
  let f = bw / 1e6
  set bwn = "$&f"
  alter iin acmag = 0
  echo bandwidth ib1 $ib1 bw_p $bwp bw_n $bwn

  destroy all
end
alter iib1 dc = 20e-6

* gm in mS as the gm bench, with the load shorted so that Vz sits 1 mV either side of vref
alter rzl = 1m
foreach ib2 {points}
  alter iib2 dc = $ib2
  alter vzs dc = -1m
  op
  let ix = i(vxm)
  set below = "$&ix"
  alter vzs dc = 1m
  op
  let gm = (i(vxm) - $below) / 2m * 1000
  echo transconductance ib2 $ib2 gm $&gm
end
.endc
.end
