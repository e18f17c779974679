v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCCDTA dc testbench: IB1 = IB2 = 20 uA, z into 1 kOhm at vref} -520 -460 0 0 0.4 0.4 {}
N -140 -40 -200 -40 {lab=p}
N -140 -20 -200 -20 {lab=n}
N -140 40 -200 40 {lab=vref}
N -80 100 -80 160 {lab=ib1}
N -40 100 -40 160 {lab=ib2}
N 0 100 0 160 {lab=0}
N 0 -100 0 -140 {lab=vdd}
N 140 -40 340 -40 {lab=z}
N 340 20 340 40 {lab=zl}
N 140 20 220 20 {lab=x}
N 220 80 220 120 {lab=vref}
N 340 100 340 120 {lab=vref}
N 220 120 340 120 {lab=vref}
C {cccdta.sym} 0 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} -200 -40 0 0 {name=l1 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -200 -20 0 0 {name=l2 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} -200 40 0 0 {name=l3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -80 160 3 0 {name=l4 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} -40 160 3 0 {name=l5 sig_type=std_logic lab=ib2}
C {devices/gnd.sym} 0 160 0 0 {name=l6 lab=0}
C {devices/lab_pin.sym} 0 -140 1 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 120 0 0 {name=l8 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l9 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 220 20 0 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 340 40 0 0 {name=l11 sig_type=std_logic lab=zl}
C {devices/vsource.sym} 340 -10 0 0 {name=Vzm value=0 savecurrent=false}
C {devices/res.sym} 340 70 0 0 {name=Rzl value=1k footprint=1206 device=resistor m=1}
C {devices/vsource.sym} 220 50 0 0 {name=Vxm value=0 savecurrent=false}
C {devices/vsource.sym} -520 -320 0 0 {name=Vdd value="1.8" savecurrent=false}
C {devices/lab_pin.sym} -520 -350 1 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -520 -290 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -400 -320 0 0 {name=Vref value="0.9" savecurrent=false}
C {devices/lab_pin.sym} -400 -350 1 0 {name=l14 sig_type=std_logic lab=vref}
C {devices/gnd.sym} -400 -290 0 0 {name=l15 lab=0}
C {devices/isource.sym} -280 -320 0 0 {name=Iib1 value="20u"}
C {devices/lab_pin.sym} -280 -350 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -290 3 0 {name=l17 sig_type=std_logic lab=ib1}
C {devices/isource.sym} -160 -320 0 0 {name=Iib2 value="20u"}
C {devices/lab_pin.sym} -160 -350 1 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -160 -290 3 0 {name=l19 sig_type=std_logic lab=ib2}
C {devices/isource.sym} -40 -320 2 0 {name=Iip value="dc 0"}
C {devices/lab_pin.sym} -40 -350 1 0 {name=l20 sig_type=std_logic lab=p}
C {devices/gnd.sym} -40 -290 0 0 {name=l21 lab=0}
C {devices/isource.sym} 80 -320 2 0 {name=Iin value="dc 0"}
C {devices/lab_pin.sym} 80 -350 1 0 {name=l22 sig_type=std_logic lab=n}
C {devices/gnd.sym} 80 -290 0 0 {name=l23 lab=0}
C {sky130_fd_pr/corner.sym} -520 220 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} -360 240 0 0 {name=NETLIST only_toplevel=true
value="tcleval(.include [file dirname [xschem get schname]]/cccdta.spice
.temp 27)"}
C {devices/code_shown.sym} 520 -360 0 0 {name=NGSPICE only_toplevel=true
value=".control
* Iz with both inputs open, kept as a variable because every op makes a new plot
op
let iz = i(vzm)
set iz0 = \\"$&iz\\"

* alpha_p and alpha_n: chords from zero to +-2.5, 5, 7.5 and 10 uA
foreach in 2.5e-6 5e-6 7.5e-6 10e-6 -2.5e-6 -5e-6 -7.5e-6 -10e-6
  alter iip dc = $in
  op
  let alpha = (i(vzm) - $iz0) / $in
  echo alpha_p = $&alpha
end
alter iip dc = 0
foreach in 2.5e-6 5e-6 7.5e-6 10e-6 -2.5e-6 -5e-6 -7.5e-6 -10e-6
  alter iin dc = $in
  op
  let alpha = -(i(vzm) - $iz0) / $in
  echo alpha_n = $&alpha
end
alter iin dc = 0

* largest departure of either chord from 1 over +-20 uA, in percent
set worst = 0
foreach in 2.5e-6 5e-6 7.5e-6 10e-6 12.5e-6 15e-6 17.5e-6 20e-6 -2.5e-6 -5e-6 -7.5e-6 -10e-6 -12.5e-6 -15e-6 -17.5e-6 -20e-6
  alter iip dc = $in
  op
  let departure = 100 * abs((i(vzm) - $iz0) / $in - 1)
  if departure > $worst
    set worst = \\"$&departure\\"
  end
  alter iip dc = 0
  alter iin dc = $in
  op
  let departure = 100 * abs(-(i(vzm) - $iz0) / $in - 1)
  if departure > $worst
    set worst = \\"$&departure\\"
  end
  alter iin dc = 0
end
echo lin_err_pct = $worst
.endc"}
