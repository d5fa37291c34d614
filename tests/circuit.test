package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl circuit.tcl]
set ::env(SIGNOFF_HEADER) [file join $here cases rc_header.spice]

# A run folder laid out as signoff lays it out: spec/BENCH/CORNER under one root.
proc bench_folder {root bench} {
    set folder [file join $root spec $bench tt]
    file mkdir $folder
    set circuit::dir $folder
    return $folder
}

# An RC step whose capacitor is a parameter, so that two decks differ only in one value.
proc rc_deck {name farads} {
    return "* $name
.include $::env(SIGNOFF_HEADER)
Vin in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 $farads
.control
tran 10n 2u
meas tran t63 when v(out)=0.632 rise=1
wrdata $name.txt v(out)
.endc
.end"
}

proc write_deck {name text} {
    set channel [open [file join $circuit::dir $name.sp] w]
    puts $channel $text
    close $channel
}

# 1 when the log's RC time constant is the expected one within 1%
proc tau_is {log seconds} {
    if {![regexp {t63\s*=\s*(\S+)} $log -> value]} {
        return 0
    }
    expr {abs($value - $seconds) < 0.01 * $seconds}
}

# RUNS

test run-1 {decks run side by side each give their own log in the bench's folder} -setup {
    set root [tcltest::makeDirectory run1]
} -body {
    set folder [bench_folder $root first]
    write_deck alpha [rc_deck alpha 1n]
    write_deck gamma [rc_deck gamma 2n]
    set logs [circuit::run {alpha gamma}]
    list [tau_is [lindex $logs 0] 1e-6] [tau_is [lindex $logs 1] 2e-6] \
        [file exists [file join $folder gamma.txt]] [file exists [file join $folder alpha.cpu]] \
        [llength [glob -nocomplain -directory $root *]]
} -cleanup {
    tcltest::removeDirectory run1
} -result {1 1 1 1 1}

test run-2 {a deck that fails fails the run} -setup {
    set root [tcltest::makeDirectory run2]
} -body {
    bench_folder $root first
    write_deck bad "* bad\n.include $::env(SIGNOFF_HEADER)\nR1 a 0 1k\n.control\nnosuchcommand\n.endc\n.end"
    catch {circuit::run bad} message
    set message
} -cleanup {
    tcltest::removeDirectory run2
} -match glob -result {bad: *}

test run-3 {a deck waits while every core's slot is held, and runs once one is free} -setup {
    set root [tcltest::makeDirectory run3]
    set slots [file join $circuit::root build ngspice-slots]
    file mkdir $slots
    set cores [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    set holders {}
    for {set slot 1} {$slot <= $cores} {incr slot} {
        lappend holders [exec flock [file join $slots $slot] sleep 3 &]
    }
    after 300
} -body {
    bench_folder $root first
    write_deck alpha [rc_deck alpha 1n]
    set begun [clock milliseconds]
    set logs [circuit::run alpha]
    list [tau_is [lindex $logs 0] 1e-6] [expr {[clock milliseconds] - $begun > 2000}]
} -cleanup {
    foreach holder $holders {
        catch {exec kill $holder}
    }
    tcltest::removeDirectory run3
} -result {1 1}

test run-4 {a single short deck runs at once while every core's slot is held} -setup {
    set root [tcltest::makeDirectory run4]
    set ::env(SIGNOFF_NETLIST) $::env(SIGNOFF_HEADER)
    set slots [file join $circuit::root build ngspice-slots]
    file mkdir $slots
    set cores [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    set holders {}
    for {set slot 1} {$slot <= $cores} {incr slot} {
        lappend holders [exec flock [file join $slots $slot] sleep 3 &]
    }
    after 300
} -body {
    bench_folder $root first
    set begun [clock milliseconds]
    set log [circuit::simulate alpha [rc_deck alpha 1n]]
    list [tau_is $log 1e-6] [expr {[clock milliseconds] - $begun < 2000}]
} -cleanup {
    foreach holder $holders {
        catch {exec kill $holder}
    }
    tcltest::removeDirectory run4
} -result {1 1}

# MISMATCH SAMPLES

test sample-1 {an empty seed is a plain run} -body {
    set ::env(SIGNOFF_SEED) ""
    circuit::sample
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_SEED)
} -result 0

test sample-2 {a seed makes a mismatch sample} -body {
    set ::env(SIGNOFF_SEED) 3
    circuit::sample
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_SEED)
} -result 1

