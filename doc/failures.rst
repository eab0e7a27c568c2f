Design failures
===============

Each failure met while the design was built, with its cause and its fix. Every figure here is
from the bench or block bench that the note names, as the circuit stood then, on the schematic
unless the note says that the core was extracted.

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

Offset without margin for a redrawn layout
------------------------------------------

The first cut's 0.395 uA on the locked 40 seeds was 0.358 uA over 400 seeds at tt, and 0.451 uA on
40 seeds at ss_cold, where the nfet mirror bottoms' gm/Id rises from 5.3 to 6.6. A drawn core
redraws every seed, so the row had no margin. Three mirror sizings were tried (``offset`` bench
through ``signoff sim``, schematic):

.. list-table::
   :header-rows: 1

   * - attempt
     - nfet bottoms
     - pfet flip bottoms
     - sigma at tt, 40 seeds (uA)
     - sigma at ss_cold, 40 seeds (uA)
     - result
   * - 1
     - W = 34, L = 8.5
     - W = 17, L = 8.5
     - 0.293
     - 0.331
     - peaking 1.2 to 2.9 dB at C1/C2 = 1/2, and still 0.74 dB at ff_hot with the ratio at 3/8
   * - 2
     - W = 30, L = 7.5
     - W = 15, L = 7.5
     - 0.325
     - 0.369
     - response shape held, but too little margin at ss_cold
   * - 3
     - W = 34, L = 8.5
     - W = 15, L = 7.5
     - 0.310
     - 0.351
     - kept until the extracted core, see below

The nfet bottoms carry most of the variance, so they were doubled in area at the same W/L (same
Vdsat and headroom) and the slower mirror poles were taken up in the capacitor ratio.

Extremes row missed on the first extracted draw
-----------------------------------------------

With attempt 3 drawn and extracted, the fresh 40-seed draw gave 0.349 uA at tt and 0.404 uA at
ss_cold (``signoff run signoff/bohlin.toml``), which failed the project's ``offset_sigma_extremes``
row, which then took 40 seeds. Over 200 seeds the same netlist gave 0.285 uA at tt and 0.327 uA at
ss_cold, so the draw was about two standard errors high rather than a change in the design. The
pfet flip bottoms were then doubled too (W = 17, L = 8.5). Over 200 seeds of the extracted core
this gave 0.293 uA at tt and 0.333 uA at ss_cold, no change that 200 seeds can resolve. The
extremes row now takes 200 seeds at each extreme, so that it reads the spread itself rather than
one 40-seed draw of it.

Response shape with the ratio at 1/2
------------------------------------

With C1/C2 exactly 1/2 the mirrors' excess phase (9 to 13 degrees at 2 MHz in the first cut, 15 to
23 degrees with the larger mirrors) raised Q, so the filter peaked 0.44 to 0.94 dB and overshot a
full-scale step by 8.5% at tt (``ac`` and ``step`` benches). The ratio was pre-distorted in whole
units of one size. On the schematic 4/13 with 25 um units met the peaking and overshoot rows, but
the extracted core lifted f3db by about 2% and the ff_hot overshoot to 6.5%, and the larger pfet
bottoms added another degree. The ratio now is 2/7 with 35 um units, which gives 4.9% overshoot
and 0.05 dB of peaking at ff_hot on the extracted core.

THD at the hot crossings
------------------------

With the ratio at 4/13 the thd bench gave -44.0 dB on the schematic at slow, 125 C, 3.0 V with high passives, less
than 5 dB inside the specification's -40 dB, because the lower ratio lowers the loop gain at
100 kHz and gm falls when hot. A sweep of the quad's ratio n from 3 to 6 (quad and filter benches,
same tail current) gave gm of 116 / 99 / 86 / 76 uS and THD at that crossing of -48.0 / -44.0 /
-40.7 / -38.1 dB. The quad now has n = 3 (outer W = 60, inner W = 20), which holds gm near 102 uS
and gives -48 dB at the worst crossing.

CDTA1's xp source cascode out of saturation
-------------------------------------------

