# Start-up from 0 V at this corner's code, cycles counted until the frequency stays within 0.5%
# of its final value. With "toggle" the supply ramps up over 2 us, EN goes high and low again
# during the ramp and rises for good at 3 us, and cycles count from that edge. With "late" the
# supply is up, EN rises at 0.5 us, VREF only from 2 us to 4 us, and cycles count from VREF at
# 0.6 V.
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup startup

set law [circuit::string_law]
set code [circuit::nearest_code $law $circuit::period]

switch -- [lindex $argv 0] {
    toggle {
        set from 3e-6
        set settings [dict create uic uic supply "pwl(0 0 2u {vdd})" \
            en "pwl(0 0 0.8u 0 0.802u {vdd} 1.3u {vdd} 1.302u 0 3u 0 3.002u {vdd})"]
    }
    late {
        set from 4e-6
        set settings [dict create en "pwl(0 0 0.5u 0 0.502u {vdd})" vref "pwl(0 0 2u 0 4u 0.6)"]
    }
    default {
        error "usage: startup.tcl toggle|late"
    }
}
set record [expr {[circuit::record $law $code] + $from}]
lassign [circuit::start startup $code $record $settings] times clk current vth fast
lassign [circuit::edges $times $clk $fast] edges span

# The 0.5% band is narrowed by the windows' difference, so that the count is never short.
lassign [circuit::frequency $edges $span] freq difference
set band [expr {0.005 - abs($difference)}]
puts "code = $code"
puts [format "final_period_us = %.6f" [expr {1e6 / $freq}]]
puts [format "settle_pct = %.4f" [expr {100 * $difference}]]
puts "cycles = [measure::settle_cycles $edges $from $band]"
