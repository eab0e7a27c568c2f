v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode follower OTA (typed out by xschem/typeout.py from follower.toml)} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=inp}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=inm}
C {iopin.sym} 240 -180 0 0 {name=p3 lab=out}
C {iopin.sym} 360 -180 0 0 {name=p4 lab=vbn}
C {iopin.sym} 480 -180 0 0 {name=p5 lab=vbnc}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=vbp}
C {iopin.sym} 720 -180 0 0 {name=p7 lab=vbpc}
C {iopin.sym} 840 -180 0 0 {name=p8 lab=vbpt}
C {iopin.sym} 960 -180 0 0 {name=p9 lab=vdd}
C {iopin.sym} 1080 -180 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 W=80 L=2 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -30 20 -50 {lab=fold1}
C {lab_pin.sym} 20 -50 3 0 {name=l0_d lab=fold1}
N -20 0 -50 0 {lab=vbn}
C {lab_pin.sym} -50 0 2 0 {name=l0_g lab=vbn}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 1 0 {name=l0_s lab=vss}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 0 {name=l0_b lab=vss}
T {80 uA at unit density, equal to the tail so no branch starves at full steering; 10 um fingers like its reference} 70 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=MN2 W=80 L=2 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 440 -30 440 -50 {lab=fold2}
C {lab_pin.sym} 440 -50 3 0 {name=l1_d lab=fold2}
N 400 0 370 0 {lab=vbn}
C {lab_pin.sym} 370 0 2 0 {name=l1_g lab=vbn}
N 440 30 440 50 {lab=vss}
C {lab_pin.sym} 440 50 1 0 {name=l1_s lab=vss}
N 440 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l1_b lab=vss}
T {matches MN1} 490 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MN3 W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 -30 860 -50 {lab=mir}
C {lab_pin.sym} 860 -50 3 0 {name=l2_d lab=mir}
N 820 0 790 0 {lab=vbnc}
C {lab_pin.sym} 790 0 2 0 {name=l2_g lab=vbnc}
N 860 30 860 50 {lab=fold1}
C {lab_pin.sym} 860 50 1 0 {name=l2_s lab=fold1}
N 860 0 900 0 {lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l2_b lab=vss}
T {40 uA at the unit W/L in half the length, for a fast folding node} 910 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MN4 W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1280 -30 1280 -50 {lab=out}
C {lab_pin.sym} 1280 -50 3 0 {name=l3_d lab=out}
N 1240 0 1210 0 {lab=vbnc}
C {lab_pin.sym} 1210 0 2 0 {name=l3_g lab=vbnc}
N 1280 30 1280 50 {lab=fold2}
C {lab_pin.sym} 1280 50 1 0 {name=l3_s lab=fold2}
N 1280 0 1320 0 {lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l3_b lab=vss}
T {matches MN3} 1330 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MN5 W=17 L=10 nf=1 mult=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 nrd=0.0170588 nrs=0.0170588 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 190 20 170 {lab=vss}
C {lab_pin.sym} 20 170 3 0 {name=l4_d lab=vss}
N -20 220 -50 220 {lab=vbnc}
C {lab_pin.sym} -50 220 2 0 {name=l4_g lab=vbnc}
N 20 250 20 270 {lab=vss}
C {lab_pin.sym} 20 270 1 0 {name=l4_s lab=vss}
N 20 220 60 220 {lab=vss}
C {lab_pin.sym} 60 220 0 0 {name=l4_b lab=vss}
T {about 0.5 pF from vbnc to vss, a gate in inversion; two followers give the line 1 pF} 70 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 220 0 0 {name=MP0 W=160 L=2 nf=32 mult=1 ad=23.2 as=24.65 pd=169.28 ps=179.86 nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 250 440 270 {lab=tailsource}
C {lab_pin.sym} 440 270 1 0 {name=l5_d lab=tailsource}
N 400 220 370 220 {lab=vbp}
C {lab_pin.sym} 370 220 2 0 {name=l5_g lab=vbp}
N 440 190 440 170 {lab=vdd}
C {lab_pin.sym} 440 170 3 0 {name=l5_s lab=vdd}
N 440 220 480 220 {lab=vdd}
C {lab_pin.sym} 480 220 0 0 {name=l5_b lab=vdd}
T {80 uA tail at unit density, so the output can sink and source 40 uA and more; 5 um fingers like its reference} 490 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 220 0 0 {name=MP7 W=160 L=2 nf=32 mult=1 ad=23.2 as=24.65 pd=169.28 ps=179.86 nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 250 860 270 {lab=tail}
C {lab_pin.sym} 860 270 1 0 {name=l6_d lab=tail}
N 820 220 790 220 {lab=vbpt}
C {lab_pin.sym} 790 220 2 0 {name=l6_g lab=vbpt}
N 860 190 860 170 {lab=tailsource}
C {lab_pin.sym} 860 170 3 0 {name=l6_s lab=tailsource}
N 860 220 900 220 {lab=vdd}
C {lab_pin.sym} 900 220 0 0 {name=l6_b lab=vdd}
T {tail cascode at unit density on the ungated vbpc, so the tail runs as early as before: MP0's drain no longer ties the quiet tail to vbp and vdd, which keeps supply ripple off the reference input} 910 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 220 0 0 {name=MP1 W=400 L=1 nf=8 mult=1 ad=58 as=72.5 pd=402.32 ps=502.9 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1280 250 1280 270 {lab=fold1}
C {lab_pin.sym} 1280 270 1 0 {name=l7_d lab=fold1}
N 1240 220 1210 220 {lab=inp}
C {lab_pin.sym} 1210 220 2 0 {name=l7_g lab=inp}
N 1280 190 1280 170 {lab=tail}
C {lab_pin.sym} 1280 170 3 0 {name=l7_s lab=tail}
N 1280 220 1320 220 {lab=tail}
C {lab_pin.sym} 1320 220 0 0 {name=l7_b lab=tail}
T {near weak inversion for Gm, in its own well at the tail so Vsg stays low at ss_cold} 1330 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 440 0 0 {name=MP2 W=400 L=1 nf=8 mult=1 ad=58 as=72.5 pd=402.32 ps=502.9 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 470 20 490 {lab=fold2}
C {lab_pin.sym} 20 490 1 0 {name=l8_d lab=fold2}
N -20 440 -50 440 {lab=inm}
C {lab_pin.sym} -50 440 2 0 {name=l8_g lab=inm}
N 20 410 20 390 {lab=tail}
C {lab_pin.sym} 20 390 3 0 {name=l8_s lab=tail}
N 20 440 60 440 {lab=tail}
C {lab_pin.sym} 60 440 0 0 {name=l8_b lab=tail}
T {matches MP1} 70 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 440 0 0 {name=MP3 W=40 L=1 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 470 440 490 {lab=top1}
C {lab_pin.sym} 440 490 1 0 {name=l9_d lab=top1}
N 400 440 370 440 {lab=mir}
C {lab_pin.sym} 370 440 2 0 {name=l9_g lab=mir}
N 440 410 440 390 {lab=vdd}
C {lab_pin.sym} 440 390 3 0 {name=l9_s lab=vdd}
N 440 440 480 440 {lab=vdd}
C {lab_pin.sym} 480 440 0 0 {name=l9_b lab=vdd}
T {40 uA at the unit W/L, short so the mirror pole sits well above the crossover} 490 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 440 0 0 {name=MP4 W=40 L=1 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 470 860 490 {lab=top2}
C {lab_pin.sym} 860 490 1 0 {name=l10_d lab=top2}
N 820 440 790 440 {lab=mir}
C {lab_pin.sym} 790 440 2 0 {name=l10_g lab=mir}
N 860 410 860 390 {lab=vdd}
C {lab_pin.sym} 860 390 3 0 {name=l10_s lab=vdd}
N 860 440 900 440 {lab=vdd}
C {lab_pin.sym} 900 440 0 0 {name=l10_b lab=vdd}
T {matches MP3} 910 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 440 0 0 {name=MP5 W=40 L=1 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1280 470 1280 490 {lab=mir}
C {lab_pin.sym} 1280 490 1 0 {name=l11_d lab=mir}
N 1240 440 1210 440 {lab=vbpc}
C {lab_pin.sym} 1210 440 2 0 {name=l11_g lab=vbpc}
N 1280 410 1280 390 {lab=top1}
C {lab_pin.sym} 1280 390 3 0 {name=l11_s lab=top1}
N 1280 440 1320 440 {lab=vdd}
C {lab_pin.sym} 1320 440 0 0 {name=l11_b lab=vdd}
T {W/L of its bottom as vbpc expects, short for a low source capacitance} 1330 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MP6 W=40 L=1 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 690 20 710 {lab=out}
C {lab_pin.sym} 20 710 1 0 {name=l12_d lab=out}
N -20 660 -50 660 {lab=vbpc}
C {lab_pin.sym} -50 660 2 0 {name=l12_g lab=vbpc}
N 20 630 20 610 {lab=top2}
C {lab_pin.sym} 20 610 3 0 {name=l12_s lab=top2}
N 20 660 60 660 {lab=vdd}
C {lab_pin.sym} 60 660 0 0 {name=l12_b lab=vdd}
T {matches MP5} 70 700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 660 0 0 {name=CC model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
N 420 630 420 610 {lab=out}
C {lab_pin.sym} 420 610 3 0 {name=l13_top lab=out}
N 420 690 420 710 {lab=vss}
C {lab_pin.sym} 420 710 1 0 {name=l13_bottom lab=vss}
T {dominant pole of about 2.5 pF, A crosses near 29 MHz and B with the quad gates near 25 MHz} 490 700 0 0 0.2 0.2 {layer=8}
C {capa.sym} 840 660 0 0 {name=Cwire_out value=20f m=1}
N 840 630 840 610 {lab=out}
C {lab_pin.sym} 840 610 3 0 {name=l14_net lab=out}
N 840 690 840 710 {lab=vss}
C {lab_pin.sym} 840 710 1 0 {name=l14_ground lab=vss}
T {output line} 910 700 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1260 660 0 0 {name=Cwire_inp value=15f m=1}
N 1260 630 1260 610 {lab=inp}
C {lab_pin.sym} 1260 610 3 0 {name=l15_net lab=inp}
N 1260 690 1260 710 {lab=vss}
C {lab_pin.sym} 1260 710 1 0 {name=l15_ground lab=vss}
T {reference line} 1330 700 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 880 0 0 {name=Cwire_inm value=10f m=1}
N 0 850 0 830 {lab=inm}
C {lab_pin.sym} 0 830 3 0 {name=l16_net lab=inm}
N 0 910 0 930 {lab=vss}
C {lab_pin.sym} 0 930 1 0 {name=l16_ground lab=vss}
T {feedback line} 70 920 0 0 0.2 0.2 {layer=8}
C {capa.sym} 420 880 0 0 {name=Cwire_tail value=5f m=1}
N 420 850 420 830 {lab=tail}
C {lab_pin.sym} 420 830 3 0 {name=l17_net lab=tail}
N 420 910 420 930 {lab=vss}
C {lab_pin.sym} 420 930 1 0 {name=l17_ground lab=vss}
T {pair source} 490 920 0 0 0.2 0.2 {layer=8}
C {capa.sym} 840 880 0 0 {name=Cwire_tailsource value=3f m=1}
N 840 850 840 830 {lab=tailsource}
C {lab_pin.sym} 840 830 3 0 {name=l18_net lab=tailsource}
N 840 910 840 930 {lab=vss}
C {lab_pin.sym} 840 930 1 0 {name=l18_ground lab=vss}
T {local} 910 920 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1260 880 0 0 {name=Cwire_fold1 value=4f m=1}
N 1260 850 1260 830 {lab=fold1}
C {lab_pin.sym} 1260 830 3 0 {name=l19_net lab=fold1}
N 1260 910 1260 930 {lab=vss}
C {lab_pin.sym} 1260 930 1 0 {name=l19_ground lab=vss}
T {folding node} 1330 920 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 1100 0 0 {name=Cwire_fold2 value=4f m=1}
N 0 1070 0 1050 {lab=fold2}
C {lab_pin.sym} 0 1050 3 0 {name=l20_net lab=fold2}
N 0 1130 0 1150 {lab=vss}
C {lab_pin.sym} 0 1150 1 0 {name=l20_ground lab=vss}
T {folding node} 70 1140 0 0 0.2 0.2 {layer=8}
C {capa.sym} 420 1100 0 0 {name=Cwire_mir value=4f m=1}
N 420 1070 420 1050 {lab=mir}
C {lab_pin.sym} 420 1050 3 0 {name=l21_net lab=mir}
N 420 1130 420 1150 {lab=vss}
C {lab_pin.sym} 420 1150 1 0 {name=l21_ground lab=vss}
T {mirror gate} 490 1140 0 0 0.2 0.2 {layer=8}
