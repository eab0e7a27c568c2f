include = "signoff/case.limits.toml"

[[bench]]
name = "ac"
deck = "bench/ac.sp"

[[spec]]
name = "offset_gain"
figure = "offset.gain"
min = 0.9
max = 1.1
samples = 3
corners = ["tt"]
reason = "it guards the samples"
about = "each offset sample's gain"
