# Supply shift at this corner's code, or at the code given on the command line: the frequency
# at 1.62 V and at 1.98 V against 1.8 V, each level its own start from EN, run side by side.
# A level stepped inside one start does not settle at once, because the threshold loop takes
# about ten microseconds to take up the comparator's change of delay.
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup supply

set law [circuit::string_law]
set code [expr {$argc ? [lindex $argv 0] : [circuit::nearest_code $law $circuit::period]}]
set levels {1.8 1.62 1.98}
set names {}
foreach level $levels {
    set name level_[string map {. p} $level]
    circuit::prepare $name $code [circuit::record $law $code] \
        [list supply "{$level + 0}" half [expr {$level / 2}]]
    lappend names $name
}
circuit::run $names

set frequencies {}
foreach name $names level $levels {
    lassign [circuit::vectors $name] times clk current vth fast
    lassign [circuit::edges $times $clk $fast] edges span
    lassign [circuit::frequency $edges $span] freq difference
    puts [format "freq_%s_mhz = %.6f" [string map {. p} $level] [expr {$freq / 1e6}]]
    puts [format "settle_%s_pct = %.4f" [string map {. p} $level] [expr {100 * $difference}]]
    lappend frequencies $freq
}

lassign $frequencies nominal low high
set low_pct [expr {100 * ($low / $nominal - 1)}]
set high_pct [expr {100 * ($high / $nominal - 1)}]
puts "code = $code"
puts [format "low_pct = %.4f" $low_pct]
puts [format "high_pct = %.4f" $high_pct]
puts [format "shift_pct = %.4f" [expr {abs($low_pct) > abs($high_pct) ? $low_pct : $high_pct}]]
