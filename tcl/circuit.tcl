# Whole-circuit runs for the command benches: the string's law, the corner's code and one start
# of the macro in its fixture, read after the fast-filter span.
namespace eval circuit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable dir .
    variable vdd 1.8
    variable period 1e-6
    # run-on windows: two periods each, ten apart, within 0.025%, the later one ending at most
    # 50 periods after the first reading
    variable count 2
    variable gap 10
    variable tolerance 0.00025
    variable cap 50
    # The whole-circuit transients: the step limit, and the simulator's options for them. The
    # kit's cell netlists give their inner nodes no junction area, so a latch node holds a
    # fraction of a femtofarad, and in one long time step the simulator can land a latch in its
    # other state: the bypass counter then miscounts. Two femtofarads on every node, about what a
    # drawn latch node has in its diffusions and wire alone, keep each latch where it was; with
    # them the charge tolerance can be 1 fC at a 2 ns step limit, though not at 4 ns, and a start
    # that still miscounts is simulated again at the strict tolerance of 0.1 fC (doc/failures.md,
    # "A latch of the bypass counter flipped in the simulation").
    variable step 2n
    variable options "klu cshunt=2e-15 chgtol=1e-15"
    variable strict "klu cshunt=2e-15 chgtol=1e-16"
    # how each start was prepared, and the level and time from which it is read
    variable decks {}
}
source [file join $circuit::root tcl measure.tcl]

proc circuit::setup {bench} {
    variable dir
    variable vdd
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set; the $bench bench runs under signoff"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd [measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
}

# Decks are written into the run folder and run there, several at once where a bench asks for
# it, each ngspice on one thread. A deck that stops early fails the bench.
proc circuit::write {name text} {
    variable dir
    global env
    set channel [open [file join $dir $name.sp] w]
    puts $channel "* damclk $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $text
    close $channel
}

proc circuit::check {name} {
    variable dir
    set channel [open [file join $dir $name.log]]
    set output [read $channel]
    close $channel
    if {[regexp -line {^(Error|.*interrupted due to error|.*failed!).*$} $output line]} {
        error "$name: $line"
    }
    if {![string match "*Simulation executed*" $output] && ![regexp {Total analysis time} $output]} {
        error "$name: ngspice ended without finishing its analyses"
    }
    return $output
}

# Every whole-circuit start first takes one of as many slots as the machine has cores, a lock
# file under build/ngspice-slots that holds nothing. signoff runs eight bench runs at a time
# and osc runs five starts side by side, so without the slots some twenty starts shared the
# eight cores of the CI run of commit 156bac5, and the same five starts of osc at tt then cost
# twice the CPU time that they cost with eight at a time (README, "Run time"). A start that
# waits for a slot polls every two seconds; the locks go with their processes, so a crash
# leaves none behind. nproc is asked without OMP_NUM_THREADS, which signoff sets to 1 for every
# tool and which nproc obeys. A single short deck (circuit::simulate: the string's operating
# point, the floor sweep, the jitter bench's runs, seconds to two CPU-minutes each) runs at
# once beside the starts: in the CI run of commit 53a36d2 the jitter bench at tt waited 27
# minutes for its first slot behind the starts and ran out of its bench's time.
proc circuit::run {names {queue 1}} {
    variable dir
    variable root
    set slots [file join $root build ngspice-slots]
    file mkdir $slots
    # The CPU time of the starts is added to NAME.cpu, for the README's bench times. Standard
    # output is line-buffered, so that ngspice's notes on the other stream cannot land inside
    # an echoed figure.
    set script {cd "$1" && slots="$2" && queue="$3" && cpu="$4.cpu" && shift 3 && cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc) &&
        start() {
            if [ "$queue" = 0 ]; then
                stdbuf -oL ngspice -b "$1.sp" > "$1.log" 2>&1
                return 0
            fi
            while :; do
                slot=1
                while [ $slot -le $cores ]; do
                    flock -n -E 75 "$slots/$slot" stdbuf -oL ngspice -b "$1.sp" > "$1.log" 2>&1
                    [ $? -ne 75 ] && return 0
                    slot=$((slot + 1))
                done
                sleep 2
            done
        }
        for name in "$@"; do start "$name" & done; wait; times >> "$cpu"}
    if {[catch {exec sh -c $script sh $dir $slots $queue {*}$names} message]} {
        error "ngspice failed on $names: $message"
    }
    return [lmap name $names {check $name}]
}

