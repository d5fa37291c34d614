# Trim search on the string's law, anchored by one transistor run, then a transistor run at the
# returned code. The law is f(c) = f0 R(c0) / R(c), with R(c) from the string's operating point
# at every code and f0 from the whole circuit at c0, the code whose 2RC is nearest 1 us.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl circuit.tcl]
source [file join $root tcl trim_search.tcl]
circuit::setup trim
set target 1e6

proc transistors {law code} {
    circuit::prepare trim_$code $code [circuit::record $law $code]
    circuit::run trim_$code
    lassign [circuit::settled trim_$code] freq difference
    puts [format "code %3d: %.6f MHz, windows %.4f%% apart" $code [expr {$freq / 1e6}] \
              [expr {100 * $difference}]]
    return $freq
}

# ANCHOR
set law [circuit::string_law]
set resistance [dict get $law r]
set anchor [circuit::nearest_code $law $circuit::period]
set f0 [transistors $law $anchor]

# SEARCH
proc law_frequency {code} {
    global f0 resistance anchor
    return [expr {$f0 * [lindex $resistance $anchor] / [lindex $resistance $code]}]
}
set result [trim::search law_frequency $target 7]
set code [dict get $result code]

# CHECK
set freq [expr {$code == $anchor ? $f0 : [transistors $law $code]}]
puts "anchor_code = $anchor"
puts "code = $code"
puts [format "law_mhz = %.6f" [expr {[dict get $result freq] / 1e6}]]
puts [format "freq_mhz = %.6f" [expr {$freq / 1e6}]]
puts [format "freq_err_pct = %.4f" [expr {($freq / $target - 1) * 100}]]
