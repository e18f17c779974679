* CCCDTA frequency response: Iz/Ip and Iz/In into 1 kOhm, and Ix/Vz with x held at vref
Vdd vdd 0 'vdd'
Vref vref 0 'vdd/2'
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0 ac 0
Iin 0 n dc 0 ac 0
Vzm z zl 0
Rzl zl zs 1k
Vzs zs vref dc 0 ac 0
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
* current gains of a unit AC current into each input in turn
alter iip acmag = 1
ac dec 20 1k 10g
let iz_ip_db = db(i(vzm))
let iz_ip_deg = cph(i(vzm)) * 180 / pi
alter iip acmag = 0

alter iin acmag = 1
ac dec 20 1k 10g
let iz_in_db = db(i(vzm))
let iz_in_deg = cph(i(vzm)) * 180 / pi
alter iin acmag = 0

* Ix over the voltage that a unit AC source behind the load sets at z, in mS
alter vzs acmag = 1
ac dec 20 1k 10g
let transfer = i(vxm) / v(z)
let ix_vz_ms = mag(transfer) * 1000
let ix_vz_deg = cph(transfer) * 180 / pi

* every column in the last plot, so that wrdata gives them plain names
let iz_ip_db = ac1.iz_ip_db
let iz_ip_deg = ac1.iz_ip_deg
let iz_in_db = ac2.iz_in_db
let iz_in_deg = ac2.iz_in_deg
set wr_singlescale
set wr_vecnames
wrdata {table} iz_ip_db iz_ip_deg iz_in_db iz_in_deg ix_vz_ms ix_vz_deg
.endc
.end
