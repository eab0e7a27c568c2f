* Quad and mirrors I-V testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply=3.3
.param vref=1.1
.param vxphold=1.7
.param vxnhold=1.1

.include ../../build/netlist/bias.spice
.include ../../build/netlist/quad.spice
.include ../../build/netlist/mirrors.spice

* supplies and bias
vdd vdd 0 {vsupply}
vquadsupply vdd vddquad 0
vmirrorsupply vdd vddmirrors 0
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbnc vbp vbpc vbnm vbpm vcg vdd 0 bias

* reference gate and z node through its source resistance
vrq inm 0 {vref}
vz zsource 0 {vref}
rz zsource inp 10k

xquad inp inm da db vbp vddquad 0 quad
xmirrors da db xp xn vbnm vbpm vddmirrors 0 mirrors

* outputs held at their filter levels, current read out of each pin
vxp xp 0 {vxphold}
vxn xn 0 {vxnhold}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let failed = 0
let vref = 1.1
let swing = 0.2
let level = vref - swing
set vzlow = $&level
let level = vref + swing
set vzhigh = $&level
let level = vref - swing
set vxplow = $&level
let level = vref + swing
set vxphigh = $&level
set vxnlow = 0.85
set vxphold = 1.75
set vref = $&vref
set worst = 10

* supply current at rest
op
let iquad = i(vquadsupply)
let imirrors = i(vmirrorsupply)
let ixp0 = i(vxp)
let ixn0 = i(vxn)
print iquad imirrors ixp0 ixn0 v(da) v(db) v(xquad.sa) v(xquad.sb)

* transfer over +-0.4 V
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
  let failed = failed + 1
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
print gm0 gmn0 vlowrel vhighrel comp02 comp024 comp04

* cubic fit over +-swing, odd terms of a symmetric sweep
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

* headroom at full swing: z low and high, xn down to 0.85 V, xp at the CDTA1 and CDTA2 levels
foreach state 1 2 3 4
  if ( $state = 1 )
    alter vz dc = $vzlow
    alter vxn dc = $vxnlow
    alter vxp dc = $vxphold
  end
  if ( $state = 2 )
    alter vz dc = $vzhigh
    alter vxn dc = $vzhigh
    alter vxp dc = $vxphold
  end
  if ( $state = 3 )
    alter vz dc = $vzlow
    alter vxn dc = $vref
    alter vxp dc = $vxplow
  end
  if ( $state = 4 )
    alter vz dc = $vzhigh
    alter vxp dc = $vxphigh
  end
  op
  echo "state $state: inp $&v(inp) xn $&v(xn) xp $&v(xp) da $&v(da) db $&v(db) ixp $&i(vxp) ixn $&i(vxn)"
  let margin = @m.xquad.xmta.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xquad.xmta.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mta $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xquad.xmtb.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xquad.xmtb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mtb $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xquad.xmoa.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xquad.xmoa.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state moa $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xquad.xmia.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xquad.xmia.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mia $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xquad.xmob.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xquad.xmob.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mob $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xquad.xmib.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xquad.xmib.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mib $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmda.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmda.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state mda $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmdac.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmdac.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state mdac $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmdb.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmdb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state mdb $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmdbc.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmdbc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state mdbc $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state msa $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmsac.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmsac.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state msac $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmfb.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmfb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state mfb $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmfbc.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmfbc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state mfbc $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmsb.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmsb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state msb $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmsbc.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmsbc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state msbc $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmfa.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmfa.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state mfa $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmfac.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmirrors.xmfac.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "margin $state mfac $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmpfb.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmirrors.xmpfb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mpfb $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmpfbc.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmirrors.xmpfbc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mpfbc $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmpxb.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmirrors.xmpxb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mpxb $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmpxbc.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmirrors.xmpxbc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mpxbc $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmpfa.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmirrors.xmpfa.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mpfa $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmpfac.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmirrors.xmpfac.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mpfac $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmpxa.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmirrors.xmpxa.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mpxa $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
  let margin = @m.xmirrors.xmpxac.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmirrors.xmpxac.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  echo "margin $state mpxac $&margin"
  if ( margin < $worst )
    set worst = $&margin
  end
end
echo "worst margin $worst"
if ( $worst < 0.1 )
  echo "warning: a device is within 100 mV of saturation"
end
if ( failed > 0 )
  echo "quad_iv: FAIL"
else
  echo "quad_iv: done"
end
.endc

.end
