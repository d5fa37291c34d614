# Trim search on the string's law, anchored by one transistor run, then the frequency on
# transistors at the returned code. The law is f(c) = f0 R(c0) / R(c), with R(c) from the string's
# operating point at every code and f0 from the whole circuit at c0, the code whose 2RC is nearest
# 1 us. The code above the anchor runs beside it, because the whole circuit runs faster than
# 1/(2RC) at every corner (rc_err below zero), so the search lands on one of the two; any other
# code is simulated after them.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl circuit.tcl]
source [file join $root tcl trim_search.tcl]
circuit::setup trim
set target 1e6

proc transistors {law codes} {
    global start
    set names {}
    foreach code $codes {
        circuit::prepare trim_$code $code [circuit::rc $law $code] [circuit::record $law $code]
        lappend names trim_$code
    }
    set read [circuit::starts $names]
    foreach code $codes {
        set start($code) [dict get $read trim_$code]
        if {[dict exists $start($code) unsettled]} {
            puts "code $code: [dict get $start($code) unsettled]"
        } else {
            puts [format "code %3d: %.6f MHz, windows %.4f%% apart after %d periods of run-on" $code \
                [expr {[dict get $start($code) freq] / 1e6}] \
                [expr {100 * [dict get $start($code) difference]}] [dict get $start($code) slide]]
        }
    }
}

# ANCHOR
set law [circuit::string_law]
set resistance [dict get $law r]
set anchor [circuit::nearest_code $law $circuit::period]
transistors $law [lsort -integer -unique [list $anchor [expr {min($anchor + 1, 127)}]]]
if {[dict exists $start($anchor) unsettled]} {
    puts "freq_err_pct: not measured, the anchor did not settle"
    return
}
set f0 [dict get $start($anchor) freq]

# SEARCH
proc law_frequency {code} {
    global f0 resistance anchor
    return [expr {$f0 * [lindex $resistance $anchor] / [lindex $resistance $code]}]
}
set result [trim::search law_frequency $target 7]
set code [dict get $result code]

# CHECK
if {![info exists start($code)]} {
    transistors $law $code
}
puts "anchor_code = $anchor"
puts "code = $code"
puts [format "law_mhz = %.6f" [expr {[dict get $result freq] / 1e6}]]
if {[dict exists $start($code) unsettled]} {
    puts "freq_err_pct: not measured, the returned code did not settle"
    return
}
set freq [dict get $start($code) freq]
puts [format "freq_mhz = %.6f" [expr {$freq / 1e6}]]
puts [format "freq_err_pct = %.4f" [expr {($freq / $target - 1) * 100}]]
