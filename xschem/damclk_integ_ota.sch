v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -640 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -640 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -640 -640 0 0 {name=p3 lab=INP}
C {ipin.sym} -640 -610 0 0 {name=p4 lab=INN}
C {opin.sym} -640 -580 0 0 {name=p5 lab=OUT}
C {ipin.sym} -640 -550 0 0 {name=p6 lab=IB}
N -320 -580 -280 -580 {lab=VDD}
N -280 -580 -120 -580 {lab=VDD}
N -120 -580 260 -580 {lab=VDD}
N 260 -580 400 -580 {lab=VDD}
N 400 -580 540 -580 {lab=VDD}
N 540 -580 680 -580 {lab=VDD}
N 680 -580 820 -580 {lab=VDD}
N 820 -580 1340 -580 {lab=VDD}
N 1340 -580 1460 -580 {lab=VDD}
C {lab_pin.sym} -320 -580 0 0 {name=l1 lab=VDD}
T {TAIL} 200 -680 0 0 0.4 0.4 {}
T {0.125 uA a unit, 0.625 uA in all, about 0.45 V of headroom at ss_cold} 200 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -520 0 0 {name=MT1 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -520 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 -520 0 0 {name=MT2 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 -520 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 -520 0 0 {name=MT3 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -520 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 -520 0 0 {name=MT4 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -520 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -520 0 0 {name=MT5 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -520 0 1 {name=l6 lab=VDD}
N 260 -550 260 -580 {lab=VDD}
N 400 -550 400 -580 {lab=VDD}
N 540 -550 540 -580 {lab=VDD}
N 680 -550 680 -580 {lab=VDD}
N 820 -550 820 -580 {lab=VDD}
N 220 -520 220 -450 {lab=vtp}
N 360 -520 360 -450 {lab=vtp}
N 500 -520 500 -450 {lab=vtp}
N 640 -520 640 -450 {lab=vtp}
N 780 -520 780 -450 {lab=vtp}
N -120 -450 120 -450 {lab=vtp}
N 120 -450 220 -450 {lab=vtp}
N 220 -450 360 -450 {lab=vtp}
N 360 -450 500 -450 {lab=vtp}
N 500 -450 640 -450 {lab=vtp}
N 640 -450 780 -450 {lab=vtp}
C {lab_wire.sym} 180 -450 0 0 {name=l7 lab=vtp}
N 260 -490 260 -420 {lab=tail}
N 400 -490 400 -420 {lab=tail}
N 540 -490 540 -420 {lab=tail}
N 680 -490 680 -420 {lab=tail}
N 820 -490 820 -420 {lab=tail}
N 180 -420 260 -420 {lab=tail}
N 260 -420 300 -420 {lab=tail}
N 300 -420 400 -420 {lab=tail}
N 400 -420 540 -420 {lab=tail}
N 540 -420 680 -420 {lab=tail}
N 680 -420 800 -420 {lab=tail}
N 800 -420 820 -420 {lab=tail}
N 820 -420 860 -420 {lab=tail}
C {lab_pin.sym} 860 -420 0 1 {name=l8 lab=tail}
T {INPUT PAIR} -40 -400 0 0 0.4 0.4 {}
T {80 um2 a device for flicker noise, which acts as the loop offset} 890 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 1 {name=M1A L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -340 0 0 {name=l9 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 -340 0 0 {name=M1B L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -340 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 -340 0 0 {name=M2B L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -340 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 1 {name=M2A L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -340 0 0 {name=l12 lab=VDD}
N 180 -370 180 -420 {lab=tail}
N 300 -370 300 -420 {lab=tail}
N 680 -370 680 -420 {lab=tail}
N 800 -370 800 -420 {lab=tail}
N 220 -340 240 -340 {lab=INP}
N 240 -340 260 -340 {lab=INP}
N 240 -340 240 -290 {lab=INP}
C {lab_pin.sym} 240 -290 0 1 {name=l13 lab=INP}
N 720 -340 740 -340 {lab=INN}
N 740 -340 760 -340 {lab=INN}
N 740 -340 740 -290 {lab=INN}
C {lab_pin.sym} 740 -290 0 1 {name=l14 lab=INN}
N 180 -310 180 -210 {lab=d4}
N 180 -210 180 -180 {lab=d4}
C {lab_wire.sym} 180 -260 0 0 {name=l15 lab=d4}
N 300 -310 300 -270 {lab=fa}
N 300 -270 300 -180 {lab=fa}
N 300 -270 440 -270 {lab=fa}
N 440 -270 440 -180 {lab=fa}
N 440 -270 560 -270 {lab=fa}
N 560 -270 1340 -270 {lab=fa}
C {lab_wire.sym} 540 -270 0 0 {name=l16 lab=fa}
N 680 -310 680 -210 {lab=d3}
N 680 -210 680 -180 {lab=d3}
C {lab_wire.sym} 680 -230 0 0 {name=l17 lab=d3}
N 800 -310 800 -240 {lab=fb}
N 800 -240 800 -180 {lab=fb}
N 800 -240 940 -240 {lab=fb}
N 940 -240 940 -180 {lab=fb}
N 940 -240 1020 -240 {lab=fb}
N 1020 -240 1460 -240 {lab=fb}
N 1460 -240 1460 -270 {lab=fb}
C {lab_wire.sym} 1000 -240 0 0 {name=l18 lab=fb}
T {RECYCLING LOADS} -40 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 1 {name=M4BT L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -150 0 0 {name=l19 lab=VSS}
T {diode, 1/40 and 40 um long in all: low gm/Id, so little noise} 100 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 1 {name=M4BB L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -50 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 180 -20 0 0 {name=l21 lab=VSS}
N 180 -120 180 -80 {lab=#net1}
N 220 -150 220 -50 {lab=d4}
N 220 -50 220 80 {lab=d4}
N 220 -150 220 -210 {lab=d4}
N 220 -210 180 -210 {lab=d4}
C {sky130_fd_pr/nfet_01v8.sym} 280 -150 0 0 {name=M3A1T L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -150 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 -50 0 0 {name=M3A1B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 300 -20 0 1 {name=l24 lab=VSS}
N 300 -120 300 -80 {lab=#net2}
N 260 -150 260 -50 {lab=d3}
N 260 -50 260 40 {lab=d3}
C {sky130_fd_pr/nfet_01v8.sym} 780 -150 0 0 {name=M4A1T L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -150 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -50 0 0 {name=M4A1B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -50 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 800 -20 0 1 {name=l27 lab=VSS}
N 800 -120 800 -80 {lab=#net3}
N 760 -150 760 -50 {lab=d4}
N 760 -50 760 80 {lab=d4}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 1 {name=M3BT L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -150 0 0 {name=l28 lab=VSS}
T {diode} 730 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 1 {name=M3BB L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -50 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 680 -20 0 0 {name=l30 lab=VSS}
N 680 -120 680 -80 {lab=#net4}
N 720 -150 720 -50 {lab=d3}
N 720 -50 720 40 {lab=d3}
N 720 -150 720 -210 {lab=d3}
N 720 -210 680 -210 {lab=d3}
C {sky130_fd_pr/nfet_01v8.sym} 420 -150 0 0 {name=M3A2T L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -150 0 1 {name=l31 lab=VSS}
T {M3A1 and M3A2 give K = 2, which at this current is quieter than 3} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -50 0 0 {name=M3A2B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -50 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 440 -20 0 1 {name=l33 lab=VSS}
N 440 -120 440 -80 {lab=#net5}
N 400 -150 400 -50 {lab=d3}
N 400 -50 400 40 {lab=d3}
C {sky130_fd_pr/nfet_01v8.sym} 920 -150 0 0 {name=M4A2T L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 -150 0 1 {name=l34 lab=VSS}
T {M4A1 and M4A2 give K = 2} 780 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -50 0 0 {name=M4A2B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 -50 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 940 -20 0 1 {name=l36 lab=VSS}
N 940 -120 940 -80 {lab=#net6}
N 900 -150 900 -50 {lab=d4}
N 900 -50 900 80 {lab=d4}
N 260 40 400 40 {lab=d3}
N 400 40 580 40 {lab=d3}
N 580 40 720 40 {lab=d3}
C {lab_wire.sym} 500 40 0 0 {name=l37 lab=d3}
N 220 80 620 80 {lab=d4}
N 620 80 760 80 {lab=d4}
N 760 80 900 80 {lab=d4}
C {lab_wire.sym} 560 80 0 0 {name=l38 lab=d4}
T {CASCODES AND OUTPUT MIRROR} 1240 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -460 0 1 {name=MP1 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 -460 0 0 {name=l39 lab=VDD}
T {long: low gm/Id and flicker} 1250 -470 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -460 0 0 {name=MP2 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -460 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -300 0 1 {name=MC1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 -300 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -300 0 0 {name=MC2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -300 0 1 {name=l42 lab=VSS}
N 1340 -490 1340 -580 {lab=VDD}
N 1460 -490 1460 -580 {lab=VDD}
N 1380 -460 1400 -460 {lab=mir}
N 1400 -460 1420 -460 {lab=mir}
N 1400 -460 1400 -400 {lab=mir}
N 1400 -400 1340 -400 {lab=mir}
N 1340 -430 1340 -400 {lab=mir}
N 1340 -400 1340 -380 {lab=mir}
N 1340 -380 1340 -330 {lab=mir}
C {lab_wire.sym} 1390 -400 0 0 {name=l43 lab=mir}
N 1460 -430 1460 -380 {lab=OUT}
N 1460 -380 1460 -330 {lab=OUT}
N 1460 -380 1560 -380 {lab=OUT}
C {lab_pin.sym} 1560 -380 0 1 {name=l44 lab=OUT}
N 1380 -300 1400 -300 {lab=vcn}
N 1400 -300 1420 -300 {lab=vcn}
N 1400 -300 1400 -350 {lab=vcn}
C {lab_pin.sym} 1400 -350 0 1 {name=l45 lab=vcn}
T {BIAS} -440 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 50 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 50 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -120 80 0 1 {name=l47 lab=VSS}
T {IB diode, two units} -160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 50 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 50 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 40 80 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 -150 0 0 {name=MNT L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 -150 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -120 -120 0 1 {name=l51 lab=VSS}
T {one unit to the tail diode} -100 -100 0 0 0.2 0.2 {}
N -160 -150 -160 -10 {lab=IB}
N -160 -10 -160 50 {lab=IB}
N -160 -10 -120 -10 {lab=IB}
N -120 -10 0 -10 {lab=IB}
N 0 -10 40 -10 {lab=IB}
N 40 -10 80 -10 {lab=IB}
N -120 20 -120 -10 {lab=IB}
N 0 50 0 -10 {lab=IB}
N 40 20 40 -10 {lab=IB}
C {lab_pin.sym} 80 -10 0 1 {name=l52 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} -140 -520 0 0 {name=MPD L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 -520 0 1 {name=l53 lab=VDD}
N -120 -550 -120 -580 {lab=VDD}
N -120 -490 -120 -470 {lab=vtp}
N -120 -470 -120 -450 {lab=vtp}
N -120 -450 -120 -180 {lab=vtp}
C {sky130_fd_pr/pfet_01v8.sym} -260 -520 0 1 {name=MPC L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -520 0 0 {name=l54 lab=VDD}
T {cascode bias unit} -300 -475 0 1 0.2 0.2 {}
N -280 -550 -280 -580 {lab=VDD}
N -240 -520 -200 -520 {lab=vtp}
N -200 -520 -160 -520 {lab=vtp}
N -200 -520 -200 -470 {lab=vtp}
N -200 -470 -120 -470 {lab=vtp}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=MCB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -150 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -50 0 0 {name=MCS L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -50 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} -280 -20 0 1 {name=l57 lab=VSS}
T {lifts vcn so the folding nodes clear the stacked loads at ss_cold} -340 -45 0 1 0.2 0.2 {}
N -280 -490 -280 -400 {lab=vcn}
N -280 -400 -280 -210 {lab=vcn}
N -280 -210 -280 -180 {lab=vcn}
N -280 -120 -280 -80 {lab=#net7}
N -320 -150 -320 -50 {lab=vcn}
N -320 -150 -320 -210 {lab=vcn}
N -320 -210 -280 -210 {lab=vcn}
N -280 -400 -360 -400 {lab=vcn}
C {lab_pin.sym} -360 -400 0 0 {name=l58 lab=vcn}