test sample-3 {no seed at all is a plain run} -body {
    unset -nocomplain ::env(SIGNOFF_SEED)
    circuit::sample
} -result 0

# OUTPUT FLOOR

test floor-1 {the floor lies where the gain falls 6 dB under its peak, below the peak} -body {
    format %.4f [circuit::gain_floor {0.2 0.3 0.4 0.5 0.6 0.7} {50 62 68 70 71 66} 6.0]
} -result 0.3500

test floor-2 {a fall above the peak does not count} -body {
    format %.4f [circuit::gain_floor {0.2 0.3 0.4 0.5 0.6 0.7} {55 66 70 71 60 40} 6.0]
} -result 0.2909

test floor-error-1 {a gain that never falls 6 dB has no floor} -body {
    circuit::gain_floor {0.2 0.3 0.4} {68 69 70} 6.0
} -returnCodes error -result {the gain stays within 6.0 dB of its peak down to 0.2 V}

# READING WINDOWS

test reading-1 {reading starts at the fifth edge after the span, the later window ten periods on} -body {
    set edges {}
    for {set i 0} {$i < 40} {incr i} {
        lappend edges [expr {$i * 1e-6}]
    }
    set window [lmap time [circuit::later_window $edges 10.5e-6 3] {format %.3g $time}]
    list [format %.3g [circuit::reading $edges 10.5e-6]] $window
} -result {1.5e-05 {2.8e-05 3e-05}}

test reading-2 {a record that ends before the later window fails} -body {
    set edges {}
    for {set i 0} {$i < 26} {incr i} {
        lappend edges [expr {$i * 1e-6}]
    }
    circuit::frequency $edges 10.5e-6
} -returnCodes error -match glob -result {record too short*}

test reading-3 {a creep that ends within the first four periods is read as settled at once} -body {
    set edges {}
    set time 0
    for {set i 0} {$i < 40} {incr i} {
        lappend edges $time
        set time [expr {$time + ($i < 14 ? 1.01e-6 : 1e-6)}]
    }
    lassign [circuit::frequency $edges 10.5e-6] freq difference slide
    format "%.0f %.6f %d" $freq [expr {abs($difference)}] $slide
} -result {1000000 0.000000 0}

test reading-4 {the cap is fifty periods after the first reading} -body {
    set edges {}
    set time 0
    for {set i 0} {$i < 110} {incr i} {
        lappend edges $time
        set time [expr {$time + 1e-6 * (1 + 1e-4 * $i)}]
    }
    circuit::frequency $edges 10.5e-6
} -returnCodes error -match glob -result {not settled: *at the cap, 50 periods after the first reading*}

# BYPASS COUNT

proc clock_edges {count} {
    set edges {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend edges [expr {$i * 1e-6}]
    }
    return $edges
}

test count-1 {sixteen edges in the bypass and sixteen in the span pass} -body {
    circuit::count_check own [clock_edges 50] 16.5e-6 32.5e-6
} -result {}

test count-error-1 {a bypass one edge short fails} -body {
    circuit::count_check own [clock_edges 50] 15.5e-6 32.5e-6
} -returnCodes error -result {own: the bypass counter gave 15 and 17 clock edges, not 16 and 16}

test count-error-2 {a span one edge long fails} -body {
    circuit::count_check own [clock_edges 50] 16.5e-6 33.5e-6
} -returnCodes error -result {own: the bypass counter gave 16 and 17 clock edges, not 16 and 16}

# STARTS READ, AND SIMULATED AGAIN AFTER A MISCOUNT

