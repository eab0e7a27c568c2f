* Loop differencer block testbench

.param vzhold=1.1

* Power the cell and bias it from 10 uA
vdd vdd 0 {vdd}
vcell vdd vddcell 0
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* Feed p like a sense input and leave n open, as in the filter
vsense sense 0 5
isp sense sp dc 0 ac 1 pulse(20u -20u 1u 20n 20n 2u 10u)
rsp sense sp 1meg
csp sense sp 1p
vpin sp p 0

* Hold z and read Iz out of the pin
vz z 0 {vzhold}
xdut p n z vbn vbnc vbp vbpc vcg2 vddcell 0 differencer_loop

.control
set num_threads=1

* find the operating point by Newton iteration and stepping, which take each source at its DC
* value; with the configuration's transient operating point this bench reads a collapsed gain
optran 1 1 1 100n 50u 0
set noaskquit

* Take the operating point at zero source current
op
let iz0 = 1e6 * i(vz)
let pin = 1e6 * i(vpin)
let isupply = 1e6 * i(vcell)
let vp = v(p)
let vn = v(n)
let vmirror = v(xdut.mirror)
echo iz0_ua = $&iz0
echo pin_ua = $&pin
echo supply_ua = $&isupply
echo vp = $&vp
echo vn = $&vn
echo vmirror = $&vmirror

* Sweep p from -20 to +25 uA and check the local gain at every step
dc isp -20u 25u 1u
let ipin = i(vpin)
let iz = i(vz)
let last = length(iz) - 1
let alpha_p = (iz[last] - iz[0]) / (ipin[last] - ipin[0])
let slope = deriv(iz) / deriv(ipin)
let slope_min = minimum(slope)
let slope_max = maximum(slope)
let error_ua = 1e6 * (iz - (iz[0] + alpha_p * (ipin - ipin[0])))
let linearity_ua = maximum(abs(error_ua))
let rin_p = (v(p)[last] - v(p)[0]) / (ipin[last] - ipin[0])
let rin_low = (v(p)[1] - v(p)[0]) / (ipin[1] - ipin[0])
let vp_low = v(p)[0]
echo alpha_p = $&alpha_p
echo slope_min = $&slope_min
echo slope_max = $&slope_max
echo linearity_ua = $&linearity_ua
echo rin_p = $&rin_p
echo rin_at_minus20 = $&rin_low
echo vp_at_minus20 = $&vp_low
if ( slope_min < 0.99 | slope_max > 1.01 )
  echo error: gain collapses inside the input range
end

* Sweep z across its window for the output resistance
dc vz 0.85 1.25 0.4
let rout = 0.4 / (i(vz)[0] - i(vz)[1])
echo rout = $&rout

* Find the p path bandwidth
ac dec 40 100k 1g
let hp_db = db(i(vz))
meas ac f3db_p when hp_db = -3.0103 fall = 1
print f3db_p

* Step p from +20 to -20 uA and back with 20 ns edges
tran 2n 5u
let ipin_step = i(vpin)
let iz_step = i(vz)
meas tran iz_low avg iz_step from = 2.5u to = 3u
meas tran ipin_low avg ipin_step from = 2.5u to = 3u
meas tran iz_high avg iz_step from = 4.5u to = 5u
meas tran ipin_high avg ipin_step from = 4.5u to = 5u
let step_gain = (iz_high - iz_low) / (ipin_high - ipin_low)
echo step_gain = $&step_gain
if ( step_gain < 0.99 | step_gain > 1.01 )
  echo error: step gain off
end

* Print headroom at +-20 uA and both ends of the z window
foreach zlevel 850 1250
  foreach source 20 -20
    alter vz dc = {$zlevel}m
    alter isp dc = {$source}u
    set side = plus
    if ( $source < 0 )
      set side = minus
    end
    op
    foreach dev mp1 mp2 mp3 mp4 mp5 mp6
      let margin = @m.xdut.x{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.x{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
      let current = 1e6 * @m.xdut.x{$dev}.msky130_fd_pr__pfet_g5v0d10v5[id]
      echo "margin_{$dev}_z{$zlevel}_{$side} = $&margin"
      echo "id_{$dev}_z{$zlevel}_{$side}_ua = $&current"
    end
    foreach dev mn1 mn2 mn3 mn4
      let margin = @m.xdut.x{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.x{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
      let current = 1e6 * @m.xdut.x{$dev}.msky130_fd_pr__nfet_g5v0d10v5[id]
      echo "margin_{$dev}_z{$zlevel}_{$side} = $&margin"
      echo "id_{$dev}_z{$zlevel}_{$side}_ua = $&current"
    end
  end
end
.endc
.end
