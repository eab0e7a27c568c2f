* Bohlin supply path: ripple of each node per volt of vdd at 1 and 2 MHz

.include ../harness.spice

vdd vdd 0 dc {vdd} ac 1
ip sense inp dc 20u
in sense inn dc 20u

.control
set num_threads=1

* check that the operating point is enabled
op
let ready_v = v(ready)
let ready_min = 0.5*v(vdd)
if ( ready_v < ready_min )
  echo "supply_path: ready is low at the operating point"
  quit 1
end

* sweep the band of the inductor ripple, zero input
ac lin 11 1meg 2meg

* print the output, then each node in mV per volt of vdd
let m = 1e6*mag(i(vmeas))
let at1 = m[0]
let at2 = m[10]
echo "node iout_ua_per_v $&at1 $&at2"
foreach node vrefin vret
  let m = 1e3*mag(v($node))
  let at1 = m[0]
  let at2 = m[10]
  echo "node $node $&at1 $&at2"
end
foreach node vrq z1 z2 xp1 vbp vbpc vbpm vbpx vcg vcg2 vbpcf vbn vbnc vbnm vbncf xcdta2.xdifferencer.vbpl xcdta2.xmirrors.pxb xcdta1.xmirrors.pxa xcdta2.xmirrors.pxa xfollowerb.tail xfollowerb.fold1 xfollowerb.fold2 xfollowerb.top2 xenable.replica
  let m = 1e3*mag(v(xdut.$node))
  let at1 = m[0]
  let at2 = m[10]
  echo "node $node $&at1 $&at2"
end
let m = 1e6*mag(i(vmeas))
let supply_path_2mhz_ua_per_v = m[10]
print supply_path_2mhz_ua_per_v
.endc

.end
