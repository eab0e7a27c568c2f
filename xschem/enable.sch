v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable and ready} -400 -460 0 0 0.6 0.6 {}
T {Sizes at the unit densities of the bias cell: nfet 1 uA/um and pfet 0.5 uA/um at L = 2 on vbn and vbp.} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -120 0 0 0 {name=p1 lab=en}
C {iopin.sym} 4460 90 0 0 {name=p2 lab=ready}
C {iopin.sym} -400 200 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 280 0 0 {name=p5 lab=vbncd}
C {iopin.sym} -400 320 0 0 {name=p6 lab=vbnc}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 400 0 0 {name=p8 lab=vbpc}
C {iopin.sym} -400 440 0 0 {name=p9 lab=vbpm}
C {iopin.sym} -400 480 0 0 {name=p10 lab=vbpx}
C {iopin.sym} -400 520 0 0 {name=p11 lab=vcg2}
C {iopin.sym} -400 560 0 0 {name=p12 lab=vbnm}
C {iopin.sym} -400 600 0 0 {name=p13 lab=vbnx2}
C {iopin.sym} -400 640 0 0 {name=p14 lab=vbpx2}
C {iopin.sym} -400 680 0 0 {name=p15 lab=vbncf}
C {iopin.sym} -400 720 0 0 {name=p16 lab=vbpcf}
C {iopin.sym} -400 760 0 0 {name=p17 lab=vrefin}
C {iopin.sym} -400 800 0 0 {name=p18 lab=vret}
C {iopin.sym} -400 840 0 0 {name=p19 lab=vrq}
C {iopin.sym} -400 880 0 0 {name=p20 lab=z1}
C {iopin.sym} -400 920 0 0 {name=p21 lab=vdd}
C {iopin.sym} -400 960 0 0 {name=p22 lab=vss}

