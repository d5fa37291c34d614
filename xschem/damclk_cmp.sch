v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=IB}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ENI}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=BYP}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=BOOST}
C {opin.sym} -400 -120 0 0 {name=p8 lab=OUT}
C {opin.sym} -400 -80 0 0 {name=p9 lab=RDY}
T {BIAS} -20 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=MEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {opens IB while ENI is low} 140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 0 0 1 {name=l2 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 1 {name=MBN L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {IB diode} 140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 140 0 0 {name=MBM L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.25 uA copy} 300 180 0 0 0.2 0.2 {}
N 180 30 180 110 {lab=nbias}
N 180 110 180 90 {lab=nbias}
N 180 90 280 90 {lab=nbias}
N 280 90 280 140 {lab=nbias}
N 220 140 280 140 {lab=nbias}
N 280 140 340 140 {lab=nbias}
C {lab_pin.sym} 180 90 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 170 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 140 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 170 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 140 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 1 {name=MBP L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {strong inversion, sets the tail unit} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -90 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 380 -30 380 0 {lab=pbias}
N 380 0 380 110 {lab=pbias}
N 420 -60 460 -60 {lab=pbias}
N 460 -60 460 0 {lab=pbias}
N 460 0 380 0 {lab=pbias}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=pbias}
T {TAIL FILTER} 560 -120 0 0 0.4 0.4 {}
T {A stack of long nfets and two MOS caps puts the tail bias corner near 3 kHz.} 560 -90 0 0 0.2 0.2 {}
T {BYP shorts the stack while the start-up bypass runs.} 560 -70 0 0 0.2 0.2 {}
N 460 0 700 0 {lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 680 60 0 0 {name=MF1 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 700 0 700 30 {lab=pbias}
N 660 60 640 60 {lab=}
N 700 60 740 60 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 120 0 0 {name=MF2 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 120 640 120 {lab=}
N 700 120 740 120 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 180 0 0 {name=MF3 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 180 640 180 {lab=}
N 700 180 740 180 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 240 0 0 {name=MF4 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 240 640 240 {lab=}
N 700 240 740 240 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MF5 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 300 640 300 {lab=}
N 700 300 740 300 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 360 0 0 {name=MF6 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 360 640 360 {lab=}
N 700 360 740 360 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 420 0 0 {name=MF7 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 420 640 420 {lab=}
N 700 420 740 420 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 480 0 0 {name=MF8 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 480 640 480 {lab=}
N 700 480 740 480 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 540 0 0 {name=MF9 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 540 640 540 {lab=}
N 700 540 740 540 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 600 0 0 {name=MF10 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 600 640 600 {lab=}
N 700 600 740 600 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 660 0 0 {name=MF11 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 660 640 660 {lab=}
N 700 660 740 660 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 720 0 0 {name=MF12 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 720 640 720 {lab=}
N 700 720 740 720 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 780 0 0 {name=MF13 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 780 640 780 {lab=}
N 700 780 740 780 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 840 0 0 {name=MF14 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 840 640 840 {lab=}
N 700 840 740 840 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 900 0 0 {name=MF15 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 900 640 900 {lab=}
N 700 900 740 900 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 680 960 0 0 {name=MF16 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 960 640 960 {lab=}
N 700 960 740 960 {lab=}
N 640 60 640 960 {lab=}
N 740 60 740 960 {lab=}
C {lab_pin.sym} 640 40 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 640 40 640 60 {lab=}
C {lab_pin.sym} 740 40 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 740 40 740 60 {lab=}
T {16 x L 16, about 4 MOhm at tt} 760 100 0 0 0.2 0.2 {}
N 700 990 700 1020 {lab=tailg}
C {lab_pin.sym} 700 1020 0 0 {name=l14 sig_type=std_logic lab=tailg}
C {sky130_fd_pr/nfet_01v8.sym} 820 480 0 0 {name=MBYP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bypass} 840 520 0 0 0.2 0.2 {}
N 700 0 840 0 {lab=pbias}
N 840 0 840 450 {lab=pbias}
N 840 510 840 1020 {lab=tailg}
N 700 1020 840 1020 {lab=tailg}
C {lab_pin.sym} 800 480 0 0 {name=l15 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 840 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 1 {name=MBYPP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {passes the high start} 980 520 0 0 0.2 0.2 {}
N 840 0 940 0 {lab=pbias}
N 940 0 940 450 {lab=pbias}
N 940 510 940 620 {lab=tailg}
N 940 620 840 620 {lab=tailg}
C {lab_pin.sym} 980 480 0 1 {name=l17 sig_type=std_logic lab=bypb}
C {lab_pin.sym} 940 480 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MCF1 L=20 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6.5 pF each} 940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1100 0 0 {name=MCF2 L=20 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 840 1020 940 1020 {lab=tailg}
N 940 1020 940 1100 {lab=tailg}
N 940 1100 980 1100 {lab=tailg}
N 940 1020 1120 1020 {lab=tailg}
N 1120 1020 1120 1100 {lab=tailg}
N 1120 1100 1140 1100 {lab=tailg}
C {lab_pin.sym} 1020 1070 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1130 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1100 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1070 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1130 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 1220 0 0 {name=MOFFT L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds the tail off while ENI is low} 800 1260 0 0 0.2 0.2 {}
N 880 1250 880 1260 {lab=tailg}
N 880 1260 940 1260 {lab=tailg}
N 940 1260 940 1100 {lab=tailg}
C {lab_pin.sym} 880 1190 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1220 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1220 0 0 {name=l27 sig_type=std_logic lab=ENI}
T {START-UP BOOST} -20 300 0 0 0.4 0.4 {}
T {The tail gate starts from VDD. While BOOST is high (enable and the first four cycles), sixteen more bias units slew its 13 pF. BOOST ends well before BYP, so the tail gate settles onto the plain diode through the shorted filter before the filter comes in.} -20 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MBPB L=8 W=16 nf=16 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 units beside MBP} 40 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 410 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 440 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 440 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=MSWP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch} 200 480 0 0 0.2 0.2 {}
N 120 470 120 500 {lab=boostp}
N 120 500 280 500 {lab=boostp}
N 280 500 280 470 {lab=boostp}
C {lab_pin.sym} 280 410 0 1 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 240 440 0 0 {name=l32 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 280 440 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 500 0 0 {name=l34 sig_type=std_logic lab=boostp}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=MBMB L=4 W=16 nf=16 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 units beside MBM} 400 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 500 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 480 530 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 500 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 380 0 0 {name=MSWN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch} 500 420 0 0 0.2 0.2 {}
N 480 410 480 470 {lab=boostn}
C {lab_pin.sym} 480 350 0 1 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 440 380 0 0 {name=l39 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 480 380 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 440 0 1 {name=l41 sig_type=std_logic lab=boostn}
T {INPUT STAGE} 1300 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -60 0 0 {name=MTAIL L=8 W=16 nf=16 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 units of IB, 4 to 5 uA, strong inversion} 1540 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -90 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -60 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 1480 -60 1460 -60 {lab=tailg}
C {lab_pin.sym} 1460 -60 0 0 {name=l44 sig_type=std_logic lab=tailg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 80 0 0 {name=M1 L=0.5 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {40 um2 of gate, deep weak inversion} 1340 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 80 0 1 {name=M2 L=0.5 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1520 -30 1520 20 {lab=tail}
N 1420 20 1520 20 {lab=tail}
N 1520 20 1620 20 {lab=tail}
N 1420 20 1420 50 {lab=tail}
N 1620 20 1620 50 {lab=tail}
C {lab_pin.sym} 1520 20 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 80 0 0 {name=l46 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1660 80 0 1 {name=l47 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1420 80 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 80 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {bodies on VDD raise the tail for load headroom} 1340 140 0 0 0.2 0.2 {}
T {INP drives the diode side, so stage1 rests low and the inverter draws nothing between edges.} 1300 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 260 0 1 {name=MN1 L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 260 0 0 {name=MN2 L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1420 110 1420 230 {lab=mirror}
N 1620 110 1620 230 {lab=stage1}
N 1460 260 1580 260 {lab=mirror}
N 1420 190 1520 190 {lab=mirror}
N 1520 190 1520 260 {lab=mirror}
C {lab_pin.sym} 1420 190 0 1 {name=l50 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 260 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {wide lvt loads with 40 kOhm degeneration:} 1340 300 0 0 0.2 0.2 {}
T {low drains for pair headroom, little load noise} 1340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 350 0 0 {name=RD1 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 350 0 0 {name=RD2 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1420 290 1420 320 {lab=deg1}
N 1620 290 1620 320 {lab=deg2}
C {lab_pin.sym} 1420 320 0 0 {name=l53 sig_type=std_logic lab=deg1}
C {lab_pin.sym} 1620 320 0 1 {name=l54 sig_type=std_logic lab=deg2}
C {lab_pin.sym} 1420 380 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 380 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 350 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 350 0 0 {name=l58 sig_type=std_logic lab=VSS}
N 1620 230 1620 190 {lab=stage1}
N 1620 190 1800 190 {lab=stage1}
C {lab_pin.sym} 1700 190 0 1 {name=l59 sig_type=std_logic lab=stage1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 250 0 0 {name=CBAND model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {sets the band: td near 140 ns at ss_cold} 1820 290 0 0 0.2 0.2 {}
N 1800 190 1800 220 {lab=stage1}
C {lab_pin.sym} 1800 280 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {GAIN STAGE} 1900 -120 0 0 0.4 0.4 {}
N 1800 190 1920 190 {lab=stage1}
N 1920 190 1920 120 {lab=stage1}
C {sky130_fd_pr/pfet_01v8.sym} 2000 60 0 0 {name=MIP L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {long pfet: low trip, little crowbar} 2030 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 180 0 0 {name=MIN L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1920 120 1980 120 {lab=}
N 1980 60 1980 120 {lab=}
N 1980 120 1980 180 {lab=}
N 2020 90 2020 150 {lab=gain}
C {lab_pin.sym} 2020 30 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 60 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 210 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 180 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 2020 120 2160 120 {lab=gain}
C {lab_pin.sym} 2100 120 0 1 {name=l65 sig_type=std_logic lab=gain}
T {HYSTERESIS AND OUTPUT} 2200 -120 0 0 0.4 0.4 {}
T {A few millivolts of kick from the mux gave a second edge, so a Schmitt stage drives the output gate.} 2200 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MSP1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2300 60 0 0 {name=MSP2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2300 180 0 0 {name=MSN2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2300 240 0 0 {name=MSN1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2160 120 2160 0 {lab=}
N 2160 0 2280 0 {lab=}
N 2160 60 2280 60 {lab=}
N 2160 120 2160 240 {lab=}
N 2160 240 2280 240 {lab=}
N 2160 180 2280 180 {lab=}
N 2320 90 2320 150 {lab=sn}
C {lab_pin.sym} 2320 -30 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 0 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 60 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 270 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 240 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 180 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 60 0 1 {name=MSP3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sets the lower threshold} 2540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 180 0 1 {name=MSN3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sets the upper threshold} 2540 220 0 0 0.2 0.2 {}
N 2320 30 2480 30 {lab=sy}
N 2320 210 2480 210 {lab=sx}
C {lab_pin.sym} 2480 90 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 60 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 150 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 180 0 0 {name=l75 sig_type=std_logic lab=VSS}
N 2320 120 2560 120 {lab=sn}
N 2560 120 2560 60 {lab=}
N 2560 60 2520 60 {lab=}
N 2560 120 2560 180 {lab=}
N 2560 180 2520 180 {lab=}
C {lab_pin.sym} 2400 120 0 1 {name=l76 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2400 30 0 1 {name=l77 sig_type=std_logic lab=sy}
C {lab_pin.sym} 2400 210 0 1 {name=l78 sig_type=std_logic lab=sx}
N 2560 120 2640 120 {lab=}
N 2640 120 2640 100 {lab=}
C {sky130_stdcells/and2_1.sym} 2700 120 0 0 {name=XOUT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2640 140 0 0 {name=l79 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2760 120 0 1 {name=l80 sig_type=std_logic lab=OUT}
T {OUT low while ENI is low} 2640 170 0 0 0.2 0.2 {}
T {ENABLE} -20 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MENP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 1420 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 1330 20 1390 {lab=enb}
N -20 1300 -20 1420 {lab=}
C {lab_pin.sym} -20 1360 0 0 {name=l81 sig_type=std_logic lab=ENI}
N -20 1300 -20 1360 {lab=}
N -20 1360 -20 1420 {lab=}
C {lab_pin.sym} 20 1270 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1450 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1420 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1360 0 1 {name=l86 sig_type=std_logic lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 260 1360 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nbias to VSS} 200 1400 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1330 0 1 {name=l87 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 1360 0 0 {name=l88 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 1390 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1360 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 1360 0 0 {name=MOFFP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pbias to VDD} 400 1400 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 1330 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1360 0 0 {name=l92 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 480 1390 0 1 {name=l93 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 480 1360 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 1300 0 0 {name=MBYPIP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 860 1420 0 0 {name=MBYPIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 880 1330 880 1390 {lab=bypb}
N 840 1300 840 1420 {lab=}
C {lab_pin.sym} 840 1360 0 0 {name=l95 sig_type=std_logic lab=BYP}
N 840 1300 840 1360 {lab=}
N 840 1360 840 1420 {lab=}
C {lab_pin.sym} 880 1270 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1300 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1450 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1420 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1360 0 1 {name=l100 sig_type=std_logic lab=bypb}
C {sky130_fd_pr/nfet_01v8.sym} 660 1360 0 0 {name=MOFF1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stage1 to VSS} 600 1400 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1330 0 1 {name=l101 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 640 1360 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 680 1390 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1360 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {WIRE LOADS} 1000 1200 0 0 0.4 0.4 {}
C {capa.sym} 1040 1320 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1040 1290 0 0 {name=l105 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1040 1350 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {capa.sym} 1160 1320 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 1160 1290 0 0 {name=l107 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1160 1350 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {capa.sym} 1280 1320 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1280 1290 0 0 {name=l109 sig_type=std_logic lab=tailg}
C {lab_pin.sym} 1280 1350 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 1320 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 1400 1290 0 0 {name=l111 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1400 1350 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {capa.sym} 1520 1320 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 1520 1290 0 0 {name=l113 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1520 1350 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 1640 1320 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 1640 1290 0 0 {name=l115 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1640 1350 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 1760 1320 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1760 1290 0 0 {name=l117 sig_type=std_logic lab=gain}
C {lab_pin.sym} 1760 1350 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 1880 1320 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1880 1290 0 0 {name=l119 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1880 1350 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 1320 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 2000 1290 0 0 {name=l121 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2000 1350 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {READY} 2200 1500 0 0 0.4 0.4 {}
T {RDY rises once the tail carries about half its current, and the phase logic waits for it, so the first ramp never runs past a comparator that is still slewing its bias.} 2200 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1640 0 0 {name=MRDP L=8 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two tail units} 2340 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1760 0 0 {name=MRDN L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one IB unit} 2340 1800 0 0 0.2 0.2 {}
N 2320 1670 2320 1730 {lab=rdyn}
C {lab_pin.sym} 2320 1610 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1640 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 1640 0 0 {name=l202 sig_type=std_logic lab=tailg}
C {lab_pin.sym} 2280 1760 0 0 {name=l203 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2320 1760 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1790 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1760 0 0 {name=MRDOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {low while ENI is low} 2520 1800 0 0 0.2 0.2 {}
N 2320 1700 2500 1700 {lab=rdyn}
N 2500 1700 2500 1730 {lab=rdyn}
C {lab_pin.sym} 2460 1760 0 0 {name=l206 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2500 1760 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 1790 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 1700 0 1 {name=l209 sig_type=std_logic lab=rdyn}
N 2500 1700 2660 1700 {lab=rdyn}
C {sky130_stdcells/buf_1.sym} 2700 1700 0 0 {name=XRDY VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2740 1700 0 1 {name=l210 sig_type=std_logic lab=RDY}
