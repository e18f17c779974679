* CCCDTA review: loop gain of one block with x into n and a capacitor at z
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include {ROOT}/study/review_tuning/reviewed.spice
.param vdd=1.8
.param cz=1.5p
.temp @TEMP@

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u
Cz z 0 {cz}
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

* The loop is closed through Lbreak at DC only, and x sees an AC short through Cbreak, so
* Ix over the test current into n is the return ratio.
Itest 0 n dc 0 ac 1
Vxm x xm 0
Lbreak xm n 1e9
Cbreak xm 0 1

.control
set ib1_points = ( 20e-6 2.5e-6 50e-6 20e-6 2.5e-6 50e-6 20e-6 )
set ib2_points = ( 20e-6 20e-6 20e-6 50e-6 50e-6 50e-6 2.5e-6 )
foreach cz 1.5e-12 3e-12
  alterparam cz = $cz
  reset
  set point = 1
  while $point <= $#ib1_points
    set ib1 = $ib1_points[$point]
    set ib2 = $ib2_points[$point]
    alter iib1 dc = $ib1
    alter iib2 dc = $ib2
    ac dec 50 10k 10g
    let ratio = -i(vxm)
    let magdb = db(ratio)
    let phasedeg = 180 / pi * cph(ratio)
    meas ac fcross when magdb=0 fall=1
    meas ac phcross find phasedeg at=fcross
    let margin = 180 + phcross
    let fmhz = fcross / 1e6
    echo loop cz $cz ib1 $ib1 ib2 $ib2 unity_mhz $&fmhz margin_deg $&margin
    let next = $point + 1
    set point = "$&next"
  end
end
.endc
.end
