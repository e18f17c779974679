* CCCDTA transfer: Iz into 1 kOhm against Ip and against In from -20 uA to +20 uA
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
* Iz out of z into the load, one line for each point, with the other input open
dc iip -20u 20u 1u
let iz = i(vzm)
let input = "i-sweep"
let index = 0
while index < length(iz)
  let in = input[index]
  let out = iz[index]
  echo iz_from_p in $&in iz $&out
  let index = index + 1
end

dc iin -20u 20u 1u
let iz = i(vzm)
let input = "i-sweep"
let index = 0
while index < length(iz)
  let in = input[index]
  let out = iz[index]
  echo iz_from_n in $&in iz $&out
  let index = index + 1
end
.endc
.end
