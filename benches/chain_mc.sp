* CCCDTA under mismatch with its z at the n input of a second CCCDTA: offset and full-range chords
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1a vdd ib1a 20u
Iib2a vdd ib2a 20u
Iib1b vdd ib1b 20u
Iib2b vdd ib2b 20u

Iipa 0 pa dc 0
Iina 0 na dc 0
Vza za nb 0
Vxa xa vref 0
Xa pa na za xa vref ib1a ib2a vdd 0 cccdta
Vzb zb zlb 0
Rzlb zlb vref 1k
Vxb xb vref 0
Xb pb nb zb xb vref ib1b ib2b vdd 0 cccdta

.control
* one value of each figure a sample: Iz of a at zero input in uA, and the
* chords of a from -10 uA to +10 uA
op
let iz = i(vza) * 1e6
echo iz = $&iz
alter iipa dc = -10u
op
let iz = i(vza)
set low = "$&iz"
alter iipa dc = 10u
op
let alpha = (i(vza) - $low) / 20u
echo alpha_p = $&alpha
alter iipa dc = 0
alter iina dc = -10u
op
let iz = i(vza)
set low = "$&iz"
alter iina dc = 10u
op
let alpha = -(i(vza) - $low) / 20u
echo alpha_n = $&alpha
.endc
.end
