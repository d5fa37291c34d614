# Start-up cycles of both runs of the startup bench
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

proc rising_edges {file} {
    lassign [measure::read_vectors $file 1] times clk
    set high [lindex [lsort -real $clk] end]
    return [measure::crossings $times $clk [expr {$high / 2}] rise]
}

# counted from EN, and in the second run from VREF reaching 0.6 V
puts "cycles = [measure::settle_cycles [rising_edges [file join $dir clk_en.txt]] 2e-6 0.005]"
puts "cycles_vref_late = [measure::settle_cycles [rising_edges [file join $dir clk_vref.txt]] 4e-6 0.005]"
