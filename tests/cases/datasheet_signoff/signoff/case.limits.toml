# A small specification for the datasheet table's tests.

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 125

[[spec]]
name = "f3db"
figure = "ac.f3db_mhz"
min = 1.4
max = 2.8
unit = "MHz"
about = "-3 dB frequency"

[[spec]]
name = "follower_pm"
figure = "follower.pm_deg"
min = 55
unit = "deg"
about = "phase margin of the follower"

[[spec]]
name = "offset_sigma"
figure = "offset.ios_ua"
max = 0.4
unit = "uA"
samples = 3
statistic = "sigma"
corners = ["tt"]
reason = "at typical"
about = "offset sigma"

[[spec]]
name = "model_f3db"
figure = "model.f3db_err_pct"
max = 5
unit = "%"
about = "the model's f3db against the transistors'"

[[spec]]
name = "thd_stretch"
figure = "thd.thd_db"
min = -150
max = -50
unit = "dB"
stretch = true
about = "stretch: THD"
