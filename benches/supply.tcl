# Supply shift: one start at 1.8 V, then 1.62 V and 1.98 V stepped in over 1 us each, at this
# corner's code or at the code given on the command line. A step reaches the charging mirror
# at once, because its gate filter is tied to VDD, so each level is read a few periods later.
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup supply

set law [circuit::string_law]
set code [expr {$argc ? [lindex $argv 0] : [circuit::nearest_code $law $circuit::period]}]
set period [circuit::rc $law $code]

# SUPPLY STEPS
# The first level holds the span and both windows; each later one, four periods of settling and
# both windows.
set levels {1.8 1.62 1.98}
set first_level [circuit::record $law $code]
set level_time [expr {27 * $period * 1.06}]
set steps [list 0 "{1.8 + 0}"]
set starts [list 0]
set time $first_level
foreach level [lrange $levels 1 end] {
    lappend steps $time [lindex $steps end] [expr {$time + 1e-6}] "{$level + 0}"
    lappend starts [expr {$time + 1e-6}]
    set time [expr {$time + 1e-6 + $level_time}]
}
lappend starts $time
set supply "pwl([join $steps])"

lassign [circuit::start supply $code $time [list supply $supply]] times clk current vth fast
lassign [circuit::edges $times $clk $fast] edges span

# LEVELS
set frequencies {}
foreach level $levels from [lrange $starts 0 end-1] to [lrange $starts 1 end] {
    set from [expr {$from == 0 ? $span : $from + 4 * $period}]
    set inside [lmap edge $edges {
        if {$edge > $to} continue
        set edge
    }]
    lassign [circuit::frequency $inside $from] freq difference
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
