# Whole-circuit runs for the command benches: the string's law, the corner's code and one start
# of the macro in its fixture, read after the fast-filter span.
namespace eval circuit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable dir .
    variable vdd 1.8
    variable period 1e-6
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

# SHARED STARTS
# The corner's code at the corner's own supply is the osc start, the trim anchor, the trimrange
# reference and one supply level, and the string's sweep is the same in every bench. Each deck is
# simulated once a run: it is keyed by its text, the text of every file it includes and the
# ngspice version, the first bench to reach a key simulates it, and any other waits for its log
# and vectors and copies them under its own names, beside a note of where they came from. The
# keys live in the run's spec folder, which signoff empties at every run.
proc circuit::key {name} {
    variable dir
    set channel [open [file join $dir $name.sp]]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    # comment lines are left out: signoff names the bench in a comment of the cells' netlist
    set text [exec ngspice -v]
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            set channel [open $path]
            foreach included [split [read $channel] \n] {
                if {![string match {\**} $included]} {
                    append text $included \n
                }
            }
            close $channel
        } elseif {![string match {\**} $line]} {
            append text [string map [list "wrdata $name.txt" "wrdata start.txt"] $line] \n
        }
    }
    set file [file join $dir $name.key]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return [lindex [exec sha256sum $file] 0]
}

proc circuit::shared {key} {
    variable dir
    return [file join [file dirname [file dirname $dir]] starts $key]
}

# Returns the names whose keys this bench now holds; the others are simulated elsewhere.
proc circuit::claim {names} {
    variable dir
    variable keys
    set own {}
    foreach name $names {
        set keys($name) [key $name]
        set folder [shared $keys($name)]
        file mkdir [file dirname $folder]
        if {![catch {exec mkdir $folder}]} {
            lappend own $name
        }
    }
    return $own
}

proc circuit::publish {name outcome} {
    variable dir
    variable keys
    set folder [shared $keys($name)]
    foreach suffix {log txt} {
        if {[file exists [file join $dir $name.$suffix]]} {
            file copy -force [file join $dir $name.$suffix] [file join $folder start.$suffix]
        }
    }
    set channel [open [file join $folder $outcome.part] w]
    puts $channel [file join $dir $name]
    close $channel
    file rename -force [file join $folder $outcome.part] [file join $folder $outcome]
}