The mirrors' headroom table assumed that xp1 sits at 1.75 V. In the filter it sits at 1.94 V at
tt, 2.08 V at ss_cold and 1.82 V at slow, hot and 3.0 V (operating point of the whole filter,
schematic), because CDTA2's common-gate input keeps its body at vdd. MPXBC in CDTA1 then has
0.06 V over Vdsat at tt and -0.16 V at ss_cold, and -0.35 V at the slow, hot, 3.0 V crossing,
while MPXB keeps 0.2 V or more. xp1 then comes from MPXB alone, a long device whose output
resistance is still far above CDTA2's 1.5 to 2.4 kOhm input, so no row moves. Two mends were
simulated and not kept. Tying CDTA2's input devices to their own wells lowers xp1 by 0.25 to
0.45 V but leaves CDTA2's input device 0.09 V from triode at ff_hot with z2 at its 1.25 V edge.
Lowering vcg by 0.15 V for both differencers lowers xp1 by 0.13 V, which is not enough at ss_cold.
The mend needs the xp cascode's gate on a line of its own together with a lower CDTA2 input, and
it was left open then, and was mended later (see the xp1 note below).

Longer nfet bottoms short of headroom at ff_hot
-----------------------------------------------

The nfet mirror bottoms at W = 34, L = 8.5 have the same W/L as the first cut's 24/6, but at
ff_hot their Vdsat came out higher, and the headroom states of the ``quad_iv`` block bench left
them 86 to 90 mV over Vdsat, under the 100 mV that every saturated device must keep. The step
under vbnm's diode in the bias cell was raised from 30 to 33 kOhm, which moved about 25 mV from
the cascodes to the bottoms: the bottoms now keep 107 mV at ff_hot and the xn sink cascode
128 mV.

The model's f3db low by 2.4 to 3.9%
-----------------------------------

The first form of the model had one pole, wg fitted to the phase of z to xp and z to xn from 0.5
to 1.5 times f3db, no pin capacitance and an ideal reference. Its f3db was 2.8 / 2.4 / 3.9% low
at tt / ss_cold / ff_hot (``signoff sim signoff/bohlin.toml model`` on the working tree before
commit 51f28fe, extracted core), inside the 5% of ``model_f3db`` but
low at every corner, and the one-pole magnitude at f3db was 3.3 / 2.0 / 5.9% below the mirrors'.
The mirrors' phase grows almost in proportion to frequency up to 4 MHz, as two cascaded mirror
poles give, so the second attempt took two equal poles, which left 0.5 to 1.1% of magnitude
error, and added the pins' capacitances (0.62 pF on z from the quad's gates and the differencer,
0.05 pF on each output). The model then read 3.5 / 3.0 / 3.9% low, since the added capacitance
slowed it. The transistor filter with an ideal source on vrq (a scratch deck run through
``signoff sim`` on the same tree, extracted core) gave 1.895 MHz at tt against 1.942 MHz with
follower B, which showed the missing term: the quad's gates tie 0.41 pF of z to
vrq, and follower B's output impedance moves vrq with the z signals. The third form splits the
gate capacitance between ground and the reference, keeps the bias cell and followers on
transistors in the model filter, and adds the differencer's pole. It reads 0.81 / 0.58 / 1.14% low
(``signoff run signoff/bohlin.toml`` of commit 0c09b89).

The model's false operating point
---------------------------------

With the followers on transistors, the model filter's DC solution went through gmin stepping and
landed with z1 1.2 V below vrq, where gm Vz - g3 Vz^3 folds back to zero, and the transient then
stopped with a time step too small. The cubic now takes Vz bounded softly at 0.6 of its fold, so
the output current rises with Vz everywhere and the operating point is unique.

xp1 above the reach of its source cascode
-----------------------------------------

With CDTA2's input pfets in wells at vdd, xp1 sat at 1.67 to 2.22 V and CDTA1's xp source
cascode MPXBC kept -158 mV over Vdsat at ss_cold and -347 mV at slow, 125 C, 3.0 V (headroom
bench, commit c6e2a2e). Four attempts were run on the headroom bench at the three corners and
nine crossings, on the schematic:

1. The input pfets' wells tied to their sources alone lowered xp1 by about 0.3 V. MPXBC still
   kept -84 mV at slow, 125 C, 3.0 V, and the input pfet MP5 fell to -94 mV at +20 uA at fast,
   125 C, 3.0 V, where z2 reaches 1.32 V.
