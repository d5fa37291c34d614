# Supply shift at this corner's code: the frequency at 1.62 V and at 1.98 V against 1.8 V, each
# level its own start from EN, run side by side. At a code given on the command line, 1.62 V only.
# A level stepped inside one start does not settle at once, because the threshold loop takes
# about ten microseconds to take up the comparator's change of delay.
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup supply

set law [circuit::string_law]
set code [expr {$argc ? [lindex $argv 0] : [circuit::nearest_code $law $circuit::period]}]
# At a given code only the low level is run, which is where the pass device's headroom ends.
set levels [expr {$argc ? {1.8 1.62} : {1.8 1.62 1.98}}]
set names {}
foreach level $levels {
    set name level_[string map {. p} $level]
    # the corner's own level is the osc start itself, so that the benches share one start
    set settings [expr {$level == $circuit::vdd ? {} : [list supply "{$level + 0}" half [expr {$level / 2}]]}]
    circuit::prepare $name $code [circuit::record $law $code] $settings
    lappend names $name
}
circuit::run $names

set frequencies {}
foreach name $names level $levels {
    lassign [circuit::settled $name] freq difference
    puts [format "freq_%s_mhz = %.6f" [string map {. p} $level] [expr {$freq / 1e6}]]
    puts [format "settle_%s_pct = %.4f" [string map {. p} $level] [expr {100 * $difference}]]
    lappend frequencies $freq
}

set shifts [lmap freq [lrange $frequencies 1 end] {expr {100 * ($freq / [lindex $frequencies 0] - 1)}}]
puts "code = $code"
foreach level [lrange $levels 1 end] shift $shifts {
    puts [format "shift_%s_pct = %.4f" [string map {. p} $level] $shift]
}
set worst [lindex [lsort -real -decreasing [lmap shift $shifts {expr {abs($shift)}}]] 0]
puts [format "shift_pct = %.4f" [lindex $shifts [lsearch -real [lmap shift $shifts {expr {abs($shift)}}] $worst]]]
