* Quad and mirrors AC testbench

.param vref=1.1
.param vxphold=2.1
.param vxnhold=1.1

* Power the cells and bias them from 10 uA
vdd vdd 0 {vdd}
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* Drive the reference gate, and z through its source resistance
vrq inm 0 {vref}
vz zsource 0 {vref} ac 1
rz zsource inp 10k

xquad inp inm da db vbp vdd 0 quad
xmirrors da db xp xp xn xp vdd 0 vbnm vbpx vdd 0 mirrors

* Hold the outputs at their filter levels and read each pin's current
vxp xp 0 {vxphold} ac 0
vxn xn 0 {vxnhold} ac 0

.control
set num_threads=1

* Measure the transfer from v to xp and xn
ac dec 40 1k 1g
let v = v(inp) - v(inm)
let gmp = i(vxp) / v
let gmn = i(vxn) / v
let gmpmag = mag(gmp)
let gmnmag = mag(gmn)
let gmpphase = 180 / pi * cph(gmp)
let gmnphase = 180 / pi * cph(gmn)
meas ac gmdc find gmpmag at=1k
meas ac gmndc find gmnmag at=1k
meas ac phdc find gmpphase at=1k
meas ac phndc find gmnphase at=1k
let gmpole_level = gmdc / sqrt(2)
let gmnpole_level = gmndc / sqrt(2)
meas ac fpole when gmpmag=gmpole_level fall=1
meas ac fnpole when gmnmag=gmnpole_level fall=1
meas ac ph2m find gmpphase at=2meg
meas ac phn2m find gmnphase at=2meg
let excess_xp = ph2m - phdc
let excess_xn = phn2m - phndc
if ( phdc > 90 )
  echo "error: xp is not in phase with v"
end
if ( abs(phndc) < 90 )
  echo "error: xn is not in antiphase with v"
end
print gmdc gmndc fpole fnpole excess_xp excess_xn

* Read one nfet copy and one pfet flip copy at zero input
op
let idn = @m.xmirrors.xmsa.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid_n = @m.xmirrors.xmsa.msky130_fd_pr__nfet_g5v0d10v5[gm] / idn
let vdsat_n = @m.xmirrors.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let idp = abs(@m.xmirrors.xmpxb.msky130_fd_pr__pfet_g5v0d10v5[id])
let gmid_p = @m.xmirrors.xmpxb.msky130_fd_pr__pfet_g5v0d10v5[gm] / idp
let vdsat_p = abs(@m.xmirrors.xmpxb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let idn_ua = 1e6 * idn
let idp_ua = 1e6 * idp
print idn_ua gmid_n vdsat_n idp_ua gmid_p vdsat_p

* Drive each output in turn for its resistance
alter vz ac = 0
alter vxp ac = 1
ac dec 10 100 10meg
let routxp = 1 / mag(i(vxp))
meas ac rxp find routxp at=1k
print rxp
if ( rxp < 20meg )
  echo "warning: xp output resistance below 20 MOhm"
end

alter vxp ac = 0
alter vxn ac = 1
ac dec 10 100 10meg
let routxn = 1 / mag(i(vxn))
meas ac rxn find routxn at=1k
print rxn
if ( rxn < 20meg )
  echo "warning: xn output resistance below 20 MOhm"
end
.endc
.end
