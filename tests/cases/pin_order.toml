title = "Pin order"
ports = ["drain_n", "gate_p", "top", "vss"]

[[nfet]]
name = "MN"
d = "drain_n"
g = "gate_n"
s = "source_n"
b = "body_n"
w = 3
l = 0.5
why = "test device"

[[pfet]]
name = "MP"
d = "drain_p"
g = "gate_p"
s = "source_p"
b = "body_p"
w = 4
l = 1
why = "test device"

[[mim]]
name = "C1"
top = "top"
bottom = "bottom"
w = 5
l = 5
why = "test capacitor"

[[wire]]
net = "drain_n"
ff = 7
why = "test load"
