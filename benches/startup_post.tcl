# Start-up cycles of a startup bench run, counted from the time given on the command line
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {$argc != 1} {
    error "usage: startup_post.tcl START_SECONDS"
}

lassign [measure::read_vectors [file join $dir clk.txt] 1] times clk
set high [lindex [lsort -real $clk] end]
set edges [measure::crossings $times $clk [expr {$high / 2}] rise]

# The final value comes from the last three blocks of eight periods. A record whose last block
# still moves gives its final value only where the creep shrinks from block to block and less
# than 0.05% of it is left after the record; the 0.5% band is then narrowed by what is left, so
# that the count is never short. Anything else fails the bench.
set start [lindex $argv 0]
set periods [measure::periods $edges]
lassign [measure::final_period $periods 8 0.0002 0.0005] final rest
puts [format "final_period_us = %.6f" [expr {$final * 1e6}]]
puts [format "final_rest_pct = %.4f" [expr {$rest * 100}]]
puts "cycles = [measure::settle_cycles $edges $start [expr {0.005 - $rest}]]"