T {en buffer} -60 -200 0 0 0.4 0.4 {}
N -120 0 -60 0 {lab=en}
N -60 -60 -60 0 {lab=en}
N -60 0 -60 60 {lab=en}
N -60 -60 -20 -60 {lab=en}
N -60 60 -20 60 {lab=en}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MPE1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MNE1 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {W 4 against 1 puts the threshold near vdd/2} -60 130 0 0 0.2 0.2 {layer=8}
N 20 -90 20 -110 {lab=vdd}
C {lab_pin.sym} 20 -110 3 0 {name=l1 lab=vdd}
N 20 -60 40 -60 {lab=vdd}
C {lab_pin.sym} 40 -60 0 0 {name=l2 lab=vdd}
N 20 90 20 110 {lab=vss}
C {lab_pin.sym} 20 110 1 0 {name=l3 lab=vss}
N 20 60 40 60 {lab=vss}
C {lab_pin.sym} 40 60 0 0 {name=l4 lab=vss}
N 20 -30 20 0 {lab=disabled}
N 20 0 20 30 {lab=disabled}
N 20 0 60 0 {lab=disabled}
N 60 0 100 0 {lab=disabled}
C {lab_pin.sym} 60 0 3 0 {name=l5 lab=disabled}
N 100 -60 100 0 {lab=disabled}
N 100 0 100 60 {lab=disabled}
N 100 -60 140 -60 {lab=disabled}
N 100 60 140 60 {lab=disabled}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -60 0 0 {name=MPE2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 60 0 0 {name=MNE2 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {buffer for the switch gates} 120 130 0 0 0.2 0.2 {layer=8}
N 180 -90 180 -110 {lab=vdd}
C {lab_pin.sym} 180 -110 3 0 {name=l6 lab=vdd}
N 180 -60 200 -60 {lab=vdd}
C {lab_pin.sym} 200 -60 0 0 {name=l7 lab=vdd}
N 180 90 180 110 {lab=vss}
C {lab_pin.sym} 180 110 1 0 {name=l8 lab=vss}
N 180 60 200 60 {lab=vss}
C {lab_pin.sym} 200 60 0 0 {name=l9 lab=vss}
N 180 -30 180 0 {lab=enabled}
N 180 0 180 30 {lab=enabled}
N 180 0 240 0 {lab=enabled}
C {lab_pin.sym} 240 0 0 0 {name=l10 lab=enabled}

T {vbn to the blocks} 400 -200 0 0 0.4 0.4 {}
T {ibias stays on MN0 in the bias cell in every mode} 400 -170 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=MNS1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {weak pass, about 1 MOhm on the 2 pF line, so the bias wakes over microseconds} 330 90 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 0 0 0 {name=MNS1B W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {strong pass once good, so vbn is as stiff as MN0} 520 110 0 0 0.2 0.2 {layer=8}
N 460 -30 460 -60 {lab=vbn}
N 460 -60 580 -60 {lab=vbn}
N 580 -60 580 -30 {lab=vbn}
N 580 -60 720 -60 {lab=vbn}
N 720 -60 720 -30 {lab=vbn}
C {lab_pin.sym} 460 -60 1 0 {name=l11 lab=vbn}
N 460 30 460 60 {lab=ibias}
N 460 60 580 60 {lab=ibias}
N 580 60 580 30 {lab=ibias}
C {lab_pin.sym} 460 60 3 0 {name=l12 lab=ibias}
N 400 0 420 0 {lab=enabled}
C {lab_pin.sym} 400 0 2 0 {name=l13 lab=enabled}
N 520 0 540 0 {lab=good}
C {lab_pin.sym} 520 0 2 0 {name=l14 lab=good}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l15 lab=vss}
N 580 0 600 0 {lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=MNS2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds vbn off when disabled} 680 90 0 0 0.2 0.2 {layer=8}
N 660 0 680 0 {lab=disabled}
C {lab_pin.sym} 660 0 2 0 {name=l17 lab=disabled}
N 720 30 720 50 {lab=vss}
C {lab_pin.sym} 720 50 1 0 {name=l18 lab=vss}
N 720 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l19 lab=vss}

T {vbnc to the differencers} 400 150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 200 0 0 {name=MPS4 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {disabled, vbnc sits at vdd so the differencers' n mirrors sink the sense current} 740 180 0 0 0.2 0.2 {layer=8}
N 720 170 720 150 {lab=vdd}
C {lab_pin.sym} 720 150 3 0 {name=l20 lab=vdd}
N 720 200 740 200 {lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l21 lab=vdd}
N 680 200 660 200 {lab=enabled}
C {lab_pin.sym} 660 200 2 0 {name=l22 lab=enabled}
N 720 230 720 240 {lab=vbnc}
N 720 240 580 240 {lab=vbnc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 300 0 0 {name=MNS3 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 300 0 0 {name=MPS3 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {pass pair; the pfet carries vbnc near 1.5 V where the nfet has little drive, its well on the line side, which is never the lower} 360 390 0 0 0.2 0.2 {layer=8}
N 460 270 460 240 {lab=vbnc}
N 460 240 580 240 {lab=vbnc}
N 580 240 580 270 {lab=vbnc}
C {lab_pin.sym} 460 240 1 0 {name=l23 lab=vbnc}
N 460 330 460 360 {lab=vbncd}
N 460 360 580 360 {lab=vbncd}
N 580 360 580 330 {lab=vbncd}
C {lab_pin.sym} 460 360 3 0 {name=l24 lab=vbncd}
N 400 300 420 300 {lab=enabled}
C {lab_pin.sym} 400 300 2 0 {name=l25 lab=enabled}
N 520 300 540 300 {lab=disabled}
C {lab_pin.sym} 520 300 2 0 {name=l26 lab=disabled}
N 460 300 480 300 {lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l27 lab=vss}
N 580 300 600 300 {lab=vbnc}
C {lab_pin.sym} 600 300 0 0 {name=l28 lab=vbnc}

T {pfet lines held at vdd when disabled} 400 440 0 0 0.4 0.4 {}
T {Vsg = 0 when enabled, so each leaks only into its diode} 400 470 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 560 0 0 {name=MPU0 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 560 0 0 {name=MPU1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 560 0 0 {name=MPU2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 560 0 0 {name=MPU3 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 560 0 0 {name=MPU4 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 420 500 460 500 {lab=vdd}
N 460 500 580 500 {lab=vdd}
N 580 500 700 500 {lab=vdd}
N 700 500 820 500 {lab=vdd}
N 820 500 940 500 {lab=vdd}
C {lab_pin.sym} 420 500 2 0 {name=l29 lab=vdd}
N 460 530 460 500 {lab=vdd}
N 580 530 580 500 {lab=vdd}
N 700 530 700 500 {lab=vdd}
N 820 530 820 500 {lab=vdd}
N 940 530 940 500 {lab=vdd}
N 460 560 480 560 {lab=vdd}
C {lab_pin.sym} 480 560 0 0 {name=l30 lab=vdd}
N 580 560 600 560 {lab=vdd}
C {lab_pin.sym} 600 560 0 0 {name=l31 lab=vdd}
N 700 560 720 560 {lab=vdd}
C {lab_pin.sym} 720 560 0 0 {name=l32 lab=vdd}
N 820 560 840 560 {lab=vdd}
C {lab_pin.sym} 840 560 0 0 {name=l33 lab=vdd}
N 940 560 960 560 {lab=vdd}
C {lab_pin.sym} 960 560 0 0 {name=l34 lab=vdd}
N 400 560 420 560 {lab=enabled}
C {lab_pin.sym} 400 560 2 0 {name=l35 lab=enabled}
N 520 560 540 560 {lab=enabled}
C {lab_pin.sym} 520 560 2 0 {name=l36 lab=enabled}
N 640 560 660 560 {lab=enabled}
C {lab_pin.sym} 640 560 2 0 {name=l37 lab=enabled}
N 760 560 780 560 {lab=enabled}
C {lab_pin.sym} 760 560 2 0 {name=l38 lab=enabled}
N 880 560 900 560 {lab=enabled}
C {lab_pin.sym} 880 560 2 0 {name=l39 lab=enabled}
N 460 590 460 610 {lab=vbp}
C {lab_pin.sym} 460 610 1 0 {name=l40 lab=vbp}
N 580 590 580 610 {lab=vbpc}
C {lab_pin.sym} 580 610 1 0 {name=l41 lab=vbpc}
N 700 590 700 610 {lab=vbpm}
C {lab_pin.sym} 700 610 1 0 {name=l42 lab=vbpm}
N 820 590 820 610 {lab=vbpx}
C {lab_pin.sym} 820 610 1 0 {name=l43 lab=vbpx}
N 940 590 940 610 {lab=vcg2}
C {lab_pin.sym} 940 610 1 0 {name=l44 lab=vcg2}

T {bias good} 1000 -300 0 0 0.4 0.4 {}
T {biaslow rises when the vbn copy falls below the vbp copy, about 75% of its own current} 1000 -270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -180 0 0 {name=MPAS W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {adds MPAH while not good, for hysteresis} 1200 -200 0 0 0.2 0.2 {layer=8}
N 1180 -210 1180 -230 {lab=vdd}
C {lab_pin.sym} 1180 -230 3 0 {name=l45 lab=vdd}
N 1180 -180 1200 -180 {lab=vdd}
C {lab_pin.sym} 1200 -180 0 0 {name=l46 lab=vdd}
N 1120 -180 1140 -180 {lab=good}
C {lab_pin.sym} 1120 -180 2 0 {name=l47 lab=good}
N 1180 -150 1180 -120 {lab=ah}
N 1180 -120 1180 -90 {lab=ah}
C {lab_pin.sym} 1180 -120 0 0 {name=l220 lab=ah}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -60 0 0 {name=MPA W=15 L=2 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.019333 nrs=0.019333 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {vbp copy, 7.8 uA} 920 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -60 0 0 {name=MPAH W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -60 0 0 {name=MPAR W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {defines biaslow when disabled} 1300 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 60 0 0 {name=MNA W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {vbn copy, 10 uA, large so that a loss of ibias trips it in tens of ns} 920 120 0 0 0.2 0.2 {layer=8}
N 1060 -90 1060 -110 {lab=vdd}
C {lab_pin.sym} 1060 -110 3 0 {name=l48 lab=vdd}
N 1060 -60 1080 -60 {lab=vdd}
C {lab_pin.sym} 1080 -60 0 0 {name=l49 lab=vdd}
N 1180 -60 1200 -60 {lab=vdd}
C {lab_pin.sym} 1200 -60 0 0 {name=l50 lab=vdd}
N 1300 -90 1300 -110 {lab=vdd}
C {lab_pin.sym} 1300 -110 3 0 {name=l51 lab=vdd}
N 1300 -60 1320 -60 {lab=vdd}
C {lab_pin.sym} 1320 -60 0 0 {name=l52 lab=vdd}
N 1000 -60 1020 -60 {lab=vbp}
C {lab_pin.sym} 1000 -60 2 0 {name=l53 lab=vbp}
N 1120 -60 1140 -60 {lab=vbp}
C {lab_pin.sym} 1120 -60 2 0 {name=l54 lab=vbp}
N 1240 -60 1260 -60 {lab=enabled}
C {lab_pin.sym} 1240 -60 2 0 {name=l55 lab=enabled}
N 1000 60 1020 60 {lab=vbn}
C {lab_pin.sym} 1000 60 2 0 {name=l56 lab=vbn}
N 1060 60 1080 60 {lab=vss}
C {lab_pin.sym} 1080 60 0 0 {name=l57 lab=vss}
N 1060 90 1060 110 {lab=vss}
C {lab_pin.sym} 1060 110 1 0 {name=l58 lab=vss}
N 1060 -30 1060 0 {lab=biaslow}
N 1060 0 1060 30 {lab=biaslow}
N 1060 0 1180 0 {lab=biaslow}
N 1180 -30 1180 0 {lab=biaslow}
N 1180 0 1300 0 {lab=biaslow}
N 1300 -30 1300 0 {lab=biaslow}
N 1300 0 1360 0 {lab=biaslow}
C {lab_pin.sym} 1360 0 0 0 {name=l59 lab=biaslow}

T {supply good} 1500 -300 0 0 0.4 0.4 {}
T {replica of the quad's tallest stack: a tail on vbp under an inner device on vret, which sits at the quads' reference and, unlike the vrefin pin, is driven from a low impedance} 1500 -270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 -120 0 0 {name=MPR W=5 L=2 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {tail replica, one 5 um finger at 2.6 uA like the quad's tails} 1600 -150 0 0 0.2 0.2 {layer=8}
N 1560 -150 1560 -170 {lab=vdd}
C {lab_pin.sym} 1560 -170 3 0 {name=l60 lab=vdd}
N 1560 -120 1580 -120 {lab=vdd}
C {lab_pin.sym} 1580 -120 0 0 {name=l61 lab=vdd}
N 1500 -120 1520 -120 {lab=vbp}
C {lab_pin.sym} 1500 -120 2 0 {name=l62 lab=vbp}
N 1560 -90 1560 -60 {lab=replica}
N 1560 -60 1560 -30 {lab=replica}
N 1560 -60 1600 -60 {lab=replica}
N 1600 -60 1600 0 {lab=replica}
N 1560 0 1600 0 {lab=replica}
C {lab_pin.sym} 1600 -60 0 0 {name=l219 lab=replica}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 0 0 0 {name=MPRI W=2 L=7 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {inner device in its own well at L = 7, run at about 2.5 times the quad's density so it needs the full-scale swing of z above its gate} 1620 -20 0 0 0.2 0.2 {layer=8}
N 1500 0 1520 0 {lab=vret}
C {lab_pin.sym} 1500 0 2 0 {name=l63 lab=vret}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 120 0 0 {name=MNR W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 120 0 0 {name=MNRH W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {threshold of two vbn copies, 2 uA or about 75% of the tail until good, then one} 1480 290 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 240 0 0 {name=MNRS W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 120 0 0 {name=MNRR W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {defines headroom when disabled} 1800 170 0 0 0.2 0.2 {layer=8}
N 1560 30 1560 60 {lab=headroom}
N 1560 60 1560 90 {lab=headroom}
N 1560 60 1680 60 {lab=headroom}
N 1680 60 1680 90 {lab=headroom}
N 1680 60 1800 60 {lab=headroom}
N 1800 60 1800 90 {lab=headroom}
N 1800 60 1900 60 {lab=headroom}
C {lab_pin.sym} 1560 60 2 0 {name=l64 lab=headroom}
N 1500 120 1520 120 {lab=vbn}
C {lab_pin.sym} 1500 120 2 0 {name=l65 lab=vbn}
N 1620 120 1640 120 {lab=vbn}
C {lab_pin.sym} 1620 120 2 0 {name=l66 lab=vbn}
N 1740 120 1760 120 {lab=disabled}
C {lab_pin.sym} 1740 120 2 0 {name=l67 lab=disabled}
N 1620 240 1640 240 {lab=hold}
C {lab_pin.sym} 1620 240 2 0 {name=l68 lab=hold}
N 1680 150 1680 180 {lab=rh}
N 1680 180 1680 210 {lab=rh}
C {lab_pin.sym} 1680 180 0 0 {name=l221 lab=rh}
N 1560 150 1560 170 {lab=vss}
C {lab_pin.sym} 1560 170 1 0 {name=l69 lab=vss}
N 1680 270 1680 290 {lab=vss}
C {lab_pin.sym} 1680 290 1 0 {name=l70 lab=vss}
N 1800 150 1800 170 {lab=vss}
C {lab_pin.sym} 1800 170 1 0 {name=l71 lab=vss}
N 1560 120 1580 120 {lab=vss}
C {lab_pin.sym} 1580 120 0 0 {name=l72 lab=vss}
N 1680 120 1700 120 {lab=vss}
C {lab_pin.sym} 1700 120 0 0 {name=l73 lab=vss}
N 1680 240 1700 240 {lab=vss}
C {lab_pin.sym} 1700 240 0 0 {name=l74 lab=vss}
N 1800 120 1820 120 {lab=vss}
C {lab_pin.sym} 1820 120 0 0 {name=l75 lab=vss}
N 1900 -60 1900 60 {lab=headroom}
N 1900 -60 1940 -60 {lab=headroom}
N 1900 60 1940 60 {lab=headroom}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 -60 0 0 {name=MPH W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 60 0 0 {name=MNH W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {short is high while the supply lacks headroom} 1920 110 0 0 0.2 0.2 {layer=8}
N 1980 -90 1980 -110 {lab=vdd}
C {lab_pin.sym} 1980 -110 3 0 {name=l76 lab=vdd}
N 1980 -60 2000 -60 {lab=vdd}
C {lab_pin.sym} 2000 -60 0 0 {name=l77 lab=vdd}
N 1980 90 1980 110 {lab=vss}
C {lab_pin.sym} 1980 110 1 0 {name=l78 lab=vss}
N 1980 60 2000 60 {lab=vss}
C {lab_pin.sym} 2000 60 0 0 {name=l79 lab=vss}
N 1980 -30 1980 0 {lab=short}
N 1980 0 1980 30 {lab=short}
N 1980 0 2040 0 {lab=short}
C {lab_pin.sym} 2040 0 0 0 {name=l80 lab=short}

T {good and hold} 2200 -300 0 0 0.4 0.4 {}
T {good = en and bias good and headroom} 2200 -270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 -180 0 0 {name=MPG1 W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 -60 0 0 {name=MPG2 W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 60 0 0 {name=MPG3 W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {three in series, three times the nfet width} 2290 -200 0 0 0.2 0.2 {layer=8}
N 2260 -210 2260 -230 {lab=vdd}
C {lab_pin.sym} 2260 -230 3 0 {name=l81 lab=vdd}
N 2260 -150 2260 -120 {lab=g1}
N 2260 -120 2260 -90 {lab=g1}
C {lab_pin.sym} 2260 -120 2 0 {name=l222 lab=g1}
N 2260 -30 2260 0 {lab=g2}
N 2260 0 2260 30 {lab=g2}
C {lab_pin.sym} 2260 0 2 0 {name=l223 lab=g2}
N 2260 -180 2280 -180 {lab=vdd}
C {lab_pin.sym} 2280 -180 0 0 {name=l82 lab=vdd}
N 2260 -60 2280 -60 {lab=vdd}
C {lab_pin.sym} 2280 -60 0 0 {name=l83 lab=vdd}
N 2260 60 2280 60 {lab=vdd}
C {lab_pin.sym} 2280 60 0 0 {name=l84 lab=vdd}
N 2200 -180 2220 -180 {lab=disabled}
C {lab_pin.sym} 2200 -180 2 0 {name=l85 lab=disabled}
N 2200 -60 2220 -60 {lab=biaslow}
C {lab_pin.sym} 2200 -60 2 0 {name=l86 lab=biaslow}
N 2200 60 2220 60 {lab=short}
C {lab_pin.sym} 2200 60 2 0 {name=l87 lab=short}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 240 0 0 {name=MNG1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 240 0 0 {name=MNG2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 240 0 0 {name=MNG3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2260 90 2260 150 {lab=good}
N 2260 150 2260 210 {lab=good}
N 2260 150 2380 150 {lab=good}
N 2380 150 2380 210 {lab=good}
N 2380 150 2500 150 {lab=good}
N 2500 150 2500 210 {lab=good}
N 2500 150 2580 150 {lab=good}
C {lab_pin.sym} 2260 150 2 0 {name=l88 lab=good}
N 2200 240 2220 240 {lab=disabled}
C {lab_pin.sym} 2200 240 2 0 {name=l89 lab=disabled}
N 2320 240 2340 240 {lab=biaslow}
C {lab_pin.sym} 2320 240 2 0 {name=l90 lab=biaslow}
N 2440 240 2460 240 {lab=short}
C {lab_pin.sym} 2440 240 2 0 {name=l91 lab=short}
N 2260 270 2260 290 {lab=vss}
C {lab_pin.sym} 2260 290 1 0 {name=l92 lab=vss}
N 2380 270 2380 290 {lab=vss}
C {lab_pin.sym} 2380 290 1 0 {name=l93 lab=vss}
N 2500 270 2500 290 {lab=vss}
C {lab_pin.sym} 2500 290 1 0 {name=l94 lab=vss}
N 2260 240 2280 240 {lab=vss}
C {lab_pin.sym} 2280 240 0 0 {name=l95 lab=vss}
N 2380 240 2400 240 {lab=vss}
C {lab_pin.sym} 2400 240 0 0 {name=l96 lab=vss}
N 2500 240 2520 240 {lab=vss}
C {lab_pin.sym} 2520 240 0 0 {name=l97 lab=vss}
N 2580 90 2580 150 {lab=good}
N 2580 150 2580 210 {lab=good}
N 2580 90 2620 90 {lab=good}
N 2580 210 2620 210 {lab=good}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 90 0 0 {name=MPHD W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 210 0 0 {name=MNHD W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2660 60 2660 40 {lab=vdd}
C {lab_pin.sym} 2660 40 3 0 {name=l98 lab=vdd}
N 2660 90 2680 90 {lab=vdd}
C {lab_pin.sym} 2680 90 0 0 {name=l99 lab=vdd}
N 2660 240 2660 260 {lab=vss}
C {lab_pin.sym} 2660 260 1 0 {name=l100 lab=vss}
N 2660 210 2680 210 {lab=vss}
C {lab_pin.sym} 2680 210 0 0 {name=l101 lab=vss}
N 2660 120 2660 150 {lab=hold}
N 2660 150 2660 180 {lab=hold}
N 2660 150 2720 150 {lab=hold}
C {lab_pin.sym} 2720 150 0 0 {name=l102 lab=hold}

T {settle timer} 3000 -300 0 0 0.4 0.4 {}
T {0.8 pF charged by a vbp copy of about 0.15 uA, near 8 us to the inverter's threshold} 3000 -270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 -60 0 0 {name=MPT W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {long copy for a small current; it comes up only with vbp} 2900 -130 0 0 0.2 0.2 {layer=8}
N 3060 -90 3060 -110 {lab=vdd}
C {lab_pin.sym} 3060 -110 3 0 {name=l103 lab=vdd}
N 3060 -60 3080 -60 {lab=vdd}
C {lab_pin.sym} 3080 -60 0 0 {name=l104 lab=vdd}
N 3000 -60 3020 -60 {lab=vbp}
C {lab_pin.sym} 3000 -60 2 0 {name=l105 lab=vbp}
N 3060 -30 3060 0 {lab=timer}
N 3060 0 3060 90 {lab=timer}
N 3060 0 3180 0 {lab=timer}
N 3180 0 3180 30 {lab=timer}
N 3180 0 3280 0 {lab=timer}
C {lab_pin.sym} 3060 0 2 0 {name=l106 lab=timer}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 120 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 3060 150 3060 170 {lab=vss}
C {lab_pin.sym} 3060 170 1 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3160 60 0 0 {name=MNT W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {reset, empties CT in a few ns} 3120 130 0 0 0.2 0.2 {layer=8}
N 3120 60 3140 60 {lab=late}
C {lab_pin.sym} 3120 60 2 0 {name=l108 lab=late}
N 3180 90 3180 110 {lab=vss}
C {lab_pin.sym} 3180 110 1 0 {name=l109 lab=vss}
N 3180 60 3200 60 {lab=vss}
C {lab_pin.sym} 3200 60 0 0 {name=l110 lab=vss}
N 3280 -60 3280 0 {lab=timer}
N 3280 0 3280 60 {lab=timer}
N 3280 -60 3320 -60 {lab=timer}
N 3280 60 3320 60 {lab=timer}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 -60 0 0 {name=MPW W=3 L=2 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3340 60 0 0 {name=MNW W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {L = 2 keeps the crossing current of the slow ramp to a few uA} 3300 110 0 0 0.2 0.2 {layer=8}
N 3360 -90 3360 -110 {lab=vdd}
C {lab_pin.sym} 3360 -110 3 0 {name=l111 lab=vdd}
N 3360 -60 3380 -60 {lab=vdd}
C {lab_pin.sym} 3380 -60 0 0 {name=l112 lab=vdd}
N 3360 90 3360 110 {lab=vss}
C {lab_pin.sym} 3360 110 1 0 {name=l113 lab=vss}
N 3360 60 3380 60 {lab=vss}
C {lab_pin.sym} 3380 60 0 0 {name=l114 lab=vss}
N 3360 -30 3360 0 {lab=waiting}
N 3360 0 3360 30 {lab=waiting}
N 3360 0 3420 0 {lab=waiting}
C {lab_pin.sym} 3420 0 0 0 {name=l115 lab=waiting}

T {ready} 3560 -300 0 0 0.4 0.4 {}
T {hold reaches ready through a delay of about 40 ns, so the output is blanked before ready falls} 3560 -270 0 0 0.2 0.2 {layer=8}
N 3580 -60 3580 0 {lab=hold}
N 3580 0 3580 60 {lab=hold}
N 3580 -60 3620 -60 {lab=hold}
N 3580 60 3620 60 {lab=hold}
C {lab_pin.sym} 3580 0 2 0 {name=l116 lab=hold}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3640 -60 0 0 {name=MPL1 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3640 60 0 0 {name=MNL1 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {weak inverter into CL} 3580 110 0 0 0.2 0.2 {layer=8}
N 3660 -90 3660 -110 {lab=vdd}
C {lab_pin.sym} 3660 -110 3 0 {name=l117 lab=vdd}
N 3660 -60 3680 -60 {lab=vdd}
C {lab_pin.sym} 3680 -60 0 0 {name=l118 lab=vdd}
N 3660 90 3660 110 {lab=vss}
C {lab_pin.sym} 3660 110 1 0 {name=l119 lab=vss}
N 3660 60 3680 60 {lab=vss}
C {lab_pin.sym} 3680 60 0 0 {name=l120 lab=vss}
N 3660 -30 3660 0 {lab=lateb}
N 3660 0 3660 30 {lab=lateb}
N 3660 0 3740 0 {lab=lateb}
N 3740 0 3740 70 {lab=lateb}
C {lab_pin.sym} 3740 0 3 0 {name=l226 lab=lateb}
N 3740 0 3800 0 {lab=lateb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 100 0 0 {name=CL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 3740 130 3740 150 {lab=vss}
C {lab_pin.sym} 3740 150 1 0 {name=l121 lab=vss}
N 3800 -60 3800 0 {lab=lateb}
N 3800 0 3800 60 {lab=lateb}
N 3800 -60 3840 -60 {lab=lateb}
N 3800 60 3840 60 {lab=lateb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3860 -60 0 0 {name=MPL2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3860 60 0 0 {name=MNL2 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3880 -90 3880 -110 {lab=vdd}
C {lab_pin.sym} 3880 -110 3 0 {name=l122 lab=vdd}
N 3880 -60 3900 -60 {lab=vdd}
C {lab_pin.sym} 3900 -60 0 0 {name=l123 lab=vdd}
N 3880 90 3880 110 {lab=vss}
C {lab_pin.sym} 3880 110 1 0 {name=l124 lab=vss}
N 3880 60 3900 60 {lab=vss}
C {lab_pin.sym} 3900 60 0 0 {name=l125 lab=vss}
N 3880 -30 3880 0 {lab=late}
N 3880 0 3880 30 {lab=late}
N 3880 0 3940 0 {lab=late}
C {lab_pin.sym} 3940 0 0 0 {name=l126 lab=late}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4100 -120 0 0 {name=MPY1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4100 0 0 0 {name=MPY2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {ready = not late and not waiting} 4150 -140 0 0 0.2 0.2 {layer=8}
N 4120 -150 4120 -170 {lab=vdd}
C {lab_pin.sym} 4120 -170 3 0 {name=l127 lab=vdd}
N 4120 -120 4140 -120 {lab=vdd}
C {lab_pin.sym} 4140 -120 0 0 {name=l128 lab=vdd}
N 4120 0 4140 0 {lab=vdd}
C {lab_pin.sym} 4140 0 0 0 {name=l129 lab=vdd}
N 4060 -120 4080 -120 {lab=late}
C {lab_pin.sym} 4060 -120 2 0 {name=l130 lab=late}
N 4060 0 4080 0 {lab=waiting}
C {lab_pin.sym} 4060 0 2 0 {name=l131 lab=waiting}
N 4120 -90 4120 -60 {lab=y1}
N 4120 -60 4120 -30 {lab=y1}
C {lab_pin.sym} 4120 -60 2 0 {name=l224 lab=y1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4100 180 0 0 {name=MNY1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4220 180 0 0 {name=MNY2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4340 180 0 0 {name=MNYK W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {keeper: ready is pulled low, so an undriven ready means blanked} 4300 240 0 0 0.2 0.2 {layer=8}
N 4120 30 4120 90 {lab=ready}
N 4120 90 4120 150 {lab=ready}
N 4120 90 4240 90 {lab=ready}
N 4240 90 4240 150 {lab=ready}
N 4240 90 4360 90 {lab=ready}
N 4360 90 4360 150 {lab=ready}
N 4360 90 4460 90 {lab=ready}
N 4060 180 4080 180 {lab=late}
C {lab_pin.sym} 4060 180 2 0 {name=l132 lab=late}
N 4180 180 4200 180 {lab=waiting}
C {lab_pin.sym} 4180 180 2 0 {name=l133 lab=waiting}
N 4300 180 4320 180 {lab=vdd}
C {lab_pin.sym} 4300 180 2 0 {name=l134 lab=vdd}
N 4120 210 4120 230 {lab=vss}
C {lab_pin.sym} 4120 230 1 0 {name=l135 lab=vss}
N 4240 210 4240 230 {lab=vss}
C {lab_pin.sym} 4240 230 1 0 {name=l136 lab=vss}
N 4360 210 4360 230 {lab=vss}
C {lab_pin.sym} 4360 230 1 0 {name=l137 lab=vss}
N 4120 180 4140 180 {lab=vss}
C {lab_pin.sym} 4140 180 0 0 {name=l138 lab=vss}
N 4240 180 4260 180 {lab=vss}
C {lab_pin.sym} 4260 180 0 0 {name=l139 lab=vss}
N 4360 180 4380 180 {lab=vss}
C {lab_pin.sym} 4380 180 0 0 {name=l140 lab=vss}
N 4460 90 4500 90 {lab=ready}
N 4500 30 4500 90 {lab=ready}
N 4500 90 4500 150 {lab=ready}
N 4500 30 4540 30 {lab=ready}
N 4500 150 4540 150 {lab=ready}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4560 30 0 0 {name=MPB1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4560 150 0 0 {name=MNB1 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {threshold well above vdd/2, so the lines pass only once ready is high} 4500 210 0 0 0.2 0.2 {layer=8}
N 4580 0 4580 -20 {lab=vdd}
C {lab_pin.sym} 4580 -20 3 0 {name=l141 lab=vdd}
N 4580 30 4600 30 {lab=vdd}
C {lab_pin.sym} 4600 30 0 0 {name=l142 lab=vdd}
N 4580 180 4580 200 {lab=vss}
C {lab_pin.sym} 4580 200 1 0 {name=l143 lab=vss}
N 4580 150 4600 150 {lab=vss}
C {lab_pin.sym} 4600 150 0 0 {name=l144 lab=vss}
N 4580 60 4580 90 {lab=readyb}
N 4580 90 4580 120 {lab=readyb}
N 4580 90 4640 90 {lab=readyb}
C {lab_pin.sym} 4640 90 0 0 {name=l145 lab=readyb}

T {blanking drive} 4700 -300 0 0 0.4 0.4 {}
T {pass = ready and good; hold blanks at once, ready releases last} 4700 -270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4740 -60 0 0 {name=MPB2 W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4740 60 0 0 {name=MPB3 W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 4760 -90 4760 -110 {lab=vdd}
C {lab_pin.sym} 4760 -110 3 0 {name=l146 lab=vdd}
N 4760 -60 4780 -60 {lab=vdd}
C {lab_pin.sym} 4780 -60 0 0 {name=l147 lab=vdd}
N 4760 60 4780 60 {lab=vdd}
C {lab_pin.sym} 4780 60 0 0 {name=l148 lab=vdd}
N 4700 -60 4720 -60 {lab=readyb}
C {lab_pin.sym} 4700 -60 2 0 {name=l149 lab=readyb}
N 4700 60 4720 60 {lab=hold}
C {lab_pin.sym} 4700 60 2 0 {name=l150 lab=hold}
N 4760 -30 4760 0 {lab=b1}
N 4760 0 4760 30 {lab=b1}
C {lab_pin.sym} 4760 0 2 0 {name=l225 lab=b1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4740 210 0 0 {name=MNB2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4860 210 0 0 {name=MNB3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 4760 90 4760 120 {lab=pass}
N 4760 120 4760 180 {lab=pass}
N 4760 120 4880 120 {lab=pass}
N 4880 120 4880 180 {lab=pass}
N 4880 120 4980 120 {lab=pass}
N 4700 210 4720 210 {lab=readyb}
C {lab_pin.sym} 4700 210 2 0 {name=l151 lab=readyb}
N 4820 210 4840 210 {lab=hold}
C {lab_pin.sym} 4820 210 2 0 {name=l152 lab=hold}
N 4760 240 4760 260 {lab=vss}
C {lab_pin.sym} 4760 260 1 0 {name=l153 lab=vss}
N 4880 240 4880 260 {lab=vss}
C {lab_pin.sym} 4880 260 1 0 {name=l154 lab=vss}
N 4760 210 4780 210 {lab=vss}
C {lab_pin.sym} 4780 210 0 0 {name=l155 lab=vss}
N 4880 210 4900 210 {lab=vss}
C {lab_pin.sym} 4900 210 0 0 {name=l156 lab=vss}
N 4980 60 4980 120 {lab=pass}
N 4980 120 4980 180 {lab=pass}
N 4980 60 5020 60 {lab=pass}
N 4980 180 5020 180 {lab=pass}
C {lab_pin.sym} 4980 120 2 0 {name=l157 lab=pass}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5040 60 0 0 {name=MPB4 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5040 180 0 0 {name=MNB4 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 5060 30 5060 10 {lab=vdd}
C {lab_pin.sym} 5060 10 3 0 {name=l158 lab=vdd}
N 5060 60 5080 60 {lab=vdd}
C {lab_pin.sym} 5080 60 0 0 {name=l159 lab=vdd}
N 5060 210 5060 230 {lab=vss}
C {lab_pin.sym} 5060 230 1 0 {name=l160 lab=vss}
N 5060 180 5080 180 {lab=vss}
C {lab_pin.sym} 5080 180 0 0 {name=l161 lab=vss}
N 5060 90 5060 120 {lab=blank}
N 5060 120 5060 150 {lab=blank}
N 5060 120 5120 120 {lab=blank}
C {lab_pin.sym} 5120 120 0 0 {name=l162 lab=blank}

T {blanking of CDTA2's xp copy: vbnx2} 0 640 0 0 0.4 0.4 {}
T {long devices, so the xp copy turns off and on over tens of ns and its cascodes couple little charge into iout} 0 670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 800 0 0 {name=MNX2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 800 0 0 {name=MPX1 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {pass pair for vbnm; the pfet's well sits on vbnm, the higher side} 60 900 0 0 0.2 0.2 {layer=8}
N 160 770 160 740 {lab=vbnx2}
N 160 740 280 740 {lab=vbnx2}
N 280 740 280 770 {lab=vbnx2}
N 280 740 420 740 {lab=vbnx2}
N 420 740 420 770 {lab=vbnx2}
C {lab_pin.sym} 160 740 1 0 {name=l163 lab=vbnx2}
N 160 830 160 860 {lab=vbnm}
N 160 860 280 860 {lab=vbnm}
N 280 860 280 830 {lab=vbnm}
C {lab_pin.sym} 160 860 3 0 {name=l164 lab=vbnm}
N 100 800 120 800 {lab=pass}
C {lab_pin.sym} 100 800 2 0 {name=l165 lab=pass}
N 220 800 240 800 {lab=blank}
C {lab_pin.sym} 220 800 2 0 {name=l166 lab=blank}
N 160 800 180 800 {lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=l167 lab=vss}
N 280 800 300 800 {lab=vbnm}
C {lab_pin.sym} 300 800 0 0 {name=l168 lab=vbnm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MNX1 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {clamp to vss, about 15 uA; its source at vss works from about 1.3 V of supply} 380 870 0 0 0.2 0.2 {layer=8}
N 360 800 380 800 {lab=blank}
C {lab_pin.sym} 360 800 2 0 {name=l169 lab=blank}
N 420 830 420 850 {lab=vss}
C {lab_pin.sym} 420 850 1 0 {name=l170 lab=vss}
N 420 800 440 800 {lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l171 lab=vss}
C {capa.sym} 520 770 0 0 {name=Cwire_vbnx2 value=10f m=1}
N 420 740 520 740 {lab=vbnx2}
N 520 800 520 820 {lab=vss}
C {lab_pin.sym} 520 820 1 0 {name=l172 lab=vss}

T {blanking of CDTA2's xp copy: vbpx2} 700 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 700 0 0 {name=MPX3 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {clamp to vdd, sized to lift the 2.5 pF line as fast as MNX1 drops vbnx2} 620 600 0 0 0.2 0.2 {layer=8}
N 760 670 760 650 {lab=vdd}
C {lab_pin.sym} 760 650 3 0 {name=l173 lab=vdd}
N 760 700 780 700 {lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l174 lab=vdd}
N 700 700 720 700 {lab=pass}
C {lab_pin.sym} 700 700 2 0 {name=l175 lab=pass}
N 760 730 760 760 {lab=vbpx2}
N 760 760 820 760 {lab=vbpx2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 700 0 0 {name=MPD W=2.8 L=5 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.103571 nrs=0.103571 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {copy of vbpm's diode MP6 with its own 10 uA feeder, so vbpx2 comes down to vbpm without pulling vbpm} 800 520 0 0 0.2 0.2 {layer=8}
N 880 670 880 650 {lab=vdd}
C {lab_pin.sym} 880 650 3 0 {name=l176 lab=vdd}
N 880 700 900 700 {lab=vdd}
C {lab_pin.sym} 900 700 0 0 {name=l177 lab=vdd}
N 840 700 820 700 {lab=vbpx2}
N 820 700 820 760 {lab=vbpx2}
N 820 760 880 760 {lab=vbpx2}
N 880 730 880 760 {lab=vbpx2}
N 880 760 1000 760 {lab=vbpx2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF to vdd, so vbpx2 follows a fast supply ramp before MPX3 can conduct} 940 580 0 0 0.2 0.2 {layer=8}
N 1000 670 1000 650 {lab=vdd}
C {lab_pin.sym} 1000 650 3 0 {name=l178 lab=vdd}
N 1000 730 1000 760 {lab=vbpx2}
N 1000 760 1100 760 {lab=vbpx2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 830 0 0 {name=MNX3 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {pass for vbpm, weak so that it only trims the mV between MPD and MP6} 1000 900 0 0 0.2 0.2 {layer=8}
N 1100 800 1100 760 {lab=vbpx2}
N 1100 760 1220 760 {lab=vbpx2}
N 1100 860 1100 880 {lab=vbpm}
C {lab_pin.sym} 1100 880 1 0 {name=l179 lab=vbpm}
N 1040 830 1060 830 {lab=pass}
C {lab_pin.sym} 1040 830 2 0 {name=l180 lab=pass}
N 1100 830 1120 830 {lab=vss}
C {lab_pin.sym} 1120 830 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 830 0 0 {name=MNDS W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1220 800 1220 760 {lab=vbpx2}
C {lab_pin.sym} 1220 760 0 0 {name=l182 lab=vbpx2}
N 1160 830 1180 830 {lab=pass}
C {lab_pin.sym} 1160 830 2 0 {name=l183 lab=pass}
N 1220 830 1240 830 {lab=vss}
C {lab_pin.sym} 1240 830 0 0 {name=l184 lab=vss}
N 1220 860 1220 890 {lab=dfeed}
N 1220 890 1220 920 {lab=dfeed}
C {lab_pin.sym} 1220 890 0 0 {name=l227 lab=dfeed}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 950 0 0 {name=MND W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {10 uA feeder, as MN5} 1250 960 0 0 0.2 0.2 {layer=8}
N 1160 950 1180 950 {lab=vbn}
C {lab_pin.sym} 1160 950 2 0 {name=l185 lab=vbn}
N 1220 980 1220 1000 {lab=vss}
C {lab_pin.sym} 1220 1000 1 0 {name=l186 lab=vss}
N 1220 950 1240 950 {lab=vss}
C {lab_pin.sym} 1240 950 0 0 {name=l187 lab=vss}

T {follower lines, precharge and the disabled sense path} 1600 640 0 0 0.4 0.4 {}
T {both followers stay unbiased until good, with their outputs precharged to vrefin, so vret does not jump at the iout pin} 1600 670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 800 0 0 {name=MPF1 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {slow pass of vbncd to the followers' nfet cascodes} 1520 1010 0 0 0.2 0.2 {layer=8}
N 1660 770 1660 750 {lab=vbncd}
C {lab_pin.sym} 1660 750 3 0 {name=l188 lab=vbncd}
N 1660 800 1680 800 {lab=vbncd}
C {lab_pin.sym} 1680 800 0 0 {name=l189 lab=vbncd}
N 1600 800 1620 800 {lab=hold}
C {lab_pin.sym} 1600 800 2 0 {name=l190 lab=hold}
N 1660 830 1660 860 {lab=vbncf}
N 1660 860 1660 890 {lab=vbncf}
C {lab_pin.sym} 1660 860 2 0 {name=l191 lab=vbncf}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 920 0 0 {name=MNF2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1600 920 1620 920 {lab=hold}
C {lab_pin.sym} 1600 920 2 0 {name=l192 lab=hold}
N 1660 950 1660 970 {lab=vss}
C {lab_pin.sym} 1660 970 1 0 {name=l193 lab=vss}
N 1660 920 1680 920 {lab=vss}
C {lab_pin.sym} 1680 920 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 800 0 0 {name=MPC2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1860 770 1860 750 {lab=vdd}
C {lab_pin.sym} 1860 750 3 0 {name=l195 lab=vdd}
N 1860 800 1880 800 {lab=vdd}
C {lab_pin.sym} 1880 800 0 0 {name=l196 lab=vdd}
N 1800 800 1820 800 {lab=good}
C {lab_pin.sym} 1800 800 2 0 {name=l197 lab=good}
N 1860 830 1860 860 {lab=vbpcf}
N 1860 860 1860 890 {lab=vbpcf}
C {lab_pin.sym} 1860 860 0 0 {name=l198 lab=vbpcf}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 920 0 0 {name=MNC1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {slow pass of vbpc to the followers' pfet cascodes} 1780 1010 0 0 0.2 0.2 {layer=8}
N 1800 920 1820 920 {lab=good}
C {lab_pin.sym} 1800 920 2 0 {name=l199 lab=good}
N 1860 950 1860 970 {lab=vbpc}
C {lab_pin.sym} 1860 970 1 0 {name=l200 lab=vbpc}
N 1860 920 1880 920 {lab=vss}
C {lab_pin.sym} 1880 920 0 0 {name=l201 lab=vss}
N 1980 800 1980 860 {lab=good}
N 1980 860 1980 920 {lab=good}
N 1980 800 2020 800 {lab=good}
N 1980 920 2020 920 {lab=good}
C {lab_pin.sym} 1980 860 2 0 {name=l202 lab=good}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2040 800 0 0 {name=MPQS W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 920 0 0 {name=MNQS W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {weak inverter: a slow preset edge puts little charge on vret} 1990 1010 0 0 0.2 0.2 {layer=8}
N 2060 770 2060 750 {lab=vdd}
C {lab_pin.sym} 2060 750 3 0 {name=l203 lab=vdd}
N 2060 800 2080 800 {lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l204 lab=vdd}
N 2060 950 2060 970 {lab=vss}
C {lab_pin.sym} 2060 970 1 0 {name=l205 lab=vss}
N 2060 920 2080 920 {lab=vss}
C {lab_pin.sym} 2080 920 0 0 {name=l206 lab=vss}
N 2060 830 2060 860 {lab=preset}
N 2060 860 2060 890 {lab=preset}
N 2060 860 2120 860 {lab=preset}
C {lab_pin.sym} 2120 860 0 0 {name=l207 lab=preset}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 860 0 0 {name=MNQ1 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 860 0 0 {name=MNQ2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {precharge of vret and vrq, slow enough that a supply ramp moves vret gently} 2200 1010 0 0 0.2 0.2 {layer=8}
N 2260 830 2260 810 {lab=vret}
C {lab_pin.sym} 2260 810 3 0 {name=l208 lab=vret}
N 2380 830 2380 810 {lab=vrq}
C {lab_pin.sym} 2380 810 3 0 {name=l209 lab=vrq}
N 2260 890 2260 920 {lab=vrefin}
N 2260 920 2380 920 {lab=vrefin}
N 2380 920 2380 890 {lab=vrefin}
C {lab_pin.sym} 2260 920 2 0 {name=l210 lab=vrefin}
N 2200 860 2220 860 {lab=preset}
C {lab_pin.sym} 2200 860 2 0 {name=l211 lab=preset}
N 2320 860 2340 860 {lab=preset}
C {lab_pin.sym} 2320 860 2 0 {name=l212 lab=preset}
N 2260 860 2280 860 {lab=vss}
C {lab_pin.sym} 2280 860 0 0 {name=l213 lab=vss}
N 2380 860 2400 860 {lab=vss}
C {lab_pin.sym} 2400 860 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 860 0 0 {name=MNZ W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {sinks z1 while disabled, so a differential sense current cannot lift inp above vdd; tens of pA when off} 2480 930 0 0 0.2 0.2 {layer=8}
N 2560 830 2560 810 {lab=z1}
C {lab_pin.sym} 2560 810 3 0 {name=l215 lab=z1}
N 2500 860 2520 860 {lab=disabled}
C {lab_pin.sym} 2500 860 2 0 {name=l216 lab=disabled}
N 2560 890 2560 910 {lab=vss}
C {lab_pin.sym} 2560 910 1 0 {name=l217 lab=vss}
N 2560 860 2580 860 {lab=vss}
C {lab_pin.sym} 2580 860 0 0 {name=l218 lab=vss}
