* Quad and mirrors I-V testbench

.param vref=1.1
.param vxphold=2.1
.param vxnhold=1.1

* Power the cells through ammeters and bias them from 10 uA
vdd vdd 0 {vdd}
vquadsupply vdd vddquad 0
vmirrorsupply vdd vddmirrors 0
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* Drive the reference gate, and z through its source resistance
vrq inm 0 {vref}
vz zsource 0 {vref}
rz zsource inp 10k

xquad inp inm da db vbp vddquad 0 quad
xmirrors da db xp xp xn xp vddmirrors 0 vbnm vbpx vddmirrors 0 mirrors

* Hold the outputs at their filter levels and read each pin's current
vxp xp 0 {vxphold}
vxn xn 0 {vxnhold}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Read the supply currents and nodes at rest
op
let iquad = i(vquadsupply)
let imirrors = i(vmirrorsupply)
let ixp0 = i(vxp)
let ixn0 = i(vxn)
let da_v = v(da)
let db_v = v(db)
let sa_v = v(xquad.sa)
let sb_v = v(xquad.sb)
print iquad imirrors ixp0 ixn0 da_v db_v sa_v sb_v

* Sweep the transfer over +-0.4 V
dc vz 0.7 1.5 0.005
let v = v(inp) - v(inm)
let ixp = i(vxp)
let ixn = i(vxn)
let gmp = deriv(ixp)
let gmn = deriv(ixn)
wrdata quad_iv_sweep.txt v ixp ixn gmp gmn
meas dc gm0 find gmp at=1.1
meas dc gmn0 find gmn at=1.1
if ( gm0 <= 0 )
  echo "error: xp does not rise with inp"
end
let gmlimit = 0.9 * gm0
meas dc vlow when gmp=gmlimit rise=1
meas dc vhigh when gmp=gmlimit fall=last
let vlowrel = vlow - 1.1
let vhighrel = vhigh - 1.1
meas dc xp_m04 find ixp at=0.705
meas dc xp_p04 find ixp at=1.495
meas dc xp_m02 find ixp at=0.9
meas dc xp_p02 find ixp at=1.3
meas dc xp_m024 find ixp at=0.86
meas dc xp_p024 find ixp at=1.34
meas dc xp_0 find ixp at=1.1
let comp02 = (xp_p02 - xp_m02) / (0.4 * gm0)
let comp024 = (xp_p024 - xp_m024) / (0.48 * gm0)
let comp04 = (xp_p04 - xp_m04) / (0.79 * gm0)
print gm0 gmn0 xp_0 vlowrel vhighrel comp02 comp024 comp04

* Fit a cubic over +-swing from the odd terms of a symmetric sweep
dc vz 0.9 1.3 0.005
let v = v(inp) - v(inm)
let ixp = i(vxp)
let s2 = mean(v^2)
let s4 = mean(v^4)
let s6 = mean(v^6)
let a1 = mean(ixp * v)
let a3 = mean(ixp * v^3)
let det = s4^2 - s2 * s6
let gmfit = (s4 * a3 - s6 * a1) / det
let g3fit = (s2 * a3 - s4 * a1) / det
let hd3_02 = 20 * log10(g3fit * 0.04 / (4 * gmfit))
let hd3_024 = 20 * log10(g3fit * 0.0576 / (4 * gmfit))
print gmfit g3fit hd3_02 hd3_024

.endc
.end
