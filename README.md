# Bohlin

Bohlin is a current-mode second-order low-pass filter for SKY130, placed in the inductor-current
sense path of a buck converter ahead of its current-limit comparator. It takes the two sense-FET
currents on `inp` and `inn`, filters their difference with a Butterworth response near 2 MHz,
and delivers it as a current on `iout`, which returns through your load to `vret`. The filter is
two current differencing transconductance amplifiers (CDTAs) and two grounded MIM capacitors.
Each CDTA's transconductor is the cross-coupled pfet quad, which keeps gm flat over the swing of
its z node. The figure that matters most is the untrimmed input-referred offset, since the
comparator sees it directly.

## Block diagram

```
                 CDTA1 (cdta_sense)                        CDTA2 (cdta_loop)
          +----------------------------------+      +----------------------------------+
 inp ---->| p                                |  xp1 | p                                |  xp2
 inn ---->| n   differencer --z1--> quad --> |----->|     differencer --z2--> quad -->  |------> iout
          |        |                mirrors  |      |        |                mirrors  |
          +--------|-----------------|xn1----+      +--------|-----------------|xn2----+
                   z1 <--------------+-----------------------------------------+
                   |                                         |
                  C1 (two MIM units)                        C2 (seven MIM units)
                   |                                         |
                  vss                                       vss

 vrefin --> follower A --> vret   (return of the output load)
 vrefin --> follower B --> vrq    (reference gates of both quads)
 ibias  --> bias --> source, cascode and common-gate lines of every block
```

With gm1 and gm2 the two quads' transconductances, the transfer is
Iout/Iin = gm1 gm2 / (C1 C2 s^2 + C2 gm1 s + gm1 gm2), so w0 = gm / sqrt(C1 C2) and
Q = sqrt(C1 / C2). The mirrors lag by 16 to 23 degrees at 2 MHz, which raises Q, so C1/C2 is 2/7
rather than 1/2 and the response stays close to a Butterworth.

## Results

Every figure below is from `signoff run signoff/bohlin.toml` (signoff 1.6c) at commit 6b6209c,
in which the quad and mirrors of both CDTAs run from their drawn and extracted layouts
(capacitance only) and every other block, the enable included, from its xschem schematic with
junction areas. signoff labels every row of this configuration "on the schematic"; the run's
`cells.spice` shows the two drawn cells extracted. Corners: tt is typical at 3.3 V and 27 C,
ss_cold is slow at 3.0 V and -40 C with high resistors and capacitors, ff_hot is fast at 3.6 V
and 125 C with low resistors and capacitors. The model rows are from `signoff sim
signoff/bohlin.toml model` at the same commit. The datasheet, `doc/datasheet.rst`, is still of
commit 0c09b89 and is rebuilt with the model work.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, function: start-up and full-scale step, worst error (%) | at most 3 | 0.161 | 0.151 | 0.186 |
| f3db (MHz) | 1.4 to 2.8 | 1.974 | 1.814 | 2.187 |
| dc_gain | 0.98 to 1.02 | 0.9984 | 0.9986 | 0.9980 |
| offset_sigma, 40 seeds (uA) | at most 0.4 | 0.271 | | |
| cm_change (uA) | at most 0.2 | 0.0019 | 0.0040 | 0.0014 |
| thd (dB) | -150 to -40 | -51.1 | -50.4 | -50.6 |
| follower_pm, worst of four loops (degrees) | at least 55 | 66.2 | 67.1 | 65.0 |
| power (mW) | at most 5 | 2.82 | | |
| model_f3db: model against transistors (%) | at most 5 | 0.93 | 0.98 | 1.13 |
| thd_stretch (dB) | -150 to -50 | -51.1 | -50.4 | -50.6 |
| offset_sigma_stretch, 40 seeds (uA), missed | at most 0.2 | 0.271 | | |

Over 200 seeds at tt the offset is 0.268 uA (`make offset200` at commit 6b6209c,
`doc/offset_200.rst`). The 40 locked seeds are one draw of that spread, and every new instance
draws them afresh.

