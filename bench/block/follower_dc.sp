Follower headroom, transconductance and input range
.include ../parts.spice

* feed supply and bias
vsup vdd 0 {vdd}
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* close follower A on the output load and its drawn current
.param vr=1.1 iload=0
vref reference 0 {vr}
rref reference vrefin 10k
xa vrefin vret vret vbn vbnc vbp vbpc vbpc vdd 0 follower
xload iout vret output_load
iload iout 0 {iload}
rmirror iout 0 20meg

* hold an open-loop copy at 1.1 V out, for Gm and the current limits
.param vdiff=0
vcm cm 0 1.1
vdiff inpg cm {vdiff}
vhold hold 0 1.1
vamm hold outg 0
xg inpg cm outg vbn vbnc vbp vbpc vbpc vdd 0 follower

* close follower B with no load, for the input range
vsweep refb 0 1.1
rrefb refb vinb 10k
xb vinb vrq vrq vbn vbnc vbp vbpc vbpc vdd 0 follower

.control
set num_threads=1

* print Vds - Vdsat of every device of A at the window edges and both load signs
foreach level 900 1100 1300
  foreach load 20 -20
    alterparam vr = {$level}m
    alterparam iload = {$load}u
    set side = plus
    if ( $load < 0 )
      set side = minus
    end
    reset
    op
    let vret_level = v(vret)
    echo "vret_{$level}_{$side} = $&vret_level"
    foreach dev mp0 mp1 mp2 mp3 mp4 mp5 mp6
      let margin = abs(@m.xa.x{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
      echo "margin_{$dev}_{$level}_{$side} = $&margin"
    end
    foreach dev mn1 mn2 mn3 mn4
      let margin = abs(@m.xa.x{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.x{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
      echo "margin_{$dev}_{$level}_{$side} = $&margin"
    end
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

* find where B follows its reference within 10 mV
dc vsweep 0 3 5m
let error = abs(v(vrq) - v(vinb))
meas dc range_low when error=10m fall=1
meas dc range_high when error=10m rise=last
echo "input_low_v = $&range_low"
echo "input_high_v = $&range_high"
.endc
.end
