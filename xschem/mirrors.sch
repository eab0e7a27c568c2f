v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dual-output cascode mirrors (typed out by xschem/typeout.py from mirrors.toml)} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=da}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=db}
C {iopin.sym} 240 -180 0 0 {name=p3 lab=xp}
C {iopin.sym} 360 -180 0 0 {name=p4 lab=xpi}
C {iopin.sym} 480 -180 0 0 {name=p5 lab=xn}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=dump}
C {iopin.sym} 720 -180 0 0 {name=p7 lab=run}
C {iopin.sym} 840 -180 0 0 {name=p8 lab=steer}
C {iopin.sym} 960 -180 0 0 {name=p9 lab=vbnm}
C {iopin.sym} 1080 -180 0 0 {name=p10 lab=vbpm}
C {iopin.sym} 1200 -180 0 0 {name=p11 lab=vdd}
C {iopin.sym} 1320 -180 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MDA W=34 L=8.5 nf=2 mult=1 ad=4.93 as=9.86 pd=34.58 ps=69.16 nrd=0.00852941 nrs=0.00852941 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -30 20 -50 {lab=nda}
C {lab_pin.sym} 20 -50 3 0 {name=l0_d lab=nda}
N -20 0 -50 0 {lab=da}
C {lab_pin.sym} -50 0 2 0 {name=l0_g lab=da}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 1 0 {name=l0_s lab=vss}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 0 {name=l0_b lab=vss}
T {da input diode at gm/Id 5.3, Vdsat 0.29 V at 25 uA; 289 um2 for offset, its 12 to 17 MHz pole taken up in C1/C2} 70 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=MDAC W=60 L=2 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 440 -30 440 -50 {lab=da}
C {lab_pin.sym} 440 -50 3 0 {name=l1_d lab=da}
N 400 0 370 0 {lab=vbnm}
C {lab_pin.sym} 370 0 2 0 {name=l1_g lab=vbnm}
N 440 30 440 50 {lab=nda}
C {lab_pin.sym} 440 50 1 0 {name=l1_s lab=nda}
N 440 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l1_b lab=vss}
T {wide for low Vdsat, so the sinks reach 0.85 V (xn) and 0.9 V (xp) at full current} 490 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MDB W=34 L=8.5 nf=2 mult=1 ad=4.93 as=9.86 pd=34.58 ps=69.16 nrd=0.00852941 nrs=0.00852941 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 -30 860 -50 {lab=ndb}
C {lab_pin.sym} 860 -50 3 0 {name=l2_d lab=ndb}
N 820 0 790 0 {lab=db}
C {lab_pin.sym} 790 0 2 0 {name=l2_g lab=db}
N 860 30 860 50 {lab=vss}
C {lab_pin.sym} 860 50 1 0 {name=l2_s lab=vss}
N 860 0 900 0 {lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l2_b lab=vss}
T {db input diode, matches MDA} 910 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MDBC W=60 L=2 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1280 -30 1280 -50 {lab=db}
C {lab_pin.sym} 1280 -50 3 0 {name=l3_d lab=db}
N 1240 0 1210 0 {lab=vbnm}
C {lab_pin.sym} 1210 0 2 0 {name=l3_g lab=vbnm}
N 1280 30 1280 50 {lab=ndb}
C {lab_pin.sym} 1280 50 1 0 {name=l3_s lab=ndb}
N 1280 0 1320 0 {lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l3_b lab=vss}
T {cascode of MDB, matches MDAC} 1330 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MSA W=34 L=8.5 nf=2 mult=1 ad=4.93 as=9.86 pd=34.58 ps=69.16 nrd=0.00852941 nrs=0.00852941 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 190 20 170 {lab=nsa}
C {lab_pin.sym} 20 170 3 0 {name=l4_d lab=nsa}
N -20 220 -50 220 {lab=da}
C {lab_pin.sym} -50 220 2 0 {name=l4_g lab=da}
N 20 250 20 270 {lab=vss}
C {lab_pin.sym} 20 270 1 0 {name=l4_s lab=vss}
N 20 220 60 220 {lab=vss}
C {lab_pin.sym} 60 220 0 0 {name=l4_b lab=vss}
T {da copy sinking at xp, matches MDA} 70 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 220 0 0 {name=MSAC W=60 L=2 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 440 190 440 170 {lab=xpi}
C {lab_pin.sym} 440 170 3 0 {name=l5_d lab=xpi}
N 400 220 370 220 {lab=vbnm}
C {lab_pin.sym} 370 220 2 0 {name=l5_g lab=vbnm}
N 440 250 440 270 {lab=nsa}
C {lab_pin.sym} 440 270 1 0 {name=l5_s lab=nsa}
N 440 220 480 220 {lab=vss}
C {lab_pin.sym} 480 220 0 0 {name=l5_b lab=vss}
T {cascode, matches MDAC} 490 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 220 0 0 {name=MFB W=34 L=8.5 nf=2 mult=1 ad=4.93 as=9.86 pd=34.58 ps=69.16 nrd=0.00852941 nrs=0.00852941 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 190 860 170 {lab=nfb}
C {lab_pin.sym} 860 170 3 0 {name=l6_d lab=nfb}
N 820 220 790 220 {lab=db}
C {lab_pin.sym} 790 220 2 0 {name=l6_g lab=db}
N 860 250 860 270 {lab=vss}
C {lab_pin.sym} 860 270 1 0 {name=l6_s lab=vss}
N 860 220 900 220 {lab=vss}
C {lab_pin.sym} 900 220 0 0 {name=l6_b lab=vss}
T {db copy feeding the xp flip diode, matches MDA} 910 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 220 0 0 {name=MFBC W=60 L=2 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1280 190 1280 170 {lab=fb}
C {lab_pin.sym} 1280 170 3 0 {name=l7_d lab=fb}
N 1240 220 1210 220 {lab=vbnm}
C {lab_pin.sym} 1210 220 2 0 {name=l7_g lab=vbnm}
N 1280 250 1280 270 {lab=nfb}
C {lab_pin.sym} 1280 270 1 0 {name=l7_s lab=nfb}
N 1280 220 1320 220 {lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l7_b lab=vss}
T {cascode, matches MDAC} 1330 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MSB W=34 L=8.5 nf=2 mult=1 ad=4.93 as=9.86 pd=34.58 ps=69.16 nrd=0.00852941 nrs=0.00852941 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 410 20 390 {lab=nsb}
C {lab_pin.sym} 20 390 3 0 {name=l8_d lab=nsb}
N -20 440 -50 440 {lab=db}
C {lab_pin.sym} -50 440 2 0 {name=l8_g lab=db}
N 20 470 20 490 {lab=vss}
C {lab_pin.sym} 20 490 1 0 {name=l8_s lab=vss}
N 20 440 60 440 {lab=vss}
C {lab_pin.sym} 60 440 0 0 {name=l8_b lab=vss}
T {db copy sinking at xn, matches MDA} 70 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 440 0 0 {name=MSBC W=60 L=2 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 440 410 440 390 {lab=xn}
C {lab_pin.sym} 440 390 3 0 {name=l9_d lab=xn}
N 400 440 370 440 {lab=vbnm}
C {lab_pin.sym} 370 440 2 0 {name=l9_g lab=vbnm}
N 440 470 440 490 {lab=nsb}
C {lab_pin.sym} 440 490 1 0 {name=l9_s lab=nsb}
N 440 440 480 440 {lab=vss}
C {lab_pin.sym} 480 440 0 0 {name=l9_b lab=vss}
T {cascode, matches MDAC} 490 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 440 0 0 {name=MFA W=34 L=8.5 nf=2 mult=1 ad=4.93 as=9.86 pd=34.58 ps=69.16 nrd=0.00852941 nrs=0.00852941 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 410 860 390 {lab=nfa}
C {lab_pin.sym} 860 390 3 0 {name=l10_d lab=nfa}
N 820 440 790 440 {lab=da}
C {lab_pin.sym} 790 440 2 0 {name=l10_g lab=da}
N 860 470 860 490 {lab=vss}
C {lab_pin.sym} 860 490 1 0 {name=l10_s lab=vss}
N 860 440 900 440 {lab=vss}
C {lab_pin.sym} 900 440 0 0 {name=l10_b lab=vss}
T {da copy feeding the xn flip diode, matches MDA} 910 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 440 0 0 {name=MFAC W=60 L=2 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1280 410 1280 390 {lab=fa}
C {lab_pin.sym} 1280 390 3 0 {name=l11_d lab=fa}
N 1240 440 1210 440 {lab=vbnm}
C {lab_pin.sym} 1210 440 2 0 {name=l11_g lab=vbnm}
N 1280 470 1280 490 {lab=nfa}
C {lab_pin.sym} 1280 490 1 0 {name=l11_s lab=nfa}
N 1280 440 1320 440 {lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l11_b lab=vss}
T {cascode, matches MDAC} 1330 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MRUNN W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 630 20 610 {lab=xp}
C {lab_pin.sym} 20 610 3 0 {name=l12_d lab=xp}
N -20 660 -50 660 {lab=run}
C {lab_pin.sym} -50 660 2 0 {name=l12_g lab=run}
N 20 690 20 710 {lab=xpi}
C {lab_pin.sym} 20 710 1 0 {name=l12_s lab=xpi}
N 20 660 60 660 {lab=vss}
C {lab_pin.sym} 60 660 0 0 {name=l12_b lab=vss}
T {passes xpi to xp near 1.1 V (CDTA2's iout), 0.8 to 1.8 kOhm over the corners; one finger, since its gate rides on vdd and couples supply ripple into iout} 70 700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 660 0 0 {name=MDUMPN W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 440 630 440 610 {lab=dump}
C {lab_pin.sym} 440 610 3 0 {name=l13_d lab=dump}
N 400 660 370 660 {lab=steer}
C {lab_pin.sym} 370 660 2 0 {name=l13_g lab=steer}
N 440 690 440 710 {lab=xpi}
C {lab_pin.sym} 440 710 1 0 {name=l13_s lab=xpi}
N 440 660 480 660 {lab=vss}
C {lab_pin.sym} 480 660 0 0 {name=l13_b lab=vss}
T {steers xpi into dump while blanked, matches MRUNN so that xpi keeps its level} 490 700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 660 0 0 {name=MPFB W=25.5 L=8.5 nf=2 mult=1 ad=3.6975 as=7.395 pd=26.08 ps=52.16 nrd=0.0113725 nrs=0.0113725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 690 860 710 {lab=pfb}
C {lab_pin.sym} 860 710 1 0 {name=l14_d lab=pfb}
N 820 660 790 660 {lab=fb}
C {lab_pin.sym} 790 660 2 0 {name=l14_g lab=fb}
N 860 630 860 610 {lab=vdd}
C {lab_pin.sym} 860 610 3 0 {name=l14_s lab=vdd}
N 860 660 900 660 {lab=vdd}
C {lab_pin.sym} 900 660 0 0 {name=l14_b lab=vdd}
T {flip diode at W/L 3, Vdsat 0.6 to 0.9 V at rest, which leaves the xp cascode room above xp1; offset goes with L alone at a fixed current, so the width costs none, and its slower pole is taken up in C1/C2} 910 700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 660 0 0 {name=MPFBC W=100 L=2 nf=8 mult=1 ad=14.5 as=18.125 pd=102.32 ps=127.9 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1280 690 1280 710 {lab=fb}
C {lab_pin.sym} 1280 710 1 0 {name=l15_d lab=fb}
N 1240 660 1210 660 {lab=vbpm}
C {lab_pin.sym} 1210 660 2 0 {name=l15_g lab=vbpm}
N 1280 630 1280 610 {lab=pfb}
C {lab_pin.sym} 1280 610 3 0 {name=l15_s lab=pfb}
N 1280 660 1320 660 {lab=pfb}
C {lab_pin.sym} 1320 660 0 0 {name=l15_b lab=pfb}
T {wide for low Vdsat, own well at its source so its line leaves the bottom room} 1330 700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 880 0 0 {name=MPXB W=25.5 L=8.5 nf=2 mult=1 ad=3.6975 as=7.395 pd=26.08 ps=52.16 nrd=0.0113725 nrs=0.0113725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 910 20 930 {lab=pxb}
C {lab_pin.sym} 20 930 1 0 {name=l16_d lab=pxb}
N -20 880 -50 880 {lab=fb}
C {lab_pin.sym} -50 880 2 0 {name=l16_g lab=fb}
N 20 850 20 830 {lab=vdd}
C {lab_pin.sym} 20 830 3 0 {name=l16_s lab=vdd}
N 20 880 60 880 {lab=vdd}
C {lab_pin.sym} 60 880 0 0 {name=l16_b lab=vdd}
T {flipped db copy sourcing into xp, matches MPFB} 70 920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 880 0 0 {name=MPXBC W=100 L=2 nf=8 mult=1 ad=14.5 as=18.125 pd=102.32 ps=127.9 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 910 440 930 {lab=xpi}
C {lab_pin.sym} 440 930 1 0 {name=l17_d lab=xpi}
N 400 880 370 880 {lab=vbpm}
C {lab_pin.sym} 370 880 2 0 {name=l17_g lab=vbpm}
N 440 850 440 830 {lab=pxb}
C {lab_pin.sym} 440 830 3 0 {name=l17_s lab=pxb}
N 440 880 480 880 {lab=pxb}
C {lab_pin.sym} 480 880 0 0 {name=l17_b lab=pxb}
T {cascode, matches MPFBC} 490 920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 880 0 0 {name=MPFA W=25.5 L=8.5 nf=2 mult=1 ad=3.6975 as=7.395 pd=26.08 ps=52.16 nrd=0.0113725 nrs=0.0113725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 910 860 930 {lab=pfa}
C {lab_pin.sym} 860 930 1 0 {name=l18_d lab=pfa}
N 820 880 790 880 {lab=fa}
C {lab_pin.sym} 790 880 2 0 {name=l18_g lab=fa}
N 860 850 860 830 {lab=vdd}
C {lab_pin.sym} 860 830 3 0 {name=l18_s lab=vdd}
N 860 880 900 880 {lab=vdd}
C {lab_pin.sym} 900 880 0 0 {name=l18_b lab=vdd}
T {xn flip diode, matches MPFB} 910 920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 880 0 0 {name=MPFAC W=100 L=2 nf=8 mult=1 ad=14.5 as=18.125 pd=102.32 ps=127.9 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1280 910 1280 930 {lab=fa}
C {lab_pin.sym} 1280 930 1 0 {name=l19_d lab=fa}
N 1240 880 1210 880 {lab=vbpm}
C {lab_pin.sym} 1210 880 2 0 {name=l19_g lab=vbpm}
N 1280 850 1280 830 {lab=pfa}
C {lab_pin.sym} 1280 830 3 0 {name=l19_s lab=pfa}
N 1280 880 1320 880 {lab=pfa}
C {lab_pin.sym} 1320 880 0 0 {name=l19_b lab=pfa}
T {cascode of the xn flip diode on vbpm, matches MPFBC} 1330 920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MPXA W=25.5 L=8.5 nf=2 mult=1 ad=3.6975 as=7.395 pd=26.08 ps=52.16 nrd=0.0113725 nrs=0.0113725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 1130 20 1150 {lab=pxa}
C {lab_pin.sym} 20 1150 1 0 {name=l20_d lab=pxa}
N -20 1100 -50 1100 {lab=fa}
C {lab_pin.sym} -50 1100 2 0 {name=l20_g lab=fa}
N 20 1070 20 1050 {lab=vdd}
C {lab_pin.sym} 20 1050 3 0 {name=l20_s lab=vdd}
N 20 1100 60 1100 {lab=vdd}
C {lab_pin.sym} 60 1100 0 0 {name=l20_b lab=vdd}
T {flipped da copy sourcing into xn, matches MPFB} 70 1140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1100 0 0 {name=MPXAC W=100 L=2 nf=8 mult=1 ad=14.5 as=18.125 pd=102.32 ps=127.9 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 1130 440 1150 {lab=xn}
C {lab_pin.sym} 440 1150 1 0 {name=l21_d lab=xn}
N 400 1100 370 1100 {lab=vbpm}
C {lab_pin.sym} 370 1100 2 0 {name=l21_g lab=vbpm}
N 440 1070 440 1050 {lab=pxa}
C {lab_pin.sym} 440 1050 3 0 {name=l21_s lab=pxa}
N 440 1100 480 1100 {lab=pxa}
C {lab_pin.sym} 480 1100 0 0 {name=l21_b lab=pxa}
T {cascode, matches MPFBC} 490 1140 0 0 0.2 0.2 {layer=8}
