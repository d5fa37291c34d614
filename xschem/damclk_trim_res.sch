v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -1120 0 0 {name=p3 lab=STR}
C {iopin.sym} -400 -1080 0 0 {name=p4 lab=DEGP}
C {iopin.sym} -400 -1040 0 0 {name=p5 lab=DEGO}
C {ipin.sym} -400 -1000 0 0 {name=p6 lab=T0}
C {ipin.sym} -400 -960 0 0 {name=p7 lab=T1}
C {ipin.sym} -400 -920 0 0 {name=p8 lab=T2}
C {ipin.sym} -400 -880 0 0 {name=p9 lab=T3}
C {ipin.sym} -400 -840 0 0 {name=p10 lab=T4}
C {ipin.sym} -400 -800 0 0 {name=p11 lab=T5}
C {ipin.sym} -400 -760 0 0 {name=p12 lab=T6}
C {ipin.sym} -400 -720 0 0 {name=p13 lab=TB0}
C {ipin.sym} -400 -680 0 0 {name=p14 lab=TB1}
C {ipin.sym} -400 -640 0 0 {name=p15 lab=TB2}
C {ipin.sym} -400 -600 0 0 {name=p16 lab=TB3}
C {ipin.sym} -400 -560 0 0 {name=p17 lab=TB4}
C {ipin.sym} -400 -520 0 0 {name=p18 lab=TB5}
C {ipin.sym} -400 -480 0 0 {name=p19 lab=TB6}
T {STRING STR TO VSS} -20 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -1200 0 0 {name=RB1 L=171.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1230 0 0 {name=l1 sig_type=std_logic lab=STR}
C {lab_pin.sym} 0 -1170 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 -1200 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {base, 0.65 Rnom with the switches: code 0 stays 20% fast of the ss_cold code} 30 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -1080 0 0 {name=RB2 L=171.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1110 0 0 {name=l4 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 -1050 0 0 {name=l5 sig_type=std_logic lab=n7}
C {lab_pin.sym} -20 -1080 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -960 0 0 {name=RS6 L=266.13 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -990 0 0 {name=l7 sig_type=std_logic lab=n7}
C {lab_pin.sym} 0 -930 0 0 {name=l8 sig_type=std_logic lab=n6}
C {lab_pin.sym} -20 -960 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -960 0 0 {name=MS6 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -990 0 0 {name=l10 sig_type=std_logic lab=n7}
C {lab_pin.sym} 140 -960 0 0 {name=l11 sig_type=std_logic lab=TB6}
C {lab_pin.sym} 180 -930 0 0 {name=l12 sig_type=std_logic lab=n6}
C {lab_pin.sym} 180 -960 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -840 0 0 {name=RS5 L=132.55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -870 0 0 {name=l14 sig_type=std_logic lab=n6}
C {lab_pin.sym} 0 -810 0 0 {name=l15 sig_type=std_logic lab=n5}
C {lab_pin.sym} -20 -840 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -840 0 0 {name=MS5 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -870 0 0 {name=l17 sig_type=std_logic lab=n6}
C {lab_pin.sym} 140 -840 0 0 {name=l18 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 180 -810 0 0 {name=l19 sig_type=std_logic lab=n5}
C {lab_pin.sym} 180 -840 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -720 0 0 {name=RS4 L=65.76 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -750 0 0 {name=l21 sig_type=std_logic lab=n5}
C {lab_pin.sym} 0 -690 0 0 {name=l22 sig_type=std_logic lab=n4}
C {lab_pin.sym} -20 -720 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -720 0 0 {name=MS4 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -750 0 0 {name=l24 sig_type=std_logic lab=n5}
C {lab_pin.sym} 140 -720 0 0 {name=l25 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 180 -690 0 0 {name=l26 sig_type=std_logic lab=n4}
C {lab_pin.sym} 180 -720 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -600 0 0 {name=RS3 L=32.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 0 {name=l28 sig_type=std_logic lab=n4}
C {lab_pin.sym} 0 -570 0 0 {name=l29 sig_type=std_logic lab=n3}
C {lab_pin.sym} -20 -600 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -600 0 0 {name=MS3 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -630 0 0 {name=l31 sig_type=std_logic lab=n4}
C {lab_pin.sym} 140 -600 0 0 {name=l32 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 180 -570 0 0 {name=l33 sig_type=std_logic lab=n3}
C {lab_pin.sym} 180 -600 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -480 0 0 {name=RS2 L=15.67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -510 0 0 {name=l35 sig_type=std_logic lab=n3}
C {lab_pin.sym} 0 -450 0 0 {name=l36 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 -480 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -480 0 0 {name=MS2 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -510 0 0 {name=l38 sig_type=std_logic lab=n3}
C {lab_pin.sym} 140 -480 0 0 {name=l39 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 180 -450 0 0 {name=l40 sig_type=std_logic lab=n2}
C {lab_pin.sym} 180 -480 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -360 0 0 {name=RS1 L=7.32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -390 0 0 {name=l42 sig_type=std_logic lab=n2}
C {lab_pin.sym} 0 -330 0 0 {name=l43 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 -360 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -360 0 0 {name=MS1 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -390 0 0 {name=l45 sig_type=std_logic lab=n2}
C {lab_pin.sym} 140 -360 0 0 {name=l46 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 180 -330 0 0 {name=l47 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 -360 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -240 0 0 {name=RS0 L=3.14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -270 0 0 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 -210 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -240 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {Rstep * 2^k plus one switch Ron; Rstep 961 Ohm, so code 127 stays 20% slow of the ff_hot code} 30 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -240 0 0 {name=MS0 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -270 0 0 {name=l52 sig_type=std_logic lab=n1}
C {lab_pin.sym} 140 -240 0 0 {name=l53 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 180 -210 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -240 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {Ron near 40 Ohm, folded into each segment} 210 -250 0 0 0.2 0.2 {}
T {HALF STRING VDD TO DEGP} 680 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -1200 0 0 {name=RP0A L=3.14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -1230 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -1170 0 0 {name=l57 sig_type=std_logic lab=p1}
C {lab_pin.sym} 680 -1200 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {two in parallel give half of each main segment} 730 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 -1200 0 0 {name=RP0B L=3.14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -1230 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -1170 0 0 {name=l60 sig_type=std_logic lab=p1}
C {lab_pin.sym} 840 -1200 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1200 0 0 {name=MP0 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 -1230 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -1200 0 0 {name=l63 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1040 -1170 0 0 {name=l64 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1040 -1200 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {Ron near 100 Ohm, sets Vdeg only} 1070 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -1080 0 0 {name=RP1A L=7.32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -1110 0 0 {name=l66 sig_type=std_logic lab=p1}
C {lab_pin.sym} 700 -1050 0 0 {name=l67 sig_type=std_logic lab=p2}
C {lab_pin.sym} 680 -1080 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 -1080 0 0 {name=RP1B L=7.32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -1110 0 0 {name=l69 sig_type=std_logic lab=p1}
C {lab_pin.sym} 860 -1050 0 0 {name=l70 sig_type=std_logic lab=p2}
C {lab_pin.sym} 840 -1080 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1080 0 0 {name=MP1 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 -1110 0 0 {name=l72 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1000 -1080 0 0 {name=l73 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1040 -1050 0 0 {name=l74 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1040 -1080 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -960 0 0 {name=RP2A L=15.67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -990 0 0 {name=l76 sig_type=std_logic lab=p2}
C {lab_pin.sym} 700 -930 0 0 {name=l77 sig_type=std_logic lab=p3}
C {lab_pin.sym} 680 -960 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 -960 0 0 {name=RP2B L=15.67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -990 0 0 {name=l79 sig_type=std_logic lab=p2}
C {lab_pin.sym} 860 -930 0 0 {name=l80 sig_type=std_logic lab=p3}
C {lab_pin.sym} 840 -960 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -960 0 0 {name=MP2 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 -990 0 0 {name=l82 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1000 -960 0 0 {name=l83 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1040 -930 0 0 {name=l84 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1040 -960 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -840 0 0 {name=RP3A L=32.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -870 0 0 {name=l86 sig_type=std_logic lab=p3}
C {lab_pin.sym} 700 -810 0 0 {name=l87 sig_type=std_logic lab=p4}
C {lab_pin.sym} 680 -840 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 -840 0 0 {name=RP3B L=32.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -870 0 0 {name=l89 sig_type=std_logic lab=p3}
C {lab_pin.sym} 860 -810 0 0 {name=l90 sig_type=std_logic lab=p4}
C {lab_pin.sym} 840 -840 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -840 0 0 {name=MP3 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 -870 0 0 {name=l92 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1000 -840 0 0 {name=l93 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1040 -810 0 0 {name=l94 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1040 -840 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -720 0 0 {name=RP4A L=65.76 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -750 0 0 {name=l96 sig_type=std_logic lab=p4}
C {lab_pin.sym} 700 -690 0 0 {name=l97 sig_type=std_logic lab=p5}
C {lab_pin.sym} 680 -720 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 -720 0 0 {name=RP4B L=65.76 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -750 0 0 {name=l99 sig_type=std_logic lab=p4}
C {lab_pin.sym} 860 -690 0 0 {name=l100 sig_type=std_logic lab=p5}
C {lab_pin.sym} 840 -720 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -720 0 0 {name=MP4 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 -750 0 0 {name=l102 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1000 -720 0 0 {name=l103 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1040 -690 0 0 {name=l104 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1040 -720 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -600 0 0 {name=RP5A L=132.55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -630 0 0 {name=l106 sig_type=std_logic lab=p5}
C {lab_pin.sym} 700 -570 0 0 {name=l107 sig_type=std_logic lab=p6}
C {lab_pin.sym} 680 -600 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 -600 0 0 {name=RP5B L=132.55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -630 0 0 {name=l109 sig_type=std_logic lab=p5}
C {lab_pin.sym} 860 -570 0 0 {name=l110 sig_type=std_logic lab=p6}
C {lab_pin.sym} 840 -600 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -600 0 0 {name=MP5 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 -630 0 0 {name=l112 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1000 -600 0 0 {name=l113 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1040 -570 0 0 {name=l114 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1040 -600 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -480 0 0 {name=RP6A L=266.13 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -510 0 0 {name=l116 sig_type=std_logic lab=p6}
C {lab_pin.sym} 700 -450 0 0 {name=l117 sig_type=std_logic lab=p7}
C {lab_pin.sym} 680 -480 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 -480 0 0 {name=RP6B L=266.13 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -510 0 0 {name=l119 sig_type=std_logic lab=p6}
C {lab_pin.sym} 860 -450 0 0 {name=l120 sig_type=std_logic lab=p7}
C {lab_pin.sym} 840 -480 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -480 0 0 {name=MP6 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 -510 0 0 {name=l122 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1000 -480 0 0 {name=l123 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1040 -450 0 0 {name=l124 sig_type=std_logic lab=p7}
C {lab_pin.sym} 1040 -480 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -360 0 0 {name=RPB1A L=171.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -390 0 0 {name=l126 sig_type=std_logic lab=p7}
C {lab_pin.sym} 700 -330 0 0 {name=l127 sig_type=std_logic lab=pb}
C {lab_pin.sym} 680 -360 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 -360 0 0 {name=RPB1B L=171.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -390 0 0 {name=l129 sig_type=std_logic lab=p7}
C {lab_pin.sym} 860 -330 0 0 {name=l130 sig_type=std_logic lab=pb}
C {lab_pin.sym} 840 -360 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -240 0 0 {name=RPB2A L=171.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -270 0 0 {name=l132 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 -210 0 0 {name=l133 sig_type=std_logic lab=DEGP}
C {lab_pin.sym} 680 -240 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 -240 0 0 {name=RPB2B L=171.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -270 0 0 {name=l135 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 -210 0 0 {name=l136 sig_type=std_logic lab=DEGP}
C {lab_pin.sym} 840 -240 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {HALF STRING VDD TO DEGO} 1380 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -1200 0 0 {name=RO0A L=3.14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -1230 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -1170 0 0 {name=l139 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1380 -1200 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {two in parallel give half of each main segment} 1430 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 -1200 0 0 {name=RO0B L=3.14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -1230 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -1170 0 0 {name=l142 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1540 -1200 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1200 0 0 {name=MO0 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1740 -1230 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -1200 0 0 {name=l145 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1740 -1170 0 0 {name=l146 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1740 -1200 0 0 {name=l147 sig_type=std_logic lab=VDD}
T {Ron near 100 Ohm, sets Vdeg only} 1770 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -1080 0 0 {name=RO1A L=7.32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -1110 0 0 {name=l148 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1400 -1050 0 0 {name=l149 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1380 -1080 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 -1080 0 0 {name=RO1B L=7.32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -1110 0 0 {name=l151 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1560 -1050 0 0 {name=l152 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1540 -1080 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1080 0 0 {name=MO1 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1740 -1110 0 0 {name=l154 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1700 -1080 0 0 {name=l155 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1740 -1050 0 0 {name=l156 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1740 -1080 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -960 0 0 {name=RO2A L=15.67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -990 0 0 {name=l158 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1400 -930 0 0 {name=l159 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1380 -960 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 -960 0 0 {name=RO2B L=15.67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -990 0 0 {name=l161 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1560 -930 0 0 {name=l162 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1540 -960 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -960 0 0 {name=MO2 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1740 -990 0 0 {name=l164 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1700 -960 0 0 {name=l165 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1740 -930 0 0 {name=l166 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1740 -960 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -840 0 0 {name=RO3A L=32.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -870 0 0 {name=l168 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1400 -810 0 0 {name=l169 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1380 -840 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 -840 0 0 {name=RO3B L=32.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -870 0 0 {name=l171 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1560 -810 0 0 {name=l172 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1540 -840 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -840 0 0 {name=MO3 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1740 -870 0 0 {name=l174 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1700 -840 0 0 {name=l175 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1740 -810 0 0 {name=l176 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1740 -840 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -720 0 0 {name=RO4A L=65.76 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -750 0 0 {name=l178 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1400 -690 0 0 {name=l179 sig_type=std_logic lab=o5}
C {lab_pin.sym} 1380 -720 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 -720 0 0 {name=RO4B L=65.76 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -750 0 0 {name=l181 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1560 -690 0 0 {name=l182 sig_type=std_logic lab=o5}
C {lab_pin.sym} 1540 -720 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -720 0 0 {name=MO4 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1740 -750 0 0 {name=l184 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1700 -720 0 0 {name=l185 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1740 -690 0 0 {name=l186 sig_type=std_logic lab=o5}
C {lab_pin.sym} 1740 -720 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -600 0 0 {name=RO5A L=132.55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -630 0 0 {name=l188 sig_type=std_logic lab=o5}
C {lab_pin.sym} 1400 -570 0 0 {name=l189 sig_type=std_logic lab=o6}
C {lab_pin.sym} 1380 -600 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 -600 0 0 {name=RO5B L=132.55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -630 0 0 {name=l191 sig_type=std_logic lab=o5}
C {lab_pin.sym} 1560 -570 0 0 {name=l192 sig_type=std_logic lab=o6}
C {lab_pin.sym} 1540 -600 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -600 0 0 {name=MO5 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1740 -630 0 0 {name=l194 sig_type=std_logic lab=o5}
C {lab_pin.sym} 1700 -600 0 0 {name=l195 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1740 -570 0 0 {name=l196 sig_type=std_logic lab=o6}
C {lab_pin.sym} 1740 -600 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -480 0 0 {name=RO6A L=266.13 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -510 0 0 {name=l198 sig_type=std_logic lab=o6}
C {lab_pin.sym} 1400 -450 0 0 {name=l199 sig_type=std_logic lab=o7}
C {lab_pin.sym} 1380 -480 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 -480 0 0 {name=RO6B L=266.13 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -510 0 0 {name=l201 sig_type=std_logic lab=o6}
C {lab_pin.sym} 1560 -450 0 0 {name=l202 sig_type=std_logic lab=o7}
C {lab_pin.sym} 1540 -480 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -480 0 0 {name=MO6 L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1740 -510 0 0 {name=l204 sig_type=std_logic lab=o6}
C {lab_pin.sym} 1700 -480 0 0 {name=l205 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1740 -450 0 0 {name=l206 sig_type=std_logic lab=o7}
C {lab_pin.sym} 1740 -480 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -360 0 0 {name=ROB1A L=171.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -390 0 0 {name=l208 sig_type=std_logic lab=o7}
C {lab_pin.sym} 1400 -330 0 0 {name=l209 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1380 -360 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 -360 0 0 {name=ROB1B L=171.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -390 0 0 {name=l211 sig_type=std_logic lab=o7}
C {lab_pin.sym} 1560 -330 0 0 {name=l212 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1540 -360 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -240 0 0 {name=ROB2A L=171.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -270 0 0 {name=l214 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1400 -210 0 0 {name=l215 sig_type=std_logic lab=DEGO}
C {lab_pin.sym} 1380 -240 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 -240 0 0 {name=ROB2B L=171.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -270 0 0 {name=l217 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1560 -210 0 0 {name=l218 sig_type=std_logic lab=DEGO}
C {lab_pin.sym} 1540 -240 0 0 {name=l219 sig_type=std_logic lab=VSS}
