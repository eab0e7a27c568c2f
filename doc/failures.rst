Design failures
===============

Each failure met while the first cut was built, with its cause and its fix. Every figure here is
from the schematic, in the bench or block bench that the note names, as the circuit stood then.

Mirror bottoms starved of headroom
----------------------------------

The first mirrors ran their bottom devices at 2.5 times the unit density, and were left with
0.03 V (nfet) and -0.03 V (pfet) over Vdsat at the current peak (headroom states of
``bench/block/quad_iv.sp``). The cascode lines vbnc and
vbpc leave room only for unit-density bottoms. The bottoms were moved to unit density.

Body effect on the pfet cascodes
--------------------------------

With the pfet cascodes' wells at vdd the flip bottoms kept only 0.10 V at ss_cold, because the
bias cell's vbpc diode has no body effect. Each pfet cascode now sits in its own well tied to
its source, which raised the bottoms to 0.20 V (same bench).

Quad gm too high at L = 6
-------------------------

At L = 6 um the quad gave 108 uS (``bench/block/quad_iv.sp``). It was moved to L = 7 um in the same model bin, which gives
99 uS at tt.

Follower phase margin
---------------------

With 2 um cascodes and mirror devices and 3.5 pF of compensation the follower had 58 to 60
degrees at 22 MHz (``follower`` bench), because the 230 fF of gate capacitance put the second
poles at 100 to 170 MHz. Halving L at the same W/L raised the margin to 67 degrees with no loss
of headroom.

Follower B load underestimated
------------------------------

Follower B was first compensated for 400 fF on vrq, but the two quads present an estimated 0.93
to 1.0 pF of gate capacitance. The follower bench now loads B with 1 pF and the compensation
capacitor was reduced from 2.74 to 2.45 pF, so that B stays above 20 MHz at ff_hot.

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

Offset above its limit
----------------------

The first cut gave 0.73 uA sigma against the specification's 0.4 uA (``offset`` bench, 40 seeds
at tt). Its mirror copies ran near gm/Id 9, where a threshold error moves the current most, and
contributed about 0.42 uA per CDTA. A first move to gm/Id 4.5 on the nfet copies (W = 20,
L = 7) left the xp2 sink 0.14 V short of saturation at ff_hot with iout at 0.9 V (headroom states
of ``bench/block/quad_iv.sp``). The copies were
then set to gm/Id 5.2 at tt (W = 24, L = 6) with wide cascodes, and the pfet flip pairs to gm/Id 2
(W = 12, L = 6), on new cascode lines vbnm and vbpm. The row now gives 0.395 uA.

Corner frequency raised by the slower mirrors
---------------------------------------------

The strong-inversion mirrors moved their poles from 30 to 54 MHz down to 15 to 24 MHz, so the
loop's excess phase raised f3db by 6 to 8% (2.15 to 2.35 MHz, ``ac`` bench) and the peaking to 1.1 dB at
ff_hot. The MIM units were enlarged from 55 to 57 um square, which centres f3db again at 1.98
to 2.17 MHz with 0.44 to 0.94 dB of peaking. This costs about 0.6 dB of THD (-49.5 dB at tt),
because the loop gain at 100 kHz falls with C2, so the stretch row of -50 dB is now missed at
every corner.
