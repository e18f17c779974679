v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 120 -40 140 -40 {}
L 4 120 20 140 20 {}
L 4 -140 40 -120 40 {}
L 4 -80 80 -80 100 {}
L 4 -40 80 -40 100 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=p dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=n dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=z dir=out}
B 5 137.5 17.5 142.5 22.5 {name=x dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=vref dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=ib1 dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=ib2 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {p} -115 -46 0 0 0.2 0.2 {}
T {n} -115 -26 0 0 0.2 0.2 {}
T {z} 115 -46 0 1 0.2 0.2 {}
T {x} 115 14 0 1 0.2 0.2 {}
T {vref} -115 34 0 0 0.2 0.2 {}
T {ib1} -80 62 0 0 0.2 0.2 {hcenter=true}
T {ib2} -40 62 0 0 0.2 0.2 {hcenter=true}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 62 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -52 0 0 0.3 0.3 {hcenter=true}
T {Iz = alpha_p Ip - alpha_n In} 0 -14 0 0 0.15 0.15 {hcenter=true}
T {Ix = gm (Vz - Vref)} 0 6 0 0 0.15 0.15 {hcenter=true}
T {@name} 125 -96 0 0 0.2 0.2 {}