proc circuit::collect {name} {
    variable dir
    variable keys
    set folder [shared $keys($name)]
    while {![file exists [file join $folder done]] && ![file exists [file join $folder failed]]} {
        after 2000
    }
    set outcome [expr {[file exists [file join $folder done]] ? "done" : "failed"}]
    set channel [open [file join $folder $outcome]]
    set source [string trim [read $channel]]
    close $channel
    if {$outcome eq "failed"} {
        error "$name: the same deck failed in $source"
    }
    foreach suffix {log txt} {
        if {[file exists [file join $folder start.$suffix]]} {
            file copy -force [file join $folder start.$suffix] [file join $dir $name.$suffix]
        }
    }
    set channel [open [file join $dir $name.shared] w]
    puts $channel "$name.log and $name.txt are copies of [file tail $source].log and\
        [file tail $source].txt in [file dirname $source], simulated from the same deck"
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

proc circuit::run {names} {
    variable dir
    set own [claim $names]
    if {[llength $own]} {
        # the CPU time of the starts run here goes into NAME.cpu, for the README's bench times
        set script {cd "$1" && cpu="$2.cpu" && shift && for name in "$@"; do
            ngspice -b "$name.sp" > "$name.log" 2>&1 & done; wait; times > "$cpu"}
        set status [catch {exec sh -c $script sh $dir {*}$own} message]
        foreach name $own {
            if {$status || [catch {check $name}]} {
                publish $name failed
            } else {
                publish $name done
            }
        }
        if {$status} {
            error "ngspice failed on $own: $message"
        }
    }
    set logs {}
    foreach name $names {
        if {$name ni $own} {
            collect $name
        }
        lappend logs [check $name]
    }
    return $logs
}

proc circuit::simulate {name text} {
    write $name $text
    return [lindex [run [list $name]] 0]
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
proc circuit::string_law {} {
    variable dir
    set bits {}
    for {set bit 0} {$bit < 7} {incr bit} {
        set low [expr {1 << $bit}]
        set high [expr {2 << $bit}]
        append bits "Bt$bit t$bit 0 v = {vdd}*(floor((v(code)+0.25)/$low) - 2*floor((v(code)+0.25)/$high))\n"
        append bits "Btb$bit tb$bit 0 v = {vdd} - v(t$bit)\n"
    }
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
# PWL texts, uic for a start from 0 V, the level at which FAST is read, control lines to put
# before the transient (alter, option temp). The record ends a given number of periods after the fast-filter span, the period taken
# from the span itself (sixteen periods), and never later than $limit. Reading gives the times,
# CLK, the supply current, the threshold and FAST.
proc circuit::prepare {name code limit {settings {}}} {
    variable root
    variable vdd
    set settings [dict merge [list supply "{vdd}" vref 0.6 en "pwl(0 0 20n 0 22n {vdd})" \
        uic "" before "" half [expr {$vdd / 2}] periods 28.5] $settings]
    dict with settings {}
    write $name "
.include [file join $root spice damclk_phase.spice]
.include [file join $root spice damclk.spice]
.include [file join $root benches fixture.spice]
.param code=$code

Vdd vdd 0 $supply
Vdrv vdrv 0 $supply
Vref vref_src 0 $vref
Rref vref_src vref 10k
Ven en_src 0 $en
xfix vdd vdrv vref en_src clk damclk_fixture

.control
$before
* The first stop is entry 1 and the four saved vectors are entries 2 to 5, which delete counts.
stop when v(xfix.xdut.fast) > $half
save v(clk) i(vdd) v(xfix.xdut.vth) v(xfix.xdut.fast)
tran 1n $limit 0 1n $uic
let t_fast = time\[length(time) - 1\]
delete 1
stop when v(xfix.xdut.fast) < $half
resume
let t_span = time\[length(time) - 1\]
let t_end = t_span + $periods*(t_span - t_fast)/16
delete 6
stop when time > \$&t_end
resume
wrdata $name.txt v(clk) i(vdd) v(xfix.xdut.vth) v(xfix.xdut.fast)
.endc
.end
"
}

proc circuit::vectors {name} {
    variable dir
    return [measure::read_vectors [file join $dir $name.txt] 4]
}

proc circuit::start {name code record {settings {}}} {
    prepare $name $code $record $settings
    run [list $name]
    return [vectors $name]
}

# Rising CLK edges and the end of the fast-filter span, where reading may begin.
proc circuit::edges {times clk fast} {
    set high [lindex [lsort -real $clk] end]
    set edges [measure::crossings $times $clk [expr {$high / 2}] rise]
    set span [measure::crossings $times $fast [expr {$high / 2}] fall]
    if {[llength $span] == 0} {
        error "the fast-filter span never ends in the record"
    }
    return [list $edges [lindex $span 0]]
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

# Frequency in two windows of two periods twenty periods apart that must agree within 0.05%.
# Returns the frequency and the windows' difference.
proc circuit::frequency {edges from} {
    return [measure::settled_frequency $edges [reading $edges $from] 2 20 0.0005]
}

# A start's settled frequency and its windows' difference, read from its vectors.
proc circuit::settled {name} {
    lassign [vectors $name] times clk current vth fast
    lassign [edges $times $clk $fast] edges span
    return [frequency $edges $span]
}

# the start and end of the second window
proc circuit::later_window {edges from} {
    set first [lsearch -sorted -real $edges [reading $edges $from]]
    return [list [lindex $edges [expr {$first + 20}]] [lindex $edges [expr {$first + 22}]]]
}

# The longest record allowed: the span, both windows and the start at a period 30% longer than
# the law's 2RC, and 8 us of waiting for the comparator's bias.
proc circuit::record {law code} {
    return [expr {62 * [rc $law $code] * 1.3 + 8e-6}]
}