2. The pfet flip bottoms widened from W = 17 to 25.5 at L = 8.5 lowered their Vdsat by about
   0.15 V, but with vbpm unchanged the room went to the bottoms and the diode-side cascodes fell
   to -96 mV at fast, 125 C, 3.0 V. Widening vbpm's diode from W = 2 to 3 and to 3.5 moved it the
   other way, to 45 and -32 mV in the bottoms at fast, -40 C, 3.6 V.
3. A common-gate line for CDTA2 of its own, a pfet diode referred to vdd, put xp1 at a level
   that tracks the flip stack over every corner. With MPXBC still on vbpm the window for xp1 was
   too narrow at 3.0 V and 125 C: either MPXBC (-85 to -135 mV) or MP5 (23 mV) fell short.
4. MPXBC and its diode-side partner MPFBC on a line of their own (vbpx), set closer to vdd
   because CDTA1's flip bottoms carry no full-scale current at DC, together with the four pfet
   cascodes widened from W = 50 to 100 and the vbnm step raised from 33 to 36 kOhm, left every
   device 111 mV or more at every corner and crossing.

Keeping MPFBC on the same line as MPXBC matters: a copy whose Vds differs from its diode's by
0.1 V moves the output by about 30 nA through the flip pair's 0.3 uS output conductance, which
is most of the 50 nA that row ``offset_nominal`` allows.

Dummies on the nfet cascodes' source columns
--------------------------------------------

The first redraw of the mirrors put a dummy on each end source column of every nfet cascode
island, with its gate on vss so that its gate capacitance stayed off the cascode's source node.
LVS then found 18 nfets against the schematic's 12 (``signoff extract signoff/core.toml mirrors``
on the working tree before commit ebf4af0), because a dummy whose gate is on another net than its
drain and source is kept as a device. The cascodes are now islands of four packed at the diffusion
gap, with a dummy island wholly on vss at each end of the row.

Redrawn core's lag more than 0.5 degrees over the schematic's
--------------------------------------------------------------

The first redraw that passed DRC and LVS kept m1 over the full height of every contact column, as
the kit's generator draws it by default, contacted the diffusion over its full width, and ran the
mirrors' row side tracks at a pitch of 0.9 um. Its lag at 2 MHz was 0.63 degrees over the
schematic's at ff_hot (23.547 against 22.919 degrees, ``signoff sim signoff/core.toml core
--corner ff_hot`` on the working tree before commit ebf4af0, extracted), with 17 fF from the
quad's da to inp and 58 fF of wiring on the mirrors' da. Contacts over the middle half of the
diffusion, m1 only from the end a column leaves by, and a pitch of 1.5 um for the row side tracks
brought it to 0.38 degrees over (23.301 degrees, same bench, commit ebf4af0). Putting the quad's
inp and inm lines between the row and the da and db tracks, so that 8 drain risers cross a gate
line in place of 16 gate risers crossing an output track, raised the lag by another 0.04 degrees
at ff_hot and was not kept.

Contacts at the ends of the redrawn columns
-------------------------------------------

The first quad redraw failed Magic's met1.4 and KLayout's m1.4 and m1.5, because the mcons that
tie the source columns to their rings sat at the ends of 0.23 um m1 strips (``signoff run
signoff/core.toml --only drc`` on the working tree before commit ebf4af0). Every mcon now has an
m1 square of its own. In the mirrors, the 12.75 um flip fingers put the end contact of a column off
the 5 nm grid, Magic reported 12 GDS output problems and the script dropped the GDS. The contact's
position is now snapped to the grid.

The enable's operating point from a 10 us transient
---------------------------------------------------

With the enable leaf in place, ngspice's transient fallback for the operating point (10 us by
default) ended before the timer had run, so ``ready`` was still low or the output still settling
when ``op`` returned. The ``ac`` bench read a DC gain of 0.50 at ff_hot and the operating point of
a scratch deck read 2.28 uA of output at tt (``signoff sim --schematic`` on the working tree
before commit 9305467). ``[spice] init`` of ``signoff/bohlin.toml`` now sets that transient to
50 us.

Trapezoidal ringing after the blanking switches
-----------------------------------------------

