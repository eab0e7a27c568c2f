* Bohlin model: transistor filter response

.include $ROOT/bench/harness.spice

vdd vdd 0 {vdd}
ip sense inp dc 20u ac 0.5
in sense inn dc 20u ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas)
ac dec 40 1k 100meg
wrdata filter_transistors.txt i(vmeas)
.endc

.end
