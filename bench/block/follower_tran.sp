Follower start-up, load steps and slew
.include ../parts.spice

* ramp the supply and step the reference
vsup vdd 0 pwl(0 0 10u {vdd})
ibias vdd vbn 10u
rbias vdd vbn 10meg
vref reference 0 pwl(0 1.1 28u 1.1 28.02u 0.9 30u 0.9 30.001u 1.3 33u 1.3 33.001u 0.9 36u 0.9 36.02u 1.1)
rref reference vrefin 10k
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* load follower A with the output load and step its current
xa vrefin vret vret vbn vbnc vbp vbpc vbpc vdd 0 follower
xload iout vret output_load
iload iout 0 pwl(0 0 20u 0 20.02u 40u 23u 40u 23.02u -40u 26u -40u 26.02u 0)
rmirror iout 0 20meg
cmirror iout 0 200f

* load follower B with the quad reference gates, drawn as one 1 pF MIM (two quads measure 0.93 to 1.0 pF)
xb vrefin vrq vrq vbn vbnc vbp vbpc vbpc vdd 0 follower
xgates vrq 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1

.control
set num_threads=1
save v(vdd) v(vret) v(vrq) v(vrefin) v(iout) i(vsup)
tran 2n 40u 0 2n

* time each output to within 10 mV of the reference
let err_a = abs(v(vret) - 1.1)
let err_b = abs(v(vrq) - 1.1)
meas tran startup_a when err_a=10m fall=last from=1u to=19u
meas tran startup_b when err_b=10m fall=last from=1u to=19u
let startup_a_us = startup_a * 1e6
let startup_b_us = startup_b * 1e6
echo "startup_a_us = $&startup_a_us"
echo "startup_b_us = $&startup_b_us"

* average the bench supply current after start-up
meas tran idd_avg avg i(vsup) from=15u to=19u
let idd_ua = -idd_avg * 1e6
echo "idd_bench_ua = $&idd_ua"

* measure vret on 40 uA load edges, and vrq crosstalk
meas tran vret_rest avg v(vret) from=18u to=19.9u
meas tran vret_min min v(vret) from=20u to=22.9u
meas tran vret_max max v(vret) from=23u to=25.9u
meas tran vret_sink avg v(vret) from=22u to=22.9u
meas tran vret_source avg v(vret) from=25u to=25.9u
meas tran vrq_min min v(vrq) from=20u to=27.9u
meas tran vrq_max max v(vrq) from=20u to=27.9u
let dip_mv = 1000 * (vret_rest - vret_min)
let bump_mv = 1000 * (vret_max - vret_rest)
let shift_sink_mv = 1000 * (vret_rest - vret_sink)
let shift_source_mv = 1000 * (vret_source - vret_rest)
let vrq_pp_mv = 1000 * (vrq_max - vrq_min)
echo "step_dip_mv = $&dip_mv"
echo "step_bump_mv = $&bump_mv"
echo "shift_40ua_sink_mv = $&shift_sink_mv"
echo "shift_40ua_source_mv = $&shift_source_mv"
echo "vrq_crosstalk_pp_mv = $&vrq_pp_mv"

* time 20 to 80 % of each 0.4 V reference step
meas tran up_a trig v(vret) val=0.98 rise=1 from=30u targ v(vret) val=1.22 rise=1 from=30u
meas tran down_a trig v(vret) val=1.22 fall=1 from=33u targ v(vret) val=0.98 fall=1 from=33u
meas tran up_b trig v(vrq) val=0.98 rise=1 from=30u targ v(vrq) val=1.22 rise=1 from=30u
meas tran down_b trig v(vrq) val=1.22 fall=1 from=33u targ v(vrq) val=0.98 fall=1 from=33u
let slew_up_a = 0.24 / up_a / 1e6
let slew_down_a = 0.24 / down_a / 1e6
let slew_up_b = 0.24 / up_b / 1e6
let slew_down_b = 0.24 / down_b / 1e6
echo "slew_up_a_v_per_us = $&slew_up_a"
echo "slew_down_a_v_per_us = $&slew_down_a"
echo "slew_up_b_v_per_us = $&slew_up_b"
echo "slew_down_b_v_per_us = $&slew_down_b"

* check settling after the last step
meas tran vret_end avg v(vret) from=39u to=40u
meas tran vrq_end avg v(vrq) from=39u to=40u
echo "vret_end_v = $&vret_end"
echo "vrq_end_v = $&vrq_end"
.endc
.end
