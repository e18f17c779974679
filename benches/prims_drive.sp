* Drive of every sweep transistor against the kit's own devices of the same size
* Each figure is the drain current of the drawn cell over that of separate kit
* instances, one per finger, at |Vgs| = |Vds| = vdd.

vsupply vdd 0 {vdd}

* nfet cells: source and body at ground, gate and drain at the supply
vc1 dc1 0 {vdd}
xc1 dc1 vdd 0 0 nfet_w420_l150_f1_ring
vk1 dk1 0 {vdd}
xk1_1 dk1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vc2 dc2 0 {vdd}
xc2 dc2 vdd 0 0 nfet_w420_l150_f2_ring
vk2 dk2 0 {vdd}
xk2_1 dk2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xk2_2 dk2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vc3 dc3 0 {vdd}
xc3 dc3 vdd 0 0 nfet_w420_l150_f8_ring
vk3 dk3 0 {vdd}
xk3_1 dk3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xk3_2 dk3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xk3_3 dk3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xk3_4 dk3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xk3_5 dk3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xk3_6 dk3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xk3_7 dk3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xk3_8 dk3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vc4 dc4 0 {vdd}
xc4 dc4 vdd 0 0 nfet_w5000_l150_f1_ring
vk4 dk4 0 {vdd}
xk4_1 dk4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.15
vc5 dc5 0 {vdd}
xc5 dc5 vdd 0 0 nfet_w420_l2000_f1_ring
vk5 dk5 0 {vdd}
xk5_1 dk5 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.0

* pfet cells: source and body at the supply, gate and drain at ground, ring at ground
vc6 dc6 0 0
xc6 dc6 0 vdd vdd 0 pfet_w420_l150_f1_ring
vk6 dk6 0 0
xk6_1 dk6 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
vc7 dc7 0 0
xc7 dc7 0 vdd vdd 0 pfet_w420_l150_f2_ring
vk7 dk7 0 0
xk7_1 dk7 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xk7_2 dk7 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
vc8 dc8 0 0
xc8 dc8 0 vdd vdd 0 pfet_w420_l150_f8_ring
vk8 dk8 0 0
xk8_1 dk8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xk8_2 dk8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xk8_3 dk8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xk8_4 dk8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xk8_5 dk8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xk8_6 dk8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xk8_7 dk8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xk8_8 dk8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
vc9 dc9 0 0
xc9 dc9 0 vdd vdd 0 pfet_w5000_l150_f1_ring
vk9 dk9 0 0
xk9_1 dk9 0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15
vc10 dc10 0 0
xc10 dc10 0 vdd vdd 0 pfet_w420_l2000_f1_ring
vk10 dk10 0 0
xk10_1 dk10 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.0

.control
op
let nfet_w420_l150_f1_ring = vc1#branch / vk1#branch
print nfet_w420_l150_f1_ring
let nfet_w420_l150_f2_ring = vc2#branch / vk2#branch
print nfet_w420_l150_f2_ring
let nfet_w420_l150_f8_ring = vc3#branch / vk3#branch
print nfet_w420_l150_f8_ring
let nfet_w5000_l150_f1_ring = vc4#branch / vk4#branch
print nfet_w5000_l150_f1_ring
let nfet_w420_l2000_f1_ring = vc5#branch / vk5#branch
print nfet_w420_l2000_f1_ring
let pfet_w420_l150_f1_ring = vc6#branch / vk6#branch
print pfet_w420_l150_f1_ring
let pfet_w420_l150_f2_ring = vc7#branch / vk7#branch
print pfet_w420_l150_f2_ring
let pfet_w420_l150_f8_ring = vc8#branch / vk8#branch
print pfet_w420_l150_f8_ring
let pfet_w5000_l150_f1_ring = vc9#branch / vk9#branch
print pfet_w5000_l150_f1_ring
let pfet_w420_l2000_f1_ring = vc10#branch / vk10#branch
print pfet_w420_l2000_f1_ring
.endc
.end
