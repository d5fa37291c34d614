v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -140 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -100 0 0 {name=p3 lab=INP}
C {ipin.sym} -1000 -60 0 0 {name=p4 lab=INN}
C {iopin.sym} -1000 -20 0 0 {name=p5 lab=IB}
C {ipin.sym} -1000 20 0 0 {name=p6 lab=ENI}
C {ipin.sym} -1000 60 0 0 {name=p7 lab=BYP}
C {ipin.sym} -1000 100 0 0 {name=p10 lab=BOOST}
C {opin.sym} -1000 140 0 0 {name=p8 lab=OUT}
C {opin.sym} -1000 180 0 0 {name=p9 lab=RDY}
T {BIAS} -800 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -640 160 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {opens IB while ENI is low} -800 190 0 0 0.2 0.2 {}
N -620 100 -620 130 {lab=IB}
C {lab_pin.sym} -620 100 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -660 160 0 0 {name=l2 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -620 160 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -600 300 0 1 {name=MBN L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {IB diode} -720 350 0 0 0.2 0.2 {}
C {lab_pin.sym} -620 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 330 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 300 0 0 {name=MBM L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.25 uA copy} -470 345 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 300 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 330 0 1 {name=l7 sig_type=std_logic lab=VSS}
N -620 190 -620 230 {lab=nbias}
N -620 230 -620 270 {lab=nbias}
N -620 230 -550 230 {lab=nbias}
N -550 230 -550 300 {lab=nbias}
N -580 300 -550 300 {lab=nbias}
N -550 300 -520 300 {lab=nbias}
N -550 300 -550 380 {lab=nbias}
N -550 380 -300 380 {lab=nbias}
N -300 380 -300 300 {lab=nbias}
N -300 300 -280 300 {lab=nbias}
C {lab_wire.sym} -400 380 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} -460 0 0 1 {name=MBP L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {strong inversion, sets the tail unit} -600 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
N -480 30 -480 60 {lab=pbias}
N -480 60 -480 150 {lab=pbias}
N -480 150 -480 270 {lab=pbias}
N -480 60 -420 60 {lab=pbias}
N -420 60 -420 0 {lab=pbias}
N -440 0 -420 0 {lab=pbias}
N -420 0 -280 0 {lab=pbias}
N -480 150 -240 150 {lab=pbias}
N -240 150 0 150 {lab=pbias}
C {lab_wire.sym} -360 150 0 0 {name=l11 sig_type=std_logic lab=pbias}
T {TAIL FILTER} 40 400 0 0 0.4 0.4 {}
T {A stack of long nfets and two MOS caps puts the tail bias corner near 3 kHz.} 40 430 0 0 0.2 0.2 {}
T {BYP shorts the stack while the start-up bypass runs.} 40 450 0 0 0.2 0.2 {}
N 0 150 0 600 {lab=pbias}
N 0 600 0 790 {lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} -20 820 0 0 {name=MF1 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -20 900 0 0 {name=MF2 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -20 980 0 0 {name=MF3 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -20 1060 0 0 {name=MF4 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 140 1060 2 1 {name=MF5 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 140 980 2 1 {name=MF6 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 140 900 2 1 {name=MF7 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 140 820 2 1 {name=MF8 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 820 0 0 {name=MF9 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MF10 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 980 0 0 {name=MF11 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 1060 0 0 {name=MF12 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 460 1060 2 1 {name=MF13 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 460 980 2 1 {name=MF14 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 460 900 2 1 {name=MF15 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 460 820 2 1 {name=MF16 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 x L 16, about 4 MOhm at tt} 0 1140 0 0 0.2 0.2 {}
N 0 850 0 870 {lab=#net1}
N 0 930 0 950 {lab=#net2}
N 0 1010 0 1030 {lab=#net3}
N 0 1090 0 1120 {lab=#net4}
N 0 1120 160 1120 {lab=#net4}
N 160 1120 160 1090 {lab=#net4}
N 160 1010 160 1030 {lab=#net5}
N 160 930 160 950 {lab=#net6}
N 160 850 160 870 {lab=#net7}
N 160 790 160 760 {lab=#net8}
N 160 760 320 760 {lab=#net8}
N 320 760 320 790 {lab=#net8}
N 320 850 320 870 {lab=#net9}
N 320 930 320 950 {lab=#net10}
N 320 1010 320 1030 {lab=#net11}
N 320 1090 320 1120 {lab=#net12}
N 320 1120 480 1120 {lab=#net12}
N 480 1120 480 1090 {lab=#net12}
N 480 1010 480 1030 {lab=#net13}
N 480 930 480 950 {lab=#net14}
N 480 850 480 870 {lab=#net15}
N -40 820 -40 900 {lab=VDD}
N -40 900 -40 980 {lab=VDD}
N -40 980 -40 1060 {lab=VDD}
N 120 820 120 900 {lab=VDD}
N 120 900 120 980 {lab=VDD}
N 120 980 120 1060 {lab=VDD}
N 280 820 280 900 {lab=VDD}
N 280 900 280 980 {lab=VDD}
N 280 980 280 1060 {lab=VDD}
N 440 820 440 900 {lab=VDD}
N 440 900 440 980 {lab=VDD}
N 440 980 440 1060 {lab=VDD}
C {lab_pin.sym} -40 820 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 820 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 820 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 820 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 820 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 900 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 980 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1060 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 820 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 900 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 980 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 1060 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 820 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 900 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 980 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1060 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 820 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 900 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 980 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1060 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 650 0 0 {name=MBYP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bypass} 80 715 0 0 0.2 0.2 {}
N 0 600 140 600 {lab=pbias}
N 140 600 140 620 {lab=pbias}
N 140 680 140 700 {lab=tailg}
C {lab_pin.sym} 100 650 0 0 {name=l32 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 140 650 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 380 650 0 1 {name=MBYPP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {passes the high start} 300 715 0 0 0.2 0.2 {}
N 140 600 360 600 {lab=pbias}
N 360 600 360 620 {lab=pbias}
N 360 680 360 700 {lab=tailg}
N 140 700 360 700 {lab=tailg}
N 360 700 480 700 {lab=tailg}
N 480 540 480 700 {lab=tailg}
N 480 700 480 790 {lab=tailg}
C {lab_pin.sym} 400 650 0 1 {name=l34 sig_type=std_logic lab=bypb}
C {lab_pin.sym} 360 650 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MCF1 L=20 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6.5 pF each} 720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MCF2 L=20 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 700 540 700 600 {lab=tailg}
N 820 540 820 600 {lab=tailg}
N 740 570 740 600 {lab=VDD}
N 740 600 740 630 {lab=VDD}
N 860 570 860 600 {lab=VDD}
N 860 600 860 630 {lab=VDD}
C {lab_pin.sym} 740 630 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 630 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 490 0 0 {name=MOFFT L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds the tail off while ENI is low; long, because at 85 C a short one leaked about 1 nA into the 4.6 MOhm filter and moved tailg by 7 mV} 720 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 460 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 490 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 490 0 0 {name=l40 sig_type=std_logic lab=ENI}
N 620 520 620 540 {lab=tailg}
N 480 540 620 540 {lab=tailg}
N 620 540 700 540 {lab=tailg}
N 700 540 820 540 {lab=tailg}
N 820 540 940 540 {lab=tailg}
N 940 540 940 0 {lab=tailg}
N 940 0 1460 0 {lab=tailg}
C {lab_wire.sym} 1200 0 0 0 {name=l41 sig_type=std_logic lab=tailg}
T {START-UP BOOST} -300 -180 0 0 0.4 0.4 {}
T {The tail gate starts from VDD. While BOOST is high (enable and the first four cycles), sixteen more bias units slew its 13 pF. BOOST ends well before BYP, so the tail gate settles onto the plain diode through the shorted filter before the filter comes in.} -300 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 0 0 0 {name=MBPB L=8 W=16 nf=16 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 units beside MBP} -150 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -240 -30 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 0 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -260 110 2 1 {name=MSWP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch} -150 100 0 0 0.2 0.2 {}
N -240 30 -240 80 {lab=boostp}
N -240 140 -240 150 {lab=pbias}
C {lab_wire.sym} -240 55 0 1 {name=l44 sig_type=std_logic lab=boostp}
C {lab_pin.sym} -280 110 0 0 {name=l45 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} -240 110 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 300 0 0 {name=MBMB L=4 W=16 nf=16 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 units beside MBM} -150 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -240 300 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 330 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 190 0 0 {name=MSWN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch} -150 180 0 0 0.2 0.2 {}
N -240 150 -240 160 {lab=pbias}
N -240 220 -240 270 {lab=boostn}
C {lab_wire.sym} -240 245 0 1 {name=l49 sig_type=std_logic lab=boostn}
C {lab_pin.sym} -280 190 0 0 {name=l50 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} -240 190 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {INPUT STAGE} 1260 -180 0 0 0.4 0.4 {}
T {INP drives the diode side, so stage1 rests low and the inverter draws nothing between edges.} 1260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=MTAIL L=8 W=16 nf=16 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 units of IB, 4 to 5 uA, strong inversion} 1590 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 0 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 130 0 0 {name=M1 L=0.5 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {40 um2 of gate, deep weak inversion} 1120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 130 0 1 {name=M2 L=0.5 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1500 30 1500 70 {lab=tail}
N 1400 70 1500 70 {lab=tail}
N 1500 70 1600 70 {lab=tail}
N 1400 70 1400 100 {lab=tail}
N 1600 70 1600 100 {lab=tail}
C {lab_wire.sym} 1460 70 0 0 {name=l54 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1360 130 0 0 {name=l55 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1640 130 0 1 {name=l56 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1400 130 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 130 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {bodies on VDD raise the tail for load headroom} 1060 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 290 0 1 {name=MN1 L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 290 0 0 {name=MN2 L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1400 160 1400 210 {lab=mirror}
N 1400 210 1400 260 {lab=mirror}
N 1400 210 1500 210 {lab=mirror}
N 1500 210 1500 290 {lab=mirror}
N 1440 290 1500 290 {lab=mirror}
N 1500 290 1560 290 {lab=mirror}
C {lab_wire.sym} 1460 210 0 0 {name=l59 sig_type=std_logic lab=mirror}
N 1600 160 1600 210 {lab=stage1}
N 1600 210 1600 260 {lab=stage1}
C {lab_pin.sym} 1400 290 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 290 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {wide lvt loads with 40 kOhm degeneration:} 1060 280 0 0 0.2 0.2 {}
T {low drains for pair headroom, little load noise} 1060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 390 0 0 {name=RD1 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 390 0 0 {name=RD2 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1400 320 1400 360 {lab=deg1}
N 1600 320 1600 360 {lab=deg2}
C {lab_wire.sym} 1400 340 0 1 {name=l62 sig_type=std_logic lab=deg1}
C {lab_wire.sym} 1600 340 0 0 {name=l63 sig_type=std_logic lab=deg2}
N 1380 390 1380 420 {lab=VSS}
N 1380 420 1400 420 {lab=VSS}
N 1580 390 1580 420 {lab=VSS}
N 1580 420 1600 420 {lab=VSS}
C {lab_pin.sym} 1380 420 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 420 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 1600 210 1760 210 {lab=stage1}
N 1760 210 1840 210 {lab=stage1}
C {lab_wire.sym} 1700 210 0 0 {name=l66 sig_type=std_logic lab=stage1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 290 0 0 {name=CBAND model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
T {sets the band: td near 140 ns at ss_cold with the drawn stage1 wiring} 1700 350 0 0 0.2 0.2 {}
N 1760 210 1760 260 {lab=stage1}
C {lab_pin.sym} 1760 320 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {GAIN STAGE} 1800 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 150 0 0 {name=MIP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIP and MIN both twice the strength that the schematic alone needed: same low trip, and the drawn gain node rises fast after each reset, so the Schmitt stage conducts only briefly} 1800 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 270 0 0 {name=MIN L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1840 150 1840 210 {lab=stage1}
N 1840 210 1840 270 {lab=stage1}
N 1880 180 1880 210 {lab=gain}
N 1880 210 1880 240 {lab=gain}
C {lab_pin.sym} 1880 120 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 150 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 300 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 270 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 1880 210 2040 210 {lab=gain}
C {lab_wire.sym} 1980 210 0 0 {name=l72 sig_type=std_logic lab=gain}
T {HYSTERESIS AND OUTPUT} 2000 -180 0 0 0.4 0.4 {}
T {A few millivolts of kick from the mux gave a second edge, so a Schmitt stage drives the output gate.} 2000 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 40 0 0 {name=MSP1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2060 140 0 0 {name=MSP2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2060 280 0 0 {name=MSN2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2060 380 0 0 {name=MSN1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2040 40 2040 140 {lab=gain}
N 2040 140 2040 210 {lab=gain}
N 2040 210 2040 280 {lab=gain}
N 2040 280 2040 380 {lab=gain}
N 2080 70 2080 90 {lab=sy}
N 2080 90 2080 110 {lab=sy}
N 2080 170 2080 210 {lab=sn}
N 2080 210 2080 250 {lab=sn}
N 2080 310 2080 330 {lab=sx}
N 2080 330 2080 350 {lab=sx}
C {lab_pin.sym} 2080 10 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 40 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 140 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 410 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 380 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 280 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 120 0 1 {name=MSP3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sets the lower threshold} 2330 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 1 {name=MSN3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sets the upper threshold} 2330 340 0 0 0.2 0.2 {}
N 2080 90 2280 90 {lab=sy}
N 2080 330 2280 330 {lab=sx}
C {lab_wire.sym} 2180 90 0 0 {name=l79 sig_type=std_logic lab=sy}
C {lab_wire.sym} 2180 330 0 0 {name=l80 sig_type=std_logic lab=sx}
C {lab_pin.sym} 2280 150 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 120 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 270 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 300 0 0 {name=l84 sig_type=std_logic lab=VSS}
N 2080 210 2360 210 {lab=sn}
N 2320 120 2360 120 {lab=sn}
N 2360 120 2360 210 {lab=sn}
N 2360 210 2360 300 {lab=sn}
N 2320 300 2360 300 {lab=sn}
N 2360 210 2440 210 {lab=sn}
C {lab_wire.sym} 2220 210 0 0 {name=l85 sig_type=std_logic lab=sn}
C {sky130_stdcells/and2_1.sym} 2500 230 0 0 {name=XOUT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2440 250 0 0 {name=l86 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2560 230 0 1 {name=l87 sig_type=std_logic lab=OUT}
T {OUT low while ENI is low} 2440 290 0 0 0.2 0.2 {}
T {ENABLE} -800 1250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 1380 0 0 {name=MENP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -700 1500 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -720 1380 -720 1440 {lab=ENI}
N -720 1440 -720 1500 {lab=ENI}
N -760 1440 -720 1440 {lab=ENI}
C {lab_pin.sym} -760 1440 0 0 {name=l88 sig_type=std_logic lab=ENI}
N -680 1410 -680 1440 {lab=enb}
N -680 1440 -680 1470 {lab=enb}
C {lab_pin.sym} -680 1350 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 1380 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 1530 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 1500 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -440 1380 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nbias to VSS} -380 1330 0 0 0.2 0.2 {}
N -680 1440 -460 1440 {lab=enb}
N -460 1380 -460 1440 {lab=enb}
N -460 1440 -460 1500 {lab=enb}
C {lab_wire.sym} -560 1440 0 0 {name=l93 sig_type=std_logic lab=enb}
C {lab_pin.sym} -420 1350 0 1 {name=l94 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -420 1410 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 1380 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -240 1380 0 0 {name=MOFFP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pbias to VDD} -180 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 1350 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 1380 0 0 {name=l98 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -220 1410 0 1 {name=l99 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -220 1380 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {BYPASS CONTROL} -40 1250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1380 0 0 {name=MBYPIP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 40 1500 0 0 {name=MBYPIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 1380 20 1440 {lab=BYP}
N 20 1440 20 1500 {lab=BYP}
N -20 1440 20 1440 {lab=BYP}
C {lab_pin.sym} -20 1440 0 0 {name=l101 sig_type=std_logic lab=BYP}
N 60 1410 60 1440 {lab=bypb}
N 60 1440 60 1470 {lab=bypb}
N 60 1440 140 1440 {lab=bypb}
C {lab_pin.sym} 140 1440 0 1 {name=l102 sig_type=std_logic lab=bypb}
C {lab_pin.sym} 60 1350 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1380 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1530 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1500 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -440 1500 0 0 {name=MOFF1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stage1 to VSS} -380 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 1470 0 1 {name=l107 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -420 1530 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 1500 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {READY} 1400 1250 0 0 0.4 0.4 {}
T {RDY rises once the tail carries about half its current, and the phase logic waits for it, so the first ramp never runs past a comparator that is still slewing its bias.} 1400 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MRDP L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one tail unit} 1560 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1520 0 0 {name=MRDN L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half an IB unit, so RDY keeps its threshold for half the static current} 1440 1570 0 0 0.2 0.2 {}
N 1520 1430 1520 1460 {lab=rdyn}
N 1520 1460 1520 1490 {lab=rdyn}
C {lab_pin.sym} 1520 1370 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1400 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1400 0 0 {name=l122 sig_type=std_logic lab=tailg}
C {lab_pin.sym} 1480 1520 0 0 {name=l123 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 1520 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1550 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1520 0 0 {name=MRDOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {low while ENI is low} 1680 1570 0 0 0.2 0.2 {}
N 1520 1460 1720 1460 {lab=rdyn}
N 1720 1460 1720 1490 {lab=rdyn}
C {lab_pin.sym} 1680 1520 0 0 {name=l126 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 1520 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1550 0 1 {name=l128 sig_type=std_logic lab=VSS}
N 1720 1460 1800 1460 {lab=rdyn}
C {lab_wire.sym} 1620 1460 0 0 {name=l129 sig_type=std_logic lab=rdyn}
C {sky130_stdcells/buf_1.sym} 1840 1460 0 0 {name=XRDY VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1880 1460 0 1 {name=l130 sig_type=std_logic lab=RDY}
