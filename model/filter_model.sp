* Bohlin model: the filter on two model CDTAs

.include $ROOT/bench/parts.spice
.include cdta_cards.spice
.include model_filter.spice

xdut inp inn iout vret vrefin ibias en ready vdd 0 bohlin_model

* en tied high, ready read by a logic input
ren vdd en 10k
xready ready logic_input

* sense-FET models on both inputs
vsense sense 0 5
xsensep sense inp sense_impedance
xsensen sense inn sense_impedance

* ammeter at the pin, then the load
vmeas iout load 0
xload load vret output_load

xsources vdd vrefin ibias bench_sources
vdd vdd 0 {vdd}

* 20 uA on each input, the AC drive, and 20 uA peak differential for THD
ip sense inp dc 20u ac 0.5 sin(20u 10u 100k)
in sense inn dc 20u ac 0.5 180 sin(20u -10u 100k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas)
ac dec 40 1k 100meg
wrdata filter_model.txt i(vmeas)
tran 10n 60u
linearize i(vmeas)
wrdata filter_model_tran.txt i(vmeas)
.endc

.end
