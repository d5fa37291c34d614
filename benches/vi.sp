damclk V-to-I converter: loop margin, gate level and mirror
Vdd vdd 0 {vdd}

.param code=51 byp_level=0 fast_level=0
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k+1))}

* REFERENCE AND CONTROLS
Vref vref_source 0 0.6
Rref vref_source vref 10k
Veni eni_source 0 {vdd}
Reni eni_source eni 1k
Venib enib_source 0 0
Renib enib_source enib 1k
Vbyp byp_source 0 {vdd*byp_level}
Rbyp byp_source byp 1k
Vfast fast_source 0 {vdd*fast_level}
Rfast fast_source fast 1k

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

* V-TO-I CONVERTER
xota vdd 0 vref inn gate ib_vi damclk_vi_ota
xmirror vdd 0 eni enib byp gate str_mirror degp dego ichg ib_vi ib_cmp ib_int vref vok fast
+ damclk_vi_mirror
Vstring str_mirror str 0
xstring vdd 0 str degp dego t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 damclk_trim_res

* LOOP BREAK AT INN
* The inductor closes the loop for the operating point and opens it for ac.
Lbreak str inn 1e6
Cinject inn probe 1
Vprobe probe 0 dc 0 ac 1

* LOADS
Rsteer ichg ramp 5k
Vramp ramp 0 0.6
Xcmp_diode ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xint_diode ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.control
set num_threads=1
save i(vstring) i(vramp) i(vdd) v(gate) v(xota.tail) v(str) v(inn)

* CURRENTS AT CODE 51
op
let istr_ua = i(vstring)*1e6
let ichg_ua = i(vramp)*1e6
let mirror_err_pct = 100*(ichg_ua/istr_ua - 1)
let idd_ua = -i(vdd)*1e6
print istr_ua ichg_ua mirror_err_pct idd_ua

* TRIM STEPS
* String resistance at code 0, each single bit and code 127. The worst step of the code, at the
* carries into each bit, is given in LSB of the whole range.
foreach code 0 1 2 4 8 16 32 64 127 51
  alterparam code=$code
  reset
  op
  let r = v(str)/i(vstring)
  set r_$code = "$&r"
end
let lsb = ($r_127 - $r_0)/127
let w0 = $r_1 - $r_0
let w1 = $r_2 - $r_0
let w2 = $r_4 - $r_0
let w3 = $r_8 - $r_0
let w4 = $r_16 - $r_0
let w5 = $r_32 - $r_0
let w6 = $r_64 - $r_0
let d0 = abs(w0 - lsb)
let d1 = abs(w1 - w0 - lsb)
let d2 = abs(w2 - w1 - w0 - lsb)
let d3 = abs(w3 - w2 - w1 - w0 - lsb)
let d4 = abs(w4 - w3 - w2 - w1 - w0 - lsb)
let d5 = abs(w5 - w4 - w3 - w2 - w1 - w0 - lsb)
let d6 = abs(w6 - w5 - w4 - w3 - w2 - w1 - w0 - lsb)
let steps = vector(7)
let steps[0] = d0
let steps[1] = d1
let steps[2] = d2
let steps[3] = d3
let steps[4] = d4
let steps[5] = d5
let steps[6] = d6
let dnl_lsb = maximum(steps)/lsb
let lsb_pct = 100*lsb/$r_51
echo "dnl_lsb = $&dnl_lsb"
echo "lsb_pct = $&lsb_pct"

* GATE LEVEL AT CODE 0
* The OTA output floor is taken as its tail node plus 0.1 V, the saturation voltage of the lvt input device in weak inversion.
alterparam code=0
reset
op
let gate_v = v(gate)
let gate_margin_v = v(gate) - v(xota.tail) - 0.1
print gate_v gate_margin_v

* TAIL HEADROOM AT CODE 0, BYPASS ON
* The bypass boosts the tail four times, so its Vds is least there.
alterparam byp_level=1
reset
op
let tail_vds_mv = 1e3*v(xota.tail)
echo "tail_vds_mv = $&tail_vds_mv"
alterparam byp_level=0

* LOOP GAIN, CODES 0 AND 127, FILTER BYPASSED (0), AT A FIFTH OF RF (1) AND WHOLE (2)
set worst = 360
foreach code 0 127
  foreach filter 0 1 2
    alterparam code=$code
    if $filter = 0
      alterparam byp_level=1
      alterparam fast_level=0
    end
    if $filter = 1
      alterparam byp_level=0
      alterparam fast_level=1
    end
    if $filter = 2
      alterparam byp_level=0
      alterparam fast_level=0
    end
    reset
    ac dec 20 1 1g
    let loop_gain = -v(str)/v(inn)
    let magnitude = mag(loop_gain)
    let phase = 180/pi*cph(loop_gain)
    let margin = 360
    let index = 0
    let last = length(magnitude) - 1
    while index < last
      if magnitude[index] >= 1 & magnitude[index + 1] < 1
        let margin = 180 + phase[index]
        break
      end
      let index = index + 1
    end
    if margin < $worst
      set worst = "$&margin"
    end
    echo code $code filter $filter margin $&margin
  end
end

* A loop that never crosses unity keeps 360 and fails the row.
echo "pm_deg = $worst"
.endc
.end
