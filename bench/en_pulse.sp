* Bohlin through short drops of en with the supply up

.include enable_parts.spice
xsources vdd vrefin ibias bench_sources
vsense sense 0 5

* en rises at 2 us, drops for 20 ns at 30 us and for 2 us at 50 us, 5 ns edges
.param idiff=0
vdd vdd 0 {vdd}
vdrive drive 0 pwl(0 0 2u 0 2.005u {vdd} 30u {vdd} 30.005u 0 30.025u 0 30.03u {vdd}
+ 50u {vdd} 50.005u 0 52.005u 0 52.01u {vdd})
ip sense inp pwl(0 0 20n {20u+idiff/2})
in sense inn pwl(0 0 20n {20u-idiff/2})

.tran 10n 80u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas) ready vdd

foreach difference 0 10u 20u
  alterparam idiff=$difference
  reset
  run

  * waveform for the ready-high error, read by ready_valid.py
  let io = 1e6*i(vmeas)
  wrdata ready_{$difference}.txt io ready vdd
end
.endc

.end
