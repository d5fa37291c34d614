v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -780 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -750 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -720 0 0 {name=p3 lab=VG}
C {iopin.sym} -600 -690 0 0 {name=p4 lab=VO}
C {iopin.sym} -600 -660 0 0 {name=p5 lab=VTH}
C {ipin.sym} -600 -630 0 0 {name=p6 lab=VREF}
C {ipin.sym} -600 -600 0 0 {name=p7 lab=ENIB}
C {ipin.sym} -600 -570 0 0 {name=p8 lab=BYP}
C {ipin.sym} -600 -540 0 0 {name=p9 lab=FAST}
T {CW1 to CW4 are estimated wire loads.} -620 -480 0 0 0.2 0.2 {}
T {INTEGRATING CAPACITORS} 540 -300 0 0 0.4 0.4 {}
N 0 -220 40 -220 {lab=VG}
N 40 -220 80 -220 {lab=VG}
N 80 -220 200 -220 {lab=VG}
N 200 -220 360 -220 {lab=VG}
C {lab_pin.sym} 0 -220 0 0 {name=l1 lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -60 0 0 {name=CINT1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 200 -90 200 -220 {lab=VG}
N 200 -30 200 20 {lab=VO}
T {1.8 pF alone through the bypass and the fast-filter span, k near 1/4} 100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -60 0 0 {name=CINT2 model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
N 560 -90 560 -120 {lab=cx2}
N 560 -30 560 20 {lab=VO}
T {10.2 pF joins when the fast-filter span ends, k near 1/24 after it; 12 pF in all} 480 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -60 0 0 {name=CINT3 model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
N 700 -90 700 -120 {lab=cx2}
N 700 -30 700 20 {lab=VO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -60 0 0 {name=CINT4 model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
N 840 -90 840 -120 {lab=cx2}
N 840 -30 840 20 {lab=VO}
T {Bottom plates on VO keep their parasitic off VG.} 480 100 0 0 0.2 0.2 {}
N 360 -120 440 -120 {lab=cx2}
N 440 -120 560 -120 {lab=cx2}
N 560 -120 700 -120 {lab=cx2}
N 700 -120 840 -120 {lab=cx2}
N 840 -120 1020 -120 {lab=cx2}
C {lab_wire.sym} 960 -120 0 0 {name=l2 lab=cx2}
N 200 20 560 20 {lab=VO}
N 560 20 700 20 {lab=VO}
N 700 20 840 20 {lab=VO}
N 840 20 1100 20 {lab=VO}
N 1100 20 1230 20 {lab=VO}
N 1230 20 1380 20 {lab=VO}
N 1380 20 1530 20 {lab=VO}
N 1530 20 1680 20 {lab=VO}
N 1680 20 1900 20 {lab=VO}
N 1900 20 2080 20 {lab=VO}
N 2080 20 2140 20 {lab=VO}
C {lab_pin.sym} 2140 20 0 1 {name=l3 lab=VO}
T {OUTPUT LOAD} 1220 -40 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1230 50 0 0 {name=CL1 model=cap_mim_m3_1 W=40.8 L=40.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1230 80 0 1 {name=l4 lab=VSS}
T {CL 10 pF} 1210 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 50 0 0 {name=CL2 model=cap_mim_m3_1 W=40.8 L=40.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 80 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1530 50 0 0 {name=CL3 model=cap_mim_m3_1 W=40.8 L=40.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1530 80 0 1 {name=l6 lab=VSS}
T {THRESHOLD FILTER} 1620 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 80 0 0 {name=RTH1 L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 80 0 0 {name=l7 lab=VSS}
T {265 kOhm and 12 pF, 50 kHz} 1640 130 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 180 0 0 {name=RTH2 L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 180 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 280 0 0 {name=RTH3 L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 280 0 0 {name=l9 lab=VSS}
N 1680 20 1680 50 {lab=VO}
N 1680 110 1680 150 {lab=#net1}
N 1680 210 1680 250 {lab=#net2}
N 1680 310 1680 340 {lab=VTH}
N 1180 340 1330 340 {lab=VTH}
N 1330 340 1480 340 {lab=VTH}
N 1480 340 1630 340 {lab=VTH}
N 1630 340 1680 340 {lab=VTH}
N 1680 340 1900 340 {lab=VTH}
N 1900 340 2080 340 {lab=VTH}
N 2080 340 2140 340 {lab=VTH}
N 2140 340 2300 340 {lab=VTH}
N 2300 340 2360 340 {lab=VTH}
C {lab_pin.sym} 2360 340 0 1 {name=l10 lab=VTH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 370 0 0 {name=CTH1 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 1 {name=l11 lab=VSS}
T {12 pF on the threshold} 1160 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 370 0 0 {name=CTH2 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1330 400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 370 0 0 {name=CTH3 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1630 370 0 0 {name=CTH4 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1630 400 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 180 0 0 {name=MBYP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 180 0 0 {name=l15 lab=BYP}
C {lab_pin.sym} 1900 180 0 1 {name=l16 lab=VSS}
N 1900 20 1900 150 {lab=VO}
N 1900 210 1900 340 {lab=VTH}
C {sky130_fd_pr/nfet_01v8.sym} 2060 180 0 0 {name=MBYPF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2040 180 0 0 {name=l17 lab=FAST}
C {lab_pin.sym} 2080 180 0 1 {name=l18 lab=VSS}
N 2080 20 2080 150 {lab=VO}
N 2080 210 2080 340 {lab=VTH}
T {MBYP and MBYPF short the filter while the bypass and the fast-filter span run and while EN is low, so that its pole is not in the loop while the loop settles} 1620 -70 0 0 0.2 0.2 {}
T {VTH PRESET} 2220 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=MPTH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2300 430 0 1 {name=l19 lab=VREF}
C {lab_pin.sym} 2260 400 0 0 {name=l20 lab=ENIB}
C {lab_pin.sym} 2300 400 0 1 {name=l21 lab=VSS}
N 2300 370 2300 340 {lab=VTH}
T {VTH and, through MBYP, VO to VREF} 2400 395 0 0 0.2 0.2 {}
T {VG PRESET} -160 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -170 0 0 {name=MPVG L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -140 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 40 -170 0 0 {name=l23 lab=ENIB}
C {lab_pin.sym} 80 -170 0 1 {name=l24 lab=VSS}
N 80 -200 80 -220 {lab=VG}
T {minimum: its junction and injection land on VG} 20 -125 0 1 0.2 0.2 {}
C {capa.sym} 40 -250 2 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 40 -280 0 0 {name=l25 lab=VSS}
C {capa.sym} 1100 50 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 1100 80 0 1 {name=l26 lab=VSS}
C {capa.sym} 2140 370 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 2140 400 0 1 {name=l27 lab=VSS}
C {capa.sym} 440 -90 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 440 -60 0 1 {name=l28 lab=VSS}
T {JOIN} 0 -800 0 0 0.4 0.4 {}
T {CINT2 to CINT4 join only when the fast-filter span ends, so that the loop takes up the steps at the end of the bypass at k near 1/4 and has settled when the span ends; MHOLD2 holds cx2 at the level of VG until then, so the joining part already holds VO. MJOIN2 is minimum because its channel charge lands on VG when it closes (about 0.5 fC, 0.04 mV on VO); its 4 kOhm against 10.2 pF is a zero near 4 MHz.} 0 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -170 0 1 {name=MJOIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 -170 0 0 {name=l29 lab=VSS}
N 360 -200 360 -220 {lab=VG}
N 360 -140 360 -120 {lab=cx2}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -60 0 1 {name=MHOLD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1020 -60 0 0 {name=l31 lab=VSS}
N 1020 -90 1020 -120 {lab=cx2}
T {join2 = NOR(BYP, FAST)} 40 -450 0 1 0.2 0.2 {}
N 60 -660 120 -660 {lab=VDD}
N 120 -660 500 -660 {lab=VDD}
C {lab_pin.sym} 60 -660 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=MNP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -600 0 0 {name=l33 lab=BYP}
C {lab_pin.sym} 120 -600 0 1 {name=l34 lab=VDD}
N 120 -630 120 -660 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MNP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 120 -570 120 -530 {lab=#net3}
C {lab_pin.sym} 80 -500 0 0 {name=l35 lab=FAST}
C {lab_pin.sym} 120 -500 0 1 {name=l36 lab=VDD}
N 120 -470 120 -440 {lab=join2}
N 120 -440 120 -410 {lab=join2}
C {sky130_fd_pr/nfet_01v8.sym} 100 -380 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -380 0 0 {name=l37 lab=BYP}
C {lab_pin.sym} 120 -350 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 120 -380 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 -380 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 120 -440 300 -440 {lab=join2}
N 300 -440 300 -410 {lab=join2}
C {lab_pin.sym} 260 -380 0 0 {name=l40 lab=FAST}
C {lab_pin.sym} 300 -350 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 300 -380 0 1 {name=l42 lab=VSS}
N 300 -440 400 -440 {lab=join2}
N 400 -440 460 -440 {lab=join2}
N 400 -440 400 -170 {lab=join2}
C {lab_wire.sym} 220 -440 0 0 {name=l43 lab=join2}
C {sky130_fd_pr/pfet_01v8.sym} 480 -500 0 0 {name=MHP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -500 0 1 {name=l44 lab=VDD}
N 500 -530 500 -660 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 -380 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -350 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 500 -380 0 1 {name=l46 lab=VSS}
N 460 -500 460 -440 {lab=join2}
N 460 -440 460 -380 {lab=join2}
N 500 -470 500 -440 {lab=hold2}
N 500 -440 500 -410 {lab=hold2}
N 500 -440 1060 -440 {lab=hold2}
N 1060 -440 1060 -60 {lab=hold2}
C {lab_wire.sym} 700 -440 0 0 {name=l47 lab=hold2}
