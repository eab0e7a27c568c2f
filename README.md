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
                  C1 (one MIM unit)                         C2 (two MIM units)
                   |                                         |
                  vss                                       vss

 vrefin --> follower A --> vret   (return of the output load)
 vrefin --> follower B --> vrq    (reference gates of both quads)
 ibias  --> bias --> source, cascode and common-gate lines of every block
```

With gm1 and gm2 the two quads' transconductances, the transfer is
Iout/Iin = gm1 gm2 / (C1 C2 s^2 + C2 gm1 s + gm1 gm2), so w0 = gm / sqrt(C1 C2) and
Q = sqrt(C1 / C2).

## Results

Every figure below is from the schematic (the xschem leaf cells with their junction areas and
estimated wire loads; no layout is extracted yet), from the run `signoff run signoff/bohlin.toml`
(signoff 1.6c) of the commit that carries this table. Corners: tt is typical at 3.3 V and 27 C,
ss_cold is slow at 3.0 V and -40 C with high resistors and capacitors, ff_hot is fast at 3.6 V
and 125 C with low resistors and capacitors.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| function_tt: start-up and full-scale step, worst error (%) | at most 3 | 0.165 | | | schematic |
| function: the same at every corner (%) | at most 3 | 0.165 | 0.155 | 0.189 | schematic |
| f3db (MHz) | 1.4 to 2.8 | 2.07 | 1.98 | 2.17 | schematic; the drawn core is not extracted yet |
| dc_gain | 0.98 to 1.02 | 0.9984 | 0.9986 | 0.9981 | schematic |
| offset_sigma, 40 seeds (uA) | at most 0.4 | 0.395 | | | schematic |
| cm_change (uA) | at most 0.2 | 0.0020 | 0.0044 | 0.0014 | schematic |
| thd (dB) | -150 to -40 | -49.5 | -49.2 | -48.9 | schematic |
| follower_pm, worst of four loops (degrees) | at least 55 | 66.1 | 67.6 | 64.3 | schematic |
| power (mW) | at most 5 | 2.53 | | | schematic |
| model_f3db (%) | at most 5 | not run | not run | not run | no Verilog-A model yet (pending) |
| thd_stretch (dB) | -150 to -50 | -49.5 | -49.2 | -48.9 | schematic, missed at every corner |
| offset_sigma_stretch, 40 seeds (uA) | at most 0.2 | 0.395 | | | schematic, missed |

Rows that the specification does not hold but this project adds:

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| offset_gain: each offset sample's own gain | 0.9 to 1.1 | 0.992 to 1.003 | | | schematic, 40 seeds |
| offset_z1, offset_z2: z nodes at zero input (V) | 0.85 to 1.25 | 1.091 to 1.115 | | | schematic, 40 seeds |
| offset_vrq, offset_vret: follower outputs at zero input (V) | 1.0 to 1.2 | 1.097 to 1.105 | | | schematic, 40 seeds |
| vret_shift: vret moved by +-20 uA of output current (mV) | at most 40 | 28.2 | 24.5 | 34.4 | schematic |

## Ports

| pin | direction | level | notes |
|---|---|---|---|
| `inp`, `inn` | current in | 20 uA common mode, 20 uA differential at full scale | low impedance (1.3 to 1.9 kOhm, differencer block benches), near 1.9 V |
| `iout` | current out | +-20 uA full scale | into your load returned to `vret`; the output voltage is V(iout) - V(vret) |
| `vret` | voltage out | vrefin at zero output | load return; sources and sinks the output current through an output impedance of 1.2 to 1.7 kOhm (`follower` bench) |
| `vrefin` | voltage in | 1.1 V | reference for `vret` and the quads, taken through 10 kOhm in the benches |
| `ibias` | current in | 10 uA sunk | the one bias current, constant over temperature |
| `vdd`, `vss` | supply | 3.0 to 3.6 V | |

Note that `vret` is not held exactly at `vrefin`. At 20 uA of output current it moves by 24 to
34 mV (row `vret_shift`), so a comparator that reads the filtered current as a voltage must take
it between `iout` and `vret`, never between `iout` and `vrefin`. The output stage is budgeted
for `iout` within 0.2 V either side of `vrefin`.

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Python 3 with pytest, and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the leaf cells in batch xschem and runs the sign-off of the filter |
| `make test` | runs the tests, then `signoff run` on every configuration in `signoff/` |
| `make blocks` | runs the block testbenches at the three corners (not part of CI) |

CI is `.ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and reason, and every
part that is not built yet: the drawn core, the Verilog-A model, the crossings, the gm trim and
the datasheet. CI prints it at the end of every run.

## Sources

| path | contents |
|---|---|
| `xschem/` | leaf cells: device tables (`*.toml`), the schematics typed out from them by `typeout.py` |
| `spice/` | `cdta.spice` and `bohlin.spice`, the hand-written levels above the leaves |
| `bench/` | filter testbenches and their shared parts; block testbenches in `bench/block/` |
| `signoff/` | the sign-off configuration, the specification's locked limits and the pending list |
| `tests/` | tests of the project's scripts, their cases, and the planted faults |
| `doc/` | design notes, design review table, design failures |

The quad follows "A new, improved CMOS realization of CDTA and its filter applications"
(section 3).
