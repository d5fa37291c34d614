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
C {opin.sym} -400 -160 0 0 {name=p7 lab=OUT}
T {BIAS} -20 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {opens the IB path while ENI is low} -80 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MBN L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {IB diode, long for matching} 180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MBM L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {copy of MBN, 0.25 uA} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MBP L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {unit finger of the PMOS mirror} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MTAIL L=4 W=22 nf=22 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {22 fingers give 4 uA, wide fingers of this length misbehave in the kit} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MLOAD L=4 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=gain}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {2 unit fingers, 0.5 uA gain-stage load} 1220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {minimum} -80 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 260 0 0 {name=MOFFP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 230 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 260 0 0 {name=l30 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 280 290 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {minimum} 180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=MENP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 260 0 0 {name=l34 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 540 290 0 0 {name=l35 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 260 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {minimum enable inverter} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 230 0 0 {name=l37 sig_type=std_logic lab=enb}
C {lab_pin.sym} 760 260 0 0 {name=l38 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 800 290 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum enable inverter} 700 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 260 0 0 {name=CBIAS model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 290 0 0 {name=l42 sig_type=std_logic lab=pbias}
T {about 0.1 pF: filters bias noise above a few MHz and still lets the tail bias slew up within the first ramp after enable} 960 300 0 0 0.2 0.2 {}
C {capa.sym} 1300 260 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1300 230 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1300 290 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1220 300 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 0 490 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 550 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {wire-load estimate} -80 560 0 0 0.2 0.2 {}
T {INPUT STAGE} -20 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M1 L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l48 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 830 0 0 {name=l49 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 800 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {wide for gm/Id near 18, body on VDD lifts the tail for load headroom} -80 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 800 0 0 {name=M2 L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 770 0 0 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 800 0 0 {name=l52 sig_type=std_logic lab=INP}
C {lab_pin.sym} 280 830 0 0 {name=l53 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 280 800 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {wide for gm/Id near 18, body on VDD lifts the tail for load headroom} 180 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 800 0 0 {name=MN1 L=8 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 770 0 0 {name=l55 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 500 800 0 0 {name=l56 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 540 830 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 800 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {long, gm/Id near 6 keeps its noise share small} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 800 0 0 {name=MN2 L=8 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 770 0 0 {name=l59 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 760 800 0 0 {name=l60 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 800 830 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 800 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {long, gm/Id near 6 keeps its noise share small} 700 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MOFF1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 770 0 0 {name=l63 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1020 800 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 830 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {minimum} 960 840 0 0 0.2 0.2 {}
C {capa.sym} 1300 800 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1300 770 0 0 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 830 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1220 840 0 0 0.2 0.2 {}
C {capa.sym} 0 1060 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 0 1030 0 0 {name=l69 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 0 1090 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {wire-load estimate} -80 1100 0 0 0.2 0.2 {}
C {capa.sym} 260 1060 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 260 1030 0 0 {name=l71 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 260 1090 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {wire-load estimate} 180 1100 0 0 0.2 0.2 {}
T {GAIN STAGE AND OUTPUT} -20 1380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MG L=16 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 0 {name=l73 sig_type=std_logic lab=gain}
C {lab_pin.sym} -20 1500 0 0 {name=l74 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 1530 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {MN1 scaled to 0.5 uA, trips where the mirror balances} -80 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1500 0 0 {name=MOFF2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1470 0 0 {name=l77 sig_type=std_logic lab=gain}
C {lab_pin.sym} 240 1500 0 0 {name=l78 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 1530 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1500 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {minimum} 180 1540 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 520 1500 0 0 {name=XOUT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 1480 0 0 {name=l81 sig_type=std_logic lab=sn}
C {lab_pin.sym} 460 1520 0 0 {name=l82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 1500 0 0 {name=l83 sig_type=std_logic lab=OUT}
T {clean edge, OUT low while ENI is low} 440 1540 0 0 0.2 0.2 {}
C {capa.sym} 780 1500 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 780 1470 0 0 {name=l84 sig_type=std_logic lab=gain}
C {lab_pin.sym} 780 1530 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {wire-load estimate} 700 1540 0 0 0.2 0.2 {}
C {capa.sym} 1040 1500 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1040 1470 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1040 1530 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {wire-load estimate} 960 1540 0 0 0.2 0.2 {}
T {HYSTERESIS} -20 1640 0 0 0.4 0.4 {}
T {The gain node crosses slowly, and a few millivolts of kick from the mux gave a second edge, so a Schmitt stage drives the output gate.} -20 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MSN1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1730 0 0 {name=l301 sig_type=std_logic lab=sx}
C {lab_pin.sym} -20 1760 0 0 {name=l302 sig_type=std_logic lab=gain}
C {lab_pin.sym} 20 1790 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1760 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {long: limits crowbar on the slow edge} -80 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1760 0 0 {name=MSN2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1730 0 0 {name=l305 sig_type=std_logic lab=sn}
C {lab_pin.sym} 240 1760 0 0 {name=l306 sig_type=std_logic lab=gain}
C {lab_pin.sym} 280 1790 0 0 {name=l307 sig_type=std_logic lab=sx}
C {lab_pin.sym} 280 1760 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {long: limits crowbar on the slow edge} 180 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1760 0 0 {name=MSN3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1730 0 0 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1760 0 0 {name=l310 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 1790 0 0 {name=l311 sig_type=std_logic lab=sx}
C {lab_pin.sym} 540 1760 0 0 {name=l312 sig_type=std_logic lab=VSS}
T {feedback, sets the upper threshold} 440 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1760 0 0 {name=MSP1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1730 0 0 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1760 0 0 {name=l314 sig_type=std_logic lab=gain}
C {lab_pin.sym} 800 1790 0 0 {name=l315 sig_type=std_logic lab=sy}
C {lab_pin.sym} 800 1760 0 0 {name=l316 sig_type=std_logic lab=VDD}
T {long, twice the nfet width} 700 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1760 0 0 {name=MSP2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1730 0 0 {name=l317 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1020 1760 0 0 {name=l318 sig_type=std_logic lab=gain}
C {lab_pin.sym} 1060 1790 0 0 {name=l319 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 1760 0 0 {name=l320 sig_type=std_logic lab=VDD}
T {long, twice the nfet width} 960 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1760 0 0 {name=MSP3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1730 0 0 {name=l321 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1280 1760 0 0 {name=l322 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1320 1790 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1760 0 0 {name=l324 sig_type=std_logic lab=VDD}
T {feedback, sets the lower threshold} 1220 1800 0 0 0.2 0.2 {}
C {capa.sym} 1560 1760 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1560 1730 0 0 {name=l325 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1560 1790 0 0 {name=l326 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1480 1800 0 0 0.2 0.2 {}
