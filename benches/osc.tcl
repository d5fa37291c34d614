# Whole circuit at this corner's code: frequency, supply current, period against 2RC and the
# threshold's margin to the integrator's floor
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup osc

# the lowest threshold at which the integrator OTA's output stage stays in saturation
set vth_floor 0.4

set law [circuit::string_law]
set code [circuit::nearest_code $law $circuit::period]
lassign [circuit::start osc $code [circuit::record $law $code]] times clk current vth fast
lassign [circuit::edges $times $clk $fast] edges from
lassign [circuit::frequency $edges $from] freq difference

# supply current and threshold over the second window
lassign [circuit::later_window $edges $from] t0 t1
set idd [expr {-[measure::mean_over $times $current $t0 $t1]}]
set vth_low [tcl::mathfunc::min {*}[lmap t $times v $vth {
    if {$t < $t0 || $t > $t1} continue
    set v
}]]

puts "code = $code"
puts [format "settle_pct = %.4f" [expr {100 * $difference}]]
puts [format "freq_mhz = %.6f" [expr {$freq / 1e6}]]
puts [format "idd_ua = %.4f" [expr {$idd * 1e6}]]
puts [format "rc_err_pct = %.4f" [expr {100 * (1 / ($freq * [circuit::rc $law $code])) - 100}]]
puts [format "vth_margin_mv = %.1f" [expr {1e3 * ($vth_low - $vth_floor)}]]
