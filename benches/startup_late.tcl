# Start-up at this corner's code with EN high before VREF: the supply is up, EN rises at 0.5 us
# and VREF only from 2 us to 4 us. Cycles count from VREF at 0.6 V until the frequency stays
# within 0.5% of its final value.
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup startup_late

set law [circuit::string_law]
set code [circuit::nearest_code $law $circuit::period]
set from 4e-6
circuit::prepare late $code [circuit::rc $law $code] [expr {[circuit::record $law $code] + $from}] \
    [dict create en "pwl(0 0 0.5u 0 0.502u {vdd})" vref "pwl(0 0 2u 0 4u 0.6)" enable $from]
set start [dict get [circuit::starts late] late]

puts "code = $code"
if {[dict exists $start unsettled]} {
    puts "late: [dict get $start unsettled]"
    puts "cycles: not measured, the start did not settle"
    return
}
# the 0.5% band is narrowed by the windows' difference, so that the count is never short
set band [expr {0.005 - abs([dict get $start difference])}]
puts [format "final_period_us = %.6f" [expr {1e6 / [dict get $start freq]}]]
puts [format "settle_pct = %.4f" [expr {100 * [dict get $start difference]}]]
puts "slide_periods = [dict get $start slide]"
puts "cycles = [measure::settle_cycles [dict get $start edges] $from $band]"
