* CCCDTA netlist under the review of the tuning-range change (tuning attempt T2)
* Written by designs/cccdta/make_netlist.py from the device table of that attempt; do not edit
.subckt cccdta p n z x vref ib1 ib2 vdd vss
* M4: p node source, 1.5 IB1
XM4_0 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
XM4_1 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
XM4_2 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
XM4_3 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
XM4_4 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
XM4_5 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
* M3: p common gate
XM3_0 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM3_1 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM3_2 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM3_3 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM3_4 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM3_5 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM3_6 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM3_7 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
* M6: p common gate
XM6_0 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM6_1 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM6_2 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM6_3 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM6_4 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM6_5 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM6_6 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM6_7 fp vss p p sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
* M1: n node source, 1.5 IB1
XM1_0 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
XM1_1 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
XM1_2 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
XM1_3 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
XM1_4 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
XM1_5 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=0.739833 as=0.739833 pd=4.92167 ps=4.92167
* M2: n common gate
XM2_0 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM2_1 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM2_2 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM2_3 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM2_4 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM2_5 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM2_6 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM2_7 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
* M5: n common gate
XM5_0 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM5_1 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM5_2 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM5_3 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM5_4 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM5_5 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM5_6 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM5_7 fn vss n n sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
* M14: p folding sink, 2.5 IB1
XM14_0 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM14_1 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM14_2 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM14_3 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM14_4 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM14_5 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM14_6 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM14_7 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM14_8 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM14_9 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
* M15: n folding sink, 2.5 IB1
XM15_0 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM15_1 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM15_2 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM15_3 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM15_4 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM15_5 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM15_6 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM15_7 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM15_8 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
XM15_9 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.7625 as=0.7625 pd=5.305 ps=5.305
* M12: p folded cascode into z
XM12_0 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_1 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_2 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_3 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_4 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_5 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_6 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_7 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_8 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_9 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_10 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_11 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_12 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM12_13 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
* M11: n folded cascode into the mirror
XM11_0 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_1 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_2 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_3 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_4 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_5 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_6 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_7 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_8 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_9 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_10 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_11 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_12 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
XM11_13 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.744643 as=0.744643 pd=5.29786 ps=5.29786
* M16: n mirror diode
XM16_0 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM16_1 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM16_2 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM16_3 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM16_4 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM16_5 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM16_6 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM16_7 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
* M26: n mirror diode cascode
XM26_0 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM26_1 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM26_2 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM26_3 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM26_4 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM26_5 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM26_6 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM26_7 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
* M17: n mirror output
XM17_0 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM17_1 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM17_2 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM17_3 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM17_4 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM17_5 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM17_6 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
XM17_7 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=8.375 l=1.2 ad=1.30336 as=1.30336 pd=8.68625 ps=8.68625
* M20: n mirror output cascode into z
XM20_0 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM20_1 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM20_2 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM20_3 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM20_4 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM20_5 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM20_6 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM20_7 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
* M7: IB1 diode
XM7_0 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.85625 as=0.85625 pd=5.3425 ps=5.3425
XM7_1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.85625 as=0.85625 pd=5.3425 ps=5.3425
XM7_2 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.85625 as=0.85625 pd=5.3425 ps=5.3425
XM7_3 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=0.85625 as=0.85625 pd=5.3425 ps=5.3425
* M9: IB1 copy into the PMOS diode, IB1/4
XM9_0 gpb ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=1.325 as=1.325 pd=5.53 ps=5.53
* M10: PMOS bias diode, IB1/4
XM10_0 gpb gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=1.219 as=1.219 pd=5.13 ps=5.13
* M27: source of the NMOS cascode bias, IB1/4
XM27_0 vcn gpb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2.83 ad=1.219 as=1.219 pd=5.13 ps=5.13
* M28: NMOS cascode bias diode
XM28_0 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=2 ad=0.1643 as=0.1643 pd=1.15 ps=1.15
* M30: sink of the PMOS cascode bias, IB1/4
XM30_0 vcp ib1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.9 ad=1.325 as=1.325 pd=5.53 ps=5.53
* M29: PMOS cascode bias diode
XM29_0 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.3445 as=0.3445 pd=1.83 ps=1.83
* M22: pair, gate on z
XM22_0 od z tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.025 as=2.025 pd=10.405 ps=10.405
XM22_1 od z tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.025 as=2.025 pd=10.405 ps=10.405
* M23: pair, gate on vref
XM23_0 x vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.025 as=2.025 pd=10.405 ps=10.405
XM23_1 x vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.025 as=2.025 pd=10.405 ps=10.405
* M24: load mirror diode
XM24_0 od od vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.81 as=0.81 pd=4.405 ps=4.405
XM24_1 od od vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.81 as=0.81 pd=4.405 ps=4.405
* M25: load mirror output on x
XM25_0 x od vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.81 as=0.81 pd=4.405 ps=4.405
XM25_1 x od vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.81 as=0.81 pd=4.405 ps=4.405
* M32: IB2 diode
XM32_0 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.7125 as=1.7125 pd=10.3425 ps=10.3425
XM32_1 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.7125 as=1.7125 pd=10.3425 ps=10.3425
XM32_2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.7125 as=1.7125 pd=10.3425 ps=10.3425
XM32_3 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.7125 as=1.7125 pd=10.3425 ps=10.3425
* M31: tail, IB2
XM31_0 tail ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.7125 as=1.7125 pd=10.3425 ps=10.3425
XM31_1 tail ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.7125 as=1.7125 pd=10.3425 ps=10.3425
XM31_2 tail ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.7125 as=1.7125 pd=10.3425 ps=10.3425
XM31_3 tail ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.7125 as=1.7125 pd=10.3425 ps=10.3425
* M8 is not used: the IB1 diode needs no cascode, because its errors cancel at z
* M13 is not used: no source at z, because the mirror output balances the p cascode
* M18 is not used: no sink at z, for the same reason
* M19 is not used: no sink cascode at z
* M21 is not used: no source cascode at z
.ends cccdta
