* CCCDTA review: start-up of the bias branches after a supply ramp, bias sources with finite compliance
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include {ROOT}/study/review_tuning/reviewed.spice
.param vdd=1.8
.param ramp=1u
.param ibias=2.5u
.temp @TEMP@

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vref vref 0 pwl(0 0 {ramp} {vdd/2})

* Each bias source delivers its current only while it keeps some 100 mV across it, as a PMOS output would.
Bib1 vdd ib1 i = {ibias} * tanh(max(v(vdd) - v(ib1), 0) / 0.1)
Bib2 vdd ib2 i = {ibias} * tanh(max(v(vdd) - v(ib2), 0) / 0.1)
Vzm z zl 0
Rzl zl vref 1k
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
foreach current 2.5e-6 50e-6
  foreach time 1e-6 100e-6
    alterparam ibias = $current
    alterparam ramp = $time
    reset
    let stop = $time * 3
    let step = $time / 200
    tran $&step $&stop
    let izua = i(vzm) * 1e6
    let last = length(time) - 1
    echo startup ibias $current ramp $time vgpb $&v(xdut.gpb)[$&last] vcn $&v(xdut.vcn)[$&last] vcp $&v(xdut.vcp)[$&last] vfp $&v(xdut.fp)[$&last] vfn $&v(xdut.fn)[$&last] vmd $&v(xdut.md)[$&last] vp $&v(p)[$&last] iz_ua $&izua[$&last]
  end
end
.endc
.end
