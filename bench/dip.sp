* Bohlin through supply dips with en tied high

.include harness.spice

* supply up in 1 us, down to 2.3 V for 30 ns at 30 us and to 2.5 V for 10 us at 50 us, 10 ns edges
.param idiff=0
vdd vdd 0 pwl(0 0 1u {vdd} 30u {vdd} 30.01u 2.3 30.04u 2.3 30.05u {vdd}
+ 50u {vdd} 50.01u 2.5 60.01u 2.5 60.02u {vdd})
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
