* CCCDTA output ranges: the chords of Iz against V(z), and Ix and gm against V(x)
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0
Iin 0 n dc 0
Vzs z zs 0
Vzo zs 0 {vdd/2}
Vxs x xs 0
Vxo xs 0 {vdd/2}
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
set wr_singlescale
set wr_vecnames

* Iz out of z with z forced, x at vref, and each input at zero and at the ends of the chords
dc vzo {low} {high} {step}
wrdata {z_rest} v(z) i(vzs)
alter iip dc = {span}
dc vzo {low} {high} {step}
wrdata {z_p_up} v(z) i(vzs)
alter iip dc = -{span}
dc vzo {low} {high} {step}
wrdata {z_p_down} v(z) i(vzs)
alter iip dc = 0
alter iin dc = {span}
dc vzo {low} {high} {step}
wrdata {z_n_up} v(z) i(vzs)
alter iin dc = -{span}
dc vzo {low} {high} {step}
wrdata {z_n_down} v(z) i(vzs)
alter iin dc = 0

* Ix out of x with x forced, z held 1 mV either side of vref
alter vzo dc = {below}
dc vxo {low} {high} {step}
wrdata {x_below} v(x) i(vxs)
alter vzo dc = {above}
dc vxo {low} {high} {step}
wrdata {x_above} v(x) i(vxs)
.endc
.end
