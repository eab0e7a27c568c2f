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

The datasheet, with its curves and the table of every row at every corner, is `doc/datasheet.rst`.
Every figure below is from `signoff run signoff/bohlin.toml` (signoff 1.6c) of commit 51f28fe, whose
transistor figures equal those of commit 2f3b9a5, in which the quad and mirrors of both CDTAs run
from their drawn and extracted layouts (capacitance only) and every other block from its xschem
schematic with junction areas. Corners: tt is typical at 3.3 V and 27 C, ss_cold is slow at 3.0 V
and -40 C with high resistors and capacitors, ff_hot is fast at 3.6 V and 125 C with low resistors
and capacitors.

| row | limit | tt | ss_cold | ff_hot | from | model (tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|---|
| function_tt: start-up and full-scale step, worst error (%) | at most 3 | 0.162 | | | extracted core | |
| function: the same at every corner (%) | at most 3 | 0.162 | 0.154 | 0.182 | extracted core | |
| f3db (MHz) | 1.4 to 2.8 | 1.943 | 1.786 | 2.155 | extracted core | 1.926 / 1.775 / 2.130 |
| dc_gain | 0.98 to 1.02 | 0.9984 | 0.9984 | 0.9981 | extracted core | 0.9983 / 0.9986 / 0.9979 |
| offset_sigma, 40 seeds (uA) | at most 0.4 | 0.335 | | | extracted core | |
| cm_change (uA) | at most 0.2 | 0.0020 | 0.0044 | 0.0014 | extracted core | |
| thd (dB) | -150 to -40 | -52.0 | -51.2 | -51.6 | extracted core | -52.7 / -51.7 / -52.4 |
| follower_pm, worst of four loops (degrees) | at least 55 | 66.1 | 67.6 | 64.3 | extracted core | |
| power (mW) | at most 5 | 2.57 | | | extracted core | |
| model_f3db: model against transistors (%) | at most 5 | 0.81 | 0.58 | 1.14 | model and extracted core | the model reads low at all three |
| thd_stretch (dB) | -150 to -50 | -52.0 | -51.2 | -51.6 | extracted core, met | |
| offset_sigma_stretch, 40 seeds (uA) | at most 0.2 | 0.335 | | | extracted core, missed | |

The model column is from the `model` bench of the same run, which fits the Verilog-A model at each
corner from the block benches and runs the filter on it (see `doc/design_notes.rst`, Verilog-A
model).

Rows that the specification does not hold but this project adds:

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| peak: peaking of Iout/Iin (dB) | at most 0.2 | 0 | 0 | 0.043 | extracted core |
| overshoot: full-scale step (%) | at most 6 | 1.93 | 0.77 | 4.65 | extracted core |
| offset_sigma_extremes, 200 seeds (uA) | at most 0.4 | | 0.333 | 0.253 | extracted core |
| offset_gain: each offset sample's own gain | 0.9 to 1.1 | 0.995 to 1.002 | | | extracted core, 40 seeds |
| offset_z1, offset_z2: z nodes at zero input (V) | 0.85 to 1.25 | 1.092 to 1.110 | | | extracted core, 40 seeds |
| offset_vrq, offset_vret: follower outputs at zero input (V) | 1.0 to 1.2 | 1.097 to 1.104 | | | extracted core, 40 seeds |
| vret_shift: vret moved by +-20 uA of output current (mV) | at most 40 | 28.2 | 24.5 | 34.4 | extracted core |
| excess_phase: lag from z to xp and xn at 2 MHz, `signoff/core.toml` (degrees) | at most 24 | 18.6 | 15.9 | 22.7 | extracted core |
| model_gm_tt, model_gm_ss_cold, model_gm_ff_hot: fitted gm (uS) | 101.8 to 107.5, 113.0 to 119.3, 91.0 to 96.1 | 103.9 | 115.3 | 92.8 | model, fitted on the extracted core |
| model_alphap1, model_alphan1, model_alphap2: fitted current gains | 0.995 to 1.005 | 0.999985 | 0.999963 | 0.999984 | model, least of three |
| model_fg1, model_fg2: two equal poles of quad and mirrors (MHz) | 9 to 16 | 12.2 | 14.4 | 10.0 | model, fitted on the extracted core |

Over 200 seeds at tt the offset is 0.294 uA sigma on the extracted core (`make offset200`). The
crossings of the supply, temperature and passive ranges are in `doc/crossings.rst` (`make
crossings`), and the block figures in `doc/design_notes.rst`.

## Ports

| pin | direction | level | notes |
|---|---|---|---|
| `inp`, `inn` | current in | 20 uA common mode, 20 uA differential at full scale | low impedance (1.3 to 1.9 kOhm, `differencer_sense` block bench), near 1.9 V |
| `iout` | current out | +-20 uA full scale | into your load returned to `vret`; the output voltage is V(iout) - V(vret) |
| `vret` | voltage out | vrefin at zero output | load return; sources and sinks the output current through an output impedance of 1.2 to 1.7 kOhm (`follower` bench) |
| `vrefin` | voltage in | 1.1 V | reference for `vret` and the quads, taken through 10 kOhm in the benches |
| `ibias` | current in | 10 uA sunk | the one bias current, constant over temperature |
| `en` | logic in | vdd level, threshold near vdd/2 | high runs the filter; low turns the bias off, keeps `ibias` sunk and holds the output at zero |
| `ready` | logic out | vdd level | high once the bias is good, the supply has its headroom and the filter has settled; the output is blanked while it is low |
| `vdd`, `vss` | supply | 3.0 to 3.6 V | |

Read the output only while `ready` is high. On `en`, on a supply ramp and after a loss of
`ibias`, `ready` rises only after the output has settled, and the output stays within 0.5 uA of
zero while `ready` is low. The output swings for about 0.6 us just after `ready` rises, so ignore
its first microsecond. The enable and its figures are in `doc/design_notes.rst` (Enable and
ready).

Note that `vret` is not held exactly at `vrefin`. At 20 uA of output current it moves by 24 to
34 mV (row `vret_shift`), so a comparator that reads the filtered current as a voltage must take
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
| `make offset200` | runs the offset bench over 200 seeds at tt and writes `doc/offset_200.rst` (not part of CI) |
| `make pictures` | draws the layout pictures in `doc/` |
| `make datasheet` | runs the datasheet testbenches and the model records, and rebuilds the curves, fragments and table of `doc/datasheet.rst` from the last `make signoff` (not part of CI) |

CI is `.ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and reason, and every
part that is not built yet: the gm trim, the leaf schematics drawn to show their topology, the
headroom of CDTA1's xp source cascode, and a smooth release of the output after `ready` rises.
CI prints it at the end of every run.

## Sources

| path | contents |
|---|---|
| `xschem/` | leaf cells: device tables (`*.toml`), the schematics typed out from them by `typeout.py`, and the enable leaf, drawn by hand (`enable.sch`) |
| `layout/` | Magic Tcl scripts that draw the quad and mirrors, and the picture script |
| `model/` | the CDTA's Verilog-A model, its fitting bench and decks, and the model records |
| `spice/` | `cdta.spice` and `bohlin.spice`, the hand-written levels above the leaves |
| `bench/` | filter testbenches and their shared parts, the core bench, the crossings configuration; block testbenches in `bench/block/` |
| `signoff/` | the sign-off configurations of the filter and of its drawn core, the locked limits and the pending list |
| `tests/` | tests of the project's scripts, their cases, and the planted faults |
| `doc/` | design notes, design review table, design failures |

The quad follows "A new, improved CMOS realization of CDTA and its filter applications"
(section 3).