Rows that the specification does not hold but this project adds:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| peak: peaking of Iout/Iin (dB) | at most 0.2 | 0 | 0 | 0.077 |
| overshoot: full-scale step (%) | at most 6 | 2.27 | 0.96 | 5.32 |
| offset_sigma_extremes, 200 seeds (uA) | at most 0.4 | | 0.306 | 0.229 |
| vret_shift: vret moved by +-20 uA of output current (mV) | at most 40 | 29.4 | 25.1 | 36.4 |
| offset_nominal: output at zero input, nominal devices, input-referred (uA) | -0.05 to 0.05 | 0.0024 | -0.0009 | 0.0066 |
| psr_dc: output per volt of vdd at DC (uA/V) | at most 0.1 | 0.0091 | 0.0114 | 0.0092 |
| psr_1mhz: output per volt of vdd at 1 MHz (uA/V) | at most 1 | 0.21 | 0.45 | 0.38 |
| psr_2mhz: output per volt of vdd at 2 MHz (uA/V) | at most 1 | 0.32 | 0.62 | 0.46 |
| ripple_mean: mean output under a full-scale 2 MHz sine, less that at zero input (uA) | -0.1 to 0.1 | -0.0017 | -0.0020 | 0.0035 |
| model_gm (uS), one window a corner | 101.8 to 107.5, 113.0 to 119.3, 91.0 to 96.1 | 104.5 | 115.8 | 93.7 |
| model_fg1, model_fg2: two equal poles of quad and mirrors (MHz) | 9 to 16 | 11.9 | 14.0 | 9.8 |
| disabled_supply: current at the IP's own vdd pin, en low (uA) | at most 1 | 0.0014 | 0.0011 | 0.0150 |
| wakeup_time: en rising to ready (us) | at most 20 | 15.2 | 14.9 | 16.4 |
| wakeup_blank, ramp_fast_blank, ramp_slow_blank: output before ready rises (uA) | at most 0.5 | 0.161 | 0.112 | 0.173 |
| wakeup_settle, ramp_fast_settle, ramp_slow_settle: from 1 us after ready (uA) | at most 0.2 | 0.008 | 0.025 | 0.009 |
| wakeup_valid, ramp_fast_valid, ramp_slow_valid: output off its reference with ready high (uA) | at most 1 | 0.014 | 0.042 | 0.011 |
| ramp_slow_mismatch, ramp_slow_mismatch_extremes: ready's rise on the 100 us ramp, every one of 200 seeds at tt and 20 at each extreme (us) | at most 120 | 91.9 to 96.9 | 99.8 to 102.6 | 85.7 to 89.1 |
| en_pulse_valid: en low for 20 ns and 2 us (uA) | at most 1 | 0.100 | 0.084 | 0.084 |
| dip_valid: vdd down to 2.3 V for 30 ns and 2.5 V for 10 us (uA), missed and open | at most 1 | 10.3 | 18.4 | 16.7 |
| loss_ready: ibias lost to ready falling (us) | at most 1 | 0.034 | 0.029 | 0.038 |
| loss_blank: output from 100 ns after ready falls (uA) | at most 2 | 0.16 | 0.25 | 0.17 |
| loss_valid: output off its reference with ready high, ibias lost (uA) | at most 2 | 0.21 | 0.17 | 0.25 |
| loss_peak: largest output after ibias is lost, 0 and 10 uA of input (uA) | at most 20 | 10.0 | 10.0 | 10.0 |

Each event row takes the worst of 0, 10 and 20 uA of differential input, except the mismatch
rows, which run 20 uA. The event benches met every row at the nine crossings too, except
`dip_valid` (`signoff sim bench/crossings.toml BENCH` at commit 6b6209c). The drawn core's own
configuration, `signoff/core.toml`, holds extracted gm within 0.5% of the schematic's at each
corner (104.5 / 115.8 / 93.7 uS), the excess phase within 0.5 degrees of the schematic's
(19.17 / 16.40 / 23.20 degrees), the lag difference between xp and xn under 0.5 degrees (0.26 at
most) and the zero-input xp and xn currents under 20 nA (5.4 nA at most), with SIGNOFF PASS.
`make core_rc` runs the same bench with the wiring's resistance extracted (design notes,
Extracted core). At DC, every saturated device keeps 100 mV or more over Vdsat at rest and at
+-20 uA at the three corners and nine crossings (`make headroom`, `doc/headroom.rst`, schematic,
least 103 mV). Under full-scale sines at 2 MHz, and at 1 MHz at the hot 3.0 V crossings, the
mirror stacks at z1 fall short of 100 mV (least -33 mV), which is listed as open. The crossings
are in `doc/crossings.rst`, and the block figures and the supply path, traced node by node, in
`doc/design_notes.rst`.

## Ports

| pin | direction | level | notes |
|---|---|---|---|
| `inp`, `inn` | current in | 20 uA common mode, 20 uA differential at full scale | low impedance (1.3 to 1.9 kOhm, `differencer_sense` block bench), near 1.9 V |
| `iout` | current out | +-20 uA full scale | into your load returned to `vret`; the output voltage is V(iout) - V(vret) |
| `vret` | voltage out | vrefin at zero output | load return; sources and sinks the output current through an output impedance of 1.2 to 1.7 kOhm (`follower` bench) |
| `vrefin` | voltage in | 1.1 V | reference for `vret` and the quads, taken through 10 kOhm in the benches |
| `ibias` | current in | 10 uA sunk | the one bias current, constant over temperature. f3db follows ibias. The f3db limits are met at 10 uA, and at 11 uA f3db exceeds 2.8 MHz at fast, -40 C, 3.6 V. |
| `en` | logic in | vdd level, threshold near vdd/2 | high runs the filter; low turns the bias off, keeps `ibias` sunk and holds the output at zero |
| `ready` | logic out | vdd level | high only while the output is within 1 uA of its settled value (2 uA on a loss of `ibias`); falls first on any loss of `en`, bias or supply headroom |
| `vdd`, `vss` | supply | 3.0 to 3.6 V | 3.0 V holds at the typical, slow and fast corners. At the slow-nfet, fast-pfet skew, ready stays low at 3.0 V. |

