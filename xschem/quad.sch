v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled quad transconductor (typed out by xschem/typeout.py from quad.toml)} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=inp}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=inm}
C {iopin.sym} 240 -180 0 0 {name=p3 lab=da}
C {iopin.sym} 360 -180 0 0 {name=p4 lab=db}
C {iopin.sym} 480 -180 0 0 {name=p5 lab=vbp}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=vdd}
C {iopin.sym} 720 -180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MTA W=50 L=2 nf=10 mult=1 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 30 20 50 {lab=sa}
C {lab_pin.sym} 20 50 1 0 {name=l0_d lab=sa}
N -20 0 -50 0 {lab=vbp}
C {lab_pin.sym} -50 0 2 0 {name=l0_g lab=vbp}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 3 0 {name=l0_s lab=vdd}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 0 {name=l0_b lab=vdd}
T {25 uA at 0.5 uA/um, the tail current that sets gm; ten 5 um fingers like its reference in the bias cell} 70 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=MTB W=50 L=2 nf=10 mult=1 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 30 440 50 {lab=sb}
C {lab_pin.sym} 440 50 1 0 {name=l1_d lab=sb}
N 400 0 370 0 {lab=vbp}
C {lab_pin.sym} 370 0 2 0 {name=l1_g lab=vbp}
N 440 -30 440 -50 {lab=vdd}
C {lab_pin.sym} 440 -50 3 0 {name=l1_s lab=vdd}
N 440 0 480 0 {lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l1_b lab=vdd}
T {tail of source node B, matches MTA} 490 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=MOA W=60 L=6.6 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 30 860 50 {lab=da}
C {lab_pin.sym} 860 50 1 0 {name=l2_d lab=da}
N 820 0 790 0 {lab=inp}
C {lab_pin.sym} 790 0 2 0 {name=l2_g lab=inp}
N 860 -30 860 -50 {lab=sa}
C {lab_pin.sym} 860 -50 3 0 {name=l2_s lab=sa}
N 860 0 900 0 {lab=sa}
C {lab_pin.sym} 900 0 0 0 {name=l2_b lab=sa}
T {n = 3, about 4 dB less THD than n = 4 at the same gm; L = 6.6 in the 4 to 8 um bin for the flattest gm over temperature, and for gm near 104 uS with 5 um fingers} 910 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=MIA W=20 L=6.6 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1280 30 1280 50 {lab=db}
C {lab_pin.sym} 1280 50 1 0 {name=l3_d lab=db}
N 1240 0 1210 0 {lab=inm}
C {lab_pin.sym} 1210 0 2 0 {name=l3_g lab=inm}
N 1280 -30 1280 -50 {lab=sa}
C {lab_pin.sym} 1280 -50 3 0 {name=l3_s lab=sa}
N 1280 0 1320 0 {lab=sa}
C {lab_pin.sym} 1320 0 0 0 {name=l3_b lab=sa}
T {level shifter carrying a quarter of the tail; with the outer pair it sets gm near 100 uS} 1330 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MOB W=60 L=6.6 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 250 20 270 {lab=db}
C {lab_pin.sym} 20 270 1 0 {name=l4_d lab=db}
N -20 220 -50 220 {lab=inm}
C {lab_pin.sym} -50 220 2 0 {name=l4_g lab=inm}
N 20 190 20 170 {lab=sb}
C {lab_pin.sym} 20 170 3 0 {name=l4_s lab=sb}
N 20 220 60 220 {lab=sb}
C {lab_pin.sym} 60 220 0 0 {name=l4_b lab=sb}
T {outer device of node B, matches MOA} 70 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 220 0 0 {name=MIB W=20 L=6.6 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 250 440 270 {lab=da}
C {lab_pin.sym} 440 270 1 0 {name=l5_d lab=da}
N 400 220 370 220 {lab=inp}
C {lab_pin.sym} 370 220 2 0 {name=l5_g lab=inp}
N 440 190 440 170 {lab=sb}
C {lab_pin.sym} 440 170 3 0 {name=l5_s lab=sb}
N 440 220 480 220 {lab=sb}
C {lab_pin.sym} 480 220 0 0 {name=l5_b lab=sb}
T {inner device of node B, matches MIA} 490 260 0 0 0.2 0.2 {layer=8}
