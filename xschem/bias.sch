v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution (typed out by xschem/typeout.py from bias.toml)} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=vbn}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=vbnc}
C {iopin.sym} 240 -180 0 0 {name=p3 lab=vbp}
C {iopin.sym} 360 -180 0 0 {name=p4 lab=vbpc}
C {iopin.sym} 480 -180 0 0 {name=p5 lab=vcg}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=vdd}
C {iopin.sym} 720 -180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN0 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -30 20 -50 {lab=vbn}
C {lab_pin.sym} 20 -50 3 0 {name=l0_d lab=vbn}
N -20 0 -50 0 {lab=vbn}
C {lab_pin.sym} -50 0 2 0 {name=l0_g lab=vbn}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 1 0 {name=l0_s lab=vss}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 0 {name=l0_b lab=vss}
T {reference diode, 10 uA at 1 uA/um, gm/Id near 9} 70 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=MN1 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 440 -30 440 -50 {lab=vbp}
C {lab_pin.sym} 440 -50 3 0 {name=l1_d lab=vbp}
N 400 0 370 0 {lab=vbn}
C {lab_pin.sym} 370 0 2 0 {name=l1_g lab=vbn}
N 440 30 440 50 {lab=vss}
C {lab_pin.sym} 440 50 1 0 {name=l1_s lab=vss}
N 440 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l1_b lab=vss}
T {feeds the pfet diode; no cascode so no loop through vbnc at start-up} 490 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MN2 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 -30 860 -50 {lab=vbpc}
C {lab_pin.sym} 860 -50 3 0 {name=l2_d lab=vbpc}
N 820 0 790 0 {lab=vbn}
C {lab_pin.sym} 790 0 2 0 {name=l2_g lab=vbn}
N 860 30 860 50 {lab=vss}
C {lab_pin.sym} 860 50 1 0 {name=l2_s lab=vss}
N 860 0 900 0 {lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l2_b lab=vss}
T {feeds the pfet cascode diode} 910 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MN3 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1280 -30 1280 -50 {lab=vbnc}
C {lab_pin.sym} 1280 -50 3 0 {name=l3_d lab=vbnc}
N 1240 0 1210 0 {lab=vbnc}
C {lab_pin.sym} 1210 0 2 0 {name=l3_g lab=vbnc}
N 1280 30 1280 50 {lab=vss}
C {lab_pin.sym} 1280 50 1 0 {name=l3_s lab=vss}
N 1280 0 1320 0 {lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l3_b lab=vss}
T {W/L ten times below unit: unit-density nfet bottoms keep 0.17 to 0.25 V over Vdsat, tracking temperature} 1330 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MP1 W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 250 20 270 {lab=vbp}
C {lab_pin.sym} 20 270 1 0 {name=l4_d lab=vbp}
N -20 220 -50 220 {lab=vbp}
C {lab_pin.sym} -50 220 2 0 {name=l4_g lab=vbp}
N 20 190 20 170 {lab=vdd}
C {lab_pin.sym} 20 170 3 0 {name=l4_s lab=vdd}
N 20 220 60 220 {lab=vdd}
C {lab_pin.sym} 60 220 0 0 {name=l4_b lab=vdd}
T {pfet reference diode, 10 uA at 0.5 uA/um} 70 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 220 0 0 {name=MP2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 250 440 270 {lab=vbpc}
C {lab_pin.sym} 440 270 1 0 {name=l5_d lab=vbpc}
N 400 220 370 220 {lab=vbpc}
C {lab_pin.sym} 370 220 2 0 {name=l5_g lab=vbpc}
N 440 190 440 170 {lab=vdd}
C {lab_pin.sym} 440 170 3 0 {name=l5_s lab=vdd}
N 440 220 480 220 {lab=vdd}
C {lab_pin.sym} 480 220 0 0 {name=l5_b lab=vdd}
T {W/L ten times below unit: unit-density pfet bottoms keep 0.16 to 0.23 V over Vdsat} 490 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 220 0 0 {name=MP3 W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 250 860 270 {lab=vbnc}
C {lab_pin.sym} 860 270 1 0 {name=l6_d lab=vbnc}
N 820 220 790 220 {lab=vbp}
C {lab_pin.sym} 790 220 2 0 {name=l6_g lab=vbp}
N 860 190 860 170 {lab=vdd}
C {lab_pin.sym} 860 170 3 0 {name=l6_s lab=vdd}
N 860 220 900 220 {lab=vdd}
C {lab_pin.sym} 900 220 0 0 {name=l6_b lab=vdd}
T {10 uA into the nfet cascode diode} 910 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 220 0 0 {name=MP4 W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1280 250 1280 270 {lab=vcg}
C {lab_pin.sym} 1280 270 1 0 {name=l7_d lab=vcg}
N 1240 220 1210 220 {lab=vbp}
C {lab_pin.sym} 1210 220 2 0 {name=l7_g lab=vbp}
N 1280 190 1280 170 {lab=vdd}
C {lab_pin.sym} 1280 170 3 0 {name=l7_s lab=vdd}
N 1280 220 1320 220 {lab=vdd}
C {lab_pin.sym} 1320 220 0 0 {name=l7_b lab=vdd}
T {10 uA into the common-gate bias resistor} 1330 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
N 0 410 0 390 {lab=vcg}
C {lab_pin.sym} 0 390 3 0 {name=l8_p lab=vcg}
N 0 470 0 490 {lab=vss}
C {lab_pin.sym} 0 490 1 0 {name=l8_m lab=vss}
N -20 440 -50 440 {lab=vss}
C {lab_pin.sym} -50 440 2 0 {name=l8_b lab=vss}
T {about 50 kOhm, so vcg sits near 0.5 V and the sense inputs near 1.7 V} 70 480 0 0 0.2 0.2 {layer=8}
C {capa.sym} 420 440 0 0 {name=Cwire_vbn value=20f m=1}
N 420 410 420 390 {lab=vbn}
C {lab_pin.sym} 420 390 3 0 {name=l9_net lab=vbn}
N 420 470 420 490 {lab=vss}
C {lab_pin.sym} 420 490 1 0 {name=l9_ground lab=vss}
T {line to every nfet source gate} 490 480 0 0 0.2 0.2 {layer=8}
C {capa.sym} 840 440 0 0 {name=Cwire_vbp value=20f m=1}
N 840 410 840 390 {lab=vbp}
C {lab_pin.sym} 840 390 3 0 {name=l10_net lab=vbp}
N 840 470 840 490 {lab=vss}
C {lab_pin.sym} 840 490 1 0 {name=l10_ground lab=vss}
T {line to every pfet source gate} 910 480 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1260 440 0 0 {name=Cwire_vbnc value=15f m=1}
N 1260 410 1260 390 {lab=vbnc}
C {lab_pin.sym} 1260 390 3 0 {name=l11_net lab=vbnc}
N 1260 470 1260 490 {lab=vss}
C {lab_pin.sym} 1260 490 1 0 {name=l11_ground lab=vss}
T {cascode line} 1330 480 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 660 0 0 {name=Cwire_vbpc value=15f m=1}
N 0 630 0 610 {lab=vbpc}
C {lab_pin.sym} 0 610 3 0 {name=l12_net lab=vbpc}
N 0 690 0 710 {lab=vss}
C {lab_pin.sym} 0 710 1 0 {name=l12_ground lab=vss}
T {cascode line} 70 700 0 0 0.2 0.2 {layer=8}
