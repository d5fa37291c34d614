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

test shared-1 {a deck run by two benches is simulated once, and the second copies it} -setup {
    set root [tcltest::makeDirectory shared1]
} -body {
    bench_folder $root first
    write_deck alpha [rc_deck alpha 1n]
    circuit::run alpha
    set second [bench_folder $root second]
    write_deck beta [rc_deck beta 1n]
    set log [lindex [circuit::run beta] 0]
    list [tau_is $log 1e-6] [file exists [file join $second beta.txt]] \
        [file exists [file join $second beta.shared]] \
        [llength [glob -directory [file join $root spec starts] *]]
} -cleanup {
    tcltest::removeDirectory shared1
} -result {1 1 1 1}

test shared-5 {included files that differ only in comments share a start} -setup {
    set root [tcltest::makeDirectory shared5]
    set first_cells [tcltest::makeFile "* The cells of bench first\n.option reltol=1e-3\n" cells5a.spice]
    set second_cells [tcltest::makeFile "* The cells of bench second\n.option reltol=1e-3\n" cells5b.spice]
} -body {
    bench_folder $root first
    write_deck alpha [string map [list $::env(SIGNOFF_HEADER) $first_cells] [rc_deck alpha 1n]]
    bench_folder $root second
    write_deck beta [string map [list $::env(SIGNOFF_HEADER) $second_cells] [rc_deck beta 1n]]
    set circuit::dir [file join $root spec second tt]
    set second_key [circuit::key beta]
    set circuit::dir [file join $root spec first tt]
    expr {[circuit::key alpha] eq $second_key}
} -cleanup {
    tcltest::removeDirectory shared5
    tcltest::removeFile cells5a.spice
    tcltest::removeFile cells5b.spice
} -result 1

test shared-2 {decks that differ in one value are two starts} -setup {
    set root [tcltest::makeDirectory shared2]
} -body {
    bench_folder $root first
    write_deck alpha [rc_deck alpha 1n]
    write_deck gamma [rc_deck gamma 2n]
    set logs [circuit::run {alpha gamma}]
    list [tau_is [lindex $logs 0] 1e-6] [tau_is [lindex $logs 1] 2e-6] \
        [llength [glob -directory [file join $root spec starts] *]] \
        [file exists [file join $circuit::dir gamma.shared]]
} -cleanup {
    tcltest::removeDirectory shared2
} -result {1 1 2 0}

test shared-3 {a bench waiting for a deck that failed elsewhere fails too} -setup {
    set root [tcltest::makeDirectory shared3]
} -body {
    bench_folder $root first
    write_deck bad "* bad\n.include $::env(SIGNOFF_HEADER)\nR1 a 0 1k\n.control\nnosuchcommand\n.endc\n.end"
    set first [catch {circuit::run bad} message]
    bench_folder $root second
    write_deck bad2 "* bad2\n.include $::env(SIGNOFF_HEADER)\nR1 a 0 1k\n.control\nnosuchcommand\n.endc\n.end"
    set second [catch {circuit::run bad2} message2]
    list $first $second [string match "*failed in*" $message2]
} -cleanup {
    tcltest::removeDirectory shared3
} -result {1 1 1}

test shared-4 {a changed included file makes a new key} -setup {
    set root [tcltest::makeDirectory shared4]
    set header [tcltest::makeFile "* header\n.option reltol=1e-3\n" header4.spice]
} -body {
    bench_folder $root first
    set deck [string map [list $::env(SIGNOFF_HEADER) $header] [rc_deck alpha 1n]]
    write_deck alpha $deck
    set before [circuit::key alpha]
    tcltest::makeFile "* header\n.option reltol=2e-3\n" header4.spice
    expr {$before ne [circuit::key alpha]}
} -cleanup {
    tcltest::removeDirectory shared4
    tcltest::removeFile header4.spice
} -result 1

# READING WINDOWS

test reading-1 {reading starts at the fifth edge after the span} -body {
    set edges {}
    for {set i 0} {$i < 40} {incr i} {
        lappend edges [expr {$i * 1e-6}]
    }
    set window [lmap time [circuit::later_window $edges 10.5e-6] {format %.3g $time}]
    list [format %.3g [circuit::reading $edges 10.5e-6]] $window
} -result {1.5e-05 {3.5e-05 3.7e-05}}

test reading-2 {a record that ends before the second window fails} -body {
    set edges {}
    for {set i 0} {$i < 36} {incr i} {
        lappend edges [expr {$i * 1e-6}]
    }
    circuit::frequency $edges 10.5e-6
} -returnCodes error -match glob -result {record too short*}

test reading-3 {a creep that ends within the first four periods is read as settled} -body {
    set edges {}
    set time 0
    for {set i 0} {$i < 50} {incr i} {
        lappend edges $time
        set time [expr {$time + ($i < 14 ? 1.01e-6 : 1e-6)}]
    }
    lassign [circuit::frequency $edges 10.5e-6] freq difference
    format "%.0f %.6f" $freq $difference
} -result {1000000 0.000000}

cleanupTests
