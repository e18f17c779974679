* CCCDTA current gains: chords of Iz over Ip and over In, and their departure from 1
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
* Iz with both inputs open, kept as a variable because every op makes a new plot
op
let iz = i(vzm)
set iz0 = "$&iz"

* alpha_p and alpha_n: chords from zero to +-2.5, 5, 7.5 and 10 uA
foreach in 2.5e-6 5e-6 7.5e-6 10e-6 -2.5e-6 -5e-6 -7.5e-6 -10e-6
  alter iip dc = $in
  op
  let alpha = (i(vzm) - $iz0) / $in
  echo alpha_p = $&alpha
end
alter iip dc = 0
foreach in 2.5e-6 5e-6 7.5e-6 10e-6 -2.5e-6 -5e-6 -7.5e-6 -10e-6
  alter iin dc = $in
  op
  let alpha = -(i(vzm) - $iz0) / $in
  echo alpha_n = $&alpha
end
alter iin dc = 0

* largest departure of either chord from 1 over +-20 uA, in percent
set worst = 0
foreach in 2.5e-6 5e-6 7.5e-6 10e-6 12.5e-6 15e-6 17.5e-6 20e-6 -2.5e-6 -5e-6 -7.5e-6 -10e-6 -12.5e-6 -15e-6 -17.5e-6 -20e-6
  alter iip dc = $in
  op
  let departure = 100 * abs((i(vzm) - $iz0) / $in - 1)
  if departure > $worst
    set worst = "$&departure"
  end
  alter iip dc = 0
  alter iin dc = $in
  op
  let departure = 100 * abs(-(i(vzm) - $iz0) / $in - 1)
  if departure > $worst
    set worst = "$&departure"
  end
  alter iin dc = 0
end
echo lin_err_pct = $worst
.endc
.end
