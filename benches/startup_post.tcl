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
puts "cycles = [measure::settle_cycles $edges [lindex $argv 0] 0.005]"
