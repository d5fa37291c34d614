# Temperature drift at the code trimmed at 27 C: -20 C and 85 C against 27 C, three starts run
# side by side
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup drift

set law [circuit::string_law]
set code [circuit::nearest_code $law $circuit::period]
set temperatures {27 -20 85}
set names {}
foreach temperature $temperatures {
    set name [string map {- m} temp_$temperature]
    circuit::prepare $name $code [circuit::rc $law $code] [expr {[circuit::record $law $code] * 1.04}] \
        [list before "option temp=$temperature"]
    lappend names $name
}
set read [circuit::starts $names]

set frequencies {}
foreach name $names temperature $temperatures {
    set start [dict get $read $name]
    if {[dict exists $start unsettled]} {
        puts "$name: [dict get $start unsettled]"
        puts "freq_pct: not measured, $name did not settle"
        return
    }
    puts [format "freq_%s_mhz = %.6f" [string map {- m} $temperature] [expr {[dict get $start freq] / 1e6}]]
    lappend frequencies [dict get $start freq]
}

lassign $frequencies f_room f_cold f_hot
set cold [expr {100 * ($f_cold / $f_room - 1)}]
set hot [expr {100 * ($f_hot / $f_room - 1)}]
puts "code = $code"
puts [format "cold_pct = %.3f" $cold]
puts [format "hot_pct = %.3f" $hot]
puts [format "freq_pct = %.3f" [expr {abs($cold) > abs($hot) ? $cold : $hot}]]
