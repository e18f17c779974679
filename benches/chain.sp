* CCCDTA driving a second CCCDTA: z of block a into p of block b, and of block c into n of block d
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}

* each block with its own IB1 and IB2, x of a and c held at vref
Iib1a vdd ib1a 20u
Iib2a vdd ib2a 20u
Iib1b vdd ib1b 20u
Iib2b vdd ib2b 20u
Iib1c vdd ib1c 20u
Iib2c vdd ib2c 20u
Iib1d vdd ib1d 20u
Iib2d vdd ib2d 20u

* z of a into p of b
Iipa 0 pa dc 0
Iina 0 na dc 0
Vza za pb 0
Vxa xa vref 0
Xa pa na za xa vref ib1a ib2a vdd 0 cccdta
Vzb zb zlb 0
Rzlb zlb vref 1k
Vxb xb vref 0
Xb pb nb zb xb vref ib1b ib2b vdd 0 cccdta

* z of c into n of d
Iipc 0 pc dc 0
Iinc 0 nc dc 0
Vzc zc nd 0
Vxc xc vref 0
Xc pc nc zc xc vref ib1c ib2c vdd 0 cccdta
Vzd zd zld 0
Rzld zld vref 1k
Vxd xd vref 0
Xd pd nd zd xd vref ib1d ib2d vdd 0 cccdta

.control
* offsets of a and c with their z at the next block's input, in uA
op
let iz = i(vza)
set iza = "$&iz"
let iz = i(vzc)
set izc = "$&iz"
let iz = i(vza) * 1e6
echo iz = $&iz
let iz = i(vzc) * 1e6
echo iz = $&iz

* chords of a and of c from zero to +-2.5, 5, 7.5 and 10 uA
foreach in 2.5e-6 5e-6 7.5e-6 10e-6 -2.5e-6 -5e-6 -7.5e-6 -10e-6
  alter iipa dc = $in
  alter iipc dc = $in
  op
  let alpha = (i(vza) - $iza) / $in
  echo alpha_p = $&alpha
  let alpha = (i(vzc) - $izc) / $in
  echo alpha_p = $&alpha
end
alter iipa dc = 0
alter iipc dc = 0
foreach in 2.5e-6 5e-6 7.5e-6 10e-6 -2.5e-6 -5e-6 -7.5e-6 -10e-6
  alter iina dc = $in
  alter iinc dc = $in
  op
  let alpha = -(i(vza) - $iza) / $in
  echo alpha_n = $&alpha
  let alpha = -(i(vzc) - $izc) / $in
  echo alpha_n = $&alpha
end
.endc
.end
