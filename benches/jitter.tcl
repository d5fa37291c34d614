# Period jitter estimate at this corner's code, line by line. The charging current, comparator
# and threshold lines come from .noise runs of the blocks from 10 Hz, each weighted as the line
# acts on the period. ngspice cannot show noise that a switch samples and holds, so the reset
# and threshold-loop lines are kT/C terms of the measured capacitors. Every figure printed here
# is an estimate.
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup jitter
set dir $circuit::dir
set vdd $circuit::vdd
set period $circuit::period
set kt [expr {1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15)}]
set f_low 10
set f_high 100e6

proc spectrum {file} {
    global dir
    lassign [measure::read_vectors [file join $dir $file] 1] freqs density
    return [list $freqs $density]
}

set law [circuit::string_law]
set code [circuit::nearest_code $law $period]
set cnode [dict get $law cnode]

set trim_sources "
.param code=$code
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k+1))}
"
for {set bit 0} {$bit < 7} {incr bit} {
    append trim_sources "Vt$bit t$bit 0 {vdd*bit(code, $bit)}\n"
    append trim_sources "Vtb$bit tb$bit 0 {vdd*(1 - bit(code, $bit))}\n"
}

# the converter at the code with its filter in place, biasing every block as in the circuit
set converter "
$trim_sources
Vdd vdd 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k noisy=0
Veni eni 0 {vdd}
Venib enib 0 0
Vbyp byp 0 0
xota vdd 0 vref str gate ib_vi damclk_vi_ota
xmirror vdd 0 eni enib byp gate str degp dego ichg ib_vi ib_cmp ib_int vref vok 0 damclk_vi_mirror
xres vdd 0 str degp dego t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 damclk_trim_res
"

