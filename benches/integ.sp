damclk integrator: loop margin, open-loop gain, supply current and charge packets
Vdd vdd 0 {vdd}

.param dump=1 vth_level=0.5 bypass=0

* REFERENCE, BIAS AND CONTROLS
Vref vref_source 0 0.6
Rref vref_source vref 10k
Vbias vbias 0 {vdd}
Ibias vbias ib_int 0.25u
Venib enib_source 0 0
Renib enib_source enib 1k

* LOOP UNDER TEST
xiota vdd 0 0 inn vth ib_int damclk_integ_ota
Vbypass byp 0 {vdd*bypass}
xinteg vdd 0 vg vth vref enib byp damclk_integ
Ccmp vth 0 10f

* Cs with its switch resistance on VG while dump=1, cut off while dump=0 (hold)
Rswitch vg cs_top {5k + 1e15*(1 - dump)}
Xcs cs_top 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1

* LOOP BREAK AT THE INN GATE
* Vbreak opens the loop for ac at the gate, which is far smaller than Cint. Lhold closes it at DC
* through a level shift, so the operating point is the closed loop's with VTH at vth_level and VG
* near 0 V. Its resonance with Cint is near 0.06 Hz, below the sweep.
Vbreak inn vg dc 0 ac 1
Vshift vth vth_shift {vth_level}
Lhold vth_shift vg 1e12

* CHARGE-PACKET COPY
* A second copy runs the transient from its presets, so the DC path above stays out of it.
Vidd vdd vdd_packet 0
Ibias_packet vbias ib_packet 0.25u
Venib_packet enib_packet_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Renib_packet enib_packet_source enib_packet 1k
xiota_packet vdd_packet 0 0 vg_packet vth_packet ib_packet damclk_integ_ota
xinteg_packet vdd 0 vg_packet vth_packet vref enib_packet 0 damclk_integ
Ccmp_packet vth_packet 0 10f

* 0.5 pF stepped by 0.2 V while joined to VG, top plate cleared between packets
Vjoin join_source 0 pulse(0 {vdd} 2.05u 5n 5n 445n 1u)
Rjoin join_source join 1k
Vclear clear_source 0 pulse({vdd} 0 2u 5n 5n 545n 1u)
Rclear clear_source clear 1k
Vpacket packet 0 pulse(0 0.2 2.1u 5n 5n 495n 1u)
Vdirection direction 0 pwl(0 0 21.8u 0 21.805u 1)
Bbottom bottom_source 0 V = v(packet)*(1 - 2*v(direction)) + 0.2*v(direction)
Rbottom bottom_source packet_bottom 1k
Xpacket packet_top packet_bottom sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
Xjoin vg_packet join packet_top 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xclear packet_top clear 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.control
set num_threads=1
save v(vg) v(vth) v(inn) v(vg_packet) v(vth_packet) i(vidd)

* SUPPLY CURRENT AND CHARGE PACKETS
tran 2n 46u 0 5n
meas tran idd_avg avg i(vidd) from=1.5u to=2u
let idd_ua = 1e6*idd_avg
meas tran vg_rest avg v(vg_packet) from=1.5u to=2u
let vg_excursion = abs(v(vg_packet) - vg_rest)
meas tran vg_peak max vg_excursion from=2u to=46u
let vg_step_mv = 1000*vg_peak
meas tran vth_start find v(vth_packet) at=1.9u
meas tran vth_low find v(vth_packet) at=21.9u
meas tran vth_end find v(vth_packet) at=45.9u
echo "idd_ua = $&idd_ua"
echo "vg_step_mv = $&vg_step_mv"
echo "vth_start_v = $&vth_start"
echo "vth_low_v = $&vth_low"
echo "vth_end_v = $&vth_end"

* LOOP GAIN, BOTH CONFIGURATIONS, WITH AND WITHOUT THE BYPASS, VTH AT BOTH ENDS OF ITS RANGE
set worst = 360
set worst_ugf = 0
set gain_min = 1000
foreach level 0.4 0.6
  foreach config 1 0
  foreach fast 0 1
    alterparam vth_level=$level
    alterparam dump=$config
    alterparam bypass=$fast
    reset
    op
    let vg_op_mv = 1000*v(vg)
    let vth_op = v(vth)
    echo level $level dump $config vth_op $&vth_op vg_op_mv $&vg_op_mv
    ac dec 40 1 100meg
    let loop_gain = -v(vg)/v(inn)
    let magnitude = mag(loop_gain)
    let phase = 180/pi*cph(loop_gain)
    let open_gain = db(-v(vth)/v(inn))
    let gain = open_gain[0]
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
    echo level $level dump $config bypass $fast gain $&gain margin $&margin ugf_khz $&ugf
    if margin < $worst
      set worst = "$&margin"
      set worst_ugf = "$&ugf"
    end
    if gain < $gain_min
      set gain_min = "$&gain"
    end
  end
  end
end

* A loop that never crosses unity keeps a margin of 0 and fails the row.
echo "pm_deg = $worst"
echo "ugf_khz = $worst_ugf"
echo "gain_db = $gain_min"
.endc
.end
