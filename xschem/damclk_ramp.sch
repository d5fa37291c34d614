v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {damclk_ramp: one timing capacitor with its sampling capacitor} -220 -330 0 0 0.4 0.4 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=ICHG}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=VREF}
C {iopin.sym} -200 -200 0 0 {name=p4 lab=VG}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=CMPIN}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=RST}
C {ipin.sym} -200 -140 0 0 {name=p7 lab=STEER}
C {ipin.sym} -200 -120 0 0 {name=p8 lab=TRACK}
C {ipin.sym} -200 -100 0 0 {name=p9 lab=BREF}
C {ipin.sym} -200 -80 0 0 {name=p10 lab=DUMP}
C {ipin.sym} -200 -60 0 0 {name=p11 lab=MUX}
T {RAMP} 80 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=Msteer L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {short lvt: 5 uA only, junctions add to Cnode} 20 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=ICHG}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=STEER}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=RAMP}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mrst L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {a few kOhm empties 4 pF in well under 100 ns} 220 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=RAMP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=Ct model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {Ct 4 pF: sets the jitter floor and 4.8 uA at 1 MHz} 420 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=RAMP}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=Mmux L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {short lvt: drives only the comparator gate} 620 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l11 lab=RAMP}
C {lab_pin.sym} 680 0 0 0 {name=l12 lab=MUX}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=CMPIN}
C {lab_pin.sym} 720 0 0 0 {name=l14 lab=VSS}
C {capa.sym} 900 0 0 0 {name=Cw1 m=1 value=5f}
T {wire-load estimate, ramp net} 860 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 0 {name=l15 lab=RAMP}
C {lab_pin.sym} 900 30 0 0 {name=l16 lab=VSS}
T {SAMPLING CAPACITOR} 80 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=Mtrack L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {short lvt: opens after BREF, its charge goes to the ramp} 20 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=RAMP}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=TRACK}
C {lab_pin.sym} 120 230 0 0 {name=l19 lab=CSTOP}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mdump L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regular: lvt leakage into VG would move f} 220 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=CSTOP}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=DUMP}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=VG}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=Cs model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {Cs 0.5 pF: k = Cs/Cint per half period} 420 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 170 0 0 {name=l25 lab=CSTOP}
C {lab_pin.sym} 500 230 0 0 {name=l26 lab=CSBOT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=Mbref L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {short lvt: opens first and takes the sample, sized by the gap} 620 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 680 200 0 0 {name=l28 lab=BREF}
C {lab_pin.sym} 720 230 0 0 {name=l29 lab=CSBOT}
C {lab_pin.sym} 720 200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mbvss L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regular, as the dump} 860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 0 {name=l31 lab=CSBOT}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=DUMP}
C {lab_pin.sym} 920 230 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l34 lab=VSS}
C {capa.sym} 1100 200 0 0 {name=Cw2 m=1 value=2f}
T {wire-load estimate, Cs top plate} 1060 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 170 0 0 {name=l35 lab=CSTOP}
C {lab_pin.sym} 1100 230 0 0 {name=l36 lab=VSS}
C {capa.sym} 1300 200 0 0 {name=Cw3 m=1 value=2f}
T {wire-load estimate, Cs bottom plate} 1260 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 170 0 0 {name=l37 lab=CSBOT}
C {lab_pin.sym} 1300 230 0 0 {name=l38 lab=VSS}
