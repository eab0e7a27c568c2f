v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current differencer, loop input (typed out by xschem/typeout.py from differencer_loop.toml)} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=p}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=n}
C {iopin.sym} 240 -180 0 0 {name=p3 lab=z}
C {iopin.sym} 360 -180 0 0 {name=p4 lab=vbn}
C {iopin.sym} 480 -180 0 0 {name=p5 lab=vbnc}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=vbp}
C {iopin.sym} 720 -180 0 0 {name=p7 lab=vbpc}
C {iopin.sym} 840 -180 0 0 {name=p8 lab=vcg}
C {iopin.sym} 960 -180 0 0 {name=p9 lab=vdd}
C {iopin.sym} 1080 -180 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 W=480 L=12 nf=6 mult=1 ad=69.6 as=92.8 pd=481.74 ps=642.32 nrd=0.000604167 nrs=0.000604167 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -30 20 -50 {lab=bottomin}
C {lab_pin.sym} 20 -50 3 0 {name=l0_d lab=bottomin}
N -20 0 -50 0 {lab=mirror}
C {lab_pin.sym} -50 0 2 0 {name=l0_g lab=mirror}
N 20 30 20 50 {lab=sourcein}
C {lab_pin.sym} 20 50 1 0 {name=l0_s lab=sourcein}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 0 {name=l0_b lab=vss}
T {mirror diode carrying bias only, so large and slow; twice the width at the 52 uA bias keeps its Vdsat near 0.2 V} 70 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=MN2 W=480 L=12 nf=6 mult=1 ad=69.6 as=92.8 pd=481.74 ps=642.32 nrd=0.000604167 nrs=0.000604167 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 440 -30 440 -50 {lab=bottomout}
C {lab_pin.sym} 440 -50 3 0 {name=l1_d lab=bottomout}
N 400 0 370 0 {lab=mirror}
C {lab_pin.sym} 370 0 2 0 {name=l1_g lab=mirror}
N 440 30 440 50 {lab=sourceout}
C {lab_pin.sym} 440 50 1 0 {name=l1_s lab=sourceout}
N 440 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l1_b lab=vss}
T {mirror copy, matched to MN1} 490 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MN3 W=240 L=1 nf=2 mult=1 ad=34.8 as=69.6 pd=240.58 ps=481.16 nrd=0.00120833 nrs=0.00120833 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 -30 860 -50 {lab=mirror}
C {lab_pin.sym} 860 -50 3 0 {name=l2_d lab=mirror}
N 820 0 790 0 {lab=vbnc}
C {lab_pin.sym} 790 0 2 0 {name=l2_g lab=vbnc}
N 860 30 860 50 {lab=bottomin}
C {lab_pin.sym} 860 50 1 0 {name=l2_s lab=bottomin}
N 860 0 900 0 {lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l2_b lab=vss}
T {wide, so the bottoms get headroom for R1 and R2} 910 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MN4 W=240 L=1 nf=2 mult=1 ad=34.8 as=69.6 pd=240.58 ps=481.16 nrd=0.00120833 nrs=0.00120833 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1280 -30 1280 -50 {lab=z}
C {lab_pin.sym} 1280 -50 3 0 {name=l3_d lab=z}
N 1240 0 1210 0 {lab=vbnc}
C {lab_pin.sym} 1210 0 2 0 {name=l3_g lab=vbnc}
N 1280 30 1280 50 {lab=bottomout}
C {lab_pin.sym} 1280 50 1 0 {name=l3_s lab=bottomout}
N 1280 0 1320 0 {lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l3_b lab=vss}
T {matches MN3, so both bottoms see the same Vds} 1330 40 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MP1 W=810 L=12 nf=9 mult=1 ad=130.5 as=130.5 pd=902.9 ps=902.9 nrd=0.000358025 nrs=0.000358025 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 250 20 270 {lab=biasp}
C {lab_pin.sym} 20 270 1 0 {name=l4_d lab=biasp}
N -20 220 -50 220 {lab=vbpl}
C {lab_pin.sym} -50 220 2 0 {name=l4_g lab=vbpl}
N 20 190 20 170 {lab=vdd}
C {lab_pin.sym} 20 170 3 0 {name=l4_s lab=vdd}
N 20 220 60 220 {lab=vdd}
C {lab_pin.sym} 60 220 0 0 {name=l4_b lab=vdd}
T {52 uA p bias at tt, 49 to 54 uA over the corners: xp1 sinks up to 33 uA at 2 MHz, and MP5 must stay on under it; 90 um fingers as before, and L = 12 holds the pair's share of the offset near 0.08 uA} 70 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 220 0 0 {name=MP2 W=810 L=12 nf=9 mult=1 ad=130.5 as=130.5 pd=902.9 ps=902.9 nrd=0.000358025 nrs=0.000358025 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 250 440 270 {lab=biasn}
C {lab_pin.sym} 440 270 1 0 {name=l5_d lab=biasn}
N 400 220 370 220 {lab=vbpl}
C {lab_pin.sym} 370 220 2 0 {name=l5_g lab=vbpl}
N 440 190 440 170 {lab=vdd}
C {lab_pin.sym} 440 170 3 0 {name=l5_s lab=vdd}
N 440 220 480 220 {lab=vdd}
C {lab_pin.sym} 480 220 0 0 {name=l5_b lab=vdd}
T {n bias, matched to MP1} 490 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 220 0 0 {name=MP3 W=100 L=2 nf=2 mult=1 ad=14.5 as=29 pd=100.58 ps=201.16 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 250 860 270 {lab=p}
C {lab_pin.sym} 860 270 1 0 {name=l6_d lab=p}
N 820 220 790 220 {lab=vbpc}
C {lab_pin.sym} 790 220 2 0 {name=l6_g lab=vbpc}
N 860 190 860 170 {lab=biasp}
C {lab_pin.sym} 860 170 3 0 {name=l6_s lab=biasp}
N 860 220 900 220 {lab=vdd}
C {lab_pin.sym} 900 220 0 0 {name=l6_b lab=vdd}
T {unit-density cascode for vbpc at 52 uA} 910 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 220 0 0 {name=MP4 W=100 L=2 nf=2 mult=1 ad=14.5 as=29 pd=100.58 ps=201.16 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1280 250 1280 270 {lab=n}
C {lab_pin.sym} 1280 270 1 0 {name=l7_d lab=n}
N 1240 220 1210 220 {lab=vbpc}
C {lab_pin.sym} 1210 220 2 0 {name=l7_g lab=vbpc}
N 1280 190 1280 170 {lab=biasn}
C {lab_pin.sym} 1280 170 3 0 {name=l7_s lab=biasn}
N 1280 220 1320 220 {lab=vdd}
C {lab_pin.sym} 1320 220 0 0 {name=l7_b lab=vdd}
T {unit-density cascode for vbpc at 52 uA} 1330 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 440 0 0 {name=MP5 W=320 L=1 nf=4 mult=1 ad=46.4 as=69.6 pd=321.16 ps=481.74 nrd=0.00090625 nrs=0.00090625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 470 20 490 {lab=z}
C {lab_pin.sym} 20 490 1 0 {name=l8_d lab=z}
N -20 440 -50 440 {lab=vcg}
C {lab_pin.sym} -50 440 2 0 {name=l8_g lab=vcg}
N 20 410 20 390 {lab=p}
C {lab_pin.sym} 20 390 3 0 {name=l8_s lab=p}
N 20 440 60 440 {lab=p}
C {lab_pin.sym} 60 440 0 0 {name=l8_b lab=p}
T {p input from xp1, in its own well at its source; wide, so that xp1 sits low for CDTA1's xp stack while MP5's own Vdsat above z2 stays small} 70 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 440 0 0 {name=MP6 W=320 L=1 nf=4 mult=1 ad=46.4 as=69.6 pd=321.16 ps=481.74 nrd=0.00090625 nrs=0.00090625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 470 440 490 {lab=mirror}
C {lab_pin.sym} 440 490 1 0 {name=l9_d lab=mirror}
N 400 440 370 440 {lab=vcg}
C {lab_pin.sym} 370 440 2 0 {name=l9_g lab=vcg}
N 440 410 440 390 {lab=n}
C {lab_pin.sym} 440 390 3 0 {name=l9_s lab=n}
N 440 440 480 440 {lab=n}
C {lab_pin.sym} 480 440 0 0 {name=l9_b lab=n}
T {open n input, matched to MP5} 490 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 840 440 0 0 {name=R3 W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
N 840 410 840 390 {lab=vbp}
C {lab_pin.sym} 840 390 3 0 {name=l10_p lab=vbp}
N 840 470 840 490 {lab=vbpl}
C {lab_pin.sym} 840 490 1 0 {name=l10_m lab=vbpl}
N 820 440 790 440 {lab=vss}
C {lab_pin.sym} 790 440 2 0 {name=l10_b lab=vss}
T {about 30 kOhm, a pole near 140 kHz with the gates, so 1 to 2 MHz is cut sevenfold or more; at 90 kOhm the bias still drifted 0.3 uA of output 1 us after ready at ss_cold} 910 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1260 440 0 0 {name=R1 W=10 L=60 model=res_high_po spiceprefix=X mult=1}
N 1260 410 1260 390 {lab=sourcein}
C {lab_pin.sym} 1260 390 3 0 {name=l11_p lab=sourcein}
N 1260 470 1260 490 {lab=vss}
C {lab_pin.sym} 1260 490 1 0 {name=l11_m lab=vss}
N 1240 440 1210 440 {lab=vss}
C {lab_pin.sym} 1210 440 2 0 {name=l11_b lab=vss}
T {about 2 kOhm, about 0.1 V at 52 uA, wide to match} 1330 480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=R2 W=10 L=60 model=res_high_po spiceprefix=X mult=1}
N 0 630 0 610 {lab=sourceout}
C {lab_pin.sym} 0 610 3 0 {name=l12_p lab=sourceout}
N 0 690 0 710 {lab=vss}
C {lab_pin.sym} 0 710 1 0 {name=l12_m lab=vss}
N -20 660 -50 660 {lab=vss}
C {lab_pin.sym} -50 660 2 0 {name=l12_b lab=vss}
T {matched to R1} 70 700 0 0 0.2 0.2 {layer=8}
C {capa.sym} 420 660 0 0 {name=Cwire_z value=20f m=1}
N 420 630 420 610 {lab=z}
C {lab_pin.sym} 420 610 3 0 {name=l13_net lab=z}
N 420 690 420 710 {lab=vss}
C {lab_pin.sym} 420 710 1 0 {name=l13_ground lab=vss}
T {z line to the capacitor and quad} 490 700 0 0 0.2 0.2 {layer=8}
C {capa.sym} 840 660 0 0 {name=Cwire_p value=20f m=1}
N 840 630 840 610 {lab=p}
C {lab_pin.sym} 840 610 3 0 {name=l14_net lab=p}
N 840 690 840 710 {lab=vss}
C {lab_pin.sym} 840 710 1 0 {name=l14_ground lab=vss}
T {line from CDTA1} 910 700 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1260 660 0 0 {name=Cwire_n value=5f m=1}
N 1260 630 1260 610 {lab=n}
C {lab_pin.sym} 1260 610 3 0 {name=l15_net lab=n}
N 1260 690 1260 710 {lab=vss}
C {lab_pin.sym} 1260 710 1 0 {name=l15_ground lab=vss}
T {open pin stub} 1330 700 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 880 0 0 {name=Cwire_mirror value=5f m=1}
N 0 850 0 830 {lab=mirror}
C {lab_pin.sym} 0 830 3 0 {name=l16_net lab=mirror}
N 0 910 0 930 {lab=vss}
C {lab_pin.sym} 0 930 1 0 {name=l16_ground lab=vss}
T {mirror gate line} 70 920 0 0 0.2 0.2 {layer=8}
C {capa.sym} 420 880 0 0 {name=Cwire_sourcein value=3f m=1}
N 420 850 420 830 {lab=sourcein}
C {lab_pin.sym} 420 830 3 0 {name=l17_net lab=sourcein}
N 420 910 420 930 {lab=vss}
C {lab_pin.sym} 420 930 1 0 {name=l17_ground lab=vss}
T {local} 490 920 0 0 0.2 0.2 {layer=8}
C {capa.sym} 840 880 0 0 {name=Cwire_sourceout value=3f m=1}
N 840 850 840 830 {lab=sourceout}
C {lab_pin.sym} 840 830 3 0 {name=l18_net lab=sourceout}
N 840 910 840 930 {lab=vss}
C {lab_pin.sym} 840 930 1 0 {name=l18_ground lab=vss}
T {local} 910 920 0 0 0.2 0.2 {layer=8}
