* Bohlin supply rejection: output per volt of vdd at 1 and 2 MHz

.include harness.spice

vdd vdd 0 dc {vdd} ac 1
ip sense inp dc 20u
in sense inn dc 20u

.control
set num_threads=1
save i(vmeas) ready vdd

* check that the operating point is enabled, since a blanked output reads as perfect rejection
op
let ready_v = v(ready)
let ready_min = 0.5*v(vdd)
if ( ready_v < ready_min )
  echo "psr: ready is low at the operating point"
  quit 1
end
print ready_v

* sweep the band of the inductor ripple, zero input
ac lin 11 1meg 2meg
let iout_ua = 1e6*mag(i(vmeas))
meas ac psr_1mhz_ua_per_v find iout_ua at=1meg
meas ac psr_2mhz_ua_per_v find iout_ua at=2meg

* stop on a failed measure rather than print an old value
if ( psr_1mhz_ua_per_v < 0 | psr_2mhz_ua_per_v < 0 )
  echo "psr: a measure failed"
  quit 1
end
print psr_1mhz_ua_per_v psr_2mhz_ua_per_v
.endc

.end