The contract with your comparator is that whenever `ready` is high, the output is within 1 uA of
its reference value: the settled output after `en` rises, a supply ramp or a recovery, and the
output just before a loss. The first 100 ns after each rise of `ready` are left out, because the
output reaches half its step 17 to 56 ns after `ready` rises. On a loss of `en`, of `ibias` or of
supply headroom, `ready` falls first and the output is steered away from `iout`, halfway to zero
15 to 47 ns later; from 100 ns after `ready` falls until it rises again the output stays within
0.5 uA of zero (2 uA after a loss of `ibias`). Any loss of good, even one of 15 ns, runs the whole
settle time of about 7 to 8.5 us again. A loss of `ibias` is seen on the `ibias` node within
nanoseconds, and the output moves by at most 0.51 uA before `ready` falls 29 to 41 ns after the
loss; for that event the limit is 2 uA. The times are from `signoff sim bench/crossings.toml` of
the `wakeup` and `ibias_loss` benches at commit 6b6209c over the corners and crossings, with the
drawn core extracted, and the settle time from probes of the same benches at tt and ss_cold on
the schematic.

Note that a supply step of 0.8 V or more in 10 ns moves the output by 3 to 18 uA before `ready`
can fall, about 5 uA of it within the first nanosecond (row `dip_valid`, open). Keep fast supply steps off `vdd`, or
ignore the comparator for about 100 ns after one. The enable and its figures are in
`doc/design_notes.rst` (Enable and ready).

Note that `vret` is not held exactly at `vrefin`. At 20 uA of output current it moves by 25 to
36 mV (row `vret_shift`), so a comparator that reads the filtered current as a voltage must take
it between `iout` and `vret`, never between `iout` and `vrefin`. The output stage is budgeted
for `iout` within 0.2 V either side of `vrefin`.

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout, OpenVAF,
Python 3 with pytest, numpy, scipy and matplotlib, and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failing item stands
in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the leaf cells in batch xschem, draws the core in batch Magic and runs the sign-off of the filter |
| `make layout` | draws the quad and mirrors into `build/layout/` |
| `make model` | compiles `model/cdta.va` with OpenVAF into `build/model/` |
| `make test` | runs the tests, then `signoff run` on every configuration in `signoff/` (the filter and its drawn core) |
| `make blocks` | runs the block testbenches at the three corners through `signoff sim` (not part of CI) |
| `make crossings` | runs every row at the crossings of the specification's ranges and writes `doc/crossings.rst` (not part of CI) |
| `make headroom` | runs the headroom bench at the three corners and the crossings, at DC and under full-scale 1 and 2 MHz sines, and writes `doc/headroom.rst` (not part of CI) |
| `make offset200` | runs the offset bench over 200 seeds at tt and writes `doc/offset_200.rst` (not part of CI) |
| `make core_rc` | runs the core's bench with the wiring's resistance extracted, from a scratch configuration in `build/core_rc/` (not part of CI) |
| `make pictures` | draws the layout pictures in `doc/` |
| `make datasheet` | runs the datasheet testbenches and the model records, and rebuilds the curves, fragments and table of `doc/datasheet.rst` from the last `make signoff` (not part of CI) |

CI is `.ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and reason, and every
part that is not built yet: the gm trim, the leaf schematics drawn to show their topology, the
datasheet's rebuild, the output under fast supply dips (row `dip_valid`), the core's figures with
the wiring's resistance (`core_rc`), and the headroom of the mirror stacks at z1 under full-scale
sines at 2 MHz and, at the hot 3.0 V crossings, at 1 MHz (`headroom_ac`). CI prints it at the end
of every run.

## Sources

| path | contents |
|---|---|
| `xschem/` | leaf cells: device tables (`*.toml`), the schematics typed out from them by `typeout.py`, and the enable leaf, drawn in xschem (`enable.sch`) |
| `layout/` | Magic Tcl scripts that draw the quad and mirrors, and the picture script |
| `model/` | the CDTA's Verilog-A model, its fitting bench and decks, and the model records |
| `spice/` | `cdta.spice` and `bohlin.spice`, the hand-written levels above the leaves |
| `bench/` | filter testbenches and their shared parts, the core bench, the crossings configuration; block testbenches in `bench/block/` |
| `signoff/` | the sign-off configurations of the filter and of its drawn core, the locked limits and the pending list |
| `tests/` | tests of the project's scripts, their cases, and the planted faults |
| `doc/` | design notes, design review table, design failures, and the records of the attempts behind a row that stays open (`records/`) |

The quad follows "A new, improved CMOS realization of CDTA and its filter applications"
(section 3).
