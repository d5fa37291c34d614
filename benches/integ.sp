damclk integrator: loop margin, open-loop gain, noise, supply current and charge packets
Vdd vdd 0 {vdd}

.param code=0 dump=1 vth_level=0.5 bypass=0
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k+1))}

* REFERENCE AND CONTROLS
Vref vref_source 0 0.6
Rref vref_source vref 10k
Veni eni_source 0 {vdd}
Reni eni_source eni 1k
Venib enib_source 0 0
Renib enib_source enib 1k
Vbypass bypass_source 0 {vdd*bypass}
Rbypass bypass_source byp 1k

* TRIM BUS
Vt0 t0_source 0 {vdd*bit(code, 0)}
Vt1 t1_source 0 {vdd*bit(code, 1)}
Vt2 t2_source 0 {vdd*bit(code, 2)}
Vt3 t3_source 0 {vdd*bit(code, 3)}
Vt4 t4_source 0 {vdd*bit(code, 4)}
Vt5 t5_source 0 {vdd*bit(code, 5)}
Vt6 t6_source 0 {vdd*bit(code, 6)}
Vtb0 tb0_source 0 {vdd*(1 - bit(code, 0))}
Vtb1 tb1_source 0 {vdd*(1 - bit(code, 1))}
Vtb2 tb2_source 0 {vdd*(1 - bit(code, 2))}
Vtb3 tb3_source 0 {vdd*(1 - bit(code, 3))}
Vtb4 tb4_source 0 {vdd*(1 - bit(code, 4))}
Vtb5 tb5_source 0 {vdd*(1 - bit(code, 5))}
Vtb6 tb6_source 0 {vdd*(1 - bit(code, 6))}
Rt0 t0_source t0 1k
Rt1 t1_source t1 1k
Rt2 t2_source t2 1k
Rt3 t3_source t3 1k
Rt4 t4_source t4 1k
Rt5 t5_source t5 1k
Rt6 t6_source t6 1k
Rtb0 tb0_source tb0 1k
Rtb1 tb1_source tb1 1k
Rtb2 tb2_source tb2 1k
Rtb3 tb3_source tb3 1k
Rtb4 tb4_source tb4 1k
Rtb5 tb5_source tb5 1k
Rtb6 tb6_source tb6 1k

* BIAS FROM THE V-TO-I CONVERTER
* The integrator OTA takes IB_INT. The charge-packet copy below takes IB_CMP, an equal output of
* the same mirror, so that both copies see the trim code's bias.
xviota vdd 0 vref str gate ib_vi damclk_vi_ota
xmirror vdd 0 eni enib byp gate str degp dego ichg ib_vi ib_packet_source ib_int_source vref vok 0
+ damclk_vi_mirror
xstring vdd 0 str degp dego t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 damclk_trim_res
Vib ib_int_source ib_int 0
Vib_packet ib_packet_source ib_packet 0
Rsteer ichg ramp_hold 5k
Vramp ramp_hold 0 0.6

* LOOP UNDER TEST
xiota vdd 0 0 inn vo ib_int damclk_integ_ota
xinteg vdd 0 vg vo vth vref enib byp 0 damclk_integ
Ccmp vth 0 10f

* Cs ON THE VIRTUAL GROUND OR HELD
* Ramp A dumps its Cs onto VG through its own switches while dump=1 and tracks while dump=0.
* Ramp B tracks throughout, so VG sees its off dump switch.
Vdump dump_source 0 {vdd*dump}
Rdump dump_source dump_a 1k
Vtrack track_source 0 {vdd*(1 - dump)}
Rtrack track_source track_a 1k
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Vcmpin cmpin_source 0 0
Rcmpin cmpin_source cmpin 1k
xrampa 0 ramp_hold vref vg cmpin high 0 track_a track_a dump_a 0 damclk_ramp
xrampb 0 ramp_hold vref vg cmpin high 0 high high 0 0 damclk_ramp

* LOOP BREAK AT THE INN GATE
* Vbreak opens the loop for ac at the gate, which is far smaller than Cint. Lhold closes it at DC
* through a level shift, so the operating point is the closed loop's with VO at vth_level and VG
* near 0 V. Its resonance with Cint is near 0.05 Hz, below the sweep.
Vbreak inn vg dc 0 ac 1
Vshift vo vo_shift {vth_level}
Lhold vo_shift vg 1e12