When the blanking first released the output, the output current alternated by about 3.8 uA from
one time step to the next and the ringing had not died 17 us later (wake-up scratch deck at tt,
same tree). It is the trapezoidal rule's undamped mode on the output's capacitor loop, excited by
the switches' steps. Every simulation of ``signoff/bohlin.toml`` now uses Gear integration. The
``thd`` bench reads -51.16 / -50.39 / -50.71 dB at tt / ss_cold / ff_hot on commit ee0aedd with
the trapezoidal rule and -51.14 / -50.37 / -50.69 dB with the enable and Gear (commit 549a615,
schematic).

Unblanking onto vbpm
--------------------

A pass switch alone between ``vbpm`` and ``vbpx2`` dumped the charge of CDTA2's xp-half cascode
gates into ``vbpm``, which also biases every xn cascode, and the output was still 16.8 uA off its
settled value 1 us after ``ready`` rose at ff_hot (wake-up scratch deck, same tree). A copy of
vbpm's diode with its own 10 uA feeder now brings ``vbpx2`` down, and the pass only trims the
millivolts between the two diodes. The error 1 us after ``ready`` fell to 0.002 uA.

Releasing the followers' tail and sink lines at good
----------------------------------------------------

Switching the followers' tail and sink lines on at ``good`` pulled ``vbp`` up by 35 mV and ``vbn``
down by 170 mV through the gate charge of the follower devices, the detectors lost their margin,
and ``good`` and ``hold`` oscillated, so ``ready`` never rose (same tree). The detectors now have
hysteresis, and only the followers' cascode lines are switched, whose gates are small and which
draw on ``vbncd`` and ``vbpc`` rather than on the lines the detectors watch.

vret jumping as follower A wakes
--------------------------------

With the followers on the shared lines, their sinks woke before their tails and pulled ``vret``
from its floating level down by up to 0.7 V in 70 ns. The ``iout`` pin follows ``vret`` through
the load, and its capacitance of about 0.1 pF gave 1.0 to 1.4 uA at the pin while ``ready`` was
low, on ``en`` and on the 100 us ramp (same tree). The followers' cascode lines are now held off
until ``good``, ``vret`` and ``vrq`` are precharged to ``vrefin`` through long switches, and the
precharge gate is driven by a weak inverter, whose slow edge couples little charge into ``vret``.
A first precharge of W = 2, L = 0.5 snapped ``vret`` up from 0 V as the 1 us ramp passed 1.5 V and
gave 0.87 uA at the pin, and was lengthened to L = 8.

vbpx2 lagging a fast supply ramp
--------------------------------

On the 1 us ramp the pfet clamp of ``vbpx2`` conducts only from about 1.1 V. Until then
``vbpx2`` lagged ``vdd`` by 0.4 V, then caught up in 50 ns and coupled 0.77 uA into ``iout``
at ss_cold (same tree). ``vbpx2`` is now tied to ``vdd`` by 1.8 pF, which also keeps it steady
when CDTA2's flip node collapses while blanked.

A slow detector and stiff clamps when ibias is lost
---------------------------------------------------

The first bias-good detector compared 2 uA copies and tripped 0.27 us after the loss, by which
time ``vbpm`` had risen and the output had reached -21 uA. Its successor tripped in 90 ns, but the
clamps then switched the xp cascodes off in under a nanosecond and their gate-drain capacitance
put -100 uA spikes into ``iout``, so ``loss_peak`` read 42 to 115 uA (``ibias_loss`` bench, same
tree). The detector now compares 10 and 7.8 uA copies, the clamps are long devices that turn the
xp copy off over tens of nanoseconds, and ``ready`` falls about 40 ns after the blanking. The
peak is now 15.6 to 17.7 uA at the three corners.

Disabled with a differential sense current
------------------------------------------

With 30 uA into ``inp`` and 10 uA into ``inn`` while disabled, ``inp`` rose to 4.1 V at tt, above
vdd, because the n mirror sinks only ``inn``'s current from z1 and the rest had no path
(``disabled_sense`` bench, same tree). A small nfet now sinks z1 while disabled. Enabled, it is
off and leaks tens of picoamperes into z1.

The output's swing when blanking ends
-------------------------------------

