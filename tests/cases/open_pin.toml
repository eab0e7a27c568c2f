title = "Open pin"
ports = ["a", "vss"]

[[nfet]]
name = "MN"
d = "a"
g = "a"
s = "vss"
w = 3
l = 0.5
why = "its bulk is left out"