# CAPACITANCES
# A ramp charged by a known current with the mux onto the comparator's gate, then with Cs
# tracking as well, and Cint charged with the integrator output held.
set output [circuit::simulate capacitors "
.param track=0
Vdrv vdrv 0 {vdd}
Vref vref 0 0.6
Iramp vdrv ichg 4.9u
Vrst rst 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
Vtrack track 0 {vdd*track}
xramp 0 ichg vref 0 cmpin rst vdrv track track 0 vdrv damclk_ramp
Ibias vdrv ib 0.25u
Vinn inn 0 0.5
xcmp vdrv 0 cmpin inn ib vdrv 0 0 out rdy damclk_cmp
xff out 0 vdrv 0 0 vdrv vdrv q qn sky130_fd_sc_hd__dfrbp_1

Vo vo 0 0.55
Iint vdrv vg 4u
Venib enib 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
xinteg vdrv 0 vg vo vth vref enib 0 0 damclk_integ
.control
tran 1n 2u 0 1n
meas tran ta when v(xramp.ramp)=0.1 rise=1
meas tran tb when v(xramp.ramp)=0.5 rise=1
let cnode_gate = 4.9e-6*(tb - ta)/0.4
meas tran tc when v(vg)=0.1 rise=1
meas tran td when v(vg)=0.4 rise=1
let cint = 4e-6*(td - tc)/0.3
echo \"cnode_gate = \$&cnode_gate\"
echo \"cint = \$&cint\"
alterparam track=1
reset
tran 1n 1u 0 1n
meas tran ta when v(xramp.ramp)=0.1 rise=1
meas tran tb when v(xramp.ramp)=0.5 rise=1
let cnode_cs = 4.9e-6*(tb - ta)/0.4
echo \"cnode_cs = \$&cnode_cs\"
.endc
.end
"]
set cnode_gate [circuit::figure $output cnode_gate]
set cs [expr {[circuit::figure $output cnode_cs] - $cnode_gate}]
set cint [circuit::figure $output cint]
if {$cs <= 0 || $cint <= 0 || $cnode_gate < $cnode} {
    error "capacitances out of order: Cnode $cnode, with the gate $cnode_gate, Cs $cs, Cint $cint"
}

# NOISE RUNS
# The charging current into a ramp held at VREF, the comparator at its trip point (input and
# first-stage output), and the threshold behind its filter with the integrator closed in hold.
set output [circuit::simulate noise "
$converter
Vsense ichg ramp 0
Vramp ramp 0 0.6
Hsense sense 0 Vsense 1

Vinn inn 0 0.5
Vinp inp_src 0 dc 0.5 ac 1
Rinp inp_src inp 1k noisy=0
xcmp vdd 0 inp inn ib_cmp eni byp byp out rdy damclk_cmp
xff out 0 vdd 0 0 vdd vdd q qn sky130_fd_sc_hd__dfrbp_1

xiota vdd 0 0 vgi vo ib_int damclk_integ_ota
xinteg vdd 0 vg vo vth vref enib 0 0 damclk_integ
Vbreak vgi vg 0
Vshift vo vo_shift 0.5
Lhold vo_shift vg 1e12
Ccmp vth 0 10f
.control
option sparse
op
let ichg = i(vsense)
echo \"ichg = \$&ichg\"

dc vinp 0.4 0.6 0.5m
meas dc trip when v(xcmp.gain)=[expr {$vdd / 2}] cross=1
set trip_value = \"\$&trip\"
alter vinp dc = \$trip_value
op
let stage_trip = v(xcmp.stage1)
echo \"stage_trip = \$&stage_trip\"
noise v(xcmp.gain) vinp dec 20 $f_low $f_high
setplot previous
wrdata cmp_noise.txt inoise_spectrum
setplot const

* the pair steered wholly into the diode side, so the tail current and its noise flow through
* the diode's 40 kOhm degeneration
alter vinp dc = 0.2
alter vinn dc = 0.8
op
let tail_volts = v(xcmp.deg1)
echo \"tail_volts = \$&tail_volts\"
noise v(xcmp.deg1) vinp dec 20 $f_low $f_high
setplot previous
wrdata tail_noise.txt onoise_spectrum
setplot const
alter vinp dc = \$trip_value
alter vinn dc = 0.5

noise v(sense) vinp dec 20 $f_low $f_high
setplot previous
wrdata charge_noise.txt onoise_spectrum
setplot const

noise v(vth) vinp dec 20 $f_low $f_high
setplot previous
wrdata integ_noise.txt onoise_spectrum
.endc
.end
"]
set current [circuit::figure $output ichg]
set stage_trip [circuit::figure $output stage_trip]
set tail_volts [circuit::figure $output tail_volts]
set slope [expr {$current / ($cnode_gate + $cs)}]

# COMPARATOR DELAY AND OUTPUT SLOPE
# The comparator is biased from the converter and drives its flip-flop. A ramp at the circuit's
# slope crosses the threshold, and the first stage's slope is read where it crosses the trip of
# the inverter after it.
set rise [expr {0.7 / $slope}]
set output [circuit::simulate delay "
$converter
Vsense ichg ramp 0
Vramp ramp 0 0.6
Vinn inn 0 0.5
Vinp inp 0 pwl(0 0.1 0.3u 0.1 [expr {0.3e-6 + $rise}] 0.8)
Vib ib_cmp ib_sense 0
xcmp vdd 0 inp inn ib_sense eni byp byp out rdy damclk_cmp
xff out 0 vdd 0 0 vdd vdd q qn sky130_fd_sc_hd__dfrbp_1
.control
tran 0.1n [expr {0.4e-6 + $rise}] 0 0.5n
meas tran cross when v(inp)=0.5 rise=1
meas tran edge when v(out)=[expr {$vdd / 2}] rise=1
let td = edge - cross
meas tran ib avg i(vib) from=0.1u to=0.25u
let tail_current = 16*abs(ib)
meas tran ts1 when v(xcmp.stage1)=[expr {$stage_trip - 0.05}] rise=1
meas tran ts2 when v(xcmp.stage1)=[expr {$stage_trip + 0.05}] rise=1
let output_slope = 0.1/(ts2 - ts1)
echo \"td = \$&td\"
echo \"tail_current = \$&tail_current\"
echo \"output_slope = \$&output_slope\"
.endc
.end
"]
set td [circuit::figure $output td]
set output_slope [circuit::figure $output output_slope]
set tail_current [circuit::figure $output tail_current]
if {$td <= 0} {
    error "comparator delay is not positive: $td"
}

# LINES
set k [expr {$cs / $cint}]
set f_loop [expr {$k / (acos(-1) * $period)}]

lassign [spectrum charge_noise.txt] freqs density
set charge_ppm [measure::charge_line_ppm $freqs $density $period $current $f_low $f_high]

# While the first stage slews, the tail current sets the edge time, so the tail's noise moves
# the edge by td times its relative noise, over the comparator's band above the loop's. The
# tail's current noise is read across the diode's degeneration R with the pair steered to that
# side, less R's own 4kTR. The edge moves as the first stage's output noise over its slope.
set band [expr {1.0 / (2 * $td)}]
set degeneration [expr {$tail_volts / $tail_current}]
lassign [spectrum tail_noise.txt] freqs density
set tail_density [lmap d $density {
    expr {sqrt(max($d * $d - 4 * $kt * $degeneration, 1e-60))}
}]
set tail_rms [expr {[measure::integrate_psd $freqs $tail_density $f_loop $band V/rtHz loglog] / $degeneration}]
set tail_rel [expr {$tail_rms / $tail_current}]
set output_rms [expr {$tail_rel * $td * $output_slope}]
lassign [spectrum cmp_noise.txt] freqs density
set cmp_ppm [measure::comparator_line_ppm $freqs $density $period $slope $f_loop $td \
                 $output_rms $output_slope]
set tail_ppm [expr {1e6 * sqrt(2) * $tail_rel * $td / $period}]

lassign [spectrum integ_noise.txt] freqs density
set threshold_ppm [measure::threshold_line_ppm $freqs $density $period $slope $f_low $f_high]

set reset_ppm [measure::reset_line_ppm $kt $cnode $period $slope]
set loop_ppm [measure::loop_line_ppm $kt $cs $cint $period $slope]
set total [measure::rss [list $charge_ppm $cmp_ppm $threshold_ppm $reset_ppm $loop_ppm]]

puts "every figure below is an estimate"
puts [format "code = %d" $code]
puts [format "f_low_hz = %g" $f_low]
puts [format "slope_mv_ns = %.4f" [expr {$slope * 1e-6}]]
puts [format "cnode_gate_pf = %.3f" [expr {$cnode_gate * 1e12}]]
puts [format "cs_pf = %.3f" [expr {$cs * 1e12}]]
puts [format "cint_pf = %.3f" [expr {$cint * 1e12}]]
puts [format "k = %.4f" $k]
puts [format "f_loop_khz = %.2f" [expr {$f_loop / 1e3}]]
puts [format "td_ns = %.2f" [expr {$td * 1e9}]]
puts [format "cmp_tail_ua = %.3f" [expr {$tail_current * 1e6}]]
puts [format "cmp_output_uv = %.2f" [expr {$output_rms * 1e6}]]
puts [format "cmp_output_slope_v_ns = %.4f" [expr {$output_slope * 1e-9}]]
puts [format "cmp_tail_ppm = %.2f" $tail_ppm]
puts [format "charge_ppm = %.2f" $charge_ppm]
puts [format "cmp_ppm = %.2f" $cmp_ppm]
puts [format "threshold_ppm = %.2f" $threshold_ppm]
puts [format "reset_ppm = %.2f" $reset_ppm]
puts [format "loop_ppm = %.2f" $loop_ppm]
puts [format "period_ppm = %.2f" $total]
