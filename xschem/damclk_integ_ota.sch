v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -220 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=IB}
T {BIAS} 80 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
T {IB diode, two units of 0.125 uA} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {unit as MB1} 220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNT L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=vtp}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VSS}
T {one unit into the tail diode} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPD L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=vtp}
C {lab_pin.sym} 720 30 0 0 {name=l15 lab=vtp}
C {lab_pin.sym} 720 0 0 0 {name=l16 lab=VDD}
T {tail unit as a diode} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPC L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=vtp}
C {lab_pin.sym} 920 30 0 0 {name=l19 lab=vcn}
C {lab_pin.sym} 920 0 0 0 {name=l20 lab=VDD}
T {0.125 uA for the cascode bias} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MCB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=xcn}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=VSS}
T {cascode bias diode} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MCS L=12 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 0 {name=l25 lab=xcn}
C {lab_pin.sym} 1280 0 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} 1320 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l28 lab=VSS}
T {runs near triode and lifts vcn, so the folding nodes sit near 0.18 V} 1220 40 0 0 0.2 0.2 {}
T {TAIL} 80 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MT1 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 80 200 0 0 {name=l30 lab=vtp}
C {lab_pin.sym} 120 230 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 120 200 0 0 {name=l32 lab=VDD}
T {4 x 0.125 uA, about 0.5 V of headroom at ss_cold} 20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MT2 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=vtp}
C {lab_pin.sym} 320 230 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l36 lab=VDD}
T {unit as MT1} 220 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MT3 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l38 lab=vtp}
C {lab_pin.sym} 520 230 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 520 200 0 0 {name=l40 lab=VDD}
T {unit as MT1} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MT4 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 680 200 0 0 {name=l42 lab=vtp}
C {lab_pin.sym} 720 230 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 720 200 0 0 {name=l44 lab=VDD}
T {unit as MT1} 620 240 0 0 0.2 0.2 {}
T {INPUT PAIR} 80 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=M1A L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 370 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 80 400 0 0 {name=l46 lab=INP}
C {lab_pin.sym} 120 430 0 0 {name=l47 lab=d4}
C {lab_pin.sym} 120 400 0 0 {name=l48 lab=VDD}
T {split pair, 0.125 uA each, wide for a high gm/I (OTAs with one high-impedance node, section 4.1.3)} 20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M1B L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 280 400 0 0 {name=l50 lab=INP}
C {lab_pin.sym} 320 430 0 0 {name=l51 lab=fa}
C {lab_pin.sym} 320 400 0 0 {name=l52 lab=VDD}
T {matches M1A} 220 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=M2A L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 370 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 480 400 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 520 430 0 0 {name=l55 lab=d3}
C {lab_pin.sym} 520 400 0 0 {name=l56 lab=VDD}
T {matches M1A} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=M2B L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 370 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 680 400 0 0 {name=l58 lab=INN}
C {lab_pin.sym} 720 430 0 0 {name=l59 lab=fb}
C {lab_pin.sym} 720 400 0 0 {name=l60 lab=VDD}
T {matches M1A} 620 440 0 0 0.2 0.2 {}
T {RECYCLING LOADS} 80 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=M3B L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 570 0 0 {name=l61 lab=d3}
C {lab_pin.sym} 80 600 0 0 {name=l62 lab=d3}
C {lab_pin.sym} 120 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 120 600 0 0 {name=l64 lab=VSS}
T {K = 3 cross mirror, so the loads add gm (OTAs with one high-impedance node, section 4.1.6). 4 um long against the 1 um inputs, so they add little flicker noise (OTAs with one high-impedance node, section 4.1.3)} 20 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M3A1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 0 {name=l65 lab=fa}
C {lab_pin.sym} 280 600 0 0 {name=l66 lab=d3}
C {lab_pin.sym} 320 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l68 lab=VSS}
T {unit as M3B} 220 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M3A2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 0 {name=l69 lab=fa}
C {lab_pin.sym} 480 600 0 0 {name=l70 lab=d3}
C {lab_pin.sym} 520 630 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 520 600 0 0 {name=l72 lab=VSS}
T {unit as M3B} 420 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M3A3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 570 0 0 {name=l73 lab=fa}
C {lab_pin.sym} 680 600 0 0 {name=l74 lab=d3}
C {lab_pin.sym} 720 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 720 600 0 0 {name=l76 lab=VSS}
T {unit as M3B} 620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=M4B L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 770 0 0 {name=l77 lab=d4}
C {lab_pin.sym} 80 800 0 0 {name=l78 lab=d4}
C {lab_pin.sym} 120 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 120 800 0 0 {name=l80 lab=VSS}
T {mirror of the other side, same sizes} 20 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M4A1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 0 {name=l81 lab=fb}
C {lab_pin.sym} 280 800 0 0 {name=l82 lab=d4}
C {lab_pin.sym} 320 830 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l84 lab=VSS}
T {unit as M3B} 220 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=M4A2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 770 0 0 {name=l85 lab=fb}
C {lab_pin.sym} 480 800 0 0 {name=l86 lab=d4}
C {lab_pin.sym} 520 830 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 520 800 0 0 {name=l88 lab=VSS}
T {unit as M3B} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M4A3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 770 0 0 {name=l89 lab=fb}
C {lab_pin.sym} 680 800 0 0 {name=l90 lab=d4}
C {lab_pin.sym} 720 830 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 720 800 0 0 {name=l92 lab=VSS}
T {unit as M3B} 620 840 0 0 0.2 0.2 {}
T {CASCODES AND MIRROR} 80 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MC1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 970 0 0 {name=l93 lab=mir}
C {lab_pin.sym} 80 1000 0 0 {name=l94 lab=vcn}
C {lab_pin.sym} 120 1030 0 0 {name=l95 lab=fa}
C {lab_pin.sym} 120 1000 0 0 {name=l96 lab=VSS}
T {0.25 uA, wide for a low Vgs} 20 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MC2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 970 0 0 {name=l97 lab=OUT}
C {lab_pin.sym} 280 1000 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 320 1030 0 0 {name=l99 lab=fb}
C {lab_pin.sym} 320 1000 0 0 {name=l100 lab=VSS}
T {matches MC1} 220 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MP1 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 970 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l102 lab=mir}
C {lab_pin.sym} 520 1030 0 0 {name=l103 lab=mir}
C {lab_pin.sym} 520 1000 0 0 {name=l104 lab=VDD}
T {long for output resistance, gain near 75 dB} 420 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=MP2 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 970 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 680 1000 0 0 {name=l106 lab=mir}
C {lab_pin.sym} 720 1030 0 0 {name=l107 lab=OUT}
C {lab_pin.sym} 720 1000 0 0 {name=l108 lab=VDD}
T {matches MP1} 620 1040 0 0 0.2 0.2 {}
T {WIRE LOADS} 80 1110 0 0 0.3 0.3 {}
C {capa.sym} 100 1200 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 100 1170 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 100 1230 0 0 {name=l110 lab=VSS}
T {wire-load estimate} 60 1240 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 300 1170 0 0 {name=l111 lab=fa}
C {lab_pin.sym} 300 1230 0 0 {name=l112 lab=VSS}
T {wire-load estimate} 260 1240 0 0 0.2 0.2 {}
C {capa.sym} 500 1200 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 500 1170 0 0 {name=l113 lab=fb}
C {lab_pin.sym} 500 1230 0 0 {name=l114 lab=VSS}
T {wire-load estimate} 460 1240 0 0 0.2 0.2 {}
C {capa.sym} 700 1200 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 700 1170 0 0 {name=l115 lab=d3}
C {lab_pin.sym} 700 1230 0 0 {name=l116 lab=VSS}
T {wire-load estimate} 660 1240 0 0 0.2 0.2 {}
C {capa.sym} 900 1200 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 900 1170 0 0 {name=l117 lab=d4}
C {lab_pin.sym} 900 1230 0 0 {name=l118 lab=VSS}
T {wire-load estimate} 860 1240 0 0 0.2 0.2 {}
C {capa.sym} 1100 1200 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 1100 1170 0 0 {name=l119 lab=mir}
C {lab_pin.sym} 1100 1230 0 0 {name=l120 lab=VSS}
T {wire-load estimate} 1060 1240 0 0 0.2 0.2 {}
C {capa.sym} 1300 1200 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1300 1170 0 0 {name=l121 lab=vcn}
C {lab_pin.sym} 1300 1230 0 0 {name=l122 lab=VSS}
T {wire-load estimate} 1260 1240 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1500 1170 0 0 {name=l123 lab=vtp}
C {lab_pin.sym} 1500 1230 0 0 {name=l124 lab=VSS}
T {wire-load estimate} 1460 1240 0 0 0.2 0.2 {}
