dip_valid, attempt 3: the pfet cascode line tied to vdd
=======================================================

Circuit: as attempt 2, with a 3 pF pfet gate (W = 100, L = 10) from vbpm to vdd, so that the
xp copy's pfet cascodes follow the supply step instead of squeezing their bottoms.

Run: ``signoff sim`` of ``bench/dip.sp`` at tt, ss_cold and ff_hot on a scratch netlist
(schematic), 0, 10 and 20 uA of differential input.

Result: ``dip_valid`` 8.0 to 21.6 uA at tt, 5.6 to 17.7 at ss_cold and 19.6 to 32.4 at
ff_hot, worse than without the gate, which was not kept.

Analysis: the output current is the bench load's 2 pF charging as iout moves against vret. A
1 V supply edge in 10 ns moves iout by about 12 mV against vret within its first nanosecond
(the flip diodes' gate node lags vdd by up to 58 mV and the cascode line by 0.3 V), about
5 uA in the load's capacitor, before any detector can see the dip. A faster supply detector
would catch only the return edge. Meeting 1 uA would need the output stage's supply coupling
cut by about ten times.
