v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable and ready} -400 -460 0 0 0.6 0.6 {}
T {Sizes at the unit densities of the bias cell: nfet 1 uA/um and pfet 0.5 uA/um at L = 2 on vbn and vbp.} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -660 0 0 0 {name=p1 lab=en}
C {iopin.sym} 4580 90 0 0 {name=p2 lab=ready}
C {iopin.sym} -400 200 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 280 0 0 {name=p5 lab=vbncd}
C {iopin.sym} -400 320 0 0 {name=p6 lab=vbnc}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 400 0 0 {name=p8 lab=vbpc}
C {iopin.sym} -400 440 0 0 {name=p9 lab=vbpm}
C {iopin.sym} -400 480 0 0 {name=p10 lab=vbpx}
C {iopin.sym} -400 520 0 0 {name=p11 lab=vcg2}
C {iopin.sym} 5040 90 0 0 {name=p12 lab=release}
C {iopin.sym} 5460 90 0 0 {name=p13 lab=steer}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vbncf}
C {iopin.sym} -400 600 0 0 {name=p15 lab=vbpcf}
C {iopin.sym} -400 640 0 0 {name=p16 lab=vrefin}
C {iopin.sym} -400 680 0 0 {name=p17 lab=vret}
C {iopin.sym} -400 720 0 0 {name=p18 lab=vrq}
C {iopin.sym} -400 760 0 0 {name=p19 lab=z1}
C {iopin.sym} -400 800 0 0 {name=p20 lab=vdd}
C {iopin.sym} -400 840 0 0 {name=p21 lab=vss}

