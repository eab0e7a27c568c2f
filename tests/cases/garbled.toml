title = "Garbled"
ports = ["a", "vss"
[[nfet]
name = MN
