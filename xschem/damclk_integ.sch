v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VG}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VO}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VTH}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VREF}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=ENIB}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=BYP}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=FAST}
T {INTEGRATING CAPACITORS} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CINT1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=VG}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=VO}
T {1.8 pF alone through the bypass and the fast-filter span, k near 1/4} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CINT2 model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l11 lab=cx2}
C {lab_pin.sym} 200 30 0 0 {name=l12 lab=VO}
T {10.2 pF joins when the fast-filter span ends, k near 1/24 after it; 12 pF in all} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 0 0 0 {name=CINT3 model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 -30 0 0 {name=l13 lab=cx2}
C {lab_pin.sym} 350 30 0 0 {name=l14 lab=VO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CINT4 model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=cx2}
C {lab_pin.sym} 500 30 0 0 {name=l16 lab=VO}
T {Bottom plates on VO keep their parasitic off VG.} 200 90 0 0 0.2 0.2 {}
T {OUTPUT LOAD} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CL1 model=cap_mim_m3_1 W=40.8 L=40.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l32 lab=VO}
C {lab_pin.sym} 0 330 0 0 {name=l33 lab=VSS}
T {CL 10 pF} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 300 0 0 {name=CL2 model=cap_mim_m3_1 W=40.8 L=40.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 270 0 0 {name=l34 lab=VO}
C {lab_pin.sym} 150 330 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CL3 model=cap_mim_m3_1 W=40.8 L=40.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l36 lab=VO}
C {lab_pin.sym} 300 330 0 0 {name=l37 lab=VSS}
T {THRESHOLD FILTER} 500 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 300 0 0 {name=RTH1 L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 0 {name=l38 lab=VO}
C {lab_pin.sym} 480 300 0 0 {name=l39 lab=VSS}
T {265 kOhm and 12 pF, 50 kHz} 440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 420 0 0 {name=RTH2 L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 420 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 540 0 0 {name=RTH3 L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 0 {name=l41 lab=VTH}
C {lab_pin.sym} 480 540 0 0 {name=l42 lab=VSS}
N 500 330 500 390 {lab=}
N 500 450 500 510 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 420 0 0 {name=CTH1 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 390 0 0 {name=l43 lab=VTH}
C {lab_pin.sym} 700 450 0 0 {name=l44 lab=VSS}
T {12 pF on the threshold} 640 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 420 0 0 {name=CTH2 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 390 0 0 {name=l45 lab=VTH}
C {lab_pin.sym} 850 450 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 420 0 0 {name=CTH3 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 390 0 0 {name=l47 lab=VTH}
C {lab_pin.sym} 1000 450 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 420 0 0 {name=CTH4 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 390 0 0 {name=l49 lab=VTH}
C {lab_pin.sym} 1150 450 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 420 0 0 {name=MBYP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 390 0 0 {name=l51 lab=VO}
C {lab_pin.sym} 1370 450 0 0 {name=l52 lab=VTH}
C {lab_pin.sym} 1330 420 0 0 {name=l53 lab=BYP}
C {lab_pin.sym} 1370 420 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=MBYPF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 390 0 0 {name=l326 lab=VO}
C {lab_pin.sym} 1520 450 0 0 {name=l327 lab=VTH}
C {lab_pin.sym} 1480 420 0 0 {name=l328 lab=FAST}
C {lab_pin.sym} 1520 420 0 0 {name=l329 lab=VSS}
T {MBYP and MBYPF short the filter while the bypass and the fast-filter span run and while EN is low, so that its pole is not in the loop while the loop settles} 1290 465 0 0 0.2 0.2 {}
T {PRESETS} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MPTH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 0 {name=l55 lab=VTH}
C {lab_pin.sym} 20 810 0 0 {name=l56 lab=VREF}
C {lab_pin.sym} -20 780 0 0 {name=l57 lab=ENIB}
C {lab_pin.sym} 20 780 0 0 {name=l58 lab=VSS}
T {VTH and, through MBYP, VO to VREF} -60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 780 0 0 {name=MPVG L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 750 0 0 {name=l59 lab=VG}
C {lab_pin.sym} 270 810 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 230 780 0 0 {name=l61 lab=ENIB}
C {lab_pin.sym} 270 780 0 0 {name=l62 lab=VSS}
T {minimum: its junction and injection land on VG} 190 825 0 0 0.2 0.2 {}
T {WIRE LOADS} 600 680 0 0 0.3 0.3 {}
C {capa.sym} 600 780 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 600 750 0 0 {name=l63 lab=VG}
C {lab_pin.sym} 600 810 0 0 {name=l64 lab=VSS}
C {capa.sym} 750 780 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 750 750 0 0 {name=l65 lab=VO}
C {lab_pin.sym} 750 810 0 0 {name=l66 lab=VSS}
C {capa.sym} 900 780 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 900 750 0 0 {name=l67 lab=VTH}
C {lab_pin.sym} 900 810 0 0 {name=l68 lab=VSS}
C {capa.sym} 1050 780 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 1050 750 0 0 {name=l69 lab=cx2}
C {lab_pin.sym} 1050 810 0 0 {name=l70 lab=VSS}
T {JOIN} 1300 -120 0 0 0.3 0.3 {}
T {CINT2 to CINT4 join only when the fast-filter span ends, so that the loop takes up the steps at the end of the bypass at k near 1/4 and has settled when the span ends; MHOLD2 holds cx2 at the level of VG until then, so the joining part already holds VO. MJOIN2 is minimum because its channel charge lands on VG when it closes (about 0.5 fC, 0.04 mV on VO); its 4 kOhm against 10.2 pF is a zero near 4 MHz.} 1300 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MJOIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 0 {name=l300 lab=VG}
C {lab_pin.sym} 1320 30 0 0 {name=l301 lab=cx2}
C {lab_pin.sym} 1280 0 0 0 {name=l302 lab=join2}
C {lab_pin.sym} 1320 0 0 0 {name=l303 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 0 0 0 {name=MHOLD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1470 -30 0 0 {name=l304 lab=cx2}
C {lab_pin.sym} 1470 30 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 1430 0 0 0 {name=l306 lab=hold2}
C {lab_pin.sym} 1470 0 0 0 {name=l307 lab=VSS}
T {join2 = NOR(BYP, FAST)} 1600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 0 0 0 {name=MNP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1670 -30 0 0 {name=l308 lab=VDD}
C {lab_pin.sym} 1630 0 0 0 {name=l309 lab=BYP}
C {lab_pin.sym} 1670 0 0 0 {name=l310 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 100 0 0 {name=MNP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1670 30 1670 70 {lab=nor_mid}
C {lab_pin.sym} 1630 100 0 0 {name=l311 lab=FAST}
C {lab_pin.sym} 1670 100 0 0 {name=l312 lab=VDD}
N 1670 130 1670 170 {lab=join2}
C {sky130_fd_pr/nfet_01v8.sym} 1650 200 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1630 200 0 0 {name=l313 lab=BYP}
C {lab_pin.sym} 1670 230 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 1670 200 0 0 {name=l315 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1670 150 1820 150 {lab=join2}
N 1820 150 1820 170 {lab=join2}
C {lab_pin.sym} 1780 200 0 0 {name=l316 lab=FAST}
C {lab_pin.sym} 1820 230 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 1740 150 0 1 {name=l319 lab=join2}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MHP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l320 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l321 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 130 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l323 lab=VSS}
N 1980 0 1980 100 {lab=join2}
C {lab_pin.sym} 1980 50 0 0 {name=l324 lab=join2}
N 2020 30 2020 70 {lab=hold2}
C {lab_pin.sym} 2020 50 0 1 {name=l325 lab=hold2}