With the flip diode's cascode MPFBC on the same blanked gate pin as MPXBC, the flip node
collapsed while the output was blanked, and the output swung by 26 to 36 uA when ``ready`` rose
(a copy of the ``wakeup`` bench that writes its waveforms, commit 549a615, schematic). MPFBC was
given a gate pin of its own, tied to ``vbpm`` in CDTA2, so the flip diode runs while blanked. The
swing fell only to 21 to 30 uA after a loss of ``ibias`` (``ibias_loss`` bench, commit d32dc2d,
schematic), because the copy's own inner nodes pxb and nsa still run to the rails while its
cascodes are off. Row ``loss_peak`` is open until the copy's current is steered into a dump
cascode while blanked rather than cut.

CDTA2's input under the full AC current
---------------------------------------

Biasing CDTA2's common-gate input at 45 uA and more took several tries, each run with the
``headroom`` bench on the schematic at the commits between 8c5f7c5 and 38a3561.

- The bias pair MP1/MP2 at W = 720 gave only 43.3 uA at ff_hot, so it went to 810 (52 uA at tt).
- The n mirror at W = 240 with its 3.3 kOhm resistors left MN2 88 mV at ss_cold. At W = 480 with
  2 kOhm it keeps 163 mV.
- The new bias on the old lines left CDTA1's MPXB with 11 mV at 2 MHz at tt and -23 mV at ff_hot.
- vbpx and vcg2 moved (MP7 W = 3.1, MP8 W = 2.15) without rewiring left CDTA1's MPXBC 99 mV at DC
  and 86 mV at 1 MHz at ss_cold, and CDTA1's MPFAC 57 mV at 1 MHz at fast, 125 C, 3.0 V with high
  passives. CDTA1's whole flip was then put on vbpx.
- With that rewiring (MP7 3.17, MP8 2.14) every DC margin held 102 mV or more, but MPFA kept only
  59 mV at 2 MHz at tt. Widening MP5 to 320 um pulled MP5's own floor to 81 mV at slow, 125 C,
  3.0 V, and MP7 and MP8 were set again at 3.04 and 2.20.

The last of these is the present circuit. Its 1 MHz margins miss at the four hot 3.0 V crossings
and its 2 MHz margins at every corner, all in the mirror stacks at z1 and the quad's tail (see
the design notes' Headroom section).

Recentring vbnm for the z1 swing
--------------------------------

The nfet stacks that sink into z1 run short at the bottom of z1's swing at 1 and 2 MHz, while
their bottoms keep more than they need. A shorter vbnm step (R2 L = 66 rather than 72 um, about
33 kOhm) raised CDTA1's MSBC at 2 MHz at ff_hot from -34 to -20 mV but took CDTA2's MSA to 98 mV
at DC (``headroom`` bench on a scratch copy of the bias netlist, commit b0c14e4, schematic). The
step was left at 36 kOhm. The stack as a whole is short at 2 MHz, so no vbnm can serve both ends.

Supply rejection: mends that were not kept
------------------------------------------

Each figure below is the output per volt of vdd from the ``psr`` bench, or a scratch copy of
``supply_path``, on scratch copies of the netlists during the work between commits 2234ed2 and
f0a8e2f.

- A 200 kOhm filter between the bias cell's vbp diode and the whole line lowered the output only
  from 1.96 to 1.80 uA/V at 2 MHz (tt, schematic). The line's error at these frequencies is set
  by its capacitance to vss against its gates' capacitance to vdd, not by the diode.
- The same gate filter in the sense differencer raised the output to 3.3 uA/V at 2 MHz (tt,
  schematic). Its bias gates, 4800 um2 each, were much of what held vbp on vdd, so the rest of the
  line lost tracking.
- Follower A taking vrq instead of vrefin as its reference lowered the 2 MHz figure by about
  0.2 uA/V, but vret then followed vrq's settling while the output was blanked, and row
  ``ramp_fast_blank`` rose to 0.73 uA at ss_cold (extracted). Follower A stays on vrefin.
- The followers' tail cascodes first took their gate from the followers' own cascode line, which
  the enable holds off until good. The tails then stayed off, vret started from 0 V, and row
  ``wakeup_blank`` rose from 0.19 to 0.44 to 0.48 uA at tt. The cascodes now take the ungated vbpc.
- 5 pF from vbncf to vss gave 4.1 uA/V at ss_cold (schematic), because the enable's weak switch
  could not charge it within the 50 us operating-point transient. 1 pF settles.
- The loop differencer's gate filter at 90 kOhm, with the 52 uA pair's gates, left rows
  ``wakeup_settle`` and ``ramp_fast_settle`` at 0.32 and 0.34 uA at ss_cold (extracted). It is
  30 kOhm.

