* cccdta, extracted by Magic
.subckt cccdta p n z x vref ib1 ib2 vdd vss net_0_28_75_m3 net_11_35_0_m4 net_19_94_0_m2
X0 vdd gpb p vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X1 md vcp m16d m16d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X2 vdd od od vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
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
X16 tail vref x vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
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
X29 n gpb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X30 p gpb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X31 md vcn fn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X32 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.805 pd=6.03 as=0 ps=0 w=5.75 l=1.85
X33 fn fn fn vss sky130_fd_pr__nfet_01v8 ad=1.325 pd=10.53 as=14.816 ps=112.44 w=5 l=0.5
X34 z vcn fp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X35 vss ib1 fp vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X36 fp fp fp vss sky130_fd_pr__nfet_01v8 ad=1.325 pd=10.53 as=19.7975 ps=150.96001 w=5 l=0.5
X37 vss ib1 gpb vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X38 n gpb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X39 od od od vdd sky130_fd_pr__pfet_01v8 ad=1.06 pd=8.53 as=2.18 ps=17.09 w=4 l=1
X40 p gpb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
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
X61 od z tail vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
X62 vss ib2 tail vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X63 fn ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X64 vcp vcp vcp vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=3.35175 ps=25.69 w=6.15 l=3.5
X65 fp vss p p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X66 vss ib1 fn vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X67 p vss fp p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X68 x od vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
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
X79 x vref tail vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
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
X93 vdd gpb n vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X94 md vcn fn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X95 p vss fp p sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X96 n vss fn n sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X97 vdd gpb p vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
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
X118 tail z od vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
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
X129 vdd gpb n vdd sky130_fd_pr__pfet_01v8 ad=0.784 pd=5.88 as=0.784 ps=5.88 w=5.6 l=3.35
X130 fp ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.861 pd=6.43 as=0.861 ps=6.43 w=6.15 l=3.5
X131 m16d vcp md m16d sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
Cw0 fn fp 1.11318e-14
Cw1 fn gpb 4.44288e-15
Cw2 fn ib1 7.41225e-15
Cw3 fn ib2 3.6774e-16
Cw4 fn m17d 2.218e-17
Cw5 fn md 3.96677e-15
Cw6 fn n 9.03468e-15
Cw7 fn net_0_28_75_m3 1.3748e-16
Cw8 fn net_11_35_0_m4 4.2321e-16
Cw9 fn net_19_94_0_m2 4.6352e-16
Cw10 fn od 3.91e-18
Cw11 fn p 1.528e-17
Cw12 fn tail 1.0719e-16
Cw13 fn vcn 2.02012e-15
Cw14 fn vcp 4.7653e-16
Cw15 fn vdd 2.62e-18
Cw16 fn vref 2.31e-18
Cw17 fn vss 1.27435e-14
Cw18 fn x 1.0492e-16
Cw19 fn z 7.6751e-16
Cw20 fp gpb 1.67881e-15
Cw21 fp ib1 8.29119e-15
Cw22 fp ib2 1.074e-16
Cw23 fp m16d 4.383e-17
Cw24 fp md 4.434e-17
Cw25 fp n 5.46e-18
Cw26 fp net_0_28_75_m3 1.4027e-16
Cw27 fp net_11_35_0_m4 7.8165e-16
Cw28 fp net_19_94_0_m2 1.2055e-16
Cw29 fp p 9.13414e-15
Cw30 fp tail 3.929e-17
Cw31 fp vcn 2.02744e-15
Cw32 fp vcp 1.90451e-15
Cw33 fp vdd 3.619e-17
Cw34 fp vss 1.1882e-14
Cw35 fp z 5.1671e-15
Cw36 gpb ib1 1.59626e-15
Cw37 gpb m16d 8.6637e-16
Cw38 gpb m17d 1.59111e-15
Cw39 gpb md 5.7549e-16
Cw40 gpb n 3.77274e-15
Cw41 gpb net_0_28_75_m3 8.018e-17
Cw42 gpb net_11_35_0_m4 2.6107e-16
Cw43 gpb net_19_94_0_m2 5.0599e-16
Cw44 gpb p 3.06162e-15
Cw45 gpb vcn 2.60151e-15
Cw46 gpb vcp 4.39437e-15
Cw47 gpb vdd 2.19973e-14
Cw48 gpb vss 3.94991e-15
Cw49 gpb z 2.5283e-16
Cw50 ib1 md 4.552e-17
Cw51 ib1 net_11_35_0_m4 4.2412e-16
Cw52 ib1 net_19_94_0_m2 1.01629e-15
Cw53 ib1 p 1.1946e-16
Cw54 ib1 tail 2.08e-18
Cw55 ib1 vcn 3.346e-17
Cw56 ib1 vcp 1.80549e-15
Cw57 ib1 vss 3.28742e-14
Cw58 ib1 z 6.705e-17
Cw59 ib2 n 1.133e-17
Cw60 ib2 od 2.07e-18
Cw61 ib2 tail 1.8379e-15
Cw62 ib2 vcp 6.59e-18
Cw63 ib2 vref 1.41e-18
Cw64 ib2 vss 5.82105e-15
Cw65 ib2 x 2.309e-17
Cw66 ib2 z 3.336e-17
Cw67 m16d m17d 4.03904e-15
Cw68 m16d md 5.42163e-15
Cw69 m16d n 4.1499e-16
Cw70 m16d net_0_28_75_m3 1.49188e-15
Cw71 m16d net_11_35_0_m4 1.8828e-16
Cw72 m16d net_19_94_0_m2 7.412e-17
Cw73 m16d p 8.3542e-16
Cw74 m16d vcn 3.3237e-16
Cw75 m16d vcp 2.98437e-15
Cw76 m16d vdd 4.09179e-15
Cw77 m16d vss 7.91787e-15
Cw78 m16d z 7.89e-18
Cw79 m17d md 3.01251e-15
Cw80 m17d n 5.3108e-16
Cw81 m17d net_0_28_75_m3 4.0036e-16
Cw82 m17d net_11_35_0_m4 1.1037e-16
Cw83 m17d net_19_94_0_m2 2.2781e-16
Cw84 m17d p 2.8077e-16
Cw85 m17d vcn 7.6707e-16
Cw86 m17d vcp 3.09905e-15
Cw87 m17d vdd 3.45345e-15
Cw88 m17d vss 9.22269e-15
Cw89 m17d z 2.43569e-15
Cw90 md n 1.0045e-16
Cw91 md net_0_28_75_m3 1.12712e-15
Cw92 md net_11_35_0_m4 4.5963e-16
Cw93 md net_19_94_0_m2 5.1771e-16
Cw94 md p 2.836e-16
Cw95 md vcn 3.24593e-15
Cw96 md vcp 1.84518e-15
Cw97 md vdd 1.26595e-14
Cw98 md vss 1.1319e-15
Cw99 md z 4.0434e-16
Cw100 n net_0_28_75_m3 1.0776e-16
Cw101 n net_11_35_0_m4 8.043e-17
Cw102 n net_19_94_0_m2 3.933e-17
Cw103 n od 6.796e-17
Cw104 n p 4.93387e-15
Cw105 n vcn 7.5082e-16
Cw106 n vcp 5.5443e-16
Cw107 n vdd 2.01073e-15
Cw108 n vref 8.51e-18
Cw109 n vss 2.55491e-14
Cw110 n x 1.1122e-16
Cw111 n z 1.48869e-15
Cw112 net_0_28_75_m3 net_11_35_0_m4 6.611e-17
Cw113 net_0_28_75_m3 net_19_94_0_m2 4.504e-17
Cw114 net_0_28_75_m3 od 7.356e-17
Cw115 net_0_28_75_m3 p 1.2463e-16
Cw116 net_0_28_75_m3 vcn 5.1597e-16
Cw117 net_0_28_75_m3 vcp 6.2785e-16
Cw118 net_0_28_75_m3 vdd 7.65e-16
Cw119 net_0_28_75_m3 vss 2.66287e-15
Cw120 net_0_28_75_m3 x 7.234e-17
Cw121 net_0_28_75_m3 z 4.4113e-16
Cw122 net_11_35_0_m4 p 5.856e-17
Cw123 net_11_35_0_m4 vcn 8.3188e-16
Cw124 net_11_35_0_m4 vcp 6.573e-17
Cw125 net_11_35_0_m4 vdd 2.0445e-16
Cw126 net_11_35_0_m4 vss 9.0555e-16
Cw127 net_11_35_0_m4 z 3.2149e-16
Cw128 net_19_94_0_m2 p 2.6484e-16
Cw129 net_19_94_0_m2 vcn 2.2667e-16
Cw130 net_19_94_0_m2 vcp 4.204e-17
Cw131 net_19_94_0_m2 vdd 5.0042e-16
Cw132 net_19_94_0_m2 vss 2.10033e-15
Cw133 net_19_94_0_m2 z 3.356e-17
Cw134 od p 2.8e-18
Cw135 od tail 2.1626e-15
Cw136 od vcn 2.13e-17
Cw137 od vcp 1.2205e-16
Cw138 od vdd 2.67185e-15
Cw139 od vref 1.0986e-16
Cw140 od vss 1.70263e-15
Cw141 od x 2.37399e-15
Cw142 od z 1.57699e-15
Cw143 p vcn 5.18253e-15
Cw144 p vcp 3.6196e-16
Cw145 p vdd 1.67966e-15
Cw146 p vss 2.52335e-14
Cw147 p z 4.9022e-16
Cw148 tail vref 8.9601e-16
Cw149 tail vss 6.21297e-15
Cw150 tail x 2.09702e-15
Cw151 tail z 1.04402e-15
Cw152 vcn vcp 1.66225e-15
Cw153 vcn vdd 3.46309e-15
Cw154 vcn vss 1.16269e-14
Cw155 vcn x 9.88e-17
Cw156 vcn z 3.97532e-15
Cw157 vcp vdd 2.2788e-15
Cw158 vcp vss 4.8297e-15
Cw159 vcp x 2.1758e-16
Cw160 vcp z 1.69226e-15
Cw161 vdd vss 8.59995e-14
Cw162 vdd x 1.61347e-15
Cw163 vdd z 4.774e-17
Cw164 vref vss 1.24909e-15
Cw165 vref x 9.1645e-16
Cw166 vref z 5.7361e-16
Cw167 vss x 1.23125e-15
Cw168 vss z 3.79507e-15
Cw169 x z 1.0377e-15
Rfloat0 net_0_28_75_m3 0 1e15
Rfloat1 net_11_35_0_m4 0 1e15
Rfloat2 net_19_94_0_m2 0 1e15
.ends cccdta
