v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=ENI}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=ENIB}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=BYP}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=GATE}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=STR}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=DEGP}
C {iopin.sym} -600 -480 0 0 {name=p9 lab=DEGO}
C {opin.sym} -600 -440 0 0 {name=p10 lab=ICHG}
C {opin.sym} -600 -400 0 0 {name=p11 lab=IB_VI}
C {opin.sym} -600 -360 0 0 {name=p12 lab=IB_CMP}
C {opin.sym} -600 -320 0 0 {name=p13 lab=IB_INT}
C {ipin.sym} -600 -280 0 0 {name=p14 lab=VREF}
C {opin.sym} -600 -240 0 0 {name=p15 lab=VOK}
C {ipin.sym} -600 -160 0 0 {name=p20 lab=FAST}
T {PASS DEVICE AND CHARGING MIRROR} -20 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MPASS L=1 W=480 nf=24 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -830 0 0 {name=l1 sig_type=std_logic lab=DEGP}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 -770 0 0 {name=l3 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 -800 0 0 {name=l4 sig_type=std_logic lab=DEGP}
T {wide for Vsg under 1.0 V at ss cold, own well} 50 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPCAS L=1 W=480 nf=24 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -630 0 0 {name=l5 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -20 -600 0 0 {name=l6 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} 20 -570 0 0 {name=l7 sig_type=std_logic lab=STR}
C {lab_pin.sym} 20 -600 0 0 {name=l8 sig_type=std_logic lab=pcas}
T {copies MCAS, so MPASS and MCHG see the same Vsd} 50 -610 0 0 0.2 0.2 {}
C {capa.sym} 200 -600 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 200 -630 0 0 {name=l9 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 200 -570 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {wire-load estimate} 230 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MCHG L=1 W=480 nf=24 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -830 0 0 {name=l11 sig_type=std_logic lab=DEGO}
C {lab_pin.sym} 380 -800 0 0 {name=l12 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 420 -770 0 0 {name=l13 sig_type=std_logic lab=casc}
C {lab_pin.sym} 420 -800 0 0 {name=l14 sig_type=std_logic lab=DEGO}
T {same as MPASS} 450 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MCAS L=1 W=480 nf=24 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -630 0 0 {name=l15 sig_type=std_logic lab=casc}
C {lab_pin.sym} 380 -600 0 0 {name=l16 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} 420 -570 0 0 {name=l17 sig_type=std_logic lab=ICHG}
C {lab_pin.sym} 420 -600 0 0 {name=l18 sig_type=std_logic lab=casc}
T {cascode, own well} 450 -610 0 0 0.2 0.2 {}
C {capa.sym} 600 -600 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 600 -630 0 0 {name=l19 sig_type=std_logic lab=casc}
C {lab_pin.sym} 600 -570 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {wire-load estimate} 630 -610 0 0 0.2 0.2 {}
T {GATE FILTER} 780 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -800 0 0 {name=RF1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -830 0 0 {name=l21 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 800 -770 0 0 {name=l22 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 780 -800 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {Rf near 500 kOhm with Cf, corner under 10 kHz} 830 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -680 0 0 {name=RF2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -710 0 0 {name=l24 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 800 -650 0 0 {name=l25 sig_type=std_logic lab=gf2}
C {lab_pin.sym} 780 -680 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -560 0 0 {name=RF3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -590 0 0 {name=l27 sig_type=std_logic lab=gf2}
C {lab_pin.sym} 800 -530 0 0 {name=l28 sig_type=std_logic lab=gf3}
C {lab_pin.sym} 780 -560 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -440 0 0 {name=RF4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -470 0 0 {name=l30 sig_type=std_logic lab=gf3}
C {lab_pin.sym} 800 -410 0 0 {name=l31 sig_type=std_logic lab=gf4}
C {lab_pin.sym} 780 -440 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -320 0 0 {name=RF5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -350 0 0 {name=l33 sig_type=std_logic lab=gf4}
C {lab_pin.sym} 800 -290 0 0 {name=l34 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 780 -320 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=MBYP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -830 0 0 {name=l36 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 980 -800 0 0 {name=l37 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 1020 -770 0 0 {name=l38 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 1020 -800 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {shorts Rf during BYP} 1050 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -560 0 0 {name=MFAST L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -590 0 0 {name=l220 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 980 -560 0 0 {name=l221 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1020 -530 0 0 {name=l222 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 1020 -560 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {leaves RF1 alone for 16 cycles after the bypass, a corner near 40 kHz, so that Cf follows the end of the boost} 1050 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=MCF1 L=20 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -830 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -800 0 0 {name=l41 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 1320 -770 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -800 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {Cf, 8 x 5.3 pF inverted} 1350 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -800 0 0 {name=MCF2 L=20 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1570 -830 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1530 -800 0 0 {name=l45 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 1570 -770 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1570 -800 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=MCF3 L=20 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -830 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -800 0 0 {name=l49 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 1820 -770 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -800 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -800 0 0 {name=MCF4 L=20 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2070 -830 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2030 -800 0 0 {name=l53 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 2070 -770 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2070 -800 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -640 0 0 {name=MCF5 L=20 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -670 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -640 0 0 {name=l57 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 1320 -610 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -640 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -640 0 0 {name=MCF6 L=20 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1570 -670 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1530 -640 0 0 {name=l61 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 1570 -610 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1570 -640 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -640 0 0 {name=MCF7 L=20 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -670 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -640 0 0 {name=l65 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 1820 -610 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -640 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -640 0 0 {name=MCF8 L=20 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2070 -670 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2030 -640 0 0 {name=l69 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 2070 -610 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2070 -640 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -480 0 0 {name=MCC1 L=20 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -510 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -480 0 0 {name=l73 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1320 -450 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -480 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {Cc, 11 pF on GATE, keeps the loop at 60 degrees with Rf in} 1350 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -480 0 0 {name=MCC2 L=20 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1570 -510 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1530 -480 0 0 {name=l77 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1570 -450 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1570 -480 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {BIAS TAPS, I/20 EACH} -20 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -160 0 0 {name=RB1 L=102 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -130 0 0 {name=l81 sig_type=std_logic lab=rb1}
C {lab_pin.sym} -20 -160 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {fixed degeneration, 0.3 V at code 51} 30 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -40 0 0 {name=RB2 L=102 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -70 0 0 {name=l83 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 0 -10 0 0 {name=l84 sig_type=std_logic lab=rb2}
C {lab_pin.sym} -20 -40 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 80 0 0 {name=RB3 L=102 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 0 {name=l86 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 0 110 0 0 {name=l87 sig_type=std_logic lab=degb}
C {lab_pin.sym} -20 80 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {OTA TAIL BOOST WHILE BYP} -20 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 560 0 0 {name=RBB L=102 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 530 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 590 0 0 {name=l201 sig_type=std_logic lab=degbb}
C {lab_pin.sym} -20 560 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {a third of RB for three times the current} 30 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MBB L=1 W=72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 470 0 0 {name=l203 sig_type=std_logic lab=degbb}
C {lab_pin.sym} 180 500 0 0 {name=l204 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 220 530 0 0 {name=l205 sig_type=std_logic lab=IB_VI}
C {lab_pin.sym} 220 500 0 0 {name=l206 sig_type=std_logic lab=degbb}
T {3 x MB1, so the vi_ota tail is four times larger and slews Cf in the first cycles} 250 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=MBG L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 470 0 0 {name=l207 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 430 500 0 0 {name=l208 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 470 530 0 0 {name=l209 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 470 500 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {the boost gate is switched, not its drain, so its turn-off puts no charge on Cf} 500 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MBGP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 470 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 500 0 0 {name=l212 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 720 530 0 0 {name=l213 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 720 500 0 0 {name=l214 sig_type=std_logic lab=VDD}
T {holds the boost off} 750 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MB1 L=1 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -130 0 0 {name=l89 sig_type=std_logic lab=degb}
C {lab_pin.sym} 180 -100 0 0 {name=l90 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 220 -70 0 0 {name=l91 sig_type=std_logic lab=IB_VI}
C {lab_pin.sym} 220 -100 0 0 {name=l92 sig_type=std_logic lab=degb}
T {1/20 of MCHG} 250 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -100 0 0 {name=MB2 L=1 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 -130 0 0 {name=l93 sig_type=std_logic lab=degb}
C {lab_pin.sym} 430 -100 0 0 {name=l94 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 470 -70 0 0 {name=l95 sig_type=std_logic lab=IB_CMP}
C {lab_pin.sym} 470 -100 0 0 {name=l96 sig_type=std_logic lab=degb}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MB3 L=1 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -130 0 0 {name=l97 sig_type=std_logic lab=degb}
C {lab_pin.sym} 680 -100 0 0 {name=l98 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 720 -70 0 0 {name=l99 sig_type=std_logic lab=IB_INT}
C {lab_pin.sym} 720 -100 0 0 {name=l100 sig_type=std_logic lab=degb}
C {sky130_fd_pr/pfet_01v8.sym} 950 -100 0 0 {name=MB4 L=1 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -130 0 0 {name=l101 sig_type=std_logic lab=degb}
C {lab_pin.sym} 930 -100 0 0 {name=l102 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 970 -70 0 0 {name=l103 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} 970 -100 0 0 {name=l104 sig_type=std_logic lab=degb}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 100 0 0 {name=RC1 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 950 70 0 0 {name=l105 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} 950 130 0 0 {name=l106 sig_type=std_logic lab=rc1}
C {lab_pin.sym} 930 100 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {cascode gate near 0.06 V, keeps MCHG out of triode at ss} 980 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 220 0 0 {name=RC2 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 950 190 0 0 {name=l108 sig_type=std_logic lab=rc1}
C {lab_pin.sym} 950 250 0 0 {name=l109 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 930 220 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 340 0 0 {name=RC3 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 950 310 0 0 {name=l111 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 950 370 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 340 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 100 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 1200 70 0 0 {name=l114 sig_type=std_logic lab=degb}
C {lab_pin.sym} 1200 130 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1230 90 0 0 0.2 0.2 {}
T {OFF WHILE ENI IS LOW} 1280 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MOFF1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -130 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l117 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1320 -70 0 0 {name=l118 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1320 -100 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MOFF2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -130 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l121 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1520 -70 0 0 {name=l122 sig_type=std_logic lab=GATEF}
C {lab_pin.sym} 1520 -100 0 0 {name=l123 sig_type=std_logic lab=VDD}
T {long, its leakage would shift GATEF} 1550 -110 0 0 0.2 0.2 {}
T {START-UP PULL-DOWN} -20 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MSU1 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l125 sig_type=std_logic lab=ENIB}
C {lab_pin.sym} 20 730 0 0 {name=l126 sig_type=std_logic lab=su1}
C {lab_pin.sym} 20 700 0 0 {name=l127 sig_type=std_logic lab=VDD}
T {weak pull-up, tens of nA} 50 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=MSU2 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 0 {name=l128 sig_type=std_logic lab=su1}
C {lab_pin.sym} -20 860 0 0 {name=l129 sig_type=std_logic lab=ENIB}
C {lab_pin.sym} 20 890 0 0 {name=l130 sig_type=std_logic lab=su2}
C {lab_pin.sym} 20 860 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=MSU3 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 990 0 0 {name=l132 sig_type=std_logic lab=su2}
C {lab_pin.sym} -20 1020 0 0 {name=l133 sig_type=std_logic lab=ENIB}
C {lab_pin.sym} 20 1050 0 0 {name=l134 sig_type=std_logic lab=su3}
C {lab_pin.sym} 20 1020 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1180 0 0 {name=MSU4 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1150 0 0 {name=l136 sig_type=std_logic lab=su3}
C {lab_pin.sym} -20 1180 0 0 {name=l137 sig_type=std_logic lab=ENIB}
C {lab_pin.sym} 20 1210 0 0 {name=l138 sig_type=std_logic lab=su4}
C {lab_pin.sym} 20 1180 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1340 0 0 {name=MSU5 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1310 0 0 {name=l140 sig_type=std_logic lab=su4}
C {lab_pin.sym} -20 1340 0 0 {name=l141 sig_type=std_logic lab=ENIB}
C {lab_pin.sym} 20 1370 0 0 {name=l142 sig_type=std_logic lab=su5}
C {lab_pin.sym} 20 1340 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MSU6 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 0 {name=l144 sig_type=std_logic lab=su5}
C {lab_pin.sym} -20 1500 0 0 {name=l145 sig_type=std_logic lab=ENIB}
C {lab_pin.sym} 20 1530 0 0 {name=l146 sig_type=std_logic lab=su6}
C {lab_pin.sym} 20 1500 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1660 0 0 {name=MSU7 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1630 0 0 {name=l148 sig_type=std_logic lab=su6}
C {lab_pin.sym} -20 1660 0 0 {name=l149 sig_type=std_logic lab=ENIB}
C {lab_pin.sym} 20 1690 0 0 {name=l150 sig_type=std_logic lab=su7}
C {lab_pin.sym} 20 1660 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MSU8 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1790 0 0 {name=l152 sig_type=std_logic lab=su7}
C {lab_pin.sym} -20 1820 0 0 {name=l153 sig_type=std_logic lab=ENIB}
C {lab_pin.sym} 20 1850 0 0 {name=l154 sig_type=std_logic lab=sug}
C {lab_pin.sym} 20 1820 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2000 0 0 {name=MSDET L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1970 0 0 {name=l156 sig_type=std_logic lab=sug}
C {lab_pin.sym} 280 2000 0 0 {name=l157 sig_type=std_logic lab=STR}
C {lab_pin.sym} 320 2030 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2000 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {trips near STR = 0.3 V} 350 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MSRST L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1970 0 0 {name=l160 sig_type=std_logic lab=sug}
C {lab_pin.sym} 480 2000 0 0 {name=l161 sig_type=std_logic lab=ENIB}
C {lab_pin.sym} 520 2030 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2000 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=MSPD1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1770 0 0 {name=l164 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 680 1800 0 0 {name=l165 sig_type=std_logic lab=sug}
C {lab_pin.sym} 720 1830 0 0 {name=l166 sig_type=std_logic lab=spd}
C {lab_pin.sym} 720 1800 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 2000 0 0 {name=MSPD2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1970 0 0 {name=l168 sig_type=std_logic lab=spd}
C {lab_pin.sym} 680 2000 0 0 {name=l169 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 720 2030 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2000 0 0 {name=l171 sig_type=std_logic lab=VSS}
T {VREF DETECTOR} 980 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MVU1 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 670 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 700 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 730 0 0 {name=l174 sig_type=std_logic lab=vu1}
C {lab_pin.sym} 1020 700 0 0 {name=l175 sig_type=std_logic lab=VDD}
T {always on, under 0.1 uA} 1050 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 860 0 0 {name=MVU2 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 830 0 0 {name=l176 sig_type=std_logic lab=vu1}
C {lab_pin.sym} 980 860 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 890 0 0 {name=l178 sig_type=std_logic lab=vu2}
C {lab_pin.sym} 1020 860 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1020 0 0 {name=MVU3 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 990 0 0 {name=l180 sig_type=std_logic lab=vu2}
C {lab_pin.sym} 980 1020 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1050 0 0 {name=l182 sig_type=std_logic lab=vu3}
C {lab_pin.sym} 1020 1020 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1180 0 0 {name=MVU4 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1150 0 0 {name=l184 sig_type=std_logic lab=vu3}
C {lab_pin.sym} 980 1180 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1210 0 0 {name=l186 sig_type=std_logic lab=vu4}
C {lab_pin.sym} 1020 1180 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1340 0 0 {name=MVU5 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1310 0 0 {name=l188 sig_type=std_logic lab=vu4}
C {lab_pin.sym} 980 1340 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1370 0 0 {name=l190 sig_type=std_logic lab=vu5}
C {lab_pin.sym} 1020 1340 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MVU6 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1470 0 0 {name=l192 sig_type=std_logic lab=vu5}
C {lab_pin.sym} 980 1500 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1530 0 0 {name=l194 sig_type=std_logic lab=vu6}
C {lab_pin.sym} 1020 1500 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1660 0 0 {name=MVU7 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1630 0 0 {name=l196 sig_type=std_logic lab=vu6}
C {lab_pin.sym} 980 1660 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1690 0 0 {name=l198 sig_type=std_logic lab=vu7}
C {lab_pin.sym} 1020 1660 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1820 0 0 {name=MVU8 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1790 0 0 {name=l200 sig_type=std_logic lab=vu7}
C {lab_pin.sym} 980 1820 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1850 0 0 {name=l202 sig_type=std_logic lab=vu8}
C {lab_pin.sym} 1020 1820 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MVU9 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 670 0 0 {name=l204 sig_type=std_logic lab=vu8}
C {lab_pin.sym} 1180 700 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 730 0 0 {name=l206 sig_type=std_logic lab=vu9}
C {lab_pin.sym} 1220 700 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 860 0 0 {name=MVU10 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 830 0 0 {name=l208 sig_type=std_logic lab=vu9}
C {lab_pin.sym} 1180 860 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 890 0 0 {name=l210 sig_type=std_logic lab=vu10}
C {lab_pin.sym} 1220 860 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1020 0 0 {name=MVU11 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 990 0 0 {name=l212 sig_type=std_logic lab=vu10}
C {lab_pin.sym} 1180 1020 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1050 0 0 {name=l214 sig_type=std_logic lab=vu11}
C {lab_pin.sym} 1220 1020 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1180 0 0 {name=MVU12 L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1150 0 0 {name=l216 sig_type=std_logic lab=vu11}
C {lab_pin.sym} 1180 1180 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1210 0 0 {name=l218 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1220 1180 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2000 0 0 {name=MVDET L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1970 0 0 {name=l220 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1480 2000 0 0 {name=l221 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1520 2030 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2000 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {trips near VREF = 0.37 V} 1550 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=MVP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1770 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1800 0 0 {name=l225 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1820 1830 0 0 {name=l226 sig_type=std_logic lab=VOK}
C {lab_pin.sym} 1820 1800 0 0 {name=l227 sig_type=std_logic lab=VDD}
T {long inverter} 1850 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MVN L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1970 0 0 {name=l228 sig_type=std_logic lab=VOK}
C {lab_pin.sym} 1780 2000 0 0 {name=l229 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1820 2030 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2000 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {capa.sym} 2100 1600 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 2100 1570 0 0 {name=l232 sig_type=std_logic lab=sug}
C {lab_pin.sym} 2100 1630 0 0 {name=l233 sig_type=std_logic lab=VSS}
T {wire-load estimate} 2130 1590 0 0 0.2 0.2 {}
