# A pfet group in the outer p-tap ring alone, which it cannot be
# Two pfet groups in one n-well and ring, and an nfet group in the outer ring alone
routing = 0.0

[[group]]
name = "load"
kind = "pfet"
ring = "outer"
w = 2.0
l = 1
fingers = 2
rows = ["AB"]
devices = { A = "M24", B = "M25" }

[[group]]
name = "source"
kind = "pfet"
ring = "vdd"
w = 3.0
l = 2
fingers = 1
rows = ["A"]
devices = { A = "M13" }

[[group]]
name = "pair"
kind = "nfet"
ring = "outer"
w = 2.0
l = 0.5
fingers = 2
rows = ["AB"]
devices = { A = "M22", B = "M23" }
