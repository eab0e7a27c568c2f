title = "No reason"
ports = ["a", "vss"]

[[nfet]]
name = "MN"
d = "a"
g = "a"
s = "vss"
b = "vss"
w = 3
l = 0.5