# Stand-ins for the simulator and the reading: run writes a log and a record for each start and
# notes what it ran; read_start fails a start named in ::miscount while its deck is at the loose
# charge tolerance, and otherwise gives the level and the time that it was asked to read from.
proc stand_in {} {
    rename circuit::run circuit::run_kept
    rename circuit::read_start circuit::read_start_kept
    set ::ran {}
    proc circuit::run {names} {
        lappend ::ran $names
        foreach name $names {
            foreach extension {log txt} {
                set channel [open [file join $circuit::dir $name.$extension] w]
                puts $channel $name
                close $channel
            }
        }
    }
    proc circuit::read_start {name level enable} {
        set deck [file join $circuit::dir $name.sp]
        if {$name in $::miscount && [string first $circuit::strict [read_text $deck]] < 0} {
            error "$name: the bypass counter gave 15 and 17 clock edges, not 16 and 16"
        }
        return [dict create level $level enable $enable]
    }
}

proc stand_in_ends {} {
    rename circuit::run {}
    rename circuit::read_start {}
    rename circuit::run_kept circuit::run
    rename circuit::read_start_kept circuit::read_start
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the .options line of a deck
proc options_of {path} {
    regexp -line {^\.options (.*)$} [read_text $path] -> options
    return $options
}

test starts-1 {a miscounted start runs once more at the strict tolerance, its first files kept} -setup {
    set root [tcltest::makeDirectory starts1]
    set ::env(SIGNOFF_NETLIST) $::env(SIGNOFF_HEADER)
    stand_in
    set ::miscount beta
} -body {
    set folder [bench_folder $root osc]
    circuit::prepare alpha 64 1e-6 40e-6
    circuit::prepare beta 64 1e-6 40e-6 [list supply "{1.62 + 0}" half 0.81 enable 3e-6]
    set read [circuit::starts {alpha beta}]
    list $::ran [dict get $read alpha] [dict get $read beta] \
        [expr {[options_of [file join $folder alpha.sp]] eq $circuit::options}] \
        [expr {[options_of [file join $folder beta.sp]] eq $circuit::strict}] \
        [expr {[options_of [file join $folder beta.miscounted.sp]] eq $circuit::options}] \
        [read_text [file join $folder beta.miscounted.log]]
} -cleanup {
    stand_in_ends
    tcltest::removeDirectory starts1
} -result {{{alpha beta} beta} {level 1.8 enable 0} {level 1.62 enable 3e-6} 1 1 1 {beta
}}

test starts-2 {a start that fails otherwise is not simulated again, and its error stands} -setup {
    set root [tcltest::makeDirectory starts2]
    set ::env(SIGNOFF_NETLIST) $::env(SIGNOFF_HEADER)
    stand_in
    set ::miscount {}
    rename circuit::read_start circuit::read_start_counting
    proc circuit::read_start {name level enable} {
        error "$name: the bypass or the fast-filter span never ends in the record"
    }
} -body {
    bench_folder $root osc
    circuit::prepare alpha 64 1e-6 40e-6
    list [catch {circuit::starts alpha} message] $message $::ran
} -cleanup {
    rename circuit::read_start {}
    rename circuit::read_start_counting circuit::read_start
    stand_in_ends
    tcltest::removeDirectory starts2
} -result {1 {alpha: the bypass or the fast-filter span never ends in the record} alpha}

test starts-3 {a start that miscounts again at the strict tolerance fails} -setup {
    set root [tcltest::makeDirectory starts3]
    set ::env(SIGNOFF_NETLIST) $::env(SIGNOFF_HEADER)
    stand_in
    set ::miscount {}
    rename circuit::read_start circuit::read_start_counting
    proc circuit::read_start {name level enable} {
        error "$name: the bypass counter gave 16 and 15 clock edges, not 16 and 16"
    }
} -body {
    bench_folder $root osc
    circuit::prepare alpha 64 1e-6 40e-6
    list [catch {circuit::starts alpha} message] $message $::ran
} -cleanup {
    rename circuit::read_start {}
    rename circuit::read_start_counting circuit::read_start
    stand_in_ends
    tcltest::removeDirectory starts3
} -result {1 {alpha: the bypass counter gave 16 and 15 clock edges, not 16 and 16} {alpha alpha}}

cleanupTests