An operating point with the output blanked
------------------------------------------

Once the replica's gate moved to vret, gmin stepping converged at tt to a state with ``ready``
low and CDTA2's xp copy blanked (vbpx2 at vdd). The ``psr`` bench read 0.39 uA/V from that
blanked output, and the ``dcgain`` bench read an output at zero input of 1.1e6 uA (``signoff sim``
at tt, working tree after commit 2234ed2). Every operating point is now found by a transient from
rest (``optran 0 0 0`` in the configuration), the ``psr`` bench fails when ``ready`` is low at its
operating point, and the two benches that need Newton's DC values (``follower`` and the loop
differencer's block bench) set stepping back in their own control sections.

The offset read inside the release
----------------------------------

With CDTA2's 52 uA bias pair and the 10 pF gate on vbp, the line's 10 uA feeder takes longer to
slew it, and ``ready`` rose 15.8 to 16.9 us after ``en`` instead of 13.0 to 14.0 us. The
``offset`` bench ramped the supply over 10 us and read the zero-input output at 23 to 25 us, so
``ready`` rose inside that window and most samples read the release, near -2.7 uA.
``offset_sigma`` read 1.26 uA at tt and ``offset_sigma_extremes`` 0.63 and 0.90 uA
(``make crossings`` at commit 680b8f7). The bench now ramps the supply over 2 us, reads the output
from 25 us, more than 5 us after ``ready`` at every corner, and withholds the gain of any sample
whose ``ready`` has not risen by 23 us, so that such a sample fails its gain row.

Steering into vret before follower A is up
------------------------------------------

The first steering line turned the dump switch on as soon as ``good`` rose. Follower A was then
still unbiased, so the xp copy's net current charged vret from 1.1 V to 2.9 V within 1 us, the
supply-good replica (whose gate is on vret) read no headroom, and ``ready`` never rose
(``signoff sim`` of the wake-up bench at tt on a scratch netlist of the enable). The dump switch
now waits for ``fed``, about 4 us after ``live``. At ss_cold with 10 uA of input the same loop came
back after a loss of ibias, because follower A's nfet cascode line took more than 5 us to rise
through MPF1 (W 0.42, L 8) and the new 0.5 pF gate on it. MPF1 is now W 1, L 2, and the line is
up about 1 us after ``good``.

Steering switches with pfets in a vdd well
------------------------------------------

The first steering cell passed xpi to xp and to dump through transmission gates whose pfets sat in
a well at vdd. Their junctions coupled supply steps into iout: a 10 ns dip moved the output by
-6.0 uA within 4 ns, against -3.6 uA without the pfets and -2.5 uA on the cell before steering
(``dip`` bench at tt, schematic). With 1 to 2 ns gate edges their charge also gave a 29.7 uA
spike at the release with 10 uA of input (``loss_peak``). The switches are now single nfets, CDTA1
ties xpi to its output, and the release and steer lines have edges of about 10 ns. The run
switch was then halved to one 5 um finger, because its gate sits at vdd and coupled supply ripple
into iout: ``psr_2mhz`` read 1.01 uA/V at ss_cold with two fingers and 0.89 with one (schematic).

A delay that started released
-----------------------------

The release delay's capacitor first sat from ``readyd`` to vss. On a 1 us supply ramp it held
``readyd`` low while vdd rose, so ``release`` followed vdd and passed the xp copy to iout for about
20 ns near 1.1 V of supply: ``ramp_fast_blank`` read 4.8, 6.3 and 2.6 uA at tt, ss_cold and
ff_hot (schematic). The capacitor now sits from ``readyd`` to vdd, so the delay starts blanked.

Blank and loss rows at the fast, cold, 3.6 V crossing
-----------------------------------------------------

