# Frequency and supply current over whole periods at the end of the osc run, and the period against 2RC
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
lassign [measure::read_vectors [file join $dir clk.txt] 2] times clk current
set edges [measure::crossings $times $clk [expr {[lindex [lsort -real $clk] end] / 2}] rise]

# LAST EIGHT PERIODS
if {[llength $edges] < 12} {
    error "only [llength $edges] clock edges in the record"
}
set used [lrange $edges end-8 end]
set freq [measure::mean_frequency $used]
set idd [expr {-[measure::mean_over $times $current [lindex $used 0] [lindex $used end]]}]

# 2RC OF THIS CORNER
set channel [open [file join $dir rc.txt]]
lassign [measure::numbers [split [string trim [read $channel]]] "rc.txt" 2] rstr_kohm cnode_pf
close $channel
set period_rc [expr {2 * $rstr_kohm * 1e3 * $cnode_pf * 1e-12}]

puts [format "freq_mhz = %.6f" [expr {$freq / 1e6}]]
puts [format "idd_ua = %.4f" [expr {$idd * 1e6}]]
puts [format "rc_err_pct = %.4f" [expr {(1.0 / $freq - $period_rc) / $period_rc * 100}]]
