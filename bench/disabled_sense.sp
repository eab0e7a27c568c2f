* Bohlin disabled with sense current flowing: the inputs stay at or below vdd

.include enable_parts.spice
xsources vdd vrefin ibias bench_sources
vsense sense 0 5

* en held low; 20 uA common mode, then 20 uA differential each way
vdd vdd 0 pwl(0 0 10u {vdd})
vdrive drive 0 0
ip sense inp pwl(0 0 20n 20u 20u 20u 20.02u 30u 30u 30u 30.02u 10u)
in sense inn pwl(0 0 20n 20u 20u 20u 20.02u 10u 30u 10u 30.02u 30u)
.tran 10n 40u

.control
set num_threads=1
save inp inn vdd
run

* highest input pin against vdd in each state once settled
foreach window 15u 25u 35u
  let from = $window
  let to = $window + 5u
  meas tran p_high max v(inp) from=$window to=$&to
  meas tran n_high max v(inn) from=$window to=$&to
  meas tran rail min v(vdd) from=$window to=$&to
  let input_below_vdd_v = rail - max(p_high, n_high)
  print input_below_vdd_v
end
.endc

.end
