# Trim range: the slowest and the fastest code against this corner's code, three starts run
# side by side. Each figure needs its own two starts settled: a start that fails the two-window
# check leaves its figure out, with the reason printed, and the row then has no value.
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup trimrange

set law [circuit::string_law]
set nominal [circuit::nearest_code $law $circuit::period]
set codes [list $nominal 0 127]
foreach code $codes {
    circuit::prepare code_$code $code [circuit::record $law $code]
}
circuit::run [lmap code $codes {string cat code_$code}]

foreach code $codes {
    # only the two-window check may leave a figure out; any other error fails the bench
    if {[catch {circuit::settled code_$code} result options]} {
        if {![string match "not settled:*" $result]} {
            return -options $options $result
        }
        puts "code $code: $result"
        continue
    }
    lassign $result freq difference
    puts [format "freq_%d_mhz = %.6f" $code [expr {$freq / 1e6}]]
    puts [format "settle_%d_pct = %.4f" $code [expr {100 * $difference}]]
    set frequency($code) $freq
}

puts "code = $nominal"
if {![info exists frequency($nominal)]} {
    puts "down_pct and up_pct: not measured, the corner's code did not settle"
} else {
    if {[info exists frequency(127)]} {
        puts [format "down_pct = %.3f" [expr {100 * (1 - $frequency(127) / $frequency($nominal))}]]
    } else {
        puts "down_pct: not measured, code 127 did not settle"
    }
    if {[info exists frequency(0)]} {
        puts [format "up_pct = %.3f" [expr {100 * ($frequency(0) / $frequency($nominal) - 1)}]]
    } else {
        puts "up_pct: not measured, code 0 did not settle"
    }
}
