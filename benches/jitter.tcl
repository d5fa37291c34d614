# Period jitter estimate at this corner's trimmed code. The charging current, comparator and
# integrator lines come from .noise runs of the blocks. ngspice cannot show noise that a switch
# samples and holds, so the reset and threshold-loop lines are kT/C terms of the measured
# capacitors. Every figure printed here is an estimate.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        error "$name is not set; the jitter bench runs under signoff"
    }
}
set dir $env(SIGNOFF_DIR)
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set kt [expr {1.380649e-23 * $kelvin}]
set period 1e-6

# Runs one deck in the run folder and returns its log. A deck that stops early fails the bench.
proc simulate {name text} {
    global dir env
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel "* damclk jitter: $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $text
    close $channel
    set log [file join $dir $name.log]
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $dir $deck > $log 2>@1} message]} {
        error "ngspice failed on $name: $message"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {[regexp -line {^(Error|.*simulation interrupted|.*Simulation interrupted).*$} $output line]} {
        error "$name: $line"
    }
    return $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
        error "no figure $name in the log"
    }
    return [measure::number $value $name]
}

proc spectrum {file} {
    global dir
    lassign [measure::read_vectors [file join $dir $file] 1] freqs density
    return [list $freqs $density]
}

set trim_sources {
Vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vt6 t6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vtb0 tb0 0 {vdd - vdd*(floor(code/1)-2*floor(code/2))}
Vtb1 tb1 0 {vdd - vdd*(floor(code/2)-2*floor(code/4))}
Vtb2 tb2 0 {vdd - vdd*(floor(code/4)-2*floor(code/8))}
Vtb3 tb3 0 {vdd - vdd*(floor(code/8)-2*floor(code/16))}
Vtb4 tb4 0 {vdd - vdd*(floor(code/16)-2*floor(code/32))}
Vtb5 tb5 0 {vdd - vdd*(floor(code/32)-2*floor(code/64))}
Vtb6 tb6 0 {vdd - vdd*(floor(code/64)-2*floor(code/128))}
}

