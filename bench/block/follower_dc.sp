Follower headroom, transconductance and input range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=3.3
.include ../../build/netlist/bias.spice
.include ../../build/netlist/follower.spice
.include ../parts.spice

* feed supply and bias
vsup vdd 0 {vdd}
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbnc vbp vbpc vbnm vbpm vcg vdd 0 bias

* close follower A on the output load and its drawn current
.param vr=1.1 iload=0
vref reference 0 {vr}
rref reference vrefin 10k
xa vrefin vret vret vbn vbnc vbp vbpc vdd 0 follower
xload iout vret output_load
iload iout 0 {iload}
rmirror iout 0 20meg

* hold an open-loop copy at 1.1 V out, for Gm and the current limits
.param vdiff=0
vcm cm 0 1.1
vdiff inpg cm {vdiff}
vhold hold 0 1.1
vamm hold outg 0
xg inpg cm outg vbn vbnc vbp vbpc vdd 0 follower

* close follower B with no load, for the input range
vsweep refb 0 1.1
rrefb refb vinb 10k
xb vinb vrq vrq vbn vbnc vbp vbpc vdd 0 follower

.control
set num_threads=1

* A failed meas keeps its old value, so each one starts from a sentinel.
let missing = -1e30
let gm_centre = missing
let iout_max = missing
let iout_min = missing
let range_low = missing
let range_high = missing

* print Vds - Vdsat of every device of A at the window edges and both load signs
foreach level 0.9 1.1 1.3
  foreach load 20u -20u
    alterparam vr=$level
    alterparam iload=$load
    reset
    op
    echo "headroom vref=$level load=$load vret=$&v(vret)"
    let mp0 = abs(@m.xa.xmp0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.xmp0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let mp1 = abs(@m.xa.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let mp2 = abs(@m.xa.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let mn1 = abs(@m.xa.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let mn2 = abs(@m.xa.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let mn3 = abs(@m.xa.xmn3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.xmn3.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let mn4 = abs(@m.xa.xmn4.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.xmn4.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let mp3 = abs(@m.xa.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let mp4 = abs(@m.xa.xmp4.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.xmp4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let mp5 = abs(@m.xa.xmp5.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.xmp5.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let mp6 = abs(@m.xa.xmp6.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.xmp6.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    echo "  margin_v " mp0=$&mp0 mp1=$&mp1 mp2=$&mp2 mn1=$&mn1 mn2=$&mn2 mn3=$&mn3 mn4=$&mn4 mp3=$&mp3 mp4=$&mp4 mp5=$&mp5 mp6=$&mp6
  end
end

* read the supply current of one instance at rest
alterparam vr=1.1
alterparam iload=0
reset
op
let tail = abs(@m.xa.xmp0.msky130_fd_pr__pfet_g5v0d10v5[id])
let legs = abs(@m.xa.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xa.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id])
let tail_ua = tail * 1e6
let supply_ua = (tail + legs) * 1e6
echo "tail_ua = $&tail_ua"
echo "supply_ua = $&supply_ua"

* sweep the open-loop copy for Gm and the current limits
dc vdiff -0.2 0.2 1m
let iout = -i(vamm)
let gm_curve = deriv(iout)
meas dc gm_centre find gm_curve at=0
meas dc iout_max max iout
meas dc iout_min min iout
let gm_us = gm_centre * 1e6
let source_ua = iout_max * 1e6
let sink_ua = -iout_min * 1e6
echo "gm_us = $&gm_us"
echo "source_limit_ua = $&source_ua"
echo "sink_limit_ua = $&sink_ua"
let failed = 0
foreach name gm_centre iout_max iout_min
  let probe = $name
  if probe < -1e29
    echo "measure $name found nothing"
    let failed = failed + 1
  end
end
echo "failed_measures = $&failed"

* find where B follows its reference within 10 mV
dc vsweep 0 3 5m
let error = abs(v(vrq) - v(vinb))
meas dc range_low when error=10m fall=1
meas dc range_high when error=10m rise=last
echo "input_low_v = $&range_low"
echo "input_high_v = $&range_high"

let failed = 0
foreach name range_low range_high
  let probe = $name
  if probe < -1e29
    echo "measure $name found nothing"
    let failed = failed + 1
  end
end
echo "failed_measures = $&failed"
.endc
.end
