Follower loop gain and output impedance
.include parts.spice

* feed supply, reference and bias
vsup vdd 0 {vdd}
xsources vdd vrefin vbn bench_sources
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* load follower A with the output load, drawn from a node that stands in for the xp2 mirror
xa vrefin inma vret vbn vbnc vbp vbpc vbpc vdd 0 follower
lbreaka vret inma 1g
cbreaka inma stima 1
vstima stima 0 dc 0 ac 0
xload iout vret output_load
.param iload=0
iload iout 0 {iload}
rmirror iout 0 20meg
cmirror iout 0 200f

* load follower B with the quad reference gates, drawn as one 1 pF MIM (two quads measure 0.93 to 1.0 pF)
xb vrefin inmb vrq vbn vbnc vbp vbpc vbpc vdd 0 follower
lbreakb vrq inmb 1g
cbreakb inmb stimb 1
vstimb stimb 0 dc 0 ac 0
xgates vrq 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1

.control
set num_threads=1

* solve each operating point by Newton iteration and stepping before any transient, since a
* transient from rest cannot settle the loop's 1 GH inductor and 1 F capacitor; reset restores
* the configuration's transient, so it is set again after every reset
optran 1 1 1 100n 50u 0

* read vret idle, with 20 uA drawn and with 20 uA pushed
op
let vret_now = v(vret)
set vret_idle = $&vret_now
alterparam iload=20u
reset
optran 1 1 1 100n 50u 0
op
let vret_now = v(vret)
set vret_sink = $&vret_now
alterparam iload=-20u
reset
optran 1 1 1 100n 50u 0
op
let vret_now = v(vret)
set vret_source = $&vret_now
let shift_draw = 1000 * ($vret_idle - $vret_sink)
let shift_push = 1000 * ($vret_source - $vret_idle)
let zout = ($vret_source - $vret_sink) / 40u
echo "vret_v = $vret_idle"
echo "shift_draw_mv = $&shift_draw"
echo "shift_push_mv = $&shift_push"
echo "zout_ohm = $&zout"

* measure each loop at each load sign, one stimulus at a time
* A failed meas keeps its old value, so each one starts from a sentinel.
foreach load 20u -20u
  alterparam iload=$load
  reset
  optran 1 1 1 100n 50u 0
  alter vstima acmag=1
  alter vstimb acmag=0
  ac dec 40 10 2g
  let ugb_a = -1e30
  let phase_at_ugb_a = -1e30
  let gain_a = -v(vret) / v(inma)
  let db_a = db(gain_a)
  let phase_a = 180 / pi * cph(gain_a)
  meas ac ugb_a when db_a=0 fall=1
  meas ac phase_at_ugb_a find phase_a when db_a=0 fall=1
  meas ac dc_gain_a_db find db_a at=100
  let pm = 180 + phase_at_ugb_a
  let mhz = ugb_a / 1e6
  echo "instance A, load $load"
  echo "pm_deg = $&pm"
  echo "ugb_mhz = $&mhz"

  alter vstima acmag=0
  alter vstimb acmag=1
  ac dec 40 10 2g
  let ugb_b = -1e30
  let phase_at_ugb_b = -1e30
  let gain_b = -v(vrq) / v(inmb)
  let db_b = db(gain_b)
  let phase_b = 180 / pi * cph(gain_b)
  meas ac ugb_b when db_b=0 fall=1
  meas ac phase_at_ugb_b find phase_b when db_b=0 fall=1
  meas ac dc_gain_b_db find db_b at=100
  let pm = 180 + phase_at_ugb_b
  let mhz = ugb_b / 1e6
  echo "instance B, load $load"
  echo "pm_deg = $&pm"
  echo "ugb_mhz = $&mhz"
end
.endc
.end