# STRING, NODE CAPACITANCES AND CINT
# The string is held at VREF at both ends of the code. A spare ramp charged by a known current
# gives Ct and Ct + Cs, and Cint is charged the same way with VTH held.
set output [simulate capacitors "
.param code=0 track=0
Vdrv vdrv 0 {vdd}
Vref vref 0 0.6
Vstr str 0 0.6
$trim_sources
xstring vdrv 0 str degp dego t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 damclk_trim_res
Rdegp degp 0 1meg
Rdego dego 0 1meg
Iramp vdrv ichg 4.9u
Vrst rst 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
Vtrack track 0 {vdd*track}
xramp 0 ichg vref 0 cmpin rst vdrv track track 0 0 damclk_ramp
Vth vth 0 0.55
Iint vdrv vg 4u
Venib enib 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
xinteg vdrv 0 vg vth vref enib 0 damclk_integ
.control
op
let r_low = 0.6/(-i(vstr))
echo \"r_low = \$&r_low\"
alterparam code=127
reset
op
let r_high = 0.6/(-i(vstr))
echo \"r_high = \$&r_high\"
tran 1n 1.5u 0 1n
meas tran ta when v(xramp.ramp)=0.1 rise=1
meas tran tb when v(xramp.ramp)=0.4 rise=1
let cnode = 4.9e-6*(tb - ta)/0.3
meas tran tc when v(vg)=0.1 rise=1
meas tran td when v(vg)=0.4 rise=1
let cint = 4e-6*(td - tc)/0.3
echo \"cnode = \$&cnode\"
echo \"cint = \$&cint\"
alterparam track=1
reset
tran 1n 1u 0 1n
meas tran ta when v(xramp.ramp)=0.1 rise=1
meas tran tb when v(xramp.ramp)=0.4 rise=1
let cnode_cs = 4.9e-6*(tb - ta)/0.3
echo \"cnode_cs = \$&cnode_cs\"
.endc
.end
"]
set r_low [figure $output r_low]
set r_high [figure $output r_high]
set cnode [figure $output cnode]
set cs [expr {[figure $output cnode_cs] - $cnode}]
set cint [figure $output cint]
if {$cs <= 0 || $cint <= 0} {
    error "capacitances out of order: Cs $cs, Cint $cint"
}

# TRIMMED CODE
# the code whose 2RC is nearest the target period, with R linear in the code
set step [expr {($r_high - $r_low) / 127.0}]
set code [expr {round(($period / (2 * $cnode) - $r_low) / $step)}]
set code [expr {min(max($code, 0), 127)}]

# NOISE RUNS
# The V-to-I converter at the trimmed code with its filter in place feeds a ramp held at VREF,
# the comparator at its trip point and the integrator closed in hold. Each block takes its bias
# from the converter.
set output [simulate noise "
.param code=$code vtrip=0.55
Vdd vdd 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k noisy=0
$trim_sources
Veni eni 0 {vdd}
Venib enib 0 0
Vbyp byp 0 0
xota vdd 0 vref str gate ib_vi damclk_vi_ota
xmirror vdd 0 eni enib byp gate str degp dego ichg ib_vi ib_cmp ib_int vref vok 0 damclk_vi_mirror
xres vdd 0 str degp dego t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 damclk_trim_res
Vsense ichg ramp 0
Vramp ramp 0 0.6
Hsense sense 0 Vsense 1

Vinn inn 0 0.55
Vinp inp_src 0 dc {vtrip} ac 1
Rinp inp_src inp 1k noisy=0
xcmp vdd 0 inp inn ib_cmp eni out damclk_cmp
Cout out 0 5f

xiota vdd 0 0 vgi vth ib_int damclk_integ_ota
xinteg vdd 0 vg vth vref enib 0 damclk_integ
Vbreak vgi vg 0
Vshift vth vth_shift 0.55
Lhold vth_shift vg 1e12
Ccmp vth 0 10f
.control
option sparse
op
let ichg = i(vsense)
echo \"ichg = \$&ichg\"

* comparator trip point, where the first stage is linear, then its input noise
dc vinp 0.45 0.65 0.5m
meas dc trip when v(xcmp.gain)=[expr {$env(SIGNOFF_VDD) / 2}] cross=1
alter vinp dc = \$&trip
op
noise v(xcmp.stage1) vinp dec 20 10 100meg
setplot previous
wrdata cmp_noise.txt inoise_spectrum
setplot const

* charging current noise into the ramp, filter in place
noise v(sense) vinp dec 20 10 100meg
setplot previous
wrdata charge_noise.txt onoise_spectrum
setplot const

* threshold noise of the integrator in hold
noise v(vth) vinp dec 20 10 100meg
setplot previous
wrdata integ_noise.txt onoise_spectrum
.endc
.end
"]
set current [figure $output ichg]
set slope [expr {$current / ($cnode + $cs)}]

# COMPARATOR DELAY
# a ramp at the circuit's slope through the trip point sets the noise band 1/(2 td)
set output [simulate delay "
Vdd vdd 0 {vdd}
Iref vdd ib 0.25u
Vinn inn 0 0.55
Veni eni 0 {vdd}
Vinp inp_src 0 pwl(0 0.1 0.2u 0.1 [expr {0.2e-6 + 0.7 / $slope}] 0.8)
Rinp inp_src inp 1k
xcmp vdd 0 inp inn ib eni out damclk_cmp
Cout out 0 5f
.control
tran 0.5n [expr {0.3e-6 + 0.7 / $slope}] 0 0.5n
meas tran cross when v(inp)=0.55 rise=1
meas tran edge when v(out)=0.9 rise=1
let td = edge - cross
echo \"td = \$&td\"
.endc
.end
"]
set td [figure $output td]
if {$td <= 0} {
    error "comparator delay is not positive: $td"
}

# LINES
# The nulls of the sinc and sine weights are floored at 1e-12, so that log-log integration holds.
set pi 3.141592653589793

# charge over one period: |T sinc(pi f T)|^2 on the current density
lassign [spectrum charge_noise.txt] freqs density
set weighted [lmap f $freqs d $density {
    set x [expr {$pi * $f * $period}]
    expr {$d * $d * $period * $period * max((sin($x) / $x) ** 2, 1e-12)}
}]
set charge_q [measure::integrate_psd $freqs $weighted [lindex $freqs 0] [lindex $freqs end] V^2/Hz loglog]
set charge_ppm [expr {1e6 * $charge_q / ($current * $period)}]

# comparator: input noise over 1/(2 td), two independent crossings a period
lassign [spectrum cmp_noise.txt] freqs density
set band [expr {min(1.0 / (2 * $td), [lindex $freqs end])}]
set cmp_v [measure::integrate_psd $freqs $density [lindex $freqs 0] $band V/rtHz loglog]
set cmp_ppm [expr {1e6 * sqrt(2) * $cmp_v / $slope / $period}]

# integrator: threshold difference across one period, 4 sin^2(pi f T)
lassign [spectrum integ_noise.txt] freqs density
set weighted [lmap f $freqs d $density {
    expr {$d * $d * max(4 * sin($pi * $f * $period) ** 2, 1e-12)}
}]
set integ_v [measure::integrate_psd $freqs $weighted [lindex $freqs 0] [lindex $freqs end] V^2/Hz loglog]
set integ_ppm [expr {1e6 * $integ_v / $slope / $period}]

# reset kT/C of each ramp's start level, two ramps a period
set reset_ppm [expr {1e6 * sqrt(2 * $kt / $cnode) / $slope / $period}]

# threshold loop: two kT/Cs samples a half period, the loop keeps k/(2 - k) of them, and
# successive peaks are correlated by 1 - k
set k [expr {$cs / $cint}]
set loop_v [expr {sqrt(2 * $kt / $cs * $k / (2 - $k))}]
set loop_ppm [expr {1e6 * sqrt(2 * (2 - $k)) * $loop_v / $slope / $period}]

set total [measure::rss [list $charge_ppm $cmp_ppm $integ_ppm $reset_ppm $loop_ppm]]

puts [format "code = %d" $code]
puts [format "slope_mv_ns = %.4f" [expr {$slope * 1e-6}]]
puts [format "td_ns = %.2f" [expr {$td * 1e9}]]
puts [format "cmp_band_mhz = %.3f" [expr {$band / 1e6}]]
puts [format "k = %.4f" $k]
puts [format "charge_ppm = %.2f" $charge_ppm]
puts [format "cmp_ppm = %.2f" $cmp_ppm]
puts [format "integ_ppm = %.2f" $integ_ppm]
puts [format "reset_ppm = %.2f" $reset_ppm]
puts [format "loop_ppm = %.2f" $loop_ppm]
puts [format "period_ppm = %.2f" $total]
