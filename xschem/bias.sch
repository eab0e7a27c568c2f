v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution (typed out by xschem/typeout.py from bias.toml)} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=ibias}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=vbn}
C {iopin.sym} 240 -180 0 0 {name=p3 lab=vbnc}
C {iopin.sym} 360 -180 0 0 {name=p4 lab=vbp}
C {iopin.sym} 480 -180 0 0 {name=p5 lab=vbpc}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=vbnm}
C {iopin.sym} 720 -180 0 0 {name=p7 lab=vbpm}
C {iopin.sym} 840 -180 0 0 {name=p8 lab=vbpx}
C {iopin.sym} 960 -180 0 0 {name=p9 lab=vcg}
C {iopin.sym} 1080 -180 0 0 {name=p10 lab=vcg2}
C {iopin.sym} 1200 -180 0 0 {name=p11 lab=vdd}
C {iopin.sym} 1320 -180 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN0 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -30 20 -50 {lab=ibias}
C {lab_pin.sym} 20 -50 3 0 {name=l0_d lab=ibias}
N -20 0 -50 0 {lab=ibias}
C {lab_pin.sym} -50 0 2 0 {name=l0_g lab=ibias}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 1 0 {name=l0_s lab=vss}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 0 {name=l0_b lab=vss}
T {reference diode at the ibias pin, 10 uA at 1 uA/um, gm/Id near 9; it sinks ibias in every mode, and the enable passes its gate on to vbn} 70 40 0 0 0.2 0.2 {layer=8}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MN4 W=3 L=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 190 20 170 {lab=vbnmd}
C {lab_pin.sym} 20 170 3 0 {name=l4_d lab=vbnmd}
N -20 220 -50 220 {lab=vbnmd}
C {lab_pin.sym} -50 220 2 0 {name=l4_g lab=vbnmd}
N 20 250 20 270 {lab=vss}
C {lab_pin.sym} 20 270 1 0 {name=l4_s lab=vss}
N 20 220 60 220 {lab=vss}
C {lab_pin.sym} 60 220 0 0 {name=l4_b lab=vss}
T {mirror cascode diode below R2; sized with R2 for 0.1 V or more over Vdsat on the gm/Id 5.3 bottoms at full swing, every corner} 70 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 220 0 0 {name=MN5 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 440 190 440 170 {lab=vbpm}
C {lab_pin.sym} 440 170 3 0 {name=l5_d lab=vbpm}
N 400 220 370 220 {lab=vbn}
C {lab_pin.sym} 370 220 2 0 {name=l5_g lab=vbn}
N 440 250 440 270 {lab=vss}
C {lab_pin.sym} 440 270 1 0 {name=l5_s lab=vss}
N 440 220 480 220 {lab=vss}
C {lab_pin.sym} 480 220 0 0 {name=l5_b lab=vss}
T {feeds the pfet mirror cascode diode} 490 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 220 0 0 {name=MN6 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 190 860 170 {lab=vbpx}
C {lab_pin.sym} 860 170 3 0 {name=l6_d lab=vbpx}
N 820 220 790 220 {lab=vbn}
C {lab_pin.sym} 790 220 2 0 {name=l6_g lab=vbn}
N 860 250 860 270 {lab=vss}
C {lab_pin.sym} 860 270 1 0 {name=l6_s lab=vss}
N 860 220 900 220 {lab=vss}
C {lab_pin.sym} 900 220 0 0 {name=l6_b lab=vss}
T {feeds the xp cascode diode} 910 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 220 0 0 {name=MN7 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1280 190 1280 170 {lab=vcg2}
C {lab_pin.sym} 1280 170 3 0 {name=l7_d lab=vcg2}
N 1240 220 1210 220 {lab=vbn}
C {lab_pin.sym} 1210 220 2 0 {name=l7_g lab=vbn}
N 1280 250 1280 270 {lab=vss}
C {lab_pin.sym} 1280 270 1 0 {name=l7_s lab=vss}
N 1280 220 1320 220 {lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l7_b lab=vss}
T {feeds the loop-side common-gate diode} 1330 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 440 0 0 {name=MP1 W=20 L=2 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 470 20 490 {lab=vbp}
C {lab_pin.sym} 20 490 1 0 {name=l8_d lab=vbp}
N -20 440 -50 440 {lab=vbp}
C {lab_pin.sym} -50 440 2 0 {name=l8_g lab=vbp}
N 20 410 20 390 {lab=vdd}
C {lab_pin.sym} 20 390 3 0 {name=l8_s lab=vdd}
N 20 440 60 440 {lab=vdd}
C {lab_pin.sym} 60 440 0 0 {name=l8_b lab=vdd}
T {pfet reference diode, 10 uA at 0.5 uA/um, in the 5 um fingers of every vbp source} 70 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 440 0 0 {name=MP2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 470 440 490 {lab=vbpc}
C {lab_pin.sym} 440 490 1 0 {name=l9_d lab=vbpc}
N 400 440 370 440 {lab=vbpc}
C {lab_pin.sym} 370 440 2 0 {name=l9_g lab=vbpc}
N 440 410 440 390 {lab=vdd}
C {lab_pin.sym} 440 390 3 0 {name=l9_s lab=vdd}
N 440 440 480 440 {lab=vdd}
C {lab_pin.sym} 480 440 0 0 {name=l9_b lab=vdd}
T {W/L ten times below unit: unit-density pfet bottoms keep 0.16 to 0.23 V over Vdsat} 490 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 440 0 0 {name=MP3 W=20 L=2 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 470 860 490 {lab=vbnc}
C {lab_pin.sym} 860 490 1 0 {name=l10_d lab=vbnc}
N 820 440 790 440 {lab=vbp}
C {lab_pin.sym} 790 440 2 0 {name=l10_g lab=vbp}
N 860 410 860 390 {lab=vdd}
C {lab_pin.sym} 860 390 3 0 {name=l10_s lab=vdd}
N 860 440 900 440 {lab=vdd}
C {lab_pin.sym} 900 440 0 0 {name=l10_b lab=vdd}
T {10 uA into the nfet cascode diode} 910 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 440 0 0 {name=MP4 W=20 L=2 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1280 470 1280 490 {lab=vcg}
C {lab_pin.sym} 1280 490 1 0 {name=l11_d lab=vcg}
N 1240 440 1210 440 {lab=vbp}
C {lab_pin.sym} 1210 440 2 0 {name=l11_g lab=vbp}
N 1280 410 1280 390 {lab=vdd}
C {lab_pin.sym} 1280 390 3 0 {name=l11_s lab=vdd}
N 1280 440 1320 440 {lab=vdd}
C {lab_pin.sym} 1320 440 0 0 {name=l11_b lab=vdd}
T {10 uA into the common-gate bias resistor} 1330 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MP5 W=20 L=2 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 690 20 710 {lab=vbnm}
C {lab_pin.sym} 20 710 1 0 {name=l12_d lab=vbnm}
N -20 660 -50 660 {lab=vbp}
C {lab_pin.sym} -50 660 2 0 {name=l12_g lab=vbp}
N 20 630 20 610 {lab=vdd}
C {lab_pin.sym} 20 610 3 0 {name=l12_s lab=vdd}
N 20 660 60 660 {lab=vdd}
C {lab_pin.sym} 60 660 0 0 {name=l12_b lab=vdd}
T {10 uA into the nfet mirror cascode diode} 70 700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 660 0 0 {name=MP6 W=2.8 L=5 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.103571 nrs=0.103571 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 690 440 710 {lab=vbpm}
C {lab_pin.sym} 440 710 1 0 {name=l13_d lab=vbpm}
N 400 660 370 660 {lab=vbpm}
C {lab_pin.sym} 370 660 2 0 {name=l13_g lab=vbpm}
N 440 630 440 610 {lab=vdd}
C {lab_pin.sym} 440 610 3 0 {name=l13_s lab=vdd}
N 440 660 480 660 {lab=vdd}
C {lab_pin.sym} 480 660 0 0 {name=l13_b lab=vdd}
T {strong-inversion diode for all of CDTA2's mirror cascodes, so it tracks the W/L 3 pfet flip bottoms; W sets their split of the stack with the cascodes at full current} 490 700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 660 0 0 {name=MP7 W=3.04 L=5 nf=1 mult=1 ad=0.8816 as=0.8816 pd=6.66 ps=6.66 nrd=0.0953947 nrs=0.0953947 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 690 860 710 {lab=vbpx}
C {lab_pin.sym} 860 710 1 0 {name=l14_d lab=vbpx}
N 820 660 790 660 {lab=vbpx}
C {lab_pin.sym} 790 660 2 0 {name=l14_g lab=vbpx}
N 860 630 860 610 {lab=vdd}
C {lab_pin.sym} 860 610 3 0 {name=l14_s lab=vdd}
N 860 660 900 660 {lab=vdd}
C {lab_pin.sym} 900 660 0 0 {name=l14_b lab=vdd}
T {diode of CDTA1's whole flip, both halves and the xp cascode: a full-scale sine at 1 to 2 MHz swings the flip currents by 11 to 16 uA, and W splits each stack between bottom and cascode at those peaks} 910 700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 660 0 0 {name=MP8 W=2.2 L=5 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1280 690 1280 710 {lab=vcg2}
C {lab_pin.sym} 1280 710 1 0 {name=l15_d lab=vcg2}
N 1240 660 1210 660 {lab=vcg2}
C {lab_pin.sym} 1210 660 2 0 {name=l15_g lab=vcg2}
N 1280 630 1280 610 {lab=vdd}
C {lab_pin.sym} 1280 610 3 0 {name=l15_s lab=vdd}
N 1280 660 1320 660 {lab=vdd}
C {lab_pin.sym} 1320 660 0 0 {name=l15_b lab=vdd}
T {CDTA2's common gate, referred to vdd like vbpx so that xp1 rides with CDTA1's xp stack; W leaves MP5 0.1 V over z2 at full scale at slow and fast, 125 C and 3.0 V, where the node is tightest} 1330 700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 880 0 0 {name=MP9 W=340 L=10 nf=34 mult=1 ad=49.3 as=52.2 pd=349.86 ps=370.44 nrd=0.000852941 nrs=0.000852941 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 910 20 930 {lab=vdd}
C {lab_pin.sym} 20 930 1 0 {name=l16_d lab=vdd}
N -20 880 -50 880 {lab=vbp}
C {lab_pin.sym} -50 880 2 0 {name=l16_g lab=vbp}
N 20 850 20 830 {lab=vdd}
C {lab_pin.sym} 20 830 3 0 {name=l16_s lab=vdd}
N 20 880 60 880 {lab=vdd}
C {lab_pin.sym} 60 880 0 0 {name=l16_b lab=vdd}
T {about 10 pF from vbp to vdd, a gate in inversion: vbp must follow vdd at 1 to 2 MHz, where the diode's own conductance is short of the line's capacitance to vss, or every pfet source on it passes the ripple} 70 920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 420 880 0 0 {name=R1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
N 420 850 420 830 {lab=vcg}
C {lab_pin.sym} 420 830 3 0 {name=l17_p lab=vcg}
N 420 910 420 930 {lab=vss}
C {lab_pin.sym} 420 930 1 0 {name=l17_m lab=vss}
N 400 880 370 880 {lab=vss}
C {lab_pin.sym} 370 880 2 0 {name=l17_b lab=vss}
T {about 50 kOhm, so vcg sits near 0.5 V and the sense inputs near 1.9 V} 490 920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 840 880 0 0 {name=R2 W=0.69 L=72 model=res_high_po spiceprefix=X mult=1}
N 840 850 840 830 {lab=vbnm}
C {lab_pin.sym} 840 830 3 0 {name=l18_p lab=vbnm}
N 840 910 840 930 {lab=vbnmd}
C {lab_pin.sym} 840 930 1 0 {name=l18_m lab=vbnmd}
N 820 880 790 880 {lab=vss}
C {lab_pin.sym} 790 880 2 0 {name=l18_b lab=vss}
T {about 36 kOhm; this fixed step keeps vbnm from rising with temperature as fast as a long diode alone would, and leaves the nfet mirror bottoms 0.1 V at full current at ff_hot and 3.0 V} 910 920 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1260 880 0 0 {name=Cwire_vbn value=20f m=1}
N 1260 850 1260 830 {lab=vbn}
C {lab_pin.sym} 1260 830 3 0 {name=l19_net lab=vbn}
N 1260 910 1260 930 {lab=vss}
C {lab_pin.sym} 1260 930 1 0 {name=l19_ground lab=vss}
T {line to every nfet source gate} 1330 920 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 1100 0 0 {name=Cwire_vbp value=20f m=1}
N 0 1070 0 1050 {lab=vbp}
C {lab_pin.sym} 0 1050 3 0 {name=l20_net lab=vbp}
N 0 1130 0 1150 {lab=vss}
C {lab_pin.sym} 0 1150 1 0 {name=l20_ground lab=vss}
T {line to every pfet source gate} 70 1140 0 0 0.2 0.2 {layer=8}
C {capa.sym} 420 1100 0 0 {name=Cwire_vbnc value=15f m=1}
N 420 1070 420 1050 {lab=vbnc}
C {lab_pin.sym} 420 1050 3 0 {name=l21_net lab=vbnc}
N 420 1130 420 1150 {lab=vss}
C {lab_pin.sym} 420 1150 1 0 {name=l21_ground lab=vss}
T {cascode line} 490 1140 0 0 0.2 0.2 {layer=8}
C {capa.sym} 840 1100 0 0 {name=Cwire_vbpc value=15f m=1}
N 840 1070 840 1050 {lab=vbpc}
C {lab_pin.sym} 840 1050 3 0 {name=l22_net lab=vbpc}
N 840 1130 840 1150 {lab=vss}
C {lab_pin.sym} 840 1150 1 0 {name=l22_ground lab=vss}
T {cascode line} 910 1140 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1260 1100 0 0 {name=Cwire_vbnm value=15f m=1}
N 1260 1070 1260 1050 {lab=vbnm}
C {lab_pin.sym} 1260 1050 3 0 {name=l23_net lab=vbnm}
N 1260 1130 1260 1150 {lab=vss}
C {lab_pin.sym} 1260 1150 1 0 {name=l23_ground lab=vss}
T {mirror cascode line} 1330 1140 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 1320 0 0 {name=Cwire_vbpm value=15f m=1}
N 0 1290 0 1270 {lab=vbpm}
C {lab_pin.sym} 0 1270 3 0 {name=l24_net lab=vbpm}
N 0 1350 0 1370 {lab=vss}
C {lab_pin.sym} 0 1370 1 0 {name=l24_ground lab=vss}
T {mirror cascode line} 70 1360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 420 1320 0 0 {name=Cwire_vbpx value=15f m=1}
N 420 1290 420 1270 {lab=vbpx}
C {lab_pin.sym} 420 1270 3 0 {name=l25_net lab=vbpx}
N 420 1350 420 1370 {lab=vss}
C {lab_pin.sym} 420 1370 1 0 {name=l25_ground lab=vss}
T {xp cascode line} 490 1360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 840 1320 0 0 {name=Cwire_vcg2 value=15f m=1}
N 840 1290 840 1270 {lab=vcg2}
C {lab_pin.sym} 840 1270 3 0 {name=l26_net lab=vcg2}
N 840 1350 840 1370 {lab=vss}
C {lab_pin.sym} 840 1370 1 0 {name=l26_ground lab=vss}
T {loop-side common-gate line} 910 1360 0 0 0.2 0.2 {layer=8}
