* cccdta, extracted by Magic
.subckt cccdta p n z x vref ib1 ib2 vdd vss
X0 vdd gpb_dv_pbias p vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X1 md vcp m16d m16d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X2 vdd od_dv_m24 od vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X3 vdd md m16d vdd sky130_fd_pr__pfet_01v8 ad=0.805 pd=6.03 as=0.805 ps=6.03 w=5.75 l=1.85
X4 vss ib1 fp vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X5 gpb gpb gpb vss sky130_fd_pr__nfet_01v8 ad=1.62975 pd=12.83 as=3.35175 ps=25.69 w=6.15 l=3.5
X6 fp vss p p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X7 p p p p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=18.386 ps=139.62 w=5 l=0.5
X8 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.154 pd=1.38 as=0.154 ps=1.38 w=1.1 l=1
X9 p vss fp p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.52375 pd=12.03 as=20.657 ps=157.21001 w=5.75 l=1.85
X11 fp vss p p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X12 p vss fp p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X13 fn vss n n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X14 fp vss p p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X15 x x x vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=2.18 ps=17.09 w=4 l=1
X16 tail vref_dv_m23 x vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
X17 fp ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X18 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.212 pd=2.13 as=27.912 ps=209.91 w=0.8 l=2
X19 m17d m17d m17d m17d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=10.07 ps=76.86 w=5 l=0.5
X20 vcn vcn vss vss sky130_fd_pr__nfet_01v8 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=2
X21 vss ib1 fn vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X22 fp vss p p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X23 fn vss n n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X24 fn vss n n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X25 vss ib1 fn vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X26 fp ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X27 vcn gpb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X28 m16d md vdd vdd sky130_fd_pr__pfet_01v8 ad=0.805 pd=6.03 as=0.805 ps=6.03 w=5.75 l=1.85
X29 n gpb_dv_nbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X30 p gpb_dv_pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X31 md vcn fn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X32 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.805 pd=6.03 as=0 ps=0 w=5.75 l=1.85
X33 fn fn fn vss sky130_fd_pr__nfet_01v8 ad=1.325 pd=10.53 as=14.816 ps=112.44 w=5 l=0.5
X34 z vcn fp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X35 vss ib1 fp vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X36 fp fp fp vss sky130_fd_pr__nfet_01v8 ad=1.325 pd=10.53 as=19.7975 ps=150.96001 w=5 l=0.5
X37 vss ib1 gpb vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X38 n gpb_dv_nbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X39 od od od vdd sky130_fd_pr__pfet_01v8 ad=1.06 pd=8.53 as=2.18 ps=17.09 w=4 l=1
X40 p gpb_dv_pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X41 tail ib2 vss vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X42 p vss fp p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X43 fp vss p p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X44 p vss fp p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X45 n vss fn n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X46 m17d md vdd vdd sky130_fd_pr__pfet_01v8 ad=0.805 pd=6.03 as=0.805 ps=6.03 w=5.75 l=1.85
X47 fn vss n n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X48 fn vss n n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X49 n vss fn n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X50 vss ib1 ib1 vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X51 m17d vcp z m17d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X52 n vss fn n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X53 n vss fn n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X54 fp fp fp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=0.5
X55 fn vss n n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X56 fn fn fn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=0.5
X57 fp vcn z vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X58 vdd md m16d vdd sky130_fd_pr__pfet_01v8 ad=0.805 pd=6.03 as=0.805 ps=6.03 w=5.75 l=1.85
X59 n n n n sky130_fd_pr__pfet_01v8 ad=1.325 pd=10.53 as=18.386 ps=139.62 w=5 l=0.5
X60 fn vcn md vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X61 od z_dv_m22 tail vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
X62 vss ib2 tail vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X63 fn ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X64 vcp vcp vcp vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=3.35175 ps=25.69 w=6.15 l=3.5
X65 fp vss p p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X66 vss ib1 fn vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X67 p vss fp p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X68 x od_dv_m25 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X69 vcn vcn vcn vss sky130_fd_pr__nfet_01v8 ad=0.112 pd=1.08 as=0.436 ps=4.29 w=0.8 l=2
X70 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.65 pd=20.53 as=0 ps=0 w=10 l=1
X71 vcp vcp vcp vdd sky130_fd_pr__pfet_01v8 ad=0.154 pd=1.38 as=0.5995 ps=5.49 w=1.1 l=1
X72 m16d vcp md m16d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X73 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=16.5 ps=123.3 w=10 l=0.5
X74 vdd md m17d vdd sky130_fd_pr__pfet_01v8 ad=0.805 pd=6.03 as=0.805 ps=6.03 w=5.75 l=1.85
X75 p vss fp p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X76 fp vss p p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X77 n n n n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=0.5
X78 p p p p sky130_fd_pr__pfet_01v8 ad=1.325 pd=10.53 as=0 ps=0 w=5 l=0.5
X79 x vref_dv_m23 tail vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
X80 fp fp fp vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0 ps=0 w=6.15 l=3.5
X81 z vcn fp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X82 z vcp m17d m17d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X83 vss ib1 fp vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X84 fp fp fp vss sky130_fd_pr__nfet_01v8 ad=1.62975 pd=12.83 as=0 ps=0 w=6.15 l=3.5
X85 fn vss n n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X86 fp vcn z vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X87 z vcn fp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X88 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=2.65 pd=20.53 as=0 ps=0 w=10 l=0.5
X89 gpb gpb gpb vdd sky130_fd_pr__pfet_01v8 ad=1.484 pd=11.73 as=3.052 ps=23.49 w=5.6 l=3.35
X90 m17d md vdd vdd sky130_fd_pr__pfet_01v8 ad=0.805 pd=6.03 as=0.805 ps=6.03 w=5.75 l=1.85
X91 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X92 fn vcn md vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X93 vdd gpb_dv_nbias n vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X94 md vcn fn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X95 p vss fp p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X96 n vss fn n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X97 vdd gpb_dv_pbias p vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X98 md vcp m16d m16d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X99 fn ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X100 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2915 pd=2.73 as=0 ps=0 w=1.1 l=1
X101 m16d m16d m16d m16d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=10.07 ps=76.86 w=5 l=0.5
X102 m16d m16d m16d m16d sky130_fd_pr__pfet_01v8 ad=1.325 pd=10.53 as=0 ps=0 w=5 l=0.5
X103 vdd gpb gpb vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X104 fp vss p p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X105 z vcp m17d m17d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X106 p vss fp p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X107 m16d md vdd vdd sky130_fd_pr__pfet_01v8 ad=0.805 pd=6.03 as=0.805 ps=6.03 w=5.75 l=1.85
X108 m17d m17d m17d m17d sky130_fd_pr__pfet_01v8 ad=1.325 pd=10.53 as=0 ps=0 w=5 l=0.5
X109 vcp ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X110 fn ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X111 n vss fn n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X112 n vss fn n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X113 vdd md m17d vdd sky130_fd_pr__pfet_01v8 ad=0.805 pd=6.03 as=0.805 ps=6.03 w=5.75 l=1.85
X114 fn vss n n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X115 fp vcn z vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X116 vss ib2 ib2 vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X117 z vcn fp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X118 tail z_dv_m22 od vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
X119 n vss fn n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X120 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=0 ps=0 w=10 l=1
X121 m17d vcp z m17d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X122 vcn vcn vcn vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=3.052 ps=23.49 w=5.6 l=3.35
X123 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X124 md vcn fn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X125 fp vcn z vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X126 fn vcn md vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X127 fn vcn md vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X128 md vcn fn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X129 vdd gpb_dv_nbias n vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X130 fp ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X131 m16d vcp md m16d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
Cw0 fn fp 1.11814e-14
Cw1 fn gpb 4.44693e-15
Cw2 fn ib1 7.50762e-15
Cw3 fn ib2 3.6774e-16
Cw4 fn m16d 3.45e-18
Cw5 fn m17d 2.413e-17
Cw6 fn md 3.98151e-15
Cw7 fn n 9.03474e-15
Cw8 fn od 3.91e-18
Cw9 fn p 1.585e-17
Cw10 fn tail 1.0719e-16
Cw11 fn vcn 2.02081e-15
Cw12 fn vcp 4.8522e-16
Cw13 fn vdd 2.62e-18
Cw14 fn vref 2.31e-18
Cw15 fn vss 1.31094e-14
Cw16 fn x 1.0498e-16
Cw17 fn z 7.8016e-16
Cw18 fp gpb 1.6825e-15
Cw19 fp ib1 8.42331e-15
Cw20 fp ib2 1.074e-16
Cw21 fp m16d 5.035e-17
Cw22 fp md 5.734e-17
Cw23 fp n 5.46e-18
Cw24 fp p 9.1342e-15
Cw25 fp tail 3.929e-17
Cw26 fp vcn 2.02991e-15
Cw27 fp vcp 1.91528e-15
Cw28 fp vdd 4.044e-17
Cw29 fp vss 1.22301e-14
Cw30 fp z 5.18044e-15
Cw31 gpb ib1 1.60173e-15
Cw32 gpb m16d 8.9147e-16
Cw33 gpb m17d 1.6035e-15
Cw34 gpb md 5.8839e-16
Cw35 gpb n 3.77952e-15
Cw36 gpb p 3.09535e-15
Cw37 gpb vcn 2.64032e-15
Cw38 gpb vcp 4.39447e-15
Cw39 gpb vdd 2.20039e-14
Cw40 gpb vss 3.95538e-15
Cw41 gpb z 2.5283e-16
Cw42 ib1 md 4.624e-17
Cw43 ib1 p 1.1946e-16
Cw44 ib1 tail 2.08e-18
Cw45 ib1 vcn 3.346e-17
Cw46 ib1 vcp 1.81197e-15
Cw47 ib1 vss 3.28916e-14
Cw48 ib1 z 6.78e-17
Cw49 ib2 n 1.133e-17
Cw50 ib2 od 2.07e-18
Cw51 ib2 tail 1.8379e-15
Cw52 ib2 vcp 6.59e-18
Cw53 ib2 vref 1.41e-18
Cw54 ib2 vss 5.82105e-15
Cw55 ib2 x 2.309e-17
Cw56 ib2 z 3.336e-17
Cw57 m16d m17d 4.06179e-15
Cw58 m16d md 5.85879e-15
Cw59 m16d n 4.1523e-16
Cw60 m16d p 8.5241e-16
Cw61 m16d vcn 4.4568e-16
Cw62 m16d vcp 3.00227e-15
Cw63 m16d vdd 4.32207e-15
Cw64 m16d vss 8.33746e-15
Cw65 m16d z 8.52e-18
Cw66 m17d md 3.04765e-15
Cw67 m17d n 5.3571e-16
Cw68 m17d p 2.8174e-16
Cw69 m17d vcn 7.7162e-16
Cw70 m17d vcp 3.12188e-15
Cw71 m17d vdd 3.4622e-15
Cw72 m17d vss 9.27993e-15
Cw73 m17d z 2.52916e-15
Cw74 md n 1.0114e-16
Cw75 md p 2.947e-16
Cw76 md vcn 3.47992e-15
Cw77 md vcp 1.91028e-15
Cw78 md vdd 1.27104e-14
Cw79 md vss 1.27066e-15
Cw80 md z 4.3182e-16
Cw81 n od 6.796e-17
Cw82 n p 4.9468e-15
Cw83 n vcn 7.5471e-16
Cw84 n vcp 5.5488e-16
Cw85 n vdd 2.01173e-15
Cw86 n vref 8.51e-18
Cw87 n vss 2.55506e-14
Cw88 n x 1.1122e-16
Cw89 n z 1.5038e-15
Cw90 od p 2.8e-18
Cw91 od tail 2.1626e-15
Cw92 od vcn 2.13e-17
Cw93 od vcp 1.2205e-16
Cw94 od vdd 2.67185e-15
Cw95 od vref 1.0986e-16
Cw96 od vss 1.71001e-15
Cw97 od x 2.37401e-15
Cw98 od z 1.57699e-15
Cw99 p vcn 5.18521e-15
Cw100 p vcp 3.6199e-16
Cw101 p vdd 1.68432e-15
Cw102 p vss 2.52421e-14
Cw103 p z 4.9022e-16
Cw104 tail vref 8.9601e-16
Cw105 tail vss 6.21297e-15
Cw106 tail x 2.09702e-15
Cw107 tail z 1.04402e-15
Cw108 vcn vcp 1.66415e-15
Cw109 vcn vdd 3.52457e-15
Cw110 vcn vss 1.18164e-14
Cw111 vcn x 9.886e-17
Cw112 vcn z 3.99368e-15
Cw113 vcp vdd 2.28126e-15
Cw114 vcp vss 4.87405e-15
Cw115 vcp x 2.1758e-16
Cw116 vcp z 1.75645e-15
Cw117 vdd vss 8.6005e-14
Cw118 vdd x 1.61347e-15
Cw119 vdd z 4.774e-17
Cw120 vref vss 1.24909e-15
Cw121 vref x 9.1645e-16
Cw122 vref z 5.7361e-16
Cw123 vss x 1.23856e-15
Cw124 vss z 3.88213e-15
Cw125 x z 1.0377e-15
Vdv_nbias gpb_dv_nbias gpb {dv_nbias}
Vdv_pbias gpb_dv_pbias gpb {dv_pbias}
Vdv_m22 z_dv_m22 z {dv_m22}
Vdv_m23 vref_dv_m23 vref {dv_m23}
Vdv_m24 od_dv_m24 od {dv_m24}
Vdv_m25 od_dv_m25 od {dv_m25}
Cadd_md md vss {cadd_md}
Cadd_m16d m16d vss {cadd_m16d}
Cadd_m17d m17d vss {cadd_m17d}
Cadd_p p vss {cadd_p}
Cadd_n n vss {cadd_n}
Cadd_z z vss {cadd_z}
Cadd_fn fn vss {cadd_fn}
Cadd_fp fp vss {cadd_fp}
.ends cccdta
