* Matching of the mirrors, pairs and arrays of the sweep
* Mirrors take 10 uA into the diode, and the output is held at the diode's
* own voltage, so channel-length modulation cancels. Pairs split a 20 uA tail
* with gates at 1.1 V and drains at 1.3 V (nfet), or gates at 0.5 V and drains
* at 0.3 V (pfet). Array gates are biased by a kit unit that carries 10 uA
* as a diode, and array drains sit at vdd/2.

vsupply vdd 0 {vdd}

* nfet mirrors, source and body at ground
vi1 in1 a1 0
ii1 vdd in1 10u
eo1 o1 0 a1 0 1
vo1 o1 b1 0
x1 a1 b1 0 0 mirror_nfet_w420_l150_f2_1to1_cc

vi2 in2 a2 0
ii2 vdd in2 10u
eo2 o2 0 a2 0 1
vo2 o2 b2 0
x2 a2 b2 0 0 mirror_nfet_w420_l150_f2_1to1_id

vi3 in3 a3 0
ii3 vdd in3 10u
eo3 o3 0 a3 0 1
vo3 o3 b3 0
x3 a3 b3 0 0 mirror_nfet_w420_l150_f2_1to2_cc

vi4 in4 a4 0
ii4 vdd in4 10u
eo4 o4 0 a4 0 1
vo4 o4 b4 0
x4 a4 b4 0 0 mirror_nfet_w420_l150_f2_1to2_id

vi5 in5 a5 0
ii5 vdd in5 10u
eo5 o5 0 a5 0 1
vo5 o5 b5 0
x5 a5 b5 0 0 mirror_nfet_w420_l150_f2_1to4_cc

vi6 in6 a6 0
ii6 vdd in6 10u
eo6 o6 0 a6 0 1
vo6 o6 b6 0
x6 a6 b6 0 0 mirror_nfet_w420_l150_f2_1to4_id

* pfet mirrors, source and n-well at the supply and outer ring at ground
vi7 a7 in7 0
ii7 in7 0 10u
eo7 o7 0 a7 0 1
vo7 b7 o7 0
x7 a7 b7 vdd vdd 0 mirror_pfet_w420_l150_f2_1to2_cc

vi8 a8 in8 0
ii8 in8 0 10u
eo8 o8 0 a8 0 1
vo8 b8 o8 0
x8 a8 b8 vdd vdd 0 mirror_pfet_w420_l150_f2_1to4_id

* nfet pairs, tail and body to ground
vg9 g9 0 1.1
vd9a d9a 0 1.3
vd9b d9b 0 1.3
it9 s9 0 20u
x9 d9a g9 d9b g9 s9 0 pair_nfet_w420_l150_f2_id

vg10 g10 0 1.1
vd10a d10a 0 1.3
vd10b d10b 0 1.3
it10 s10 0 20u
x10 d10a g10 d10b g10 s10 0 pair_nfet_w420_l150_f2_cc

* pfet pairs, tail and n-well from the supply
vg11 g11 0 0.5
vd11a d11a 0 0.3
vd11b d11b 0 0.3
it11 vdd s11 20u
x11 d11a g11 d11b g11 s11 vdd 0 pair_pfet_w420_l150_f2_id

vg12 g12 0 0.5
vd12a d12a 0 0.3
vd12b d12b 0 0.3
it12 vdd s12 20u
x12 d12a g12 d12b g12 s12 vdd 0 pair_pfet_w420_l150_f2_cc

* nfet array, two kit fingers as the reference unit
ir13 vdd g13 10u
xr13_1 g13 g13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xr13_2 g13 g13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vd13a d13a 0 {vdd/2}
vd13b d13b 0 {vdd/2}
vd13c d13c 0 {vdd/2}
vd13d d13d 0 {vdd/2}
x13 d13a g13 d13b g13 d13c g13 d13d g13 0 0 array_nfet_w420_l150_f2_ABCD_DCBA

* pfet array, one kit finger as the reference unit
ir14 g14 0 10u
xr14 g14 g14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
vd14a d14a 0 {vdd/2}
vd14b d14b 0 {vdd/2}
vd14c d14c 0 {vdd/2}
x14 d14a g14 d14b g14 d14c g14 vdd vdd 0 array_pfet_w420_l150_f1_ABC_CBA

.control
op

* output over diode current, over the nominal ratio
let mirror_nfet_w420_l150_f2_1to1_cc = vo1#branch / vi1#branch
print mirror_nfet_w420_l150_f2_1to1_cc
let mirror_nfet_w420_l150_f2_1to1_id = vo2#branch / vi2#branch
print mirror_nfet_w420_l150_f2_1to1_id
let mirror_nfet_w420_l150_f2_1to2_cc = vo3#branch / vi3#branch / 2
print mirror_nfet_w420_l150_f2_1to2_cc
let mirror_nfet_w420_l150_f2_1to2_id = vo4#branch / vi4#branch / 2
print mirror_nfet_w420_l150_f2_1to2_id
let mirror_nfet_w420_l150_f2_1to4_cc = vo5#branch / vi5#branch / 4
print mirror_nfet_w420_l150_f2_1to4_cc
let mirror_nfet_w420_l150_f2_1to4_id = vo6#branch / vi6#branch / 4
print mirror_nfet_w420_l150_f2_1to4_id
let mirror_pfet_w420_l150_f2_1to2_cc = vo7#branch / vi7#branch / 2
print mirror_pfet_w420_l150_f2_1to2_cc
let mirror_pfet_w420_l150_f2_1to4_id = vo8#branch / vi8#branch / 4
print mirror_pfet_w420_l150_f2_1to4_id

* d1 over d2
let pair_nfet_w420_l150_f2_id = vd9a#branch / vd9b#branch
print pair_nfet_w420_l150_f2_id
let pair_nfet_w420_l150_f2_cc = vd10a#branch / vd10b#branch
print pair_nfet_w420_l150_f2_cc
let pair_pfet_w420_l150_f2_id = vd11a#branch / vd11b#branch
print pair_pfet_w420_l150_f2_id
let pair_pfet_w420_l150_f2_cc = vd12a#branch / vd12b#branch
print pair_pfet_w420_l150_f2_cc

* each device over the mean of its array
let nfet_mean = (vd13a#branch + vd13b#branch + vd13c#branch + vd13d#branch) / 4
let array_nfet_w420_l150_f2_ABCD_DCBA_da = vd13a#branch / nfet_mean
print array_nfet_w420_l150_f2_ABCD_DCBA_da
let array_nfet_w420_l150_f2_ABCD_DCBA_db = vd13b#branch / nfet_mean
print array_nfet_w420_l150_f2_ABCD_DCBA_db
let array_nfet_w420_l150_f2_ABCD_DCBA_dc = vd13c#branch / nfet_mean
print array_nfet_w420_l150_f2_ABCD_DCBA_dc
let array_nfet_w420_l150_f2_ABCD_DCBA_dd = vd13d#branch / nfet_mean
print array_nfet_w420_l150_f2_ABCD_DCBA_dd
let pfet_mean = (vd14a#branch + vd14b#branch + vd14c#branch) / 3
let array_pfet_w420_l150_f1_ABC_CBA_da = vd14a#branch / pfet_mean
print array_pfet_w420_l150_f1_ABC_CBA_da
let array_pfet_w420_l150_f1_ABC_CBA_db = vd14b#branch / pfet_mean
print array_pfet_w420_l150_f1_ABC_CBA_db
let array_pfet_w420_l150_f1_ABC_CBA_dc = vd14c#branch / pfet_mean
print array_pfet_w420_l150_f1_ABC_CBA_dc
.endc
.end
