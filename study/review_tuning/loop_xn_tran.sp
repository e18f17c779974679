* CCCDTA review: step response of one block with x into n and 1.5 pF at z
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include {ROOT}/study/review_tuning/reviewed.spice
.param vdd=1.8
.param ib1=20u
.temp @TEMP@

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 {ib1}
Iib2 vdd ib2 20u
Cz z 0 1.5p
Vxm x n 0
Istep 0 n pwl(0 0 1u 0 1.001u 0.2u)
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
foreach current 20e-6 2.5e-6
  alterparam ib1 = $current
  reset
  tran 1n 6u
  meas tran zmax max v(z) from=5u to=6u
  meas tran zmin min v(z) from=5u to=6u
  meas tran xmax max i(vxm) from=5u to=6u
  meas tran xmin min i(vxm) from=5u to=6u
  let swing_mv = (zmax - zmin) * 1000
  let ix_swing_ua = (xmax - xmin) * 1e6
  echo looptran ib1 $current vz_pp_mv_5_to_6us $&swing_mv ix_pp_ua $&ix_swing_ua
  wrdata runs/looptran_{$current}.txt v(z) i(vxm)
end
.endc
.end