``make crossings`` at commit 378ab89 met every row at the three corners, but at fast, -40 C,
3.6 V it read ``wakeup_blank`` 0.58 uA and ``ramp_fast_blank`` 0.66 uA against 0.5, and
``loss_valid`` 2.10 uA against 2 (``doc/crossings.rst``). The blank peaks came 3.3 us before
ready, when the xp copy is first steered into vret and xpi comes off its rail, and its step
coupled into iout through the run switch. The steer line's pull-ups were lengthened from 4 to
10 um, and the peaks fell to 0.33 and 0.40 uA. For the loss, ready fell 35 ns after ibias did,
by which time 20 uA of output had moved 2.1 uA. Halving the bias-good pair's length to 1 um, which
halves the capacitance of its output node, brought ready's fall to 10 to 17 ns but shifted the
pair's ratio so far that bias-good never asserted at ss_cold. The pair stays at L = 2 um, with
the vbp copy widened from 16.5 to 17.3 um, so that biaslow rises once the vbn copy has lost 10%
of its current: ready then falls 28 to 34 ns after the loss, and ``loss_valid`` reads 1.55 uA at
that crossing (``signoff sim bench/crossings.toml ibias_loss`` on the working tree after commit
378ab89, drawn core extracted).

The output through a fast supply dip
------------------------------------

The new ``dip_valid`` row (output within 1 uA of its reference while ready is high, through a
30 ns dip to 2.3 V and a 10 us dip to 2.5 V, 10 ns edges) was missed by three designs, each
recorded in ``doc/records/``: a latched ready with transmission-gate steering, nfet steering
switches alone, and a 3 pF gate from vbpm to vdd. The cause is the output stage's supply
coupling: a 1 V edge in 10 ns moves iout against vret by about 12 mV in its first nanosecond,
about 5 uA in the load's 2 pF, before any detector can see the dip. At the return edge of the
30 ns dip the output also spikes to 65 to 72 uA while ready falls (waveforms of the ``dip`` bench
at tt and at fast, -40 C, 3.6 V, commit e656b97, extracted core). The row stays open.

The mirrors' switches after the pfets went
------------------------------------------

Removing the pfet switches from the redrawn mirrors first shorted xp to dump, because the two
single-finger switch columns, 0.79 um apart, each got a 1.8 um m2 strap at the same height, and
left two li pieces of the gate joins under their minimum area and spacing (``signoff run
signoff/core.toml`` on the working tree before commit 87e610f). xp and dump now end on
their own via pads one track apart, and each gate is joined on a 0.4 um li piece over its finger.

Bias-good inside the mismatch spread
------------------------------------

Under mismatch, 4 of 200 samples at tt never raised ``ready`` on the 100 us supply ramp
(``signoff sim signoff/bohlin.toml ramp_slow_mismatch --corner tt`` on the enable of commit
e0f8c5b, extracted core). Bias-good compared a 10 uA copy of ``vbn`` with a copy of ``vbp`` of
94% of it before good and 82% once good, and the devices of that ratio (the bias cell's MN1 and
MP1, MPA, MPAH and MNA) spread it by 3.0% at one sigma (a scratch DC deck of those devices on the
schematic, 200 seeds at tt). On ``en`` or a fast ramp, ``vbp`` lags behind MP9, good asserts
early and the hysteresis holds it. On a slow ramp the lines track each other, so the settled
ratio decides, and a sample 6% off never became ready.

A threshold further from the settled bias was too slow on ``vbn``, which carries about 2.3 pF of
gates and sags slowly through MN0. With MPA at 12.6 um, ``ready`` fell 52 to 54 ns after a loss
of ``ibias`` and the output had moved 3.5 to 4.4 uA (a scratch copy of the ``ibias_loss`` bench
with 20 uA of input at tt and at fast, -40 C, 3.6 V, drawn core extracted). MNA now copies the
``ibias`` node itself, and ``vbn`` reaches the node through a pass of 14 to 58 kOhm (MNS1B) with
a 3.5 pF MIM on the line, so on a loss the node falls within nanoseconds while ``vbn`` holds. The
figures that follow are from ``signoff sim`` of the ``psr``, ``wakeup`` and ``disabled`` benches
on scratch netlists of the enable after commit e0f8c5b, drawn core extracted. Without the MIM,
``psr_2mhz`` rose from 0.75 to 0.88 uA/V at ss_cold. With it, the line woke more slowly:
``wakeup_time`` read 19.4 us at tt with the weak pass MNS1 at L = 20, and 19.6 us at slow, 125 C,
3.0 V with high passives with MNS1 at L = 8. At L = 5 it reads 15.2 us at tt and at most 18.3 us
at the crossings (commit 6b6209c). MNA on the node also drew 10.4 uA while disabled at tt, until
the drain switch MNAS was added.
