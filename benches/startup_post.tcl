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

# The final value is the mean of the last eight periods. It only stands for the settled
# frequency if the eight periods before them agree with it within 0.02%, because a creep with a
# time constant of a hundred cycles or more moves that little over sixteen periods and can still
# end 0.5% away. A record that ends while the frequency still moves gives one cycle more than it
# holds, a lower bound, and says so.
set start [lindex $argv 0]
set periods [measure::periods $edges]
if {[llength $periods] < 16} {
    error "only [llength $periods] periods in the record"
}
set last [measure::mean [lrange $periods end-7 end]]
set before [measure::mean [lrange $periods end-15 end-8]]
set moving [expr {abs($last - $before) / $last}]
puts [format "moving_pct = %.4f" [expr {$moving * 100}]]
if {$moving > 0.0002} {
    set held [llength [lmap edge $edges {expr {$edge > $start ? 1 : [continue]}}]]
    puts "not settled: the frequency still moves at the end of the record"
    puts "cycles = [expr {$held + 1}]"
} else {
    puts "cycles = [measure::settle_cycles $edges $start 0.005]"
}
