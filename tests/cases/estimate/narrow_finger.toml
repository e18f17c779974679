# A finger just under the nfet_01v8 minimum width of 0.42 um
routing = 0.25

[[group]]
name = "sinks"
kind = "nfet"
w = 0.415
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
