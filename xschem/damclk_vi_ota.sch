v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=IB}
T {VREF FILTER} -420 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 200 0 0 {name=CDEC model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 170 0 0 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -300 230 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {about 4 pF, absorbs the Cs bottom-plate kicks} -270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 200 0 0 {name=RF1 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -150 170 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -150 230 0 0 {name=l4 sig_type=std_logic lab=vf1}
C {lab_pin.sym} -170 200 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {1 MOhm in five bars} -120 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 320 0 0 {name=RF2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -150 290 0 0 {name=l6 sig_type=std_logic lab=vf1}
C {lab_pin.sym} -150 350 0 0 {name=l7 sig_type=std_logic lab=vf2}
C {lab_pin.sym} -170 320 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 440 0 0 {name=RF3 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -150 410 0 0 {name=l9 sig_type=std_logic lab=vf2}
C {lab_pin.sym} -150 470 0 0 {name=l10 sig_type=std_logic lab=vf3}
C {lab_pin.sym} -170 440 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 560 0 0 {name=RF4 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -150 530 0 0 {name=l12 sig_type=std_logic lab=vf3}
C {lab_pin.sym} -150 590 0 0 {name=l13 sig_type=std_logic lab=vf4}
C {lab_pin.sym} -170 560 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 680 0 0 {name=RF5 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -150 650 0 0 {name=l15 sig_type=std_logic lab=vf4}
C {lab_pin.sym} -150 710 0 0 {name=l16 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} -170 680 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CF model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l18 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 0 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {about 3 pF, corner near 50 kHz} 30 190 0 0 0.2 0.2 {}
T {FIVE-TRANSISTOR OTA} 180 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 L=10 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -330 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l21 sig_type=std_logic lab=dio}
C {lab_pin.sym} 320 -270 0 0 {name=l22 sig_type=std_logic lab=dio}
C {lab_pin.sym} 320 -300 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {long load, wide enough to source the boosted tail when the gate must rise} 350 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M4 L=10 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l25 sig_type=std_logic lab=dio}
C {lab_pin.sym} 620 -270 0 0 {name=l26 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 -300 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -120 0 0 {name=M2 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -150 0 0 {name=l28 sig_type=std_logic lab=dio}
C {lab_pin.sym} 280 -120 0 0 {name=l29 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 -90 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -120 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {INN on the diode side, so STR up raises OUT} 350 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -120 0 0 {name=M1 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -150 0 0 {name=l32 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 -120 0 0 {name=l33 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 620 -90 0 0 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -120 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 60 0 0 {name=MT1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 30 0 0 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 430 60 0 0 {name=l37 sig_type=std_logic lab=IB}
C {lab_pin.sym} 470 90 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 60 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {tail 2 x IB} 500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 60 0 0 {name=MT2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 670 30 0 0 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 630 60 0 0 {name=l41 sig_type=std_logic lab=IB}
C {lab_pin.sym} 670 90 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 60 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 60 0 0 {name=MB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 30 0 0 {name=l44 sig_type=std_logic lab=IB}
C {lab_pin.sym} 230 60 0 0 {name=l45 sig_type=std_logic lab=IB}
C {lab_pin.sym} 270 90 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 60 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {IB diode} 300 50 0 0 0.2 0.2 {}
C {capa.sym} 850 -120 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 850 -150 0 0 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 850 -90 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {wire-load estimate} 880 -130 0 0 0.2 0.2 {}
C {capa.sym} 950 -120 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 950 -150 0 0 {name=l50 sig_type=std_logic lab=dio}
C {lab_pin.sym} 950 -90 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {wire-load estimate} 980 -130 0 0 0.2 0.2 {}
