* Bohlin bench parts

* sense-FET output impedance, from the 5 V sense supply to an input pin
.subckt sense_impedance supply pin
rsense supply pin 1meg
csense supply pin 1p
.ends sense_impedance

* output load from the ammeter to vret
.subckt output_load node vret
xrload node vret vret sky130_fd_pr__res_high_po w=1.41 l=20.5
xcload node vret sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mf=1
.ends output_load

* reference and bias sources with their impedances
.subckt bench_sources vdd vrefin ibias
vref reference 0 1.1
rref reference vrefin 10k
ibias vdd ibias 10u
rbias vdd ibias 10meg
.ends bench_sources

* logic input that reads ready
.subckt logic_input pin
xcin pin 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1
.ends logic_input
