* Bohlin datasheet THD: output at 100 kHz against input amplitude

.include ../harness.spice

* supply ramp; the sine starts once the filter has settled
.param amp_ua=20
vdd vdd 0 pwl(0 0 10u {vdd})
ip sense inp sin(20u {amp_ua*0.5e-6} 100k 20u)
in sense inn sin(20u {-amp_ua*0.5e-6} 100k 20u)

.tran 5n 70u 29.9u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas)

* last four periods of 100 kHz at each peak differential amplitude (uA)
foreach amp 2 5 10 20 30 40
  alterparam amp_ua=$amp
  reset
  run
  let iout_ua = 1e6*i(vmeas)
  wrdata distortion_{$amp}ua.txt iout_ua
  meas tran swing_ua pp iout_ua
  echo "amp_ua = $amp"
  print swing_ua
end
.endc

.end
