# Trim range: the slowest and the fastest code against this corner's code, three starts run
# side by side
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup trimrange

set law [circuit::string_law]
set nominal [circuit::nearest_code $law $circuit::period]
set codes [list $nominal 0 127]
foreach code $codes {
    circuit::prepare code_$code $code [circuit::record $law $code]
}
circuit::run [lmap code $codes {string cat code_$code}]

set frequencies {}
foreach code $codes {
    lassign [circuit::settled code_$code] freq difference
    puts [format "freq_%d_mhz = %.6f" $code [expr {$freq / 1e6}]]
    puts [format "settle_%d_pct = %.4f" $code [expr {100 * $difference}]]
    lappend frequencies $freq
}

lassign $frequencies f_nominal f_fast f_slow
puts "code = $nominal"
puts [format "down_pct = %.3f" [expr {100 * (1 - $f_slow / $f_nominal)}]]
puts [format "up_pct = %.3f" [expr {100 * ($f_fast / $f_nominal - 1)}]]
