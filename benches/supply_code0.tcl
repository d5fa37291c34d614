# Supply shift at code 0, the shortest string, where the pass device has the least headroom: the
# frequency at 1.62 V against 1.8 V, two starts from EN side by side.
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup supply_code0

set law [circuit::string_law]
foreach level {1.8 1.62} {
    circuit::prepare level_[string map {. p} $level] 0 [circuit::rc $law 0] [circuit::record $law 0] \
        [list supply "{$level + 0}" half [expr {$level / 2}]]
}
array set start [circuit::starts {level_1p8 level_1p62}]

foreach name {level_1p8 level_1p62} {
    if {[dict exists $start($name) unsettled]} {
        puts "$name: [dict get $start($name) unsettled]"
        puts "shift_pct: not measured, $name did not settle"
        return
    }
    puts [format "freq_%s_mhz = %.6f" [string range $name 6 end] [expr {[dict get $start($name) freq] / 1e6}]]
}
puts "code = 0"
puts [format "shift_pct = %.4f" \
    [expr {100 * ([dict get $start(level_1p62) freq] / [dict get $start(level_1p8) freq] - 1)}]]