* CHARGE-PACKET COPY
* A second copy runs the transient from its presets, so the DC path above stays out of it.
Vidd vdd vdd_packet 0
Venib_packet enib_packet_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Renib_packet enib_packet_source enib_packet 1k
xiota_packet vdd_packet 0 0 vg_packet vo_packet ib_packet damclk_integ_ota
xinteg_packet vdd 0 vg_packet vo_packet vth_packet vref enib_packet 0 0 damclk_integ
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
save v(vg) v(vo) v(vth) v(inn) v(vg_packet) v(vo_packet) v(vth_packet) i(vidd) i(vib_packet)

* SUPPLY CURRENT AND CHARGE PACKETS
* The DC hold above is a 1e12 H inductor, which the transient cannot step at the corners. The
* transient shorts it, since only the packet copy is measured there.
alterparam code=51
reset
alter @lhold[inductance] = 1e-9
tran 2n 46u 0 5n
meas tran idd_avg avg i(vidd) from=1.5u to=2u
meas tran ib_avg avg i(vib_packet) from=1.5u to=2u
let idd_ua = 1e6*(idd_avg + ib_avg)
meas tran vg_rest avg v(vg_packet) from=1.5u to=2u
let vg_excursion = abs(v(vg_packet) - vg_rest)
meas tran vg_peak max vg_excursion from=2u to=46u
let vg_step_mv = 1000*vg_peak
meas tran vth_start find v(vth_packet) at=1.9u
meas tran vth_low find v(vth_packet) at=21.9u
meas tran vo_low find v(vo_packet) at=21.9u
meas tran vth_end find v(vth_packet) at=45.9u
let ib_ua = 1e6*ib_avg
echo "ib_ua = $&ib_ua"
echo "idd_ua = $&idd_ua"
echo "vg_step_mv = $&vg_step_mv"
echo "vth_start_v = $&vth_start"
echo "vth_low_v = $&vth_low"
echo "vo_low_v = $&vo_low"
echo "vth_end_v = $&vth_end"

* NOISE IN OPERATION
* Cs on VG, filter in place, code 51. The input-referred density is taken at VO, ahead of the
* filter, so it is the OTA's own. The threshold line is an estimate: it weights the noise on VTH
* by 4 cos^2(pi f T/2) from 10 Hz and divides by the 1.2 V ramp swing.
alterparam code=51
alterparam dump=1
alterparam bypass=0
reset
noise v(vo) vbreak dec 20 10 100meg
setplot previous
let f = frequency
let index = 0
let last = length(f) - 1
while index < last
  if abs(log10(real(f[index])/10)) < 0.01
    let en_10hz_nv = 1e9*inoise_spectrum[index]
    echo "en_10hz_nv = $&en_10hz_nv"
  end
  if abs(log10(real(f[index])/1e3)) < 0.01
    let en_1khz_nv = 1e9*inoise_spectrum[index]
    echo "en_1khz_nv = $&en_1khz_nv"
  end
  if abs(log10(real(f[index])/1e6)) < 0.01
    let en_1mhz_nv = 1e9*inoise_spectrum[index]
    echo "en_1mhz_nv = $&en_1mhz_nv"
  end
  let index = index + 1
end
setplot const

noise v(vth) vbreak dec 20 10 100meg
setplot previous
let f = frequency
let index = 0
let last = length(f) - 1
let area = 0
while index < last
  let low = onoise_spectrum[index]^2*4*cos(pi*real(f[index])*0.5e-6)^2
  let high = onoise_spectrum[index + 1]^2*4*cos(pi*real(f[index + 1])*0.5e-6)^2
  let area = area + 0.5*(low + high)*real(f[index + 1] - f[index])
  let index = index + 1
end
let threshold_ppm = 1e6*sqrt(area)/1.2
echo "threshold_ppm = $&threshold_ppm"
setplot const

* LOOP GAIN
* Both trim codes, Cs on VG and held, with and without the bypass, VO at both ends of its range.
set worst = 360
set worst_ugf = 0
set gain_min = 1000
foreach code 0 127
foreach level 0.4 0.6
  foreach config 1 0
  foreach fast 0 1
    alterparam code=$code
    alterparam vth_level=$level
    alterparam dump=$config
    alterparam bypass=$fast
    reset
    ac dec 40 1 100meg
    let loop_gain = -v(vg)/v(inn)
    let magnitude = mag(loop_gain)
    let phase = 180/pi*cph(loop_gain)
    let open_gain = db(-v(vo)/v(inn))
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
    echo case code $code level $level dump $config bypass $fast: gain $&gain dB, margin $&margin deg, ugf $&ugf kHz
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
end

* A loop that never crosses unity keeps a margin of 0 and fails the row.
echo "pm_deg = $worst"
echo "ugf_khz = $worst_ugf"
echo "gain_db = $gain_min"
.endc
.end
