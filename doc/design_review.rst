Design review
=============

Findings DR1 to DR9 come from the review of the plan before any design work, and DR10 from a
second reading of the plan and the specification, which was then checked here in simulation.
DR11 to DR16 come from a review of the first cut as landed, and DR17 to DR21 from a review of the
plan for the corners, the drawn core and the model. DR22 to DR35 come from a review of the landing
that met the specification, and DR36 to DR40 from a review of the plan for the work after it.
DR41 to DR48 come from a review of the headroom, redrawn core and enable landing, which read the
waveforms around each event, drove the filter at full scale at 1 and 2 MHz and extracted the
wiring's resistance, and DR49 and DR50 from a review of the plan for the ready contract. DR54
comes from a mismatch run of the slow supply ramp.
Each finding names the failing case, how serious it is, the fix taken, and the test or run of
this project that covers it. Where a finding is covered only by a later part, the part is on
``signoff/pending``. Figures in the failing-case column are the review's estimates from the
plan, except where a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - In-loop mirrors sized for 0.18 uA of offset put their poles at 4 to 11 MHz, so the loop's
       excess phase raises Q toward 1.4 and f3db to 2.9 MHz at ss_cold.
     - breaks f3db or offset_sigma
     - In-loop devices are sized for the binding 0.4 uA, with their poles at 15 MHz or more.
       Large areas go only where no signal passes. The capacitors and gm are centred on the
       measured f3db, not on f0.
     - ``ac`` bench at every corner, which prints ``peak_db`` beside ``f3db_mhz``; ``step``
       bench; ``offset`` run
   * - DR2
     - A 40 uA tail in follower A sources and sinks only the full-scale 20 uA, so vret slews
       and iout clips on the THD peaks.
     - breaks thd and the follower
     - Follower A has a tail of 80 uA or more with folded branches to match.
     - ``follower`` bench, which draws +20 and -20 uA from vret; ``thd`` at every corner
   * - DR3
     - The offset table counted 6 sources, but 28 devices carry current in the DC path.
     - costs offset margin
     - All 28 devices are counted, and each differencer's bias suits its own input range
       (about 10 uA in CDTA1, 25 uA in CDTA2).
     - ``offset`` run of 40 seeds, which prints each sample's offset and gain; the per-device
       breakdown in ``doc/design_notes.rst``
   * - DR4
     - At ff_hot Vdsat is about 1.4 times larger and gm 17% lower, so the xp2 sink leaves
       saturation at the negative peak.
     - breaks the xp2 sink
     - Rload is 5 kOhm. The z window is 0.85 to 1.25 V with vrefin at 1.1 V. Signal sinks
       use wide-swing cascodes with a temperature-tracking cascode bias.
     - headroom table at ss_cold and ff_hot in ``doc/design_notes.rst``; ``thd`` and ``dc_gain``
       at ff_hot
   * - DR5
     - An ammeter in series with Rload alone misses the current of the 2 pF across it, which
       lowers the measured f3db by 2 to 4.5%.
     - bench does not measure its row
     - The 0 V ammeter sits between the iout pin and the R||C load in every bench.
     - ``bench/harness.spice``, which every filter bench includes
   * - DR6
     - With the xn1 damping, the loop gain at 100 kHz is only 14, so the quads alone set THD.
     - costs THD margin
     - The quad's tail current is chosen between THD and offset, and the quad's compression is
       shown in a block bench.
     - ``thd`` bench at every corner; ``bench/block/quad_iv.sp`` at three corners
   * - DR7
     - The crossings (cold with low passives, hot with high passives, fast and hot at 3.0 V)
       land near 1.4 and 2.9 MHz.
     - breaks f3db at a crossing
     - The measured f3db is centred, and the quad's length is chosen in the pfet bin whose
       ute is nearest -1.2. The crossings are run before the corners count as closed.
     - ``make crossings`` (``bench/crossings.toml``), whose table is ``doc/crossings.rst``
   * - DR8
     - The offset bench could pass on a dead filter, or on identical samples, because one
       operating point per sample lowers the spread when a sample is dead.
     - offset_sigma could pass falsely
     - Each sample is divided by its own gain from a +10 and -10 uA step. Project rows hold
       that gain between 0.9 and 1.1 and z1, z2, vrq and vret inside their windows in every
       sample.
     - rows ``offset_gain``, ``offset_z1``, ``offset_z2``, ``offset_vrq`` and ``offset_vret``;
       the planted fault ``tests/faults/dead_bias.patch``, which must fail ``offset_gain``
   * - DR9
     - The step bench ramped the sense currents with vdd, but the function rows hold both
       inputs at 20 uA during the ramp.
     - bench does not measure its row
     - Both sense currents are 20 uA from t = 0.
     - ``bench/step.sp``
   * - DR10
     - Follower A's closed-loop output impedance is about 1/Gm of its OTA, and it holds at DC,
       so full-scale output current moves vret away from vrefin. A current-limit comparator
       whose threshold is set against vrefin then trips early, and no row sees it because every
       row reads the current through the ammeter. The case held with a smaller shift than it
       predicts: on the schematic the output impedance is 1.2 to 1.7 kOhm (``follower`` bench), and
       vret moves 24 to 34 mV at 20 uA (``dcgain`` bench).
     - misleads the user of iout
     - The output voltage is defined as V(iout) - V(vret), and the README's port table gives
       vret's output impedance. The xp2 headroom is budgeted for iout at vrefin +- 0.2 V.
     - row ``vret_shift`` (``dcgain`` bench at every corner); the mirrors' headroom table in
       ``doc/design_notes.rst``
   * - DR11
     - C1/C2 is exactly 1/2, so the mirrors' excess phase raises Q. The filter peaks 0.44 to
       0.94 dB, overshoots a full-scale step by 8.5% at tt, and z1 leaves its window at 2 MHz
       full scale at ff_hot.
     - misleads the user of iout
     - The ratio is pre-distorted in whole units of one size (now 2/7 with 35 um units) and f3db
       is centred over the crossings. No resistor is placed in a capacitor leg.
     - rows ``peak`` (at most 0.2 dB) and ``overshoot`` (at most 6%) at every corner, on the
       extracted core
   * - DR12
     - offset_sigma meets 0.4 uA only on the locked seeds. Over 400 seeds it is 0.358 uA, and
       0.451 uA on 40 seeds at ss_cold.
     - main figure without margin
     - The mirror bottoms are doubled in area at the same W/L, so their headroom is unchanged,
       and their slower poles are taken up in the ratio.
     - row ``offset_sigma``; row ``offset_sigma_extremes`` (200 seeds at ss_cold and ff_hot);
       ``make offset200``, recorded in ``doc/design_notes.rst``
   * - DR13
     - The kit's 5 V mismatch model varies threshold only, so offset bought with overdrive is
       optimistic.
     - simulated offset optimistic
     - Offset margin is bought with area at the same overdrive. The caveat stands in the design
       notes.
     - ``doc/design_notes.rst``, Offset
   * - DR14
     - The block benches ran through a script of the project's own that rewrote the kit's
       model sections, a second corner setup.
     - block figures may not match the rows
     - The block benches run through ``signoff sim`` on ``bench/block/blocks.toml``, and the
       script and its tests are gone.
     - ``make blocks``
   * - DR15
     - The crossings passed on the schematic with 2% left at the top of the f3db window, before
       the ratio change and the extraction.
     - f3db at a crossing after extraction
     - The crossings are run on the extracted core with the final ratio.
     - ``make crossings``, ``doc/crossings.rst``. The headroom it shows for CDTA1's xp source
       cascode was mended later (DR22).
   * - DR16
     - The xschem leaves are typed from device tables into a grid tied by labels, so no
       schematic shows its topology.
     - hides the topology
     - Not done yet. Each leaf is to be drawn with wires that show its topology.
     - not built yet (``drawn_schematics`` on ``signoff/pending``)
   * - DR17
     - The mirrors are not single-pole, so a model whose gm pole is their -3 dB point gives f3db
       11 to 14% low.
     - breaks model_f3db
     - The model's poles are fitted to the phase of z to xp and z to xn from 0.5 to 1.5 times
       the transistors' f3db, with the residual magnitude error printed, and the model filter
       uses the kit's MIM units of the same size and count. Two equal poles fit the mirrors
       within 0.12 degrees of phase and 1.1% of magnitude.
     - row ``model_f3db`` at every corner (``model`` bench), 0.58 to 1.14% low in
       ``signoff run signoff/bohlin.toml`` of commit 0c09b89
   * - DR18
     - One cubic term of one sign on both outputs makes the model's THD 16 dB wrong.
     - model records wrong by 16 dB
     - The cubic term flips with its output and is fitted apart on xp and xn.
     - ``model`` bench, which prints ``model_thd_db`` (-52.7 / -51.7 / -52.4 dB) beside the
       ``thd`` row's -52.0 / -51.2 / -51.6 dB (``signoff run`` of commit 0c09b89);
       ``model_records`` bench of the datasheet
   * - DR19
     - The drawn core redraws the locked seeds, so a 40-seed row becomes a fresh draw of the
       true spread.
     - binding offset row fails without a design change
     - The design is held at 0.33 uA or less over 200 seeds at tt (0.294 uA on the extracted
       core).
     - ``make offset200``; row ``offset_sigma`` on the extracted core
   * - DR20
     - The planned model fault moves gm by about 1% and lowers distortion, so no row can fail.
     - the model fault is not met
     - The quad at L = 6 um in both its device table and its layout script, against the row
       ``model_gm_tt`` (101.8 to 107.5 uS). It raises gm to 113.8 uS at tt, and no row of the
       filter itself fails.
     - ``[[fault]]`` ``tests/faults/quad_length.patch`` of ``signoff/bohlin.toml``
   * - DR21
     - A core row on gm cannot see a capacitance-only extraction.
     - the core configuration checks nothing that the layout changes
     - The core rows hold the excess phase from z to xp and to xn at 2 MHz, extracted, at each
       corner. They were first one row at 24 degrees, and are now the schematic's figure plus
       0.5 degrees at each corner (DR26).
     - rows ``excess_phase_tt``, ``excess_phase_ss_cold`` and ``excess_phase_ff_hot`` of
       ``signoff/core.toml``
   * - DR22
     - CDTA2's input pfets kept their wells at vdd, which held xp1 at 1.7 to 2.2 V, so CDTA1's xp
       source cascode MPXBC sat 158 mV under saturation at ss_cold and 347 mV under at slow,
       125 C, 3.0 V. The output moved by up to 110 nA at zero input and by up to 341 nA per volt
       of vdd.
     - a current-limit threshold shift that moves with corner and supply
     - xp1 has a budget of its own. CDTA2's input pfets sit in wells at their sources, CDTA2's
       common gate is a line of its own (vcg2, a pfet diode referred to vdd), the xp half of
       CDTA1's flip runs on a line of its own (vbpx), and the pfet flip bottoms are W/L 3 at the
       same length, which keeps their offset. Attempts are in ``doc/failures.rst``.
     - rows ``offset_nominal`` (within 0.05 uA) and ``psr_dc`` (at most 0.1 uA/V) at every
       corner, ``dcgain`` bench, also run at the crossings; ``make headroom``, whose table is
       ``doc/headroom.rst``
   * - DR23
     - CDTA2's mirror stack kept under 100 mV at full scale at the hot corners and crossings (flip
       cascodes 48 to 59 mV, flip-diode cascodes 54 to 80 mV, nfet bottoms 91 to 101 mV).
     - gain error and THD at full current
     - The pfet cascodes are W = 100, the vbpm diode sets the split of the flip stack for the
       full-scale current, and the vbnm step is 36 kOhm.
     - ``make headroom``: every saturated device of the signal path, bias and followers at rest
       and at +-20 uA, at the three corners and nine crossings
   * - DR24
     - The IP had no enable and no ready flag. On a supply ramp the output read up to -33 uA and
       settled only 66 to 91 us in, and with ibias interrupted it reached +46 uA.
     - a false current-limit trip, or a blind one during soft start
     - The ``enable`` leaf (``xschem/enable.sch``) with pins ``en`` and ``ready``: the bias
       switched off when disabled, a bias-good and a supply-good detector, a settle timer, and
       the output blanked inside CDTA2's xp copy until ``ready`` rises. The unblanking itself
       swings the output by 21 to 30 uA for about half a microsecond, which is open.
     - rows ``disabled_supply``, ``disabled_ibias``, ``disabled_output``, ``disabled_inputs``,
       ``wakeup_time``, ``wakeup_blank``, ``wakeup_settle``, ``ramp_fast_blank``,
       ``ramp_fast_settle``, ``ramp_slow_blank``, ``ramp_slow_settle``, ``loss_ready``,
       ``loss_blank`` and ``loss_peak`` at every corner; ``loss_peak`` and the unblanking
       transient on ``signoff/pending``; the planted fault ``tests/faults/blank_on_enable.patch``
   * - DR25
     - The quad's tails were drawn in 6.25 um fingers against a 20 um reference, so extracted gm
       was 1.6% above the schematic's.
     - eats the gm window and the f3db margin
     - Every matched group and its reference is drawn in fingers of one width, and the device
       tables carry the same ``nf``: the tails and their reference MP1 in 5 um fingers, the
       quad's pairs in 5 um fingers at L = 6.6 um, which brings gm back near 104 uS.
     - rows ``gm_tt``, ``gm_ss_cold`` and ``gm_ff_hot`` of ``signoff/core.toml``, the
       schematic's gm plus and minus 0.5% at each corner
   * - DR26
     - The core's one row moved by only 0.13 to 0.21 degrees with the whole layout, and the
       layout fault rewired eight lines.
     - the analog configuration checks connectivity only
     - Per-corner limits at the schematic's lag plus 0.5 degrees, a row on the lag difference
       between xp and xn, and a layout fault of one token (a cascode's drain on the wrong net).
     - rows ``excess_phase_*`` and ``lag_difference`` of ``signoff/core.toml``; the fault
       ``tests/faults/cascode_drain.patch``, which fails LVS
   * - DR27
     - Each quad dummy sat alone on a one-gate island, and the cascode rows had no dummies.
     - a systematic ratio error from diffusion length
     - Each quad well is one island with its dummies on the end source columns, and every row
       of matched devices ends in dummies.
     - the placement lists in ``layout/quad.tcl`` and ``layout/mirrors.tcl``, shown in
       ``doc/design_notes.rst`` (Drawn core), and the layout pictures
   * - DR28
     - Matched nets ran on unequal tracks, and the quad script was a small generator.
     - a phase difference between xp and xn
     - The mirrors cell is a mirror image about its nfet bottom row, so each matched pair has
       mirror-image tracks of equal length. ``layout/quad.tcl`` places explicit lists.
     - row ``lag_difference``; the matched nets' extracted capacitances side by side in
       ``doc/design_notes.rst`` (Drawn core)
   * - DR29
     - The model's pins sit at 0 V and its Rx is referred to vrq, so it misstates the output at zero input.
     - the model misstates the offset
     - Not done yet. It belongs to the model, schematic and datasheet work that follows.
     - not built yet (``datasheet`` and ``drawn_schematics`` on ``signoff/pending`` where they apply)
   * - DR30
     - The model's cubic makes gm dip and its current never limits.
     - wrong where the comparator trips
     - Not done yet. It belongs to the model, schematic and datasheet work that follows.
     - not built yet (``datasheet`` and ``drawn_schematics`` on ``signoff/pending`` where they apply)
   * - DR31
     - The model has no even-order term.
     - the model THD map is optimistic
     - Not done yet. It belongs to the model, schematic and datasheet work that follows.
     - not built yet (``datasheet`` and ``drawn_schematics`` on ``signoff/pending`` where they apply)
   * - DR32
     - model_f3db holds only with the followers and bias on transistors, and the stop band reads too deep.
     - the model needs the kit to run
     - Not done yet. It belongs to the model, schematic and datasheet work that follows.
     - not built yet (``datasheet`` and ``drawn_schematics`` on ``signoff/pending`` where they apply)
   * - DR33
     - The quad-length fault tests the circuit, not the model, and slips in the fit pass every test.
     - the model's own faults go unseen
     - Not done yet. It belongs to the model, schematic and datasheet work that follows.
     - not built yet (``datasheet`` and ``drawn_schematics`` on ``signoff/pending`` where they apply)
   * - DR34
     - The datasheet gives two figures for one definition, and some figures name no run.
     - the user reads figures that disagree
     - Not done yet. It belongs to the model, schematic and datasheet work that follows.
     - not built yet (``datasheet`` and ``drawn_schematics`` on ``signoff/pending`` where they apply)
   * - DR35
     - ``make`` rewrites tracked schematics, and the datasheet and crossings recipes are long shell.
     - hard to carry on
     - Not done yet. It belongs to the model, schematic and datasheet work that follows.
     - not built yet (``datasheet`` and ``drawn_schematics`` on ``signoff/pending`` where they apply)
   * - DR36
     - A ready flag that waits only for ibias and a timer rises on a 100 us ramp while the output
       still reads -28 uA.
     - the false trip that DR24 is to remove
     - A supply-good detector, a replica of the quad's tallest stack with its gate at the quads'
       reference level (vret, since DR45), ahead of the settle timer.
     - rows ``ramp_slow_blank`` and ``ramp_slow_settle`` (and the 1 us ramp's) at every corner
   * - DR37
     - A shunt between iout and vret has no gate drive at the supply where the ramp's error
       flows.
     - the clamp fails on the ramp
     - The output is blanked inside CDTA2's xp copy by switches whose sources sit on the rails,
       asserted by default. The xn2 feedback is never switched.
     - rows ``ramp_fast_blank`` and ``ramp_slow_blank``
   * - DR38
     - The bench's ibias source hangs on the same supply, so a disabled current read from vdd
       counts at least 10 uA, and a filter that stops sinking ibias drives the pin high.
     - the row cannot be met honestly
     - The disabled current is read by an ammeter in the IP's own vdd pin, and the reference
       diode sinks ibias in every mode.
     - rows ``disabled_supply`` and ``disabled_ibias`` (``bench/disabled.sp``)
   * - DR39
     - An odd saturating model function pinned by its slope and limit has no free cubic term.
     - the model THD row cannot be met
     - Not done yet. It belongs to the model's next form.
     - not built yet (the model work after this one)
   * - DR40
     - The core's rows would have been set before its redraw, and the enable would have been
       typed from a table.
     - rework and a 'done when' that cannot be met
     - The core was redrawn once with its rows set on it, the bias lines were fixed before the
       enable's switches, and the enable is drawn in xschem from the start.
     - ``signoff/core.toml``; ``xschem/enable.sch``
   * - DR41
     - Ready rose before the output was released, and the release was not smooth: on every
       wake-up the output was 31.5 to 41.2 uA off its settled value within 0.3 us after ready
       rose, with the wrong sign at first, because the blanking cut the xp copy's cascode gates
       and vbpx2 took 400 ns to return where vbnx2 took 70 ns.
     - a false current-limit trip on every enable and every recovery
     - The xp copy's two halves meet at an inner node, xpi, which a run switch passes to iout and
       a dump switch steers into vret. Every cascode gate and inner node keeps its level while the
       output is steered away, and the output steps 18 to 50 ns after ready rises
       (``signoff sim bench/crossings.toml wakeup`` at commit e656b97, extracted core).
     - rows ``wakeup_valid``, ``ramp_fast_valid``, ``ramp_slow_valid``, ``en_pulse_valid`` and
       ``loss_valid`` at every corner with 0, 10 and 20 uA of input (``bench/ready_valid.py``);
       ``loss_peak``
   * - DR42
     - A 30 ns supply dip to 2.3 V dropped good for about 15 ns, but the timer never restarted,
       so ready stayed high while the output rang from -8.9 to +30.9 uA.
     - a false trip with ready high on a plausible supply disturbance
     - Any loss of good sets a restart latch, which empties the timer capacitor and holds it
       empty until good is back; ready is set only by the timer.
     - row ``dip_valid`` (``bench/dip.sp``), open: the output moves by about 5 uA within the
       first nanosecond of a 10 ns supply edge, before ready can fall (three attempts in
       ``signoff/bohlin.toml``); row ``en_pulse_valid`` with a 20 ns pulse of en
   * - DR43
     - The output was blanked before ready fell: 10.3 uA low for 73 ns with ready high on a fall
       of vdd, and a 13 uA spike 7 ns after en fell, with ready high until 52 ns.
     - a blind comparator while the output is declared valid
     - Ready falls one gate after good, and the output is steered away 15 to 42 ns after ready
       falls (``ibias_loss`` bench in the same run). The bias lines' power-down is delayed by
       about 50 ns after en and the followers' lines by about 60 ns after good, by sizing.
     - the ready-high rows over the falling edges of the ``ibias_loss``, ``dip`` and
       ``en_pulse`` benches
   * - DR44
     - CDTA2's p input was biased at 25 uA, but near f0 CDTA1's xp output carries the whole input
       (z1 is a band-pass node). With a 20 uA peak sine at 2 MHz, xp1 swung 0.61 to 2.74 V at tt,
       MP5 left saturation by 474 mV and THD fell to -24.1 dB; the rectified mean output moved
       by +0.33 uA at fast, 125 C, 3.0 V.
     - a threshold shift in step with the inductor ripple
     - CDTA2's input biased at 52 uA (at least 48.7 uA at every corner), MP5 twice as wide, vbpx
       and vcg2 set for the AC swing, and CDTA1's whole flip on vbpx. xp1's devices keep 100 mV
       at 1 MHz, but the mirror stacks at z1 and the quad's tail miss at 2 MHz and at the hot
       3.0 V crossings at 1 MHz, listed as ``headroom_ac``.
     - row ``ripple_mean`` at every corner (``bench/ripple.sp``); ``make headroom`` with its 1 and
       2 MHz states (``doc/headroom.rst``)
   * - DR45
     - The output per volt of vdd was 1.06 uA/V at 1 MHz and 2.25 at 2 MHz at tt, 120 to 280 times
       the DC figure.
     - 100 mV of switching ripple moves the threshold by 0.1 to 0.22 uA
     - The path was traced node by node (design notes, Supply rejection): CDTA2's differencer
       bias gates behind a resistor, a 10 pF gate on vbp, the followers' tails cascoded, their
       nfet cascode line held by a gate, and the supply-good replica's gate moved from vrefin to
       vret.
     - rows ``psr_1mhz`` and ``psr_2mhz`` at every corner (``bench/psr.sp``); the
       ``supply_path`` block bench
   * - DR46
     - The mirrors' nfet bottoms returned their current through two li1 tap strips 0.17 um wide
       and 135.8 um long; with the wiring's resistance extracted their sources sat 42 to 128 mV
       above vss and the core's xp read -0.51 uA at zero input.
     - a systematic offset that no capacitance-only run sees
     - The mirrors were redrawn with an m2 source bus 4.8 um wide over each tap strip, tied to
       the ring at both ends, m1 over every source column, metal on every side of the ring and
       vss labelled on two sides.
     - core row ``zero_output`` at every corner; ``make core_rc`` (design notes, Extracted core)
   * - DR47
     - The quad's sa and sb tracks were neither mirror images nor equal (248.0 against
       236.6 fF), sb ran 0.9 um from inp, and the mirrors' rows were one island per finger.
     - a broken track rule feeding z into one source node
     - The quad's tails moved into its row, so sa and sb run on mirrored tracks of 282.7 um each,
       22 um from the other input; the mirrors' bottom row and flip wells are one island each
       with shared drains.
     - the extracted capacitances side by side in the design notes (Extracted core)
   * - DR48
     - The offset figures in the pending list and the design notes disagreed with the README.
     - figures that disagree
     - The 200-seed figure is quoted beside the locked 40 wherever the offset is given, from one
       run at the final commit.
     - ``make offset200`` (``doc/offset_200.rst``)
   * - DR49
     - As first planned, the release shared ready's edge and the blanked rows were read from the
       instant ready fell, so the rows contradicted one another.
     - rows that no design could meet
     - The release follows ready by about 20 ns, the first 100 ns after each rise of ready belong
       to the release, and the while-low rows are read from 100 ns after ready falls.
     - the windows of ``bench/ready_valid.py`` and of the blank rows, with its tests
       (``tests/test_ready_valid.py``)
   * - DR50
     - A loss of ibias moves the output by about 1 uA within 40 ns, before a current-comparing
       detector can trip.
     - a 1 uA limit that cannot be met
     - The ready-high limit for a loss of ibias is 2 uA. Bias-good copies the ibias node, which
       falls within nanoseconds while vbn holds, so ready falls 29 to 41 ns after the loss over
       the corners and crossings, with the output at most 0.51 uA off (``signoff sim
       bench/crossings.toml ibias_loss`` at commit 6b6209c, extracted core).
     - row ``loss_valid``
   * - DR54
     - On a 100 us supply ramp, 4 of 200 mismatch samples at tt never raised ready.
     - a part never ready
     - Bias-good copies the fast ibias node, with its threshold 28% below the settled bias.
     - rows ``ramp_slow_mismatch``, ``ramp_slow_mismatch_extremes``
