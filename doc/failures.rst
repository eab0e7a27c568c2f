Design failures
===============

Each failure met while the first cut was built, with its cause and its fix.

Mirror bottoms starved of headroom
----------------------------------

The first mirrors ran their bottom devices at 2.5 times the unit density, and were left with
0.03 V (nfet) and -0.03 V (pfet) over Vdsat at the current peak. The cascode lines vbnc and
vbpc leave room only for unit-density bottoms. The bottoms were moved to unit density.

Body effect on the pfet cascodes
--------------------------------

With the pfet cascodes' wells at vdd the flip bottoms kept only 0.10 V at ss_cold, because the
bias cell's vbpc diode has no body effect. Each pfet cascode now sits in its own well tied to
its source, which raised the bottoms to 0.20 V.

Quad gm too high at L = 6
-------------------------

At L = 6 um the quad gave 108 uS. It was moved to L = 7 um in the same model bin, which gives
99 uS at tt.

Follower phase margin
---------------------

With 2 um cascodes and mirror devices and 3.5 pF of compensation the follower had 58 to 60
degrees at 22 MHz, because the 230 fF of gate capacitance put the second poles at 100 to
170 MHz. Halving L at the same W/L raised the margin to 67 degrees with no loss of headroom.

Follower B load underestimated
------------------------------

Follower B was first compensated for 400 fF on vrq, but the two quads present 0.93 to 1.0 pF.
The follower bench now loads B with 1 pF and the compensation capacitor was reduced from 2.74
to 2.45 pF, so that B stays above 20 MHz at ff_hot.

Measures lost in ngspice
------------------------

Measures written as ``.meas tran NAME param=...`` beside a ``.control`` section printed their
value and then ``failed`` (ngspice could not insert the number back into the deck). Every
transient bench now measures and computes in its control section.

DC gain read at twice the step
------------------------------

The first dcgain bench swept one source that adds to inp and takes from inn, so a 10 uA sweep
was a 20 uA differential change and the bench printed a gain of 2. The sweep is now 5 uA each
way for 10 uA differential.
