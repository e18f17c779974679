* CCCDTA input impedances and current gains over IB1: Zp, Zn, Iz/Ip and Iz/In into 1 kOhm at each point
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Iip 0 p dc 0 ac 0
Iin 0 n dc 0 ac 0
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
* a unit AC current into each input in turn, the other open, as the tuning deck drives them
foreach ib1 {points}
  alter iib1 dc = $ib1

  alter iip acmag = 1
  ac dec 10 1k 10g
  let zp_ohm = mag(v(p))
  let iz_ip_db = db(i(vzm))
  let iz_ip_deg = cph(i(vzm)) * 180 / pi
  alter iip acmag = 0

  alter iin acmag = 1
  ac dec 10 1k 10g
  let zn_ohm = mag(v(n))
  let iz_in_db = db(i(vzm))
  let iz_in_deg = cph(i(vzm)) * 180 / pi
  alter iin acmag = 0

  * every column in the last plot, so that wrdata gives them plain names
  let zp_ohm = ac1.zp_ohm
  let iz_ip_db = ac1.iz_ip_db
  let iz_ip_deg = ac1.iz_ip_deg
  set wr_singlescale
  set wr_vecnames
  wrdata {table}_{$ib1}.txt zp_ohm zn_ohm iz_ip_db iz_ip_deg iz_in_db iz_in_deg
  echo paths ib1 $ib1
  destroy all
end
.endc
.end
