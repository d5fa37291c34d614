# Whole circuit at this corner's code. A plain run starts the macro five times side by side: its
# own start (supply ramp from 0 V with EN pulsed during it, at the corner's supply), the other two
# supply levels, and codes 0 and 127. A mismatch sample starts once from EN. A start that does
# not settle leaves out only the figures that need it.
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl circuit.tcl]
circuit::setup osc

set law [circuit::string_law]
set code [circuit::nearest_code $law $circuit::period]
set floor [circuit::vo_floor $code]
set record [circuit::record $law $code]

# STARTS
# EN rises for good at 3 us, after a pulse during the supply ramp. Start-up counts periods from
# the first CLK edge after it, so the wait for the comparator's RDY is not included.
set enable 3e-6
set level(own) $circuit::vdd
if {[circuit::sample]} {
    circuit::prepare own $code [circuit::rc $law $code] $record
    set names own
} else {
    circuit::prepare own $code [circuit::rc $law $code] [expr {$record + $enable}] [dict create uic uic enable $enable \
        supply "pwl(0 0 2u {vdd})" \
        en "pwl(0 0 0.8u 0 0.802u {vdd} 1.3u {vdd} 1.302u 0 3u 0 3.002u {vdd})"]
    set names own
    foreach supply {1.62 1.8 1.98} {
        if {$supply != $circuit::vdd} {
            set name level_[string map {. p} $supply]
            set level($name) $supply
            circuit::prepare $name $code [circuit::rc $law $code] $record [list supply "{$supply + 0}" half [expr {$supply / 2}]]
            lappend names $name
        }
    }
    foreach fast_or_slow {0 127} {
        circuit::prepare code_$fast_or_slow $fast_or_slow [circuit::rc $law $fast_or_slow] \
            [circuit::record $law $fast_or_slow]
        lappend names code_$fast_or_slow
    }
}
array set start [circuit::starts $names]

# READING
foreach name $names {
    if {[dict exists $start($name) unsettled]} {
        puts "$name: [dict get $start($name) unsettled]"
    } else {
        puts [format "%s: %.6f MHz, windows %.4f%% apart after %d periods of run-on, VO low %.4f V" \
            $name [expr {[dict get $start($name) freq] / 1e6}] \
            [expr {100 * [dict get $start($name) difference]}] [dict get $start($name) slide] \
            [dict get $start($name) vo_low]]
    }
}
proc settled {name} {
    global start
    return [expr {[info exists start($name)] && [dict exists $start($name) freq]}]
}
proc get {name field} {
    global start
    return [dict get $start($name) $field]
}

# FIGURES
puts "code = $code"
puts [format "vo_floor_v = %.4f" $floor]
if {[settled own]} {
    puts [format "settle_pct = %.4f" [expr {100 * [get own difference]}]]
    puts [format "freq_mhz = %.6f" [expr {[get own freq] / 1e6}]]
    puts [format "idd_ua = %.4f" [expr {[get own idd] * 1e6}]]
    puts [format "rc_err_pct = %.4f" [expr {100 / ([get own freq] * [circuit::rc $law $code]) - 100}]]
    puts [format "vo_margin_mv = %.1f" [expr {1e3 * ([get own vo_low] - $floor)}]]
    if {![circuit::sample]} {
        # the 0.5% band is narrowed by the windows' difference, so that the count is never short
        set band [expr {0.005 - abs([get own difference])}]
        if {[catch {measure::settle_cycles [get own edges] $enable $band} cycles]} {
            if {![string match "never settles*" $cycles]} {
                error $cycles
            }
            puts "startup_cycles: not measured, $cycles"
        } else {
            puts "startup_cycles = $cycles"
        }
    }
} else {
    puts "freq_mhz, idd_ua, rc_err_pct, vo_margin_mv and startup_cycles: not measured, the own start did not settle"
}
if {[circuit::sample]} {
    return
}

foreach name {code_0 code_127} {
    if {[settled $name]} {
        puts [format "vo_margin_%s_mv = %.1f" $name [expr {1e3 * ([get $name vo_low] - $floor)}]]
    }
}

# supply shift against the 1.8 V start
set reference [expr {$circuit::vdd == 1.8 ? "own" : "level_1p8"}]
set shifts {}
foreach name $names {
    if {$name eq $reference || ![string match level_* $name] && $name ne "own"} {
        continue
    }
    if {![settled $name] || ![settled $reference]} {
        puts "supply_shift_pct: not measured, $name or $reference did not settle"
        set shifts {}
        break
    }
    set shift [expr {100 * ([get $name freq] / [get $reference freq] - 1)}]
    puts [format "shift_%s_pct = %.4f" [string map {. p} $level($name)] $shift]
    lappend shifts $shift
}
if {[llength $shifts]} {
    puts [format "supply_shift_pct = %.4f" [lindex [measure::worst $shifts] 0]]
}

# trim range against the own start
if {[settled own] && [settled code_127]} {
    puts [format "range_down_pct = %.3f" [expr {100 * (1 - [get code_127 freq] / [get own freq])}]]
} else {
    puts "range_down_pct: not measured, the own start or code 127 did not settle"
}
if {[settled own] && [settled code_0]} {
    puts [format "range_up_pct = %.3f" [expr {100 * ([get code_0 freq] / [get own freq] - 1)}]]
} else {
    puts "range_up_pct: not measured, the own start or code 0 did not settle"
}