T {en buffer and power-down delay} -660 -200 0 0 0.4 0.4 {}
N -660 0 -600 0 {lab=en}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -540 -60 0 0 {name=MPE1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -540 60 0 0 {name=MNE1 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -520 -90 -520 -110 {lab=vdd}
C {lab_pin.sym} -520 -110 3 0 {name=l228 lab=vdd}
N -520 -60 -500 -60 {lab=vdd}
C {lab_pin.sym} -500 -60 0 0 {name=l229 lab=vdd}
N -520 90 -520 110 {lab=vss}
C {lab_pin.sym} -520 110 1 0 {name=l230 lab=vss}
N -520 60 -500 60 {lab=vss}
C {lab_pin.sym} -500 60 0 0 {name=l231 lab=vss}
N -600 -60 -600 0 {lab=en}
N -600 0 -600 60 {lab=en}
N -600 -60 -560 -60 {lab=en}
N -600 60 -560 60 {lab=en}
N -520 -30 -520 0 {lab=disabled}
N -520 0 -520 30 {lab=disabled}
T {W 4 against 1 puts
the threshold near vdd/2} -620 130 0 0 0.2 0.2 {layer=8}
N -520 0 -440 0 {lab=disabled}
C {lab_pin.sym} -480 0 3 0 {name=l232 lab=disabled}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -380 -60 0 0 {name=MPE2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -380 60 0 0 {name=MNE2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -360 -90 -360 -110 {lab=vdd}
C {lab_pin.sym} -360 -110 3 0 {name=l233 lab=vdd}
N -360 -60 -340 -60 {lab=vdd}
C {lab_pin.sym} -340 -60 0 0 {name=l234 lab=vdd}
N -360 90 -360 110 {lab=vss}
C {lab_pin.sym} -360 110 1 0 {name=l235 lab=vss}
N -360 60 -340 60 {lab=vss}
C {lab_pin.sym} -340 60 0 0 {name=l236 lab=vss}
N -440 -60 -440 0 {lab=disabled}
N -440 0 -440 60 {lab=disabled}
N -440 -60 -400 -60 {lab=disabled}
N -440 60 -400 60 {lab=disabled}
N -360 -30 -360 0 {lab=enabled}
N -360 0 -360 30 {lab=enabled}
N -360 0 -280 0 {lab=enabled}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 60 0 0 {name=CE model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N -280 0 -280 30 {lab=enabled}
N -280 90 -280 110 {lab=vss}
C {lab_pin.sym} -280 110 1 0 {name=l237 lab=vss}
N -280 0 -200 0 {lab=enabled}
C {lab_pin.sym} -240 0 3 0 {name=l238 lab=enabled}
T {MNE2 at L = 20 into CE: enabled falls
about 50 ns after en, so the lines power
down only after ready has fallen and
the output has been steered away} -460 130 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 -60 0 0 {name=MPE3 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 60 0 0 {name=MNE3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -120 -90 -120 -110 {lab=vdd}
C {lab_pin.sym} -120 -110 3 0 {name=l239 lab=vdd}
N -120 -60 -100 -60 {lab=vdd}
C {lab_pin.sym} -100 -60 0 0 {name=l240 lab=vdd}
N -120 90 -120 110 {lab=vss}
C {lab_pin.sym} -120 110 1 0 {name=l241 lab=vss}
N -120 60 -100 60 {lab=vss}
C {lab_pin.sym} -100 60 0 0 {name=l242 lab=vss}
N -200 -60 -200 0 {lab=enabled}
N -200 0 -200 60 {lab=enabled}
N -200 -60 -160 -60 {lab=enabled}
N -200 60 -160 60 {lab=enabled}
N -120 -30 -120 0 {lab=asleep}
N -120 0 -120 30 {lab=asleep}
N -120 0 -40 0 {lab=asleep}
C {lab_pin.sym} -80 0 3 0 {name=l243 lab=asleep}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 20 -60 0 0 {name=MPE4 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 20 60 0 0 {name=MNE4 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 40 -90 40 -110 {lab=vdd}
C {lab_pin.sym} 40 -110 3 0 {name=l244 lab=vdd}
N 40 -60 60 -60 {lab=vdd}
C {lab_pin.sym} 60 -60 0 0 {name=l245 lab=vdd}
N 40 90 40 110 {lab=vss}
C {lab_pin.sym} 40 110 1 0 {name=l246 lab=vss}
N 40 60 60 60 {lab=vss}
C {lab_pin.sym} 60 60 0 0 {name=l247 lab=vss}
N -40 -60 -40 0 {lab=asleep}
N -40 0 -40 60 {lab=asleep}
N -40 -60 0 -60 {lab=asleep}
N -40 60 0 60 {lab=asleep}
N 40 -30 40 0 {lab=awake}
N 40 0 40 30 {lab=awake}
N 40 0 100 0 {lab=awake}
C {lab_pin.sym} 100 0 0 0 {name=l248 lab=awake}
T {asleep and awake,
buffered for the
switch gates} -200 130 0 0 0.2 0.2 {layer=8}

T {vbn to the blocks} 400 -200 0 0 0.4 0.4 {}
T {ibias stays on MN0 in the bias cell in every mode} 400 -170 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=MNS1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {weak pass, about 1 MOhm on the 2 pF line, so the bias wakes over microseconds} 330 90 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 0 0 0 {name=MNS1B W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {strong pass while live, so vbn is as stiff as MN0} 520 110 0 0 0.2 0.2 {layer=8}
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
N 400 0 420 0 {lab=awake}
C {lab_pin.sym} 400 0 2 0 {name=l13 lab=awake}
N 520 0 540 0 {lab=live}
C {lab_pin.sym} 520 0 2 0 {name=l14 lab=live}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l15 lab=vss}
N 580 0 600 0 {lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=MNS2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds vbn off while asleep} 680 90 0 0 0.2 0.2 {layer=8}
N 660 0 680 0 {lab=asleep}
C {lab_pin.sym} 660 0 2 0 {name=l17 lab=asleep}
N 720 30 720 50 {lab=vss}
C {lab_pin.sym} 720 50 1 0 {name=l18 lab=vss}
N 720 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l19 lab=vss}

T {vbnc to the differencers} 400 150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 200 0 0 {name=MPS4 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {asleep, vbnc sits at vdd so the differencers' n mirrors sink the sense current} 740 180 0 0 0.2 0.2 {layer=8}
N 720 170 720 150 {lab=vdd}
C {lab_pin.sym} 720 150 3 0 {name=l20 lab=vdd}
N 720 200 740 200 {lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l21 lab=vdd}
N 680 200 660 200 {lab=awake}
C {lab_pin.sym} 660 200 2 0 {name=l22 lab=awake}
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
N 400 300 420 300 {lab=awake}
C {lab_pin.sym} 400 300 2 0 {name=l25 lab=awake}
N 520 300 540 300 {lab=asleep}
C {lab_pin.sym} 520 300 2 0 {name=l26 lab=asleep}
N 460 300 480 300 {lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l27 lab=vss}
N 580 300 600 300 {lab=vbnc}
C {lab_pin.sym} 600 300 0 0 {name=l28 lab=vbnc}

T {pfet lines held at vdd while asleep} 400 440 0 0 0.4 0.4 {}
T {Vsg = 0 while awake, so each leaks only into its diode} 400 470 0 0 0.2 0.2 {layer=8}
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
N 400 560 420 560 {lab=awake}
C {lab_pin.sym} 400 560 2 0 {name=l35 lab=awake}
N 520 560 540 560 {lab=awake}
C {lab_pin.sym} 520 560 2 0 {name=l36 lab=awake}
N 640 560 660 560 {lab=awake}
C {lab_pin.sym} 640 560 2 0 {name=l37 lab=awake}
N 760 560 780 560 {lab=awake}
C {lab_pin.sym} 760 560 2 0 {name=l38 lab=awake}
N 880 560 900 560 {lab=awake}
C {lab_pin.sym} 880 560 2 0 {name=l39 lab=awake}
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
T {biaslow rises once the vbn copy has lost about 10% of its current, so a loss of ibias is seen early} 1000 -270 0 0 0.2 0.2 {layer=8}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -60 0 0 {name=MPA W=17.3 L=2 nf=1 mult=1 ad=5.017 as=5.017 pd=35.18 ps=35.18 nrd=0.016763 nrs=0.016763 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {vbp copy, about 9 uA} 920 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -60 0 0 {name=MPAH W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -60 0 0 {name=MPAR W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {defines biaslow while asleep} 1300 -110 0 0 0.2 0.2 {layer=8}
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
N 1240 -60 1260 -60 {lab=awake}
C {lab_pin.sym} 1240 -60 2 0 {name=l55 lab=awake}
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
T {defines headroom while asleep} 1800 170 0 0 0.2 0.2 {layer=8}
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
N 1740 120 1760 120 {lab=asleep}
C {lab_pin.sym} 1740 120 2 0 {name=l67 lab=asleep}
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
T {good = en and bias good and headroom
MPG1 and MNG1 take disabled, not asleep, so good falls at once with en} 2200 -270 0 0 0.2 0.2 {layer=8}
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
T {empties CT while restart is set} 3120 130 0 0 0.2 0.2 {layer=8}
N 3120 60 3140 60 {lab=restart}
C {lab_pin.sym} 3120 60 2 0 {name=l108 lab=restart}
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
T {L = 2 keeps the crossing
current of the slow ramp
to a few uA} 3400 90 0 0 0.2 0.2 {layer=8}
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
N 3280 60 3280 240 {lab=timer}
N 3280 240 3280 360 {lab=timer}
N 3280 240 3320 240 {lab=timer}
N 3280 360 3320 360 {lab=timer}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 240 0 0 {name=MPFL W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3340 360 0 0 {name=MNFL W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3360 210 3360 190 {lab=vdd}
C {lab_pin.sym} 3360 190 3 0 {name=l266 lab=vdd}
N 3360 240 3380 240 {lab=vdd}
C {lab_pin.sym} 3380 240 0 0 {name=l267 lab=vdd}
N 3360 390 3360 410 {lab=vss}
C {lab_pin.sym} 3360 410 1 0 {name=l268 lab=vss}
N 3360 360 3380 360 {lab=vss}
C {lab_pin.sym} 3380 360 0 0 {name=l269 lab=vss}
N 3360 270 3360 300 {lab=unfilled}
N 3360 300 3360 330 {lab=unfilled}
N 3360 300 3420 300 {lab=unfilled}
C {lab_pin.sym} 3420 300 0 0 {name=l270 lab=unfilled}
T {unfilled: a skewed inverter,
weak pfet at L = 8 against
W 4, high while CT is below
about an nfet threshold} 3020 250 0 0 0.2 0.2 {layer=8}

T {restart} 3560 -300 0 0 0.4 0.4 {}
T {restart is set at once on any loss of good and cleared only once good is
back and CT is empty, so every loss of good runs the whole settle time again} 3560 -270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3620 -120 0 0 {name=MPRS W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3640 -150 3640 -170 {lab=vdd}
C {lab_pin.sym} 3640 -170 3 0 {name=l271 lab=vdd}
N 3640 -120 3660 -120 {lab=vdd}
C {lab_pin.sym} 3660 -120 0 0 {name=l272 lab=vdd}
N 3580 -120 3600 -120 {lab=good}
C {lab_pin.sym} 3580 -120 2 0 {name=l273 lab=good}
N 3640 -90 3640 -60 {lab=restart}
N 3640 -60 3640 -30 {lab=restart}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3620 0 0 0 {name=MNRC1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3640 0 3660 0 {lab=vss}
C {lab_pin.sym} 3660 0 0 0 {name=l274 lab=vss}
N 3580 0 3600 0 {lab=good}
C {lab_pin.sym} 3580 0 2 0 {name=l275 lab=good}
N 3640 30 3640 60 {lab=rc}
N 3640 60 3640 90 {lab=rc}
C {lab_pin.sym} 3640 60 2 0 {name=l276 lab=rc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3620 120 0 0 {name=MNRC2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3640 150 3640 170 {lab=vss}
C {lab_pin.sym} 3640 170 1 0 {name=l277 lab=vss}
N 3640 120 3660 120 {lab=vss}
C {lab_pin.sym} 3660 120 0 0 {name=l278 lab=vss}
N 3580 120 3600 120 {lab=unfilled}
C {lab_pin.sym} 3580 120 2 0 {name=l279 lab=unfilled}
N 3640 -60 3700 -60 {lab=restart}
N 3700 -60 3760 -60 {lab=restart}
C {lab_pin.sym} 3700 -60 3 0 {name=l280 lab=restart}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3820 -120 0 0 {name=MPK1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3820 0 0 0 {name=MNK1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3840 -150 3840 -170 {lab=vdd}
C {lab_pin.sym} 3840 -170 3 0 {name=l281 lab=vdd}
N 3840 -120 3860 -120 {lab=vdd}
C {lab_pin.sym} 3860 -120 0 0 {name=l282 lab=vdd}
N 3840 30 3840 50 {lab=vss}
C {lab_pin.sym} 3840 50 1 0 {name=l283 lab=vss}
N 3840 0 3860 0 {lab=vss}
C {lab_pin.sym} 3860 0 0 0 {name=l284 lab=vss}
N 3760 -120 3760 -60 {lab=restart}
N 3760 -60 3760 0 {lab=restart}
N 3760 -120 3800 -120 {lab=restart}
N 3760 0 3800 0 {lab=restart}
N 3840 -90 3840 -60 {lab=restartb}
N 3840 -60 3840 -30 {lab=restartb}
N 3840 -60 3920 -60 {lab=restartb}
C {lab_pin.sym} 3880 -60 3 0 {name=l285 lab=restartb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3980 -120 0 0 {name=MPK2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 0 0 0 {name=MNK2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 4000 -150 4000 -170 {lab=vdd}
C {lab_pin.sym} 4000 -170 3 0 {name=l286 lab=vdd}
N 4000 -120 4020 -120 {lab=vdd}
C {lab_pin.sym} 4020 -120 0 0 {name=l287 lab=vdd}
N 4000 30 4000 50 {lab=vss}
C {lab_pin.sym} 4000 50 1 0 {name=l288 lab=vss}
N 4000 0 4020 0 {lab=vss}
C {lab_pin.sym} 4020 0 0 0 {name=l289 lab=vss}
N 3920 -120 3920 -60 {lab=restartb}
N 3920 -60 3920 0 {lab=restartb}
N 3920 -120 3960 -120 {lab=restartb}
N 3920 0 3960 0 {lab=restartb}
N 4000 -90 4000 -60 {lab=restart}
N 4000 -60 4000 -30 {lab=restart}
N 4000 -60 4040 -60 {lab=restart}
N 4040 -60 4040 100 {lab=restart}
N 4040 100 3700 100 {lab=restart}
N 3700 100 3700 -60 {lab=restart}
T {MPRS sets restart on any
loss of good. MNRC1 and
MNRC2 clear it only with
good back and CT empty} 3540 220 0 0 0.2 0.2 {layer=8}
T {L = 4 keeper, weak
enough for MPRS and
the MNRC pair to flip} 3860 130 0 0 0.2 0.2 {layer=8}

T {ready} 4100 -300 0 0 0.4 0.4 {}
T {ready = not restart and not waiting} 4100 -270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4220 -120 0 0 {name=MPY1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4220 0 0 0 {name=MPY2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 4240 -150 4240 -170 {lab=vdd}
C {lab_pin.sym} 4240 -170 3 0 {name=l127 lab=vdd}
N 4240 -120 4260 -120 {lab=vdd}
C {lab_pin.sym} 4260 -120 0 0 {name=l128 lab=vdd}
N 4240 0 4260 0 {lab=vdd}
C {lab_pin.sym} 4260 0 0 0 {name=l129 lab=vdd}
N 4180 -120 4200 -120 {lab=restart}
C {lab_pin.sym} 4180 -120 2 0 {name=l130 lab=restart}
N 4180 0 4200 0 {lab=waiting}
C {lab_pin.sym} 4180 0 2 0 {name=l131 lab=waiting}
N 4240 -90 4240 -60 {lab=y1}
N 4240 -60 4240 -30 {lab=y1}
C {lab_pin.sym} 4240 -60 2 0 {name=l224 lab=y1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4220 180 0 0 {name=MNY1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4340 180 0 0 {name=MNY2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4460 180 0 0 {name=MNYK W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {keeper: an undriven
ready reads as low} 4420 240 0 0 0.2 0.2 {layer=8}
N 4240 30 4240 90 {lab=ready}
N 4240 90 4240 150 {lab=ready}
N 4240 90 4360 90 {lab=ready}
N 4360 90 4360 150 {lab=ready}
N 4360 90 4480 90 {lab=ready}
N 4480 90 4480 150 {lab=ready}
N 4480 90 4580 90 {lab=ready}
N 4180 180 4200 180 {lab=restart}
C {lab_pin.sym} 4180 180 2 0 {name=l132 lab=restart}
N 4300 180 4320 180 {lab=waiting}
C {lab_pin.sym} 4300 180 2 0 {name=l133 lab=waiting}
N 4420 180 4440 180 {lab=vdd}
C {lab_pin.sym} 4420 180 2 0 {name=l134 lab=vdd}
N 4240 210 4240 230 {lab=vss}
C {lab_pin.sym} 4240 230 1 0 {name=l135 lab=vss}
N 4360 210 4360 230 {lab=vss}
C {lab_pin.sym} 4360 230 1 0 {name=l136 lab=vss}
N 4480 210 4480 230 {lab=vss}
C {lab_pin.sym} 4480 230 1 0 {name=l137 lab=vss}
N 4240 180 4260 180 {lab=vss}
C {lab_pin.sym} 4260 180 0 0 {name=l138 lab=vss}
N 4360 180 4380 180 {lab=vss}
C {lab_pin.sym} 4380 180 0 0 {name=l139 lab=vss}
N 4480 180 4500 180 {lab=vss}
C {lab_pin.sym} 4500 180 0 0 {name=l140 lab=vss}

T {release} 4640 -300 0 0 0.4 0.4 {}
T {the xp copy is released about 20 ns after ready rises
and steered away about 20 ns after it falls, never before} 4640 -270 0 0 0.2 0.2 {layer=8}
N 4580 90 4620 90 {lab=ready}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4680 30 0 0 {name=MPDL W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4680 150 0 0 {name=MNDL W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 4700 0 4700 -20 {lab=vdd}
C {lab_pin.sym} 4700 -20 3 0 {name=l290 lab=vdd}
N 4700 30 4720 30 {lab=vdd}
C {lab_pin.sym} 4720 30 0 0 {name=l291 lab=vdd}
N 4700 180 4700 200 {lab=vss}
C {lab_pin.sym} 4700 200 1 0 {name=l292 lab=vss}
N 4700 150 4720 150 {lab=vss}
C {lab_pin.sym} 4720 150 0 0 {name=l293 lab=vss}
N 4620 30 4620 90 {lab=ready}
N 4620 90 4620 150 {lab=ready}
N 4620 30 4660 30 {lab=ready}
N 4620 150 4660 150 {lab=ready}
N 4700 60 4700 90 {lab=readyd}
N 4700 90 4700 120 {lab=readyd}
N 4700 90 4780 90 {lab=readyd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4780 30 2 1 {name=CDL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 4780 90 4780 60 {lab=readyd}
N 4780 0 4780 -20 {lab=vdd}
C {lab_pin.sym} 4780 -20 3 0 {name=l294 lab=vdd}
N 4780 90 4860 90 {lab=readyd}
C {lab_pin.sym} 4820 90 3 0 {name=l295 lab=readyd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4920 30 0 0 {name=MPPS W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4920 150 0 0 {name=MNPS W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 4940 0 4940 -20 {lab=vdd}
C {lab_pin.sym} 4940 -20 3 0 {name=l296 lab=vdd}
N 4940 30 4960 30 {lab=vdd}
C {lab_pin.sym} 4960 30 0 0 {name=l297 lab=vdd}
N 4940 180 4940 200 {lab=vss}
C {lab_pin.sym} 4940 200 1 0 {name=l298 lab=vss}
N 4940 150 4960 150 {lab=vss}
C {lab_pin.sym} 4960 150 0 0 {name=l299 lab=vss}
N 4860 30 4860 90 {lab=readyd}
N 4860 90 4860 150 {lab=readyd}
N 4860 30 4900 30 {lab=readyd}
N 4860 150 4900 150 {lab=readyd}
N 4940 60 4940 90 {lab=release}
N 4940 90 4940 120 {lab=release}
N 4940 90 5040 90 {lab=release}
T {weak inverter into CDL:
readyd is ready inverted
and late by about 20 ns.
CDL hangs from vdd, so
readyd rides up with a
supply ramp} 4620 250 0 0 0.2 0.2 {layer=8}
T {L = 1 and 2 give edges of
about 10 ns, which spread
the steering switch's charge} 4860 250 0 0 0.2 0.2 {layer=8}

T {follower A fed} 4640 380 0 0 0.4 0.4 {}
T {fedb falls about 4 us after live rises and returns high soon after dead does} 4640 410 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4680 500 0 0 {name=MPFD W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 4700 470 4700 450 {lab=vdd}
C {lab_pin.sym} 4700 450 3 0 {name=l300 lab=vdd}
N 4700 500 4720 500 {lab=vdd}
C {lab_pin.sym} 4720 500 0 0 {name=l301 lab=vdd}
N 4640 500 4660 500 {lab=vbp}
C {lab_pin.sym} 4640 500 2 0 {name=l302 lab=vbp}
N 4700 530 4700 560 {lab=fedc}
N 4700 560 4700 590 {lab=fedc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4680 620 0 0 {name=MNFD W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 4700 650 4700 670 {lab=vss}
C {lab_pin.sym} 4700 670 1 0 {name=l303 lab=vss}
N 4700 620 4720 620 {lab=vss}
C {lab_pin.sym} 4720 620 0 0 {name=l304 lab=vss}
N 4640 620 4660 620 {lab=dead}
C {lab_pin.sym} 4640 620 2 0 {name=l305 lab=dead}
N 4700 560 4780 560 {lab=fedc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4780 620 0 0 {name=CFD model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
N 4780 560 4780 590 {lab=fedc}
N 4780 650 4780 670 {lab=vss}
C {lab_pin.sym} 4780 670 1 0 {name=l306 lab=vss}
N 4780 560 4860 560 {lab=fedc}
C {lab_pin.sym} 4820 560 3 0 {name=l307 lab=fedc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4920 500 0 0 {name=MPFE W=3 L=2 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4920 620 0 0 {name=MNFE W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 4940 470 4940 450 {lab=vdd}
C {lab_pin.sym} 4940 450 3 0 {name=l308 lab=vdd}
N 4940 500 4960 500 {lab=vdd}
C {lab_pin.sym} 4960 500 0 0 {name=l309 lab=vdd}
N 4940 650 4940 670 {lab=vss}
C {lab_pin.sym} 4940 670 1 0 {name=l310 lab=vss}
N 4940 620 4960 620 {lab=vss}
C {lab_pin.sym} 4960 620 0 0 {name=l311 lab=vss}
N 4860 500 4860 560 {lab=fedc}
N 4860 560 4860 620 {lab=fedc}
N 4860 500 4900 500 {lab=fedc}
N 4860 620 4900 620 {lab=fedc}
N 4940 530 4940 560 {lab=fedb}
N 4940 560 4940 590 {lab=fedb}
N 4940 560 5000 560 {lab=fedb}
C {lab_pin.sym} 5000 560 0 0 {name=l312 lab=fedb}
T {long vbp copy charges CFD,
MNFD empties it while dead} 4620 720 0 0 0.2 0.2 {layer=8}
T {L = 2 keeps the crossing
current of the slow
ramp low} 4880 720 0 0 0.2 0.2 {layer=8}

T {steer} 5120 -300 0 0 0.4 0.4 {}
T {steer = not release and not fedb: the xp copy goes into vret
only once follower A is fed} 5120 -270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 -120 0 0 {name=MPST1 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 5220 -150 5220 -170 {lab=vdd}
C {lab_pin.sym} 5220 -170 3 0 {name=l313 lab=vdd}
N 5220 -120 5240 -120 {lab=vdd}
C {lab_pin.sym} 5240 -120 0 0 {name=l314 lab=vdd}
N 5160 -120 5180 -120 {lab=release}
C {lab_pin.sym} 5160 -120 2 0 {name=l315 lab=release}
N 5220 -90 5220 -60 {lab=sp}
N 5220 -60 5220 -30 {lab=sp}
C {lab_pin.sym} 5220 -60 2 0 {name=l316 lab=sp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 0 0 0 {name=MPST2 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 5220 0 5240 0 {lab=vdd}
C {lab_pin.sym} 5240 0 0 0 {name=l317 lab=vdd}
N 5160 0 5180 0 {lab=fedb}
C {lab_pin.sym} 5160 0 2 0 {name=l318 lab=fedb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 180 0 0 {name=MNST1 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 5220 210 5220 230 {lab=vss}
C {lab_pin.sym} 5220 230 1 0 {name=l319 lab=vss}
N 5220 180 5240 180 {lab=vss}
C {lab_pin.sym} 5240 180 0 0 {name=l320 lab=vss}
N 5160 180 5180 180 {lab=release}
C {lab_pin.sym} 5160 180 2 0 {name=l321 lab=release}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5320 180 0 0 {name=MNST2 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 5340 210 5340 230 {lab=vss}
C {lab_pin.sym} 5340 230 1 0 {name=l322 lab=vss}
N 5340 180 5360 180 {lab=vss}
C {lab_pin.sym} 5360 180 0 0 {name=l323 lab=vss}
N 5280 180 5300 180 {lab=fedb}
C {lab_pin.sym} 5280 180 2 0 {name=l324 lab=fedb}
N 5220 30 5220 90 {lab=steer}
N 5220 90 5220 150 {lab=steer}
N 5220 90 5340 90 {lab=steer}
N 5340 90 5340 150 {lab=steer}
N 5340 90 5460 90 {lab=steer}
T {long and weak, so steer moves with soft edges
and xpi comes off its rail gently when first steered} 5160 260 0 0 0.2 0.2 {layer=8}

T {live and dead} 0 660 0 0 0.4 0.4 {}
T {live follows good up at once and down about 60 ns later, so a short loss of good
leaves the bias passes and followers alone} 0 690 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 40 840 2 0 {name=l249 lab=hold}
N 40 840 80 840 {lab=hold}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 780 0 0 {name=MPLV W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 900 0 0 {name=MNLV W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 160 750 160 730 {lab=vdd}
C {lab_pin.sym} 160 730 3 0 {name=l250 lab=vdd}
N 160 780 180 780 {lab=vdd}
C {lab_pin.sym} 180 780 0 0 {name=l251 lab=vdd}
N 160 930 160 950 {lab=vss}
C {lab_pin.sym} 160 950 1 0 {name=l252 lab=vss}
N 160 900 180 900 {lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l253 lab=vss}
N 80 780 80 840 {lab=hold}
N 80 840 80 900 {lab=hold}
N 80 780 120 780 {lab=hold}
N 80 900 120 900 {lab=hold}
N 160 810 160 840 {lab=livec}
N 160 840 160 870 {lab=livec}
N 160 840 240 840 {lab=livec}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 900 0 0 {name=CLV model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 240 840 240 870 {lab=livec}
N 240 930 240 950 {lab=vss}
C {lab_pin.sym} 240 950 1 0 {name=l254 lab=vss}
N 240 840 320 840 {lab=livec}
C {lab_pin.sym} 280 840 3 0 {name=l255 lab=livec}
T {MPLV lifts livec at once when good
returns. MNLV at L = 20 into CLV
lets it fall only about 60 ns
after good does} 20 990 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 780 0 0 {name=MPDV W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 900 0 0 {name=MNDV W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 400 750 400 730 {lab=vdd}
C {lab_pin.sym} 400 730 3 0 {name=l256 lab=vdd}
N 400 780 420 780 {lab=vdd}
C {lab_pin.sym} 420 780 0 0 {name=l257 lab=vdd}
N 400 930 400 950 {lab=vss}
C {lab_pin.sym} 400 950 1 0 {name=l258 lab=vss}
N 400 900 420 900 {lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l259 lab=vss}
N 320 780 320 840 {lab=livec}
N 320 840 320 900 {lab=livec}
N 320 780 360 780 {lab=livec}
N 320 900 360 900 {lab=livec}
N 400 810 400 840 {lab=dead}
N 400 840 400 870 {lab=dead}
N 400 840 480 840 {lab=dead}
C {lab_pin.sym} 440 840 3 0 {name=l260 lab=dead}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 780 0 0 {name=MPLB W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 900 0 0 {name=MNLB W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 560 750 560 730 {lab=vdd}
C {lab_pin.sym} 560 730 3 0 {name=l261 lab=vdd}
N 560 780 580 780 {lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l262 lab=vdd}
N 560 930 560 950 {lab=vss}
C {lab_pin.sym} 560 950 1 0 {name=l263 lab=vss}
N 560 900 580 900 {lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l264 lab=vss}
N 480 780 480 840 {lab=dead}
N 480 840 480 900 {lab=dead}
N 480 780 520 780 {lab=dead}
N 480 900 520 900 {lab=dead}
N 560 810 560 840 {lab=live}
N 560 840 560 870 {lab=live}
N 560 840 620 840 {lab=live}
C {lab_pin.sym} 620 840 0 0 {name=l265 lab=live}
T {dead and live, buffered
for the passes and followers} 340 990 0 0 0.2 0.2 {layer=8}

T {follower lines, precharge and the disabled sense path} 1600 640 0 0 0.4 0.4 {}
T {both followers stay unbiased until live, with their outputs precharged to vrefin, so vret does not jump at the iout pin} 1600 670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 800 0 0 {name=MPF1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {pass of vbncd to the nfet cascodes, W 1 at
L = 2 so vbncf is up about 1 us after good,
before the output is steered into vret} 1520 1010 0 0 0.2 0.2 {layer=8}
N 1660 770 1660 750 {lab=vbncd}
C {lab_pin.sym} 1660 750 3 0 {name=l188 lab=vbncd}
N 1660 800 1680 800 {lab=vbncd}
C {lab_pin.sym} 1680 800 0 0 {name=l189 lab=vbncd}
N 1600 800 1620 800 {lab=dead}
C {lab_pin.sym} 1600 800 2 0 {name=l190 lab=dead}
N 1660 830 1660 860 {lab=vbncf}
N 1660 860 1660 890 {lab=vbncf}
C {lab_pin.sym} 1660 860 2 0 {name=l191 lab=vbncf}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 920 0 0 {name=MNF2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1600 920 1620 920 {lab=dead}
C {lab_pin.sym} 1600 920 2 0 {name=l192 lab=dead}
N 1660 950 1660 970 {lab=vss}
C {lab_pin.sym} 1660 970 1 0 {name=l193 lab=vss}
N 1660 920 1680 920 {lab=vss}
C {lab_pin.sym} 1680 920 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 800 0 0 {name=MPC2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1860 770 1860 750 {lab=vdd}
C {lab_pin.sym} 1860 750 3 0 {name=l195 lab=vdd}
N 1860 800 1880 800 {lab=vdd}
C {lab_pin.sym} 1880 800 0 0 {name=l196 lab=vdd}
N 1800 800 1820 800 {lab=live}
C {lab_pin.sym} 1800 800 2 0 {name=l197 lab=live}
N 1860 830 1860 860 {lab=vbpcf}
N 1860 860 1860 890 {lab=vbpcf}
C {lab_pin.sym} 1860 860 0 0 {name=l198 lab=vbpcf}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 920 0 0 {name=MNC1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {slow pass of vbpc to the followers' pfet cascodes} 1780 1010 0 0 0.2 0.2 {layer=8}
N 1800 920 1820 920 {lab=live}
C {lab_pin.sym} 1800 920 2 0 {name=l199 lab=live}
N 1860 950 1860 970 {lab=vbpc}
C {lab_pin.sym} 1860 970 1 0 {name=l200 lab=vbpc}
N 1860 920 1880 920 {lab=vss}
C {lab_pin.sym} 1880 920 0 0 {name=l201 lab=vss}
N 1980 800 1980 860 {lab=live}
N 1980 860 1980 920 {lab=live}
N 1980 800 2020 800 {lab=live}
N 1980 920 2020 920 {lab=live}
C {lab_pin.sym} 1980 860 2 0 {name=l202 lab=live}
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
T {sinks z1 while asleep, so a differential sense current cannot lift inp above vdd; tens of pA when off} 2480 930 0 0 0.2 0.2 {layer=8}
N 2560 830 2560 810 {lab=z1}
C {lab_pin.sym} 2560 810 3 0 {name=l215 lab=z1}
N 2500 860 2520 860 {lab=asleep}
C {lab_pin.sym} 2500 860 2 0 {name=l216 lab=asleep}
N 2560 890 2560 910 {lab=vss}
C {lab_pin.sym} 2560 910 1 0 {name=l217 lab=vss}
N 2560 860 2580 860 {lab=vss}
C {lab_pin.sym} 2580 860 0 0 {name=l218 lab=vss}
