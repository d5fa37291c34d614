v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=VG}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=VTH}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=VREF}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=ENIB}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=BYP}
T {CAPACITORS} 80 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CINT1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=VG}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=VTH}
T {1.8 pF alone while the gate filter is bypassed: k near 1/4 settles the threshold in the first cycles} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CINT2 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=cx}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=VTH}
T {with CINT3 joins VG after the bypass: Cint 8 pF, k = 1/16; bottom plates on VTH keep their parasitic off VG} 220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 120 0 0 {name=CINT3 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 90 0 0 {name=l31 lab=cx}
C {lab_pin.sym} 300 150 0 0 {name=l32 lab=VTH}
T {unit as CINT2} 220 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CL1 model=cap_mim_m3_1 W=40.8 L=40.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=VTH}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=VSS}
T {CL 10 pF in three units, for the integrator noise on VTH} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CL2 model=cap_mim_m3_1 W=40.8 L=40.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l7 lab=VTH}
C {lab_pin.sym} 700 30 0 0 {name=l8 lab=VSS}
T {unit as CL1} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CL3 model=cap_mim_m3_1 W=40.8 L=40.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l9 lab=VTH}
C {lab_pin.sym} 900 30 0 0 {name=l10 lab=VSS}
T {unit as CL1} 820 40 0 0 0.2 0.2 {}
T {PRESETS} 80 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MPTH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 0 {name=l11 lab=VTH}
C {lab_pin.sym} 80 200 0 0 {name=l12 lab=ENIB}
C {lab_pin.sym} 120 230 0 0 {name=l13 lab=VREF}
C {lab_pin.sym} 120 200 0 0 {name=l14 lab=VSS}
T {minimum: 5 kOhm on 10 pF is fast enough} 20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MPVG L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 0 {name=l15 lab=VG}
C {lab_pin.sym} 280 200 0 0 {name=l16 lab=ENIB}
C {lab_pin.sym} 320 230 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l18 lab=VSS}
T {minimum: its junction and injection land on VG} 220 240 0 0 0.2 0.2 {}
T {WIRE LOADS} 80 310 0 0 0.3 0.3 {}
C {capa.sym} 100 400 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 100 370 0 0 {name=l19 lab=VG}
C {lab_pin.sym} 100 430 0 0 {name=l20 lab=VSS}
T {wire-load estimate} 60 440 0 0 0.2 0.2 {}
C {capa.sym} 300 400 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 300 370 0 0 {name=l21 lab=VTH}
C {lab_pin.sym} 300 430 0 0 {name=l22 lab=VSS}
T {wire-load estimate} 260 440 0 0 0.2 0.2 {}
T {CINT SWITCHES} 80 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MJOIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 670 0 0 {name=l101 lab=VG}
C {lab_pin.sym} 80 700 0 0 {name=l102 lab=bypb}
C {lab_pin.sym} 120 730 0 0 {name=l103 lab=cx}
C {lab_pin.sym} 120 700 0 0 {name=l104 lab=VSS}
T {minimum: 5 kOhm on 6 pF, far above the loop bandwidth} 20 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MHOLD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 670 0 0 {name=l105 lab=cx}
C {lab_pin.sym} 280 700 0 0 {name=l106 lab=BYP}
C {lab_pin.sym} 320 730 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 320 700 0 0 {name=l108 lab=VSS}
T {minimum: holds the plate at the virtual-ground level} 220 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MBP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 670 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 480 700 0 0 {name=l110 lab=BYP}
C {lab_pin.sym} 520 730 0 0 {name=l111 lab=bypb}
C {lab_pin.sym} 520 700 0 0 {name=l112 lab=VDD}
T {minimum inverter} 420 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 670 0 0 {name=l113 lab=bypb}
C {lab_pin.sym} 680 700 0 0 {name=l114 lab=BYP}
C {lab_pin.sym} 720 730 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 720 700 0 0 {name=l116 lab=VSS}
T {minimum inverter} 620 740 0 0 0.2 0.2 {}
C {capa.sym} 900 700 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 900 670 0 0 {name=l117 lab=cx}
C {lab_pin.sym} 900 730 0 0 {name=l118 lab=VSS}
T {wire-load estimate} 860 740 0 0 0.2 0.2 {}
