# Trim search on the whole transistor circuit. The search asks for the frequency at each code,
# and one running transient answers it: the bench changes the TRIM drivers' inputs on the fly,
# waits for the loop to settle and times the clock. Each step so starts from the threshold that
# the step before it settled to, as on the tester.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl trim_search.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        error "$name is not set; the trim bench runs under signoff"
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set target 1e6

# CIRCUIT
set deck [file join $dir trim.sp]
set channel [open $deck w]
puts $channel "* damclk trim search
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root spice damclk_phase.spice]
.include [file join $root spice damclk.spice]
.include [file join $root benches fixture.spice]
.param code=64
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 20n 0 22n {vdd})
xfix vdd vdrv vref en_src clk damclk_fixture
.end"
close $channel

set log [open [file join $dir trim.log] w]
set spice [open [list | sh -c {cd "$1" && exec ngspice -p "$2"} sh $dir $deck 2>@1] r+]
fconfigure $spice -buffering line

# Sends control lines and returns what ngspice printed, up to a marker echoed after them. An
# error in the output fails the bench unless the caller checks it itself.
proc control {lines {strict 1}} {
    global spice log
    foreach line $lines {
        puts $spice $line
    }
    puts $spice "echo @@done"
    set output {}
    while {1} {
        if {[gets $spice line] < 0} {
            error "ngspice stopped; see trim.log"
        }
        puts $log $line
        if {$line eq "@@done"} {
            break
        }
        append output $line\n
    }
    flush $log
    if {$strict} {
        check $output
    }
    return $output
}

proc check {output} {
    if {[regexp -line {^.*(Error|failed!).*$} $output found]} {
        error "ngspice: $found"
    }
    return $output
}

proc value {output name} {
    if {![regexp -line "^@$name = (\\S+)\\s*$" $output -> number]} {
        error "ngspice printed no $name"
    }
    return [measure::number $number $name]
}

# STEPS
# A step waits a few cycles for the threshold loop and then times a few periods. Large code
# changes move the comparator overshoot most, but they also decide only coarse bits.
set now 0.0
set period 1e-6
set entry 1
set previous -1
set started 0
control {"save v(clk)"}

proc measure_code {code {settle 0} {count 3}} {
    global now period entry previous started vdd
    if {$settle == 0} {
        set settle [expr {$previous < 0 || abs($code - $previous) >= 8 ? 5 : 8}]
    }
    set lines {}
    for {set bit 0} {$bit < 7} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        lappend lines "alter v.xfix.vt$bit dc=$level"
    }

    # the first step also waits for the converter to start
    set from [expr {$now + $settle * $period + ($started ? 0 : 3e-6)}]
    set stop [expr {$from + ($count + 2) * $period * 1.35}]
    if {$started} {
        lappend lines "delete $entry"
    }
    incr entry
    lappend lines "stop when time > $stop"
    lappend lines [expr {$started ? "resume" : "tran 1n 2m 0 1n"}]
    control $lines

    # A step that holds too few edges for the count runs on, three times at most.
    set half [expr {$vdd / 2}]
    for {set try 0} {1} {incr try} {
        set output [control [list "meas tran ta when v(clk)=$half rise=1 td=$from" \
                                 "meas tran tb when v(clk)=$half rise=[expr {$count + 1}] td=$from" \
                                 "let f = $count/(tb - ta)" "echo @f = \$&f"] 0]
        if {![string match "*failed!*" $output] || $try == 3} {
            break
        }
        set stop [expr {$stop + ($count + 2) * $period}]
        control [list "delete $entry" "stop when time > $stop" "resume"]
        incr entry
    }
    set freq [value [check $output] f]

    set started 1
    set now $stop
    set period [expr {1.0 / $freq}]
    set previous $code
    puts [format "step code %3d: %.6f MHz" $code [expr {$freq / 1e6}]]
    return $freq
}

# SEARCH AND THE RETURNED CODE
set result [trim::search measure_code $target 7]
set code [dict get $result code]
set freq [measure_code $code 12 8]
puts $spice quit
catch {close $spice}
close $log

puts "code = $code"
puts "steps = [dict get $result measurements]"
puts [format "freq_mhz = %.6f" [expr {$freq / 1e6}]]
puts [format "freq_err_pct = %.4f" [expr {($freq / $target - 1) * 100}]]
