* CCCDTA tuning range: chords of Iz over Ip and over In with IB1 and IB2 each from 2.5 uA to 50 uA
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0
Iin 0 n dc 0
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
* IB1 swept with IB2 at 20 uA, then IB2 with IB1 at 20 uA, whose 20 uA point is the first sweep's
set ib1_points = ( 2.5e-6 5e-6 10e-6 20e-6 30e-6 40e-6 50e-6 20e-6 20e-6 20e-6 20e-6 20e-6 20e-6 )
set ib2_points = ( 20e-6 20e-6 20e-6 20e-6 20e-6 20e-6 20e-6 2.5e-6 5e-6 10e-6 30e-6 40e-6 50e-6 )

* Vectors made after an op vanish with the next op's plot, so every value that has to
* outlive an op is kept as a variable
set point = 1
while $point <= $#ib1_points
  set ib1 = $ib1_points[$point]
  set ib2 = $ib2_points[$point]
  alter iib1 dc = $ib1
  alter iib2 dc = $ib2

  * Iz with both inputs open
  op
  let iz = i(vzm)
  set iz0 = "$&iz"

  * chords at 1/4 to 1 of min(IB1/2, 10 uA) either way, since the folding cascode carries IB1 less the input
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
    echo tune ib1 $ib1 ib2 $ib2 alpha_p $in $&alpha
  end
  alter iip dc = 0

  foreach fraction 0.25 0.5 0.75 1 -0.25 -0.5 -0.75 -1
    let in = $span * $fraction
    set in = "$&in"
    alter iin dc = $in
    op
    let alpha = -(i(vzm) - $iz0) / $in
    echo tune ib1 $ib1 ib2 $ib2 alpha_n $in $&alpha
  end
  alter iin dc = 0

  let next = $point + 1
  set point = "$&next"
end
.endc
.end
