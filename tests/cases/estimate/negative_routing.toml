# Routing just below zero
routing = -0.01

[[group]]
name = "sinks"
kind = "nfet"
w = 4.0
l = 2.0
fingers = 2
rows = ["ABBA", "BAAB"]
devices = { A = "M14", B = "M15" }

[[group]]
name = "tail"
kind = "pfet"
w = 2.5
l = 1
fingers = 4
rows = ["A"]
dummies = 2
devices = { A = "M24" }
