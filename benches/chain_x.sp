* CCCDTA driving a second CCCDTA from x: x of block a into p of block b, z of a through 1 kOhm to vref
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1a vdd ib1a 20u
Iib2a vdd ib2a 20u
Iib1b vdd ib1b 20u
Iib2b vdd ib2b 20u

Iipa 0 pa dc 0
Iina 0 na dc 0
Vza za zs 0
Vzs zs zla 0
Rzla zla vref 1k
Vxa xa pb 0
Xa pa na za xa vref ib1a ib2a vdd 0 cccdta
Vzb zb zlb 0
Rzlb zlb vref 1k
Vxb xb vref 0
Xb pb nb zb xb vref ib1b ib2b vdd 0 cccdta

.control
* Ix of a into p of b for z of a moved 1 mV either side, in mS
alter vzs dc = -1m
op
let ix = i(vxa)
set ixlow = "$&ix"
let vz = v(za)
set vzlow = "$&vz"
alter vzs dc = 1m
op
let gm = (i(vxa) - $ixlow) / (v(za) - $vzlow) * 1000
echo gm = $&gm
.endc
.end
