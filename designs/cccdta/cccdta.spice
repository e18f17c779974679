* CCCDTA, netlist of record
* Written by designs/cccdta/make_netlist.py from its device table; do not edit
.subckt cccdta p n z x vref ib1 ib2 vdd vss
* M4: p node source, 1.5 IB1
XM4_0 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
XM4_1 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
XM4_2 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
XM4_3 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
XM4_4 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
XM4_5 p gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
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
XM1_0 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
XM1_1 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
XM1_2 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
XM1_3 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
XM1_4 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
XM1_5 n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.579 as=0.579 pd=3.92167 ps=3.92167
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
XM14_0 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM14_1 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM14_2 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM14_3 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM14_4 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM14_5 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM14_6 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM14_7 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM14_8 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM14_9 fp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
* M15: n folding sink, 2.5 IB1
XM15_0 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM15_1 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM15_2 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM15_3 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM15_4 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM15_5 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM15_6 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM15_7 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM15_8 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
XM15_9 fn ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.5795 as=0.5795 pd=4.105 ps=4.105
* M12: p folded cascode into z
XM12_0 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM12_1 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM12_2 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM12_3 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM12_4 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM12_5 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM12_6 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM12_7 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
* M11: n folded cascode into the mirror
XM11_0 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM11_1 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM11_2 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM11_3 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM11_4 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM11_5 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM11_6 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
XM11_7 md vcn fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.778125 as=0.778125 pd=5.31125 ps=5.31125
* M16: n mirror diode
XM16_0 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM16_1 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM16_2 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM16_3 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM16_4 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM16_5 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM16_6 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM16_7 m16d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
* M26: n mirror diode cascode
XM26_0 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
XM26_1 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
XM26_2 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
XM26_3 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
XM26_4 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
XM26_5 md vcp m16d m16d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
* M17: n mirror output
XM17_0 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM17_1 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM17_2 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM17_3 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM17_4 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM17_5 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM17_6 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
XM17_7 m17d md vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1.4 ad=0.887063 as=0.887063 pd=6.01125 ps=6.01125
* M20: n mirror output cascode into z
XM20_0 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
XM20_1 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
XM20_2 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
XM20_3 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
XM20_4 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
XM20_5 z vcp m17d m17d sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.804167 as=0.804167 pd=5.32167 ps=5.32167
* M7: IB1 diode
XM7_0 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.65075 as=0.65075 pd=4.1425 ps=4.1425
XM7_1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.65075 as=0.65075 pd=4.1425 ps=4.1425
XM7_2 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.65075 as=0.65075 pd=4.1425 ps=4.1425
XM7_3 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.65075 as=0.65075 pd=4.1425 ps=4.1425
* M9: IB1 copy into the PMOS diode, IB1/2
XM9_0 gpb ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.7695 as=0.7695 pd=4.205 ps=4.205
XM9_1 gpb ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.7695 as=0.7695 pd=4.205 ps=4.205
* M10: PMOS bias diode, IB1/2
XM10_0 gpb gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.729 as=0.729 pd=4.005 ps=4.005
XM10_1 gpb gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.729 as=0.729 pd=4.005 ps=4.005
* M27: source of the NMOS cascode bias, IB1/2
XM27_0 vcn gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.729 as=0.729 pd=4.005 ps=4.005
XM27_1 vcn gpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2.75 ad=0.729 as=0.729 pd=4.005 ps=4.005
* M28: NMOS cascode bias diode
XM28_0 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.265 as=0.265 pd=1.53 ps=1.53
* M30: sink of the PMOS cascode bias, IB1/2
XM30_0 vcp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.7695 as=0.7695 pd=4.205 ps=4.205
XM30_1 vcp ib1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2.9 ad=0.7695 as=0.7695 pd=4.205 ps=4.205
* M29: PMOS cascode bias diode
XM29_0 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=1 ad=0.689 as=0.689 pd=3.13 ps=3.13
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
XM32_0 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.025 as=2.025 pd=10.405 ps=10.405
XM32_1 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.025 as=2.025 pd=10.405 ps=10.405
* M31: tail, IB2
XM31_0 tail ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.025 as=2.025 pd=10.405 ps=10.405
XM31_1 tail ib2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.025 as=2.025 pd=10.405 ps=10.405
* M8 is not used: the IB1 diode needs no cascode, because its errors cancel at z
* M13 is not used: no source at z, because the mirror output balances the p cascode
* M18 is not used: no sink at z, for the same reason
* M19 is not used: no sink cascode at z
* M21 is not used: no source cascode at z
.ends cccdta
