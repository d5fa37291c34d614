damclk integrator OTA: loop margin of the drawn OTA in a fixture of kit devices
Vdd vdd 0 {vdd}

* The fixture copies damclk_integ and one ramp's Cs in kit devices, so that the drawn OTA is the
* only block of the macro in the deck. IB spans the codes' range of the integ bench with margin.
.param ib=0.24u vth_level=0.5 dump=1 bypass=0

* BIAS CURRENT
* A PMOS mirror stands in for damclk_vi_mirror.
Iref pref 0 dc {ib}
Xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xpout ib pref vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* CONTROLS
Vbyp byp_source 0 {vdd*bypass}
Rbyp byp_source byp 1k
Vjoin join_source 0 {vdd*(1 - bypass)}
Rjoin join_source join 1k
Vhold hold_source 0 {vdd*bypass}
Rhold hold_source hold 1k
Vdump dump_source 0 {vdd*dump}
Rdump dump_source dump_gate 1k
Vground ground_source 0 {vdd*(1 - dump)}
Rground ground_source ground_gate 1k
Vref vref_source 0 0.6
Rref vref_source vref 10k

* OTA UNDER TEST
xiota vdd 0 0 inn vo ib damclk_integ_ota

* INTEGRATOR NETWORK
* Cint and the fast-filter capacitor that joins VG unless the bypass runs
Xcint vg vo sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
Xcfast1 cx2 vo sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=1 m=1
Xcfast2 cx2 vo sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=1 m=1
Xcfast3 cx2 vo sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=1 m=1
Xjoin vg join cx2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xhold cx2 hold 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* load capacitor and threshold filter, with the bypass switch across the filter
Xcl1 vo 0 sky130_fd_pr__cap_mim_m3_1 W=40.8 L=40.8 MF=1 m=1
Xcl2 vo 0 sky130_fd_pr__cap_mim_m3_1 W=40.8 L=40.8 MF=1 m=1
Xcl3 vo 0 sky130_fd_pr__cap_mim_m3_1 W=40.8 L=40.8 MF=1 m=1
Xrth1 th1 vo 0 sky130_fd_pr__res_high_po_0p35 L=88 mult=1 m=1
Xrth2 th2 th1 0 sky130_fd_pr__res_high_po_0p35 L=88 mult=1 m=1
Xrth3 vth th2 0 sky130_fd_pr__res_high_po_0p35 L=88 mult=1 m=1
Xcth1 vth 0 sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7 MF=1 m=1
Xcth2 vth 0 sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7 MF=1 m=1
Xcth3 vth 0 sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7 MF=1 m=1
Xcth4 vth 0 sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7 MF=1 m=1
Xbypass vo byp vth 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Ccmp vth 0 10f

* Cs ON THE VIRTUAL GROUND OR HELD
* One ramp's Cs dumps onto VG with its bottom plate on VSS, or is held off VG.
Xcs cs_top cs_bottom sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
Xdump cs_top dump_gate vg 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xbottom cs_bottom dump_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xbref vref ground_gate cs_bottom 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* LOOP BREAK AT THE INN GATE
* As in the integ bench: Vbreak opens the loop for ac, Lhold closes it at DC with VO at vth_level.
Vbreak inn vg dc 0 ac 1
Vshift vo vo_shift {vth_level}
Lhold vo_shift vg 1e12

.control
set num_threads=1
save v(vg) v(vo) v(inn)

* LOOP GAIN
* Both ends of the bias, Cs on VG and held, with and without the bypass, VO at both ends of its range.
set worst = 360
set worst_ugf = 0
foreach bias 0.15u 0.35u
foreach level 0.4 0.6
  foreach config 1 0
  foreach fast 0 1
    alterparam ib=$bias
    alterparam vth_level=$level
    alterparam dump=$config
    alterparam bypass=$fast
    reset
    ac dec 40 1 100meg
    let loop_gain = -v(vg)/v(inn)
    let magnitude = mag(loop_gain)
    let phase = 180/pi*cph(loop_gain)
    let margin = 0
    let ugf = 0
    let index = 0
    let last = length(magnitude) - 1
    while index < last
      if magnitude[index] >= 1 & magnitude[index + 1] < 1
        let margin = 180 + phase[index]
        let ugf = real(frequency[index])/1e3
        break
      end
      let index = index + 1
    end
    echo case ib $bias level $level dump $config bypass $fast: margin $&margin deg, ugf $&ugf kHz
    if margin < $worst
      set worst = "$&margin"
      set worst_ugf = "$&ugf"
    end
  end
  end
end
end

* A loop that never crosses unity keeps a margin of 0 and fails the row.
echo "pm_deg = $worst"
echo "ugf_khz = $worst_ugf"
.endc
.end