proc circuit::simulate {name text} {
    write $name $text
    return [lindex [run [list $name] 0] 0]
}

proc circuit::figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
        error "no figure $name in the log"
    }
    return [measure::number $value $name]
}

# STRING LAW
# The string is held at VREF and its bits come from one code source, so a single DC sweep gives
# R at every code. A spare ramp charged by a known current gives the timing node's capacitance.
# the trim bits and their complements as sources, from a code that may be an expression
proc circuit::trim_bits {code} {
    set bits {}
    for {set bit 0} {$bit < 7} {incr bit} {
        set low [expr {1 << $bit}]
        set high [expr {2 << $bit}]
        append bits "Bt$bit t$bit 0 v = {vdd}*(floor($code/$low) - 2*floor($code/$high))\n"
        append bits "Btb$bit tb$bit 0 v = {vdd} - v(t$bit)\n"
    }
    return $bits
}

proc circuit::string_law {} {
    variable dir
    set bits [trim_bits (v(code)+0.25)]
    set output [simulate string "
Vdrv vdrv 0 {vdd}
Vref vref 0 0.6
Vcode code 0 0
$bits
Vstr str 0 0.6
xstring vdrv 0 str degp dego t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 damclk_trim_res
Rdegp degp 0 1meg
Rdego dego 0 1meg

Iramp vdrv ichg 4.9u
Vrst rst 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
xramp 0 ichg vref 0 cmpin rst vdrv 0 0 0 0 damclk_ramp
.control
dc vcode 0 127 1
let r = -0.6/i(vstr)
wrdata string.txt r
tran 1n 1u 0 1n
meas tran ta when v(xramp.ramp)=0.1 rise=1
meas tran tb when v(xramp.ramp)=0.5 rise=1
let cnode = 4.9e-6*(tb - ta)/0.4
echo \"cnode = \$&cnode\"
.endc
.end
"]
    lassign [measure::read_vectors [file join $dir string.txt] 1] codes resistance
    if {[llength $codes] != 128} {
        error "string sweep gave [llength $codes] codes, not 128"
    }
    set expected 0
    foreach code $codes {
        if {$code != $expected} {
            error "string sweep gave code $code where $expected was due"
        }
        incr expected
    }
    set cnode [figure $output cnode]
    if {$cnode <= 0 || [tcl::mathfunc::min {*}$resistance] <= 0} {
        error "string law out of range: Cnode $cnode"
    }
    return [dict create r $resistance cnode $cnode]
}

# the code whose 2RC is nearest the period
proc circuit::nearest_code {law period} {
    set best 0
    set cnode [dict get $law cnode]
    set error Inf
    set code 0
    foreach r [dict get $law r] {
        set miss [expr {abs(2 * $r * $cnode - $period)}]
        if {$miss < $error} {
            set error $miss
            set best $code
        }
        incr code
    }
    return $best
}

proc circuit::rc {law code} {
    return [expr {2 * [lindex [dict get $law r] $code] * [dict get $law cnode]}]
}

# WHOLE CIRCUIT
# One start of the macro in its fixture. Settings may give the supply, VREF and EN sources as
# PWL texts, uic for a start from 0 V, the time of EN's last rise (the deck looks for the span's
# end only after it, so that an EN pulse during the supply ramp cannot pass for it), the level at
# which CLK and done2 are read and control lines to put before the transient (alter, option
# temp). $period is the law's 2RC, which places the run-on reading's stops. The record never runs
# past $limit.
proc circuit::prepare {name code period limit {settings {}}} {
    variable root
    variable vdd
    variable decks
    dict set decks $name [list $code $period $limit $settings]
    set settings [dict merge [list supply "{vdd}" vref 0.6 en "pwl(0 0 20n 0 22n {vdd})" \
        uic "" before "" half [expr {$vdd / 2}] enable 0 options $circuit::options] $settings]
    dict with settings {}
    # The deck stops only where no flip-flop switches: when done2 rises, once the counter has
    # nothing left to count, and, for a start with an EN pulse, 0.2 us before EN's last rise,
    # from where it looks for done2. The six saves are entries 1 to 6 of ngspice's list of
    # saves and stops, and every stop of the run-on reading takes the next number.
    set saves "v(clk) i(vdd) v(xfix.xdut.vth) v(xfix.xdut.fast) v(xfix.xdut.vo) v(xfix.xdut.xphase.done2)"
    set done2 "stop when v(xfix.xdut.xphase.done2) > $half"
    if {$enable > 0} {
        set arm "save $saves\nstop when time > [expr {$enable - 2e-7}]\ntran $circuit::step $limit 0 $circuit::step $uic\n"
        append arm "delete 7\n$done2\nresume"
        set span 8
    } else {
        set arm "save $saves\n$done2\ntran $circuit::step $limit 0 $circuit::step $uic"
        set span 7
    }
    write $name "
.include [file join $root spice damclk_phase.spice]
.include [file join $root spice damclk.spice]
.include [file join $root benches fixture.spice]
.param code=$code
.options $options

Vdd vdd 0 $supply
Vdrv vdrv 0 $supply
Vref vref_src 0 $vref
Rref vref_src vref 10k
Ven en_src 0 $en
xfix vdd vdrv vref en_src clk damclk_fixture

.control
$before
$arm
let t_span = time\[length(time) - 1\]
let period = $period
delete $span
let number = [expr {$span + 1}]
[run_on t_span $half $limit]
wrdata $name.txt v(clk) i(vdd) v(xfix.xdut.vth) v(xfix.xdut.fast) v(xfix.xdut.vo)
.endc
.end
"
}

# RUN-ON READING
# The first reading starts on the fifth edge after the time in $from. The record runs on one
# period at a time until two windows of $count periods, $gap apart, agree, or the later window
# ends $cap periods after the first reading. The bench reads the windows again from the vectors,
# with a tolerance a little looser than the 0.02% here, so that the record is never short.
proc circuit::run_on {from half limit} {
    variable count
    variable gap
    variable cap
    set later_at [expr {$gap + $count}]
    return "
let start = 5
let cap_edge = start + $cap
let tries = 0
let t_next = $from + (start + $later_at + 1.25)*period
stop when time > \$&t_next
resume
while tries < [expr {$cap + 20}]
  let tries = tries + 1
  if time\[length(time) - 1\] > [expr {0.999 * $limit}]
    echo the record reached its limit
    break
  end
  let early_at = start + $count
  let later_from = start + $gap
  let later_at = start + $later_at
  let e_start = -1
  let e_early = -1
  let e_from = -1
  let e_later = -1
  meas tran e_start when v(clk)=$half rise=\$&start td=\$&$from
  meas tran e_early when v(clk)=$half rise=\$&early_at td=\$&$from
  meas tran e_from when v(clk)=$half rise=\$&later_from td=\$&$from
  meas tran e_later when v(clk)=$half rise=\$&later_at td=\$&$from
  let t_next = time\[length(time) - 1\] + period
  if e_start > 0 & e_early > e_start & e_from > e_early & e_later > e_from
    let difference = (e_early - e_start)/(e_later - e_from) - 1
    if abs(difference) < 0.0002
      break
    end
    if later_at >= cap_edge
      break
    end
    let start = start + 1
    let t_next = e_later + 1.25*period
  end
  delete \$&number
  let number = number + 1
  stop when time > \$&t_next
  resume
end"
}

# Several starts side by side, each read after its span: a dict of read_start's dicts. A start
# whose bypass counter miscounted is simulated once more at the strict charge tolerance, all
# such starts side by side, and its first record is kept under NAME.miscounted.
proc circuit::starts {names} {
    variable decks
    variable strict
    variable dir
    run $names
    set result {}
    set again {}
    foreach name $names {
        if {[catch {read_prepared $name} start options]} {
            if {![string match "*the bypass counter gave*" $start]} {
                return -options $options $start
            }
            puts "$start; simulated again at the strict charge tolerance"
            foreach extension {sp log txt} {
                file rename -force [file join $dir $name.$extension] \
                    [file join $dir $name.miscounted.$extension]
            }
            lassign [dict get $decks $name] code period limit settings
            prepare $name $code $period $limit [dict merge $settings [list options $strict]]
            lappend again $name
        } else {
            dict set result $name $start
        }
    }
    if {[llength $again]} {
        run $again
        foreach name $again {
            dict set result $name [read_prepared $name]
        }
    }
    return $result
}

# a start read at the level and from the time that it was prepared with
proc circuit::read_prepared {name} {
    variable decks
    variable vdd
    set settings [lindex [dict get $decks $name] 3]
    set level [expr {[dict exists $settings half] ? 2 * [dict get $settings half] : $vdd}]
    set enable [expr {[dict exists $settings enable] ? [dict get $settings enable] : 0}]
    return [read_start $name $level $enable]
}

proc circuit::vectors {name} {
    variable dir
    return [measure::read_vectors [file join $dir $name.txt] 5]
}

# Reading starts four periods after the end of the fast-filter span, where the filtered gate has
# caught up with the converter's last movement (doc/failures.md).
proc circuit::reading {edges from} {
    set first [lsearch -real -sorted -bisect $edges $from]
    if {$first < 0 || [lindex $edges $first] < $from} {
        incr first
    }
    set start [lindex $edges [expr {$first + 4}]]
    if {$start eq ""} {
        error "record too short: fewer than five edges after $from"
    }
    return $start
}

# The run-on frequency after the span: the later window's frequency, the windows' difference
# and the periods that the windows slid before they agreed.
proc circuit::frequency {edges from} {
    variable count
    variable gap
    variable tolerance
    variable cap
    return [measure::run_on_frequency $edges [reading $edges $from] $count $gap $tolerance $cap]
}

# the start and end of the later window once the windows agree
proc circuit::later_window {edges from slide} {
    variable count
    variable gap
    set first [expr {[lsearch -sorted -real $edges [reading $edges $from]] + $slide + $gap}]
    return [list [lindex $edges $first] [lindex $edges [expr {$first + $count}]]]
}

# One start read after its span: a dict with its frequency, windows' difference and slide, the
# later window's mean supply current and lowest VO, and the edges for start-up counts. A start
# that fails the run-on reading gives its reason under "unsettled" and no frequency. CLK and FAST
# are read at half of $level (the corner's supply unless given), and only after $enable.
proc circuit::read_start {name {level ""} {enable 0}} {
    variable vdd
    if {$level eq ""} {
        set level $vdd
    }
    lassign [vectors $name] times clk current vth fast vo
    set half [expr {$level / 2.0}]
    set rise [after $enable [measure::crossings $times $fast $half rise]]
    set span [after $enable [measure::crossings $times $fast $half fall]]
    if {[llength $rise] == 0 || [llength $span] == 0} {
        error "$name: the bypass or the fast-filter span never ends in the record"
    }
    set edges [after $enable [measure::crossings $times $clk $half rise]]
    count_check $name $edges [lindex $rise 0] [lindex $span 0]
    set from [lindex $span 0]
    set result [dict create edges $edges from $from level $level]
    if {[catch {frequency $edges $from} reading options]} {
        if {![string match "not settled:*" $reading] && ![string match "record too short:*" $reading]} {
            return -options $options $reading
        }
        return [dict set result unsettled $reading]
    }
    lassign $reading freq difference slide
    lassign [later_window $edges $from $slide] t0 t1
    set low Inf
    foreach t $times v $vo {
        if {$t >= $t0 && $t <= $t1 && $v < $low} {
            set low $v
        }
    }
    dict set result freq $freq
    dict set result difference $difference
    dict set result slide $slide
    dict set result idd [expr {-[measure::mean_over $times $current $t0 $t1]}]
    dict set result vo_low $low
    return $result
}

proc circuit::after {time values} {
    return [lmap value $values {
        if {$value <= $time} continue
        set value
    }]
}

# The bypass and the fast-filter span each last sixteen clock periods. A simulator step too
# long for the logic shows first as a miscount, and the start is then not a valid run.
proc circuit::count_check {name edges rise fall} {
    set bypass 0
    set span 0
    foreach edge $edges {
        if {$edge < $rise} {
            incr bypass
        } elseif {$edge < $fall} {
            incr span
        }
    }
    if {$bypass != 16 || $span != 16} {
        error "$name: the bypass counter gave $bypass and $span clock edges, not 16 and 16"
    }
}

# The longest record allowed: the span and the capped run-on reading at a period 30% longer than
# the law's 2RC, and 8 us of waiting for the comparator's bias.
proc circuit::record {law code} {
    variable cap
    return [expr {(32 + 5 + $cap + 2) * [rc $law $code] * 1.3 + 8e-6}]
}

# A mismatch sample is a run with a seed; signoff sets SIGNOFF_SEED empty in a plain run.
proc circuit::sample {} {
    global env
    return [expr {[info exists env(SIGNOFF_SEED)] && [string trim $env(SIGNOFF_SEED)] ne ""}]
}

# OUTPUT FLOOR
# The integrator OTA alone, biased from the converter at the given code, with VO held at each
# level by a DC loop through a level shift and a large inductor. Returns the lowest VO below
# the gain's peak where the open-loop gain is still within 6 dB of that peak.
proc circuit::vo_floor {code} {
    set bits [trim_bits $code]
    set levels {}
    for {set step 0} {$step <= 50} {incr step} {
        lappend levels [format %.3f [expr {0.2 + 0.02 * $step}]]
    }
    set output [simulate floor "
Vdd vdd 0 {vdd}
$bits
Vref vref_src 0 0.6
Rref vref_src vref 10k
Veni eni 0 {vdd}
xstring vdd 0 str degp dego t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 damclk_trim_res
xviota vdd 0 vref str gate ib_vi damclk_vi_ota
xmirror vdd 0 eni 0 0 gate str degp dego ichg ib_vi ib_cmp ib_int vref vok 0 damclk_vi_mirror
Vramp ramp 0 0.6
Rsteer ichg ramp 5k
Vcmp ib_cmp 0 0.5

* VG is held at AC by Cg, so the AC source sees the open loop
xiota vdd 0 0 inn vo ib_int damclk_integ_ota
Vbreak inn vg dc 0 ac 1
Cg vg 0 1u
Vshift vo vo_shift 0.5
Lhold vo_shift vg 1e12
.control
foreach level $levels
  alter vshift dc = \$level
  ac lin 1 10 10
  let gain = db(-v(vo)/v(inn))
  echo level \$level gain \$&gain
  destroy
end
.endc
.end
"]
    set levels {}
    set gains {}
    foreach {-> level gain} [regexp -all -line -inline {^level (\S+) gain (\S+)\s*$} $output] {
        lappend levels [measure::number $level "floor level"]
        lappend gains [measure::number $gain "gain at $level V"]
    }
    if {[llength $levels] != 51} {
        error "floor sweep gave [llength $levels] levels, not 51"
    }
    return [gain_floor $levels $gains 6.0]
}

# the level below the peak where the gain first falls $drop dB under it, interpolated
proc circuit::gain_floor {levels gains drop} {
    set best [lsearch -exact -real $gains [tcl::mathfunc::max {*}$gains]]
    set limit [expr {[lindex $gains $best] - $drop}]
    for {set index $best} {$index > 0} {incr index -1} {
        set upper [lindex $gains $index]
        set lower [lindex $gains [expr {$index - 1}]]
        if {$lower < $limit} {
            return [measure::interpolate $lower [lindex $levels [expr {$index - 1}]] \
                        $upper [lindex $levels $index] $limit]
        }
    }
    error "the gain stays within $drop dB of its peak down to [lindex $levels 0] V"
}
