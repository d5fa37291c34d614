v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -220 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=IB}
T {TAIL} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MT1 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -470 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -20 -440 0 0 {name=l8 lab=vtp}
C {lab_pin.sym} 20 -440 0 0 {name=l9 lab=VDD}
T {0.125 uA a unit, 0.625 uA in all, about 0.45 V of headroom at ss_cold} -60 -395 0 0 0.2 0.2 {}
N 20 -410 20 -370 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 200 -440 0 0 {name=MT2 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -470 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 180 -440 0 0 {name=l11 lab=vtp}
C {lab_pin.sym} 220 -440 0 0 {name=l12 lab=VDD}
N 220 -410 220 -370 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 400 -440 0 0 {name=MT3 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -470 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -440 0 0 {name=l14 lab=vtp}
C {lab_pin.sym} 420 -440 0 0 {name=l15 lab=VDD}
N 420 -410 420 -370 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=MT4 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -470 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 580 -440 0 0 {name=l17 lab=vtp}
C {lab_pin.sym} 620 -440 0 0 {name=l18 lab=VDD}
N 620 -410 620 -370 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 800 -440 0 0 {name=MT5 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -470 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 780 -440 0 0 {name=l20 lab=vtp}
C {lab_pin.sym} 820 -440 0 0 {name=l21 lab=VDD}
N 820 -410 820 -370 {lab=tail}
N 20 -370 220 -370 {lab=tail}
N 220 -370 420 -370 {lab=tail}
N 420 -370 620 -370 {lab=tail}
N 620 -370 820 -370 {lab=tail}
C {lab_pin.sym} 820 -370 0 0 {name=l22 lab=tail}
T {INPUT PAIR} 0 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M1A L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -260 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 20 -260 0 0 {name=l24 lab=VDD}
T {80 um2 a device for flicker noise, which acts as the loop offset} -60 -215 0 0 0.2 0.2 {}
N 20 -370 20 -290 {lab=tail}
N 20 -230 20 -150 {lab=d4}
C {lab_pin.sym} 20 -150 0 0 {name=l25 lab=d4}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=M1B L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -260 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 220 -260 0 0 {name=l27 lab=VDD}
N 220 -370 220 -290 {lab=tail}
N 220 -230 220 -150 {lab=fa}
C {lab_pin.sym} 220 -150 0 0 {name=l28 lab=fa}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=M2B L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -260 0 0 {name=l29 lab=INN}
C {lab_pin.sym} 420 -260 0 0 {name=l30 lab=VDD}
N 420 -370 420 -290 {lab=tail}
N 420 -230 420 -150 {lab=fb}
C {lab_pin.sym} 420 -150 0 0 {name=l31 lab=fb}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=M2A L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -260 0 0 {name=l32 lab=INN}
C {lab_pin.sym} 620 -260 0 0 {name=l33 lab=VDD}
N 620 -370 620 -290 {lab=tail}
N 620 -230 620 -150 {lab=d3}
C {lab_pin.sym} 620 -150 0 0 {name=l34 lab=d3}
T {RECYCLING LOADS} 0 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M4BT L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 0 {name=l35 lab=d4}
C {lab_pin.sym} -20 -40 0 0 {name=l36 lab=d4}
C {lab_pin.sym} 20 -40 0 0 {name=l37 lab=VSS}
T {diode, 1/40 and 40 um long in all: low gm/Id, so little noise} -60 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M4BB L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 110 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} -20 80 0 0 {name=l39 lab=d4}
C {lab_pin.sym} 20 80 0 0 {name=l40 lab=VSS}
N 20 -10 20 50 {lab=m4b_mid}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=M3A1T L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -70 0 0 {name=l41 lab=fa}
C {lab_pin.sym} 180 -40 0 0 {name=l42 lab=d3}
C {lab_pin.sym} 220 -40 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M3A1B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 110 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 180 80 0 0 {name=l45 lab=d3}
C {lab_pin.sym} 220 80 0 0 {name=l46 lab=VSS}
N 220 -10 220 50 {lab=m3a1_mid}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M4A1T L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -70 0 0 {name=l47 lab=fb}
C {lab_pin.sym} 380 -40 0 0 {name=l48 lab=d4}
C {lab_pin.sym} 420 -40 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=M4A1B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 110 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 380 80 0 0 {name=l51 lab=d4}
C {lab_pin.sym} 420 80 0 0 {name=l52 lab=VSS}
N 420 -10 420 50 {lab=m4a1_mid}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=M3BT L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -70 0 0 {name=l53 lab=d3}
C {lab_pin.sym} 580 -40 0 0 {name=l54 lab=d3}
C {lab_pin.sym} 620 -40 0 0 {name=l55 lab=VSS}
T {diode} 540 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=M3BB L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 110 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 580 80 0 0 {name=l57 lab=d3}
C {lab_pin.sym} 620 80 0 0 {name=l58 lab=VSS}
N 620 -10 620 50 {lab=m3b_mid}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=M3A2T L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -70 0 0 {name=l59 lab=fa}
C {lab_pin.sym} 780 -40 0 0 {name=l60 lab=d3}
C {lab_pin.sym} 820 -40 0 0 {name=l61 lab=VSS}
T {M3A1 and M3A2 give K = 2, which at this current is quieter than 3} 740 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=M3A2B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 110 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 780 80 0 0 {name=l63 lab=d3}
C {lab_pin.sym} 820 80 0 0 {name=l64 lab=VSS}
N 820 -10 820 50 {lab=m3a2_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=M4A2T L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -70 0 0 {name=l65 lab=fb}
C {lab_pin.sym} 980 -40 0 0 {name=l66 lab=d4}
C {lab_pin.sym} 1020 -40 0 0 {name=l67 lab=VSS}
T {M4A1 and M4A2 give K = 2} 940 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=M4A2B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 110 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 980 80 0 0 {name=l69 lab=d4}
C {lab_pin.sym} 1020 80 0 0 {name=l70 lab=VSS}
N 1020 -10 1020 50 {lab=m4a2_mid}
T {CASCODES AND OUTPUT MIRROR} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=MP1 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 310 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 180 340 0 0 {name=l72 lab=mir}
C {lab_pin.sym} 220 340 0 0 {name=l73 lab=VDD}
T {long: low gm/Id and flicker} 140 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=MP2 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 310 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 380 340 0 0 {name=l75 lab=mir}
C {lab_pin.sym} 420 340 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MC1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 510 0 0 {name=l77 lab=fa}
C {lab_pin.sym} 180 480 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 220 480 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MC2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 510 0 0 {name=l80 lab=fb}
C {lab_pin.sym} 380 480 0 0 {name=l81 lab=vcn}
C {lab_pin.sym} 420 480 0 0 {name=l82 lab=VSS}
N 220 370 220 450 {lab=mir}
C {lab_pin.sym} 220 410 0 1 {name=l83 lab=mir}
N 420 370 420 450 {lab=OUT}
C {lab_pin.sym} 420 410 0 0 {name=l84 lab=OUT}
T {BIAS} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 0 {name=l85 lab=IB}
C {lab_pin.sym} 20 730 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=l87 lab=IB}
C {lab_pin.sym} 20 700 0 0 {name=l88 lab=VSS}
T {IB diode, two units} -60 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 700 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 170 670 0 0 {name=l89 lab=IB}
C {lab_pin.sym} 170 730 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 130 700 0 0 {name=l91 lab=IB}
C {lab_pin.sym} 170 700 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNT L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 730 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 280 700 0 0 {name=l94 lab=IB}
C {lab_pin.sym} 320 700 0 0 {name=l95 lab=VSS}
T {one unit to the tail diode} 240 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=MPD L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 530 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 280 560 0 0 {name=l97 lab=vtp}
C {lab_pin.sym} 320 560 0 0 {name=l98 lab=VDD}
N 320 590 320 670 {lab=vtp}
C {lab_pin.sym} 320 630 0 0 {name=l99 lab=vtp}
C {sky130_fd_pr/pfet_01v8.sym} 500 560 0 0 {name=MPC L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 530 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 480 560 0 0 {name=l101 lab=vtp}
C {lab_pin.sym} 520 560 0 0 {name=l102 lab=VDD}
T {cascode bias unit} 440 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MCB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 700 0 0 {name=l103 lab=vcn}
C {lab_pin.sym} 520 700 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 820 0 0 {name=MCS L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 850 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 480 820 0 0 {name=l106 lab=vcn}
C {lab_pin.sym} 520 820 0 0 {name=l107 lab=VSS}
T {lifts vcn so the folding nodes clear the stacked loads at ss_cold} 440 865 0 0 0.2 0.2 {}
N 520 590 520 670 {lab=vcn}
C {lab_pin.sym} 520 630 0 0 {name=l108 lab=vcn}
N 520 730 520 790 {lab=xcn}
T {WIRE LOADS} 0 920 0 0 0.3 0.3 {}
C {capa.sym} 0 1000 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 970 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 0 1030 0 0 {name=l110 lab=VSS}
C {capa.sym} 150 1000 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 150 970 0 0 {name=l111 lab=fa}
C {lab_pin.sym} 150 1030 0 0 {name=l112 lab=VSS}
C {capa.sym} 300 1000 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 300 970 0 0 {name=l113 lab=fb}
C {lab_pin.sym} 300 1030 0 0 {name=l114 lab=VSS}
C {capa.sym} 450 1000 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 450 970 0 0 {name=l115 lab=d3}
C {lab_pin.sym} 450 1030 0 0 {name=l116 lab=VSS}
C {capa.sym} 600 1000 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 600 970 0 0 {name=l117 lab=d4}
C {lab_pin.sym} 600 1030 0 0 {name=l118 lab=VSS}
C {capa.sym} 750 1000 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 750 970 0 0 {name=l119 lab=mir}
C {lab_pin.sym} 750 1030 0 0 {name=l120 lab=VSS}
C {capa.sym} 900 1000 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 900 970 0 0 {name=l121 lab=vcn}
C {lab_pin.sym} 900 1030 0 0 {name=l122 lab=VSS}
C {capa.sym} 1050 1000 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1050 970 0 0 {name=l123 lab=vtp}
C {lab_pin.sym} 1050 1030 0 0 {name=l124 lab=VSS}
