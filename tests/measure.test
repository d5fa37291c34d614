package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

proc close_to {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} {
        return "got $actual, expected $expected"
    }
    foreach got $actual want $expected {
        if {!(abs($got - $want) <= $tolerance * abs($want))} {
            return "got $actual, expected $expected"
        }
    }
    return ok
}

# SIGNALS WITH KNOWN ANSWERS

# 250 kHz sine around 0.9 V from 1 us on, sampled off the crossing grid
proc sine_record {} {
    set period 4e-6
    set step [expr {$period / 1000}]
    set times {}
    set values {}
    for {set i 0} {$i < 5000} {incr i} {
        set time [expr {1e-6 + ($i + 0.37) * $step}]
        lappend times $time
        lappend values [expr {0.9 + 0.5 * sin(2 * acos(-1) * ($time - 1e-6) / $period)}]
    }
    return [list $times $values]
}

proc edges_from {start periods} {
    set edges [list $start]
    foreach period $periods {
        lappend edges [expr {[lindex $edges end] + $period}]
    }
    return $edges
}

proc scaled {count value} {
    return [lrepeat $count [expr {$value * 1e-6}]]
}

# WRDATA FILES

test read-pairs-1 {default layout: four columns, every row} -body {
    set columns [measure::read_columns [case pulse_pairs.txt] 4]
    list [llength $columns] [llength [lindex $columns 0]] \
        [lindex $columns 0 end] [lindex $columns 1 end]
} -result {4 207 4e-6 0.0}

test read-pairs-2 {read_vectors drops the repeated scale} -body {
    lassign [measure::read_vectors [case pulse_pairs.txt] 2] time a b
    list [llength $time] [llength $a] [llength $b] [lindex $a 1] [lindex $b 1]
} -result {207 207 207 0.018 0.0}

test read-single-1 {wr_singlescale layout gives the same vectors} -body {
    expr {[measure::read_vectors [case pulse_single.txt] 2 single]
          eq [measure::read_vectors [case pulse_pairs.txt] 2]}
} -result 1

test read-noise-1 {noise spectrum: frequency and density} -body {
    lassign [measure::read_columns [case noise_rc.txt] 2] freqs density
    list [llength $freqs] [lindex $freqs 0] [lindex $freqs end] [lindex $density 0]
} -result {81 1000.0 10000000.0 4.07129117e-8}

test read-error-1 {missing file} -body {
    measure::read_columns [case no_such_file.txt] 4
} -returnCodes error -match glob -result {cannot read wrdata file: *no such file*}

test read-error-2 {empty file} -body {
    measure::read_columns [case empty.txt] 4
} -returnCodes error -match glob -result {*empty.txt holds no data}

test read-error-3 {file of blank lines} -body {
    measure::read_columns [case blank.txt] 2
} -returnCodes error -match glob -result {*blank.txt holds no data}

test read-error-4 {text in a number column} -body {
    measure::read_columns [case garbled.txt] 4
} -returnCodes error -match glob -result {*garbled.txt line 4 is not a finite number: "abc"}

test read-error-5 {nan from the simulator} -body {
    measure::read_columns [case nan.txt] 4
} -returnCodes error -match glob -result {*nan.txt line 4 is not a finite number: "nan"}

test read-error-6 {wrong column count} -body {
    measure::read_columns [case pulse_pairs.txt] 3
} -returnCodes error -match glob -result {*pulse_pairs.txt line 1: expected 3 columns, found 4}

test read-error-7 {truncated last line} -body {
    measure::read_columns [case short_line.txt] 4
} -returnCodes error -match glob -result {*short_line.txt line 6: expected 4 columns, found 3}

test read-error-8 {time going back} -body {
    measure::read_columns [case backwards.txt] 4
} -returnCodes error -match glob -result {*backwards.txt line 4: scale 1e-10 does not increase}

test read-error-9 {time repeated} -body {
    measure::read_columns [case repeated_time.txt] 4
} -returnCodes error -match glob -result {*repeated_time.txt line 4: scale 2e-10 does not increase}

test read-error-10 {vector names header is refused} -body {
    measure::read_vectors [case pulse_names.txt] 2
} -returnCodes error -match glob -result {*pulse_names.txt line 1 is not a finite number: "time"}

test read-error-11 {scale columns that disagree} -body {
    measure::read_vectors [case scale_mismatch.txt] 2
} -returnCodes error -match glob -result {*scale_mismatch.txt: scale columns differ between vectors}

test read-error-12 {single layout asked of a pairs file} -body {
    measure::read_vectors [case pulse_pairs.txt] 2 single
} -returnCodes error -match glob -result {*expected 3 columns, found 4}

test read-error-13 {bad column count argument} -body {
    measure::read_columns [case pulse_pairs.txt] four
} -returnCodes error -result {column count must be a positive integer, got "four"}

# CROSSINGS

test crossings-1 {rising edges of pulse a at 5 ns past each microsecond} -body {
    lassign [measure::read_vectors [case pulse_pairs.txt] 2] time a b
    close_to [measure::crossings $time $a 0.9 rise] {5e-9 1.005e-6 2.005e-6 3.005e-6} 1e-6
} -result ok

test crossings-2 {falling edges of pulse a} -body {
    lassign [measure::read_vectors [case pulse_pairs.txt] 2] time a b
    close_to [measure::crossings $time $a 0.9 fall] {305e-9 1.305e-6 2.305e-6 3.305e-6} 1e-6
} -result ok

test crossings-3 {both directions of pulse b, in time order} -body {
    lassign [measure::read_vectors [case pulse_pairs.txt] 2] time a b
    close_to [measure::crossings $time $b 0.9 both] \
        {255e-9 755e-9 1.255e-6 1.755e-6 2.255e-6 2.755e-6 3.255e-6 3.755e-6} 1e-6
} -result ok

test crossings-4 {duty of pulse a is 30 percent, not 70} -body {
    lassign [measure::read_vectors [case pulse_pairs.txt] 2] time a b
    set rises [measure::crossings $time $a 0.9 rise]
    set falls [measure::crossings $time $a 0.9 fall]
    close_to [expr {([lindex $falls 1] - [lindex $rises 1]) / 1e-6}] 0.3 1e-6
} -result ok

test crossings-5 {sampled sine, rising and falling} -body {
    lassign [sine_record] times values
    list [close_to [measure::crossings $times $values 0.9 rise] {5e-6 9e-6 13e-6 17e-6} 1e-7] \
         [close_to [measure::crossings $times $values 0.9 fall] {3e-6 7e-6 11e-6 15e-6 19e-6} 1e-7]
} -result {ok ok}

test crossings-6 {a sample exactly on the level counts once each way} -body {
    measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 both
} -result {1.0 3.0}

test crossings-7 {no crossing gives an empty list} -body {
    measure::crossings {0 1 2} {0.1 0.2 0.3} 0.9 both
} -result {}

test crossings-error-1 {unknown direction} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -result {direction must be rise, fall or both, got "up"}

test crossings-error-2 {garbled value} -body {
    measure::crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -result {crossings value is not a finite number: "x"}

test crossings-error-3 {lists of different length} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -result {crossings: lists differ in length (3 and 2)}

test crossings-error-4 {time not increasing} -body {
    measure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -result {crossings time does not increase (2.0 then 1.0)}

# PERIODS AND FREQUENCY

test frequency-1 {pulse a runs at 1 MHz} -body {
    lassign [measure::read_vectors [case pulse_pairs.txt] 2] time a b
    set edges [measure::crossings $time $a 0.9 rise]
    list [close_to [measure::periods $edges] {1e-6 1e-6 1e-6} 1e-6] \
         [close_to [measure::mean_frequency $edges] 1e6 1e-6]
} -result {ok ok}

test frequency-2 {sine at 250 kHz, with and without skipped edges} -body {
    lassign [sine_record] times values
    set edges [measure::crossings $times $values 0.9 fall]
    list [close_to [measure::mean_frequency $edges] 250e3 1e-7] \
         [close_to [measure::mean_frequency $edges 2] 250e3 1e-7]
} -result {ok ok}

test frequency-3 {skip drops the early, slow periods} -body {
    set edges [edges_from 0 [concat [scaled 2 2.0] [scaled 5 1.0]]]
    list [close_to [measure::mean_frequency $edges] [expr {7 / 9e-6}] 1e-12] \
         [close_to [measure::mean_frequency $edges 2] 1e6 1e-12]
} -result {ok ok}

test frequency-error-1 {one edge} -body {
    measure::mean_frequency {1e-6}
} -returnCodes error -result {mean_frequency needs 2 edges after skipping 0, got 1}

test frequency-error-2 {no edges left after skipping} -body {
    measure::mean_frequency {1e-6 2e-6 3e-6} 2
} -returnCodes error -result {mean_frequency needs 2 edges after skipping 2, got 1}

test frequency-error-3 {no edges at all} -body {
    measure::mean_frequency {}
} -returnCodes error -match glob -result {mean_frequency needs 2 edges*got 0}

test periods-error-1 {edges out of order} -body {
    measure::periods {1e-6 3e-6 2e-6}
} -returnCodes error -result {edges does not increase (3e-6 then 2e-6)}

# TIME-WEIGHTED MEAN

test mean-over-1 {pulse a over three whole periods: 0.3 of 1.8 V} -body {
    lassign [measure::read_vectors [case pulse_pairs.txt] 2] time a b
    close_to [measure::mean_over $time $a 5e-9 3.005e-6] 0.54 1e-6
} -result ok

test mean-over-2 {pulse b over whole periods from an odd phase} -body {
    lassign [measure::read_vectors [case pulse_pairs.txt] 2] time a b
    close_to [measure::mean_over $time $b 0.4e-6 3.4e-6] 0.9 1e-6
} -result ok

test mean-over-3 {sine: offset over whole periods, positive half above it} -body {
    lassign [sine_record] times values
    list [close_to [measure::mean_over $times $values 5e-6 17e-6] 0.9 1e-6] \
         [close_to [measure::mean_over $times $values 5e-6 7e-6] \
              [expr {0.9 + 1.0 / acos(-1)}] 1e-5]
} -result {ok ok}

test mean-over-4 {window between samples of a ramp} -body {
    measure::mean_over {0 10} {0 10} 2.5 4.5
} -result 3.5

test mean-over-error-1 {window outside the record} -body {
    measure::mean_over {0 1 2} {1 1 1} 0.5 2.5
} -returnCodes error -result {mean_over window 0.5 to 2.5 is empty or outside the record}

test mean-over-error-2 {empty window} -body {
    measure::mean_over {0 1 2} {1 1 1} 1 1
} -returnCodes error -match glob -result {mean_over window * is empty or outside the record}

test mean-over-error-3 {garbled sample} -body {
    measure::mean_over {0 1 2} {1 {} 1} 0 2
} -returnCodes error -result {mean_over value is not a finite number: ""}

# SETTLING

# Edges at 0.1 and 0.2 us come before enable and must be ignored.
proc settle_edges {early late near} {
    set periods [concat [scaled 10 $early] [scaled 1 $late] [scaled 1 $near] [scaled 30 1.0]]
    return [concat {0.1e-6 0.2e-6} [edges_from 1e-6 $periods]]
}

test settle-1 {slow start settles on the twelfth edge at 1 percent} -body {
    measure::settle_cycles [settle_edges 1.3 1.02 1.008] 0.5e-6 0.01
} -result 12

test settle-2 {a wider tolerance takes the eleventh} -body {
    measure::settle_cycles [settle_edges 1.3 1.02 1.008] 0.5e-6 0.03
} -result 11

test settle-3 {fast start, the other sign} -body {
    measure::settle_cycles [settle_edges 0.7 0.985 0.992] 0.5e-6 0.01
} -result 12

test settle-4 {a clock that is right at once gives 1} -body {
    measure::settle_cycles [edges_from 1e-6 [scaled 9 1.0]] 0 0.01
} -result 1

test settle-5 {a longer tail} -body {
    measure::settle_cycles [settle_edges 1.3 1.02 1.008] 0.5e-6 0.01 16
} -result 12

test settle-6 {the tail sets the final period} -body {
    set edges [edges_from 1e-6 [concat [scaled 20 1.0] [scaled 4 1.02]]]
    list [measure::settle_cycles $edges 0 0.012] [measure::settle_cycles $edges 0 0.012 4]
} -result {1 21}

test settle-error-1 {record too short for the tail} -body {
    measure::settle_cycles [edges_from 1e-6 [scaled 8 1.0]] 0 0.01
} -returnCodes error -result {record too short: 8 periods after enable, need 9}

# RUN-ON WINDOWS

test runon-1 {a steady clock: the later window, no difference, no slide} -body {
    lassign [measure::run_on_frequency [edges_from 0 [scaled 40 1.0]] 2e-6 2 10 2.5e-4 40] f d slide
    list [close_to $f 1e6 1e-9] [expr {abs($d) < 1e-12}] $slide
} -result {ok 1 0}

test runon-2 {a creep of 0.02 percent between the windows passes at once} -body {
    set edges [edges_from 0 [concat [scaled 10 1.0] [scaled 10 0.9998]]]
    lassign [measure::run_on_frequency $edges 0 2 10 2.5e-4 40] f d slide
    list [close_to $f [expr {1e6 / 0.9998}] 1e-9] [close_to $d [expr {1 / 0.9998 - 1}] 1e-6] $slide
} -result {ok ok 0}

test runon-3 {a step of 0.1 percent is run on until both windows lie after it} -body {
    set edges [edges_from 0 [concat [scaled 5 1.0] [scaled 30 1.001]]]
    lassign [measure::run_on_frequency $edges 0 2 10 2.5e-4 40] f d slide
    list [close_to $f [expr {1e6 / 1.001}] 1e-9] $slide
} -result {ok 5}

test runon-4 {a fall is run on as a rise is} -body {
    set edges [edges_from 0 [concat [scaled 5 1.0] [scaled 30 0.999]]]
    lassign [measure::run_on_frequency $edges 0 2 10 2.5e-4 40] f d slide
    list [close_to $f [expr {1e6 / 0.999}] 1e-9] $slide
} -result {ok 5}

test runon-5 {the first window starts at the first edge after the given time} -body {
    set edges [edges_from 0 [concat [scaled 3 2.0] [scaled 30 1.0]]]
    lassign [measure::run_on_frequency $edges 5.5e-6 2 10 2.5e-4 40] f d slide
    list [close_to $f 1e6 1e-9] $slide
} -result {ok 0}

test runon-error-1 {a creep that lasts to the cap fails with its windows} -body {
    set periods {}
    for {set i 0} {$i < 60} {incr i} {
        lappend periods [expr {1e-6 * (1 + 1e-4 * $i)}]
    }
    measure::run_on_frequency [edges_from 0 $periods] 0 2 10 2.5e-4 20
} -returnCodes error -match glob -result {not settled: windows 10 periods apart still differ by -0.0998% at the cap, 20 periods after the first reading*}

test runon-error-2 {a record that ends before the windows agree} -body {
    set edges [edges_from 0 [concat [scaled 5 1.0] [scaled 10 1.001]]]
    measure::run_on_frequency $edges 0 2 10 2.5e-4 40
} -returnCodes error -result {record too short: 16 edges after 0.0, the windows had slid 4 periods}

test runon-error-3 {overlapping windows are refused} -body {
    measure::run_on_frequency [edges_from 0 [scaled 40 1.0]] 0 4 2 5e-4 40
} -returnCodes error -result {windows overlap: gap 2 is less than count 4}

test runon-error-4 {a cap shorter than the window pair is refused} -body {
    measure::run_on_frequency [edges_from 0 [scaled 40 1.0]] 0 2 10 5e-4 11
} -returnCodes error -result {cap 11 is shorter than one window pair (12 periods)}

test settle-error-2 {alternating periods never settle} -body {
    set periods {}
    for {set i 0} {$i < 40} {incr i} {
        lappend periods [expr {($i % 2 ? 1.05 : 1.0) * 1e-6}]
    }
    measure::settle_cycles [edges_from 1e-6 $periods] 0 0.01
} -returnCodes error -match glob -result {never settles*}

test settle-error-3 {still drifting at the end of the record} -body {
    set periods {}
    for {set i 0} {$i < 30} {incr i} {
        lappend periods [expr {(1 + 0.5 * exp(-$i / 20.0)) * 1e-6}]
    }
    measure::settle_cycles [edges_from 1e-6 $periods] 0 0.001
} -returnCodes error -match glob -result {never settles*}

test settle-error-4 {tail below 4} -body {
    measure::settle_cycles [settle_edges 1.3 1.02 1.008] 0.5e-6 0.01 3
} -returnCodes error -result {tail must be an integer of at least 4, got "3"}

test settle-error-5 {no edges after enable} -body {
    measure::settle_cycles {1e-6 2e-6} 5e-6 0.01
} -returnCodes error -result {record too short: 0 periods after enable, need 9}

# NOISE

test psd-1 {flat density, both interpolations} -body {
    set freqs {10 100 1000 10000 100000}
    set density [lrepeat 5 4e-16]
    set expected [expr {sqrt(4e-16 * 19950)}]
    list [close_to [measure::integrate_psd $freqs $density 50 20000 V^2/Hz] $expected 1e-12] \
         [close_to [measure::integrate_psd $freqs $density 50 20000 V^2/Hz loglog] $expected 1e-12]
} -result {ok ok}

test psd-2 {density in V/rtHz is squared first} -body {
    set freqs {10 100 1000 10000 100000}
    close_to [measure::integrate_psd $freqs [lrepeat 5 2e-8] 50 20000 V/rtHz] \
        [expr {sqrt(4e-16 * 19950)}] 1e-12
} -result ok

test psd-3 {density rising with f is exact in linear} -body {
    set freqs {0 1000 5000 20000}
    set density [lmap f $freqs {expr {1e-20 * $f}}]
    close_to [measure::integrate_psd $freqs $density 500 12000 V^2/Hz] \
        [expr {sqrt(1e-20 * (12000**2 - 500**2) / 2)}] 1e-12
} -result ok

test psd-4 {1/f density is exact in loglog, near in linear} -body {
    set freqs {}
    for {set i 0} {$i <= 60} {incr i} {
        lappend freqs [expr {10 ** ($i / 10.0)}]
    }
    set density [lmap f $freqs {expr {1e-12 / $f}}]
    set expected [expr {sqrt(1e-12 * log(1e5))}]
    list [close_to [measure::integrate_psd $freqs $density 3 3e5 V^2/Hz loglog] $expected 1e-9] \
         [close_to [measure::integrate_psd $freqs $density 3 3e5 V^2/Hz] $expected 0.01]
} -result {ok ok}

# The RC output noise integrates to sqrt(4kTR fc (atan(f2/fc) - atan(f1/fc))).
proc rc_rms {f1 f2} {
    set kt4r [expr {4 * 1.380649e-23 * 300.15 * 1e5}]
    set corner [expr {1 / (2 * acos(-1) * 1e5 * 10e-12)}]
    return [expr {sqrt($kt4r * $corner * (atan($f2 / $corner) - atan($f1 / $corner)))}]
}

test psd-5 {RC noise from ngspice, whole band} -body {
    lassign [measure::read_columns [case noise_rc.txt] 2] freqs density
    list [close_to [measure::integrate_psd $freqs $density 1e3 1e7 V/rtHz loglog] [rc_rms 1e3 1e7] 2e-3] \
         [close_to [measure::integrate_psd $freqs $density 1e3 1e7 V/rtHz loglog] 2.020685e-5 2e-3] \
         [close_to [measure::integrate_psd $freqs $density 1e3 1e7 V/rtHz] [rc_rms 1e3 1e7] 0.01]
} -result {ok ok ok}

test psd-6 {RC noise from ngspice, band edges between points} -body {
    lassign [measure::read_columns [case noise_rc.txt] 2] freqs density
    close_to [measure::integrate_psd $freqs $density 3.3e4 7.7e5 V/rtHz loglog] [rc_rms 3.3e4 7.7e5] 2e-3
} -result ok

test psd-error-1 {the unit must be given} -body {
    measure::integrate_psd {1 2} {1 1} 1 2
} -returnCodes error -match glob -result {wrong # args*}

test psd-error-2 {unknown unit} -body {
    measure::integrate_psd {1 2} {1 1} 1 2 V/Hz
} -returnCodes error -result {unit must be V^2/Hz or V/rtHz, got "V/Hz"}

test psd-error-3 {band beyond the spectrum} -body {
    measure::integrate_psd {1 10 100} {1 1 1} 5 200 V^2/Hz
} -returnCodes error -result {band 5.0 to 200.0 Hz is empty or outside the spectrum}

test psd-error-4 {negative density} -body {
    measure::integrate_psd {1 10 100} {1 -1 1} 5 50 V^2/Hz
} -returnCodes error -result {linear integration needs non-negative values, got -1.0}

test psd-error-5 {zero density in loglog} -body {
    measure::integrate_psd {1 10 100} {1 0 1} 5 50 V^2/Hz loglog
} -returnCodes error -result {loglog integration needs positive values, got 0.0}

test psd-error-6 {garbled density} -body {
    measure::integrate_psd {1 10 100} {1 inf 1} 5 50 V/rtHz
} -returnCodes error -result {density is not a finite number: "inf"}

test psd-error-7 {frequencies out of order} -body {
    measure::integrate_psd {1 100 10} {1 1 1} 5 50 V^2/Hz
} -returnCodes error -result {frequency does not increase (100.0 then 10.0)}

# FIGURES

test rss-1 {root sum of squares} -body {
    list [measure::rss {3 4}] [measure::rss {-3 4 -12}] [measure::rss {0.5}]
} -result {5.0 13.0 0.5}

test rss-error-1 {empty list} -body {
    measure::rss {}
} -returnCodes error -result {rss needs at least 1 values, got 0}

test rss-error-2 {garbled entry} -body {
    measure::rss {3 four}
} -returnCodes error -result {rss is not a finite number: "four"}

test ppm-1 {100 ps on 1 us is 100 ppm} -body {
    close_to [measure::ppm_from_jitter 100e-12 1e-6] 100 1e-12
} -result ok

test ppm-error-1 {zero period} -body {
    measure::ppm_from_jitter 1e-12 0
} -returnCodes error -result {jitter needs a positive period and a non-negative sigma}

test worst-1 {abs keeps the sign, larger entry last} -body {
    measure::worst {0.2 -0.7}
} -result {-0.7 1}

test worst-2 {abs, larger entry first} -body {
    measure::worst {-0.7 0.2}
} -result {-0.7 0}

test worst-3 {abs, positive beats a smaller negative, both orders} -body {
    list [measure::worst {-3 5}] [measure::worst {5 -3}]
} -result {{5.0 1} {5.0 0}}

test worst-4 {max, both orders} -body {
    list [measure::worst {-9 2 1} max] [measure::worst {1 2 -9} max]
} -result {{2.0 1} {2.0 1}}

test worst-5 {max and min at the ends, both orders} -body {
    list [measure::worst {1 4} max] [measure::worst {4 1} max] \
         [measure::worst {1 4} min] [measure::worst {4 1} min]
} -result {{4.0 1} {4.0 0} {1.0 0} {1.0 1}}

test worst-6 {min picks the most negative, not the smallest magnitude} -body {
    list [measure::worst {0.1 -6 -2} min] [measure::worst {-2 -6 0.1} min]
} -result {{-6.0 1} {-6.0 1}}

test worst-7 {equal magnitudes: the first wins, both orders} -body {
    list [measure::worst {3 -3}] [measure::worst {-3 3}] [measure::worst {2 2 1} max]
} -result {{3.0 0} {-3.0 0} {2.0 0}}

test worst-error-1 {empty list} -body {
    measure::worst {}
} -returnCodes error -result {worst needs at least 1 values, got 0}

test worst-error-2 {unknown mode} -body {
    measure::worst {1 2} largest
} -returnCodes error -result {mode must be abs, max or min, got "largest"}

test worst-error-3 {garbled entry} -body {
    measure::worst {1 nan 2}
} -returnCodes error -result {worst is not a finite number: "nan"}

# FINAL PERIOD

proc creep {count amplitude ratio} {
    set periods {}
    for {set n 0} {$n < $count} {incr n} {
        lappend periods [expr {1e-6 * (1.0 + $amplitude * pow($ratio, $n))}]
    }
    return $periods
}

proc near {value expected {tolerance 1e-12}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test final-1 {a flat record is settled as it stands} -body {
    measure::final_period [scaled 24 1.0]
} -result {1e-6 0.0}

test final-2 {a geometric creep from above ends at its limit} -body {
    lassign [measure::final_period [creep 40 0.01 0.9]] final rest
    list [near $final 1e-6 1e-15] [expr {$rest > 1e-5 && $rest < 5e-4}]
} -result {1 1}

test final-3 {the same creep from below, the other sign} -body {
    lassign [measure::final_period [creep 40 -0.01 0.9]] final rest
    list [near $final 1e-6 1e-15] [expr {$rest > 1e-5 && $rest < 5e-4}]
} -result {1 1}

test final-4 {the bound is the extrapolated part: twice the amplitude, twice the rest} -body {
    set one [lindex [measure::final_period [creep 40 0.008 0.9]] 1]
    set two [lindex [measure::final_period [creep 40 0.016 0.9]] 1]
    near [expr {$two / $one}] 2.0 1e-3
} -result 1

test final-5 {a record that has settled within the limit needs no extrapolation} -body {
    measure::final_period [concat [creep 16 0.01 0.5] [scaled 24 1.0]]
} -result {1e-6 0.0}

test final-error-1 {a slow creep leaves too much after the record} -body {
    measure::final_period [creep 40 0.01 0.995]
} -returnCodes error -match glob -result {not settled: *of creep left after the record}

test final-error-2 {a creep that turns back cannot be extrapolated} -body {
    measure::final_period [concat [scaled 8 1.0] [scaled 8 1.001] [scaled 8 1.0]]
} -returnCodes error -match glob -result {not settled: the last block moved by*}

test final-error-3 {a creep that grows cannot be extrapolated} -body {
    measure::final_period [concat [scaled 8 1.0] [scaled 8 1.001] [scaled 8 1.003]]
} -returnCodes error -match glob -result {not settled: the last block moved by*}

test final-error-4 {fewer than three blocks} -body {
    measure::final_period [scaled 23 1.0]
} -returnCodes error -result {periods needs at least 24 values, got 23}

test final-error-5 {garbled period} -body {
    measure::final_period [concat [scaled 23 1.0] x]
} -returnCodes error -result {periods is not a finite number: "x"}

# JITTER LINES

# a flat density from 10 Hz to 100 MHz, and a narrow tone of a given rms at f with steep edges
proc flat_density {level} {
    return [list {10 1e8} [list $level $level]]
}

proc tone {f rms {floor 1e-18}} {
    set width [expr {$f * 1e-3}]
    set edge [expr {$width * 1e-6}]
    set freqs [list 10 [expr {$f - $width / 2 - $edge}] [expr {$f - $width / 2}] \
                   [expr {$f + $width / 2}] [expr {$f + $width / 2 + $edge}] 1e8]
    set level [expr {$rms / sqrt($width)}]
    return [list $freqs [list $floor $floor $level $level $floor $floor]]
}

proc near_fraction {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance * abs($expected)}
}

test jitter-charge-1 {white current: charge variance S T / 2 over one period} -body {
    lassign [flat_density 1e-12] freqs density
    set ppm [measure::charge_line_ppm $freqs $density 1e-6 4.8e-6 10 1e8]
    near_fraction $ppm [expr {1e6 * 1e-12 * sqrt(0.5e-6) / 4.8e-12}] 0.01
} -result 1

test jitter-charge-2 {slow current noise moves the period one for one} -body {
    lassign [tone 100 48e-9] freqs density
    near_fraction [measure::charge_line_ppm $freqs $density 1e-6 4.8e-6 10 1e8] 1e4 0.01
} -result 1

test jitter-charge-3 {a tone at 1/T integrates to nothing over the period} -body {
    lassign [tone 1e6 48e-9] freqs density
    expr {[measure::charge_line_ppm $freqs $density 1e-6 4.8e-6 10 1e8] < 20}
} -result 1

test jitter-threshold-1 {slow threshold noise is an offset: 2 v over s T} -body {
    lassign [tone 100 1e-3] freqs density
    set ppm [measure::threshold_line_ppm $freqs $density 1e-6 1.2e6 10 1e8]
    near_fraction $ppm [expr {1e6 * 2 * 1e-3 / 1.2}] 0.01
} -result 1

test jitter-threshold-2 {samples T/2 apart: a tone at 1/T cancels, at 2/T it adds} -body {
    lassign [tone 1e6 1e-3] freqs density
    set cancel [measure::threshold_line_ppm $freqs $density 1e-6 1.2e6 10 1e8]
    lassign [tone 2e6 1e-3] freqs density
    set add [measure::threshold_line_ppm $freqs $density 1e-6 1.2e6 10 1e8]
    list [expr {$cancel < 5}] [near_fraction $add [expr {1e6 * 2 * 1e-3 / 1.2}] 0.02]
} -result {1 1}

test jitter-threshold-3 {white threshold noise: 2 S B over a whole number of 1/T} -body {
    lassign [flat_density 100e-9] freqs density
    set ppm [measure::threshold_line_ppm $freqs $density 1e-6 1.2e6 10 1e7]
    near_fraction $ppm [expr {1e6 * sqrt(2 * 1e-14 * (1e7 - 10)) / 1.2}] 0.01
} -result 1

test jitter-threshold-4 {the lower limit of the integration counts} -body {
    lassign [tone 100 1e-3] freqs density
    expr {[measure::threshold_line_ppm $freqs $density 1e-6 1.2e6 1000 1e8] < 1}
} -result 1

test jitter-comparator-1 {25 nV/rtHz over 20 kHz to 1/(2 td) with td 150 ns} -body {
    lassign [flat_density 25e-9] freqs density
    set ppm [measure::comparator_line_ppm $freqs $density 1e-6 1.2e6 20e3 150e-9]
    near_fraction $ppm [expr {1e6 * sqrt(2) * 25e-9 * sqrt(1e7 / 3 - 20e3) / 1.2}] 1e-3
} -result 1

test jitter-comparator-2 {output noise over its slope adds in power} -body {
    lassign [flat_density 1e-15] freqs density
    set ppm [measure::comparator_line_ppm $freqs $density 1e-6 1.2e6 20e3 150e-9 1e-3 1e7]
    near_fraction $ppm [expr {1e6 * sqrt(2) * 1e-10 / 1e-6}] 1e-3
} -result 1

test jitter-reset-1 {kT/C of 4.5 pF at 300 K, two ramps} -body {
    set kt [expr {1.380649e-23 * 300}]
    near_fraction [measure::reset_line_ppm $kt 4.5e-12 1e-6 1.2e6] \
        [expr {1e6 * sqrt(2 * $kt / 4.5e-12) / 1.2}] 1e-9
} -result 1

test jitter-loop-1 {k = 1/24: the loop keeps k/(2 - k) of two samples} -body {
    set kt [expr {1.380649e-23 * 300}]
    set k [expr {0.5 / 12.0}]
    set expected [expr {1e6 * sqrt(2 * (2 - $k)) * sqrt(2 * $kt / 0.5e-12 * $k / (2 - $k)) / 1.2}]
    near_fraction [measure::loop_line_ppm $kt 0.5e-12 12e-12 1e-6 1.2e6] $expected 1e-9
} -result 1

test jitter-error-1 {negative slope} -body {
    lassign [flat_density 1e-9] freqs density
    measure::threshold_line_ppm $freqs $density 1e-6 -1.2e6 10 1e8
} -returnCodes error -result {the ramp slope must be positive, got -1200000.0}

test jitter-error-2 {band below the spectrum} -body {
    lassign [flat_density 1e-9] freqs density
    measure::threshold_line_ppm $freqs $density 1e-6 1.2e6 1 1e8
} -returnCodes error -match glob -result {band 1.0 to * is empty or outside the spectrum}

test jitter-error-3 {garbled density} -body {
    measure::charge_line_ppm {10 1e8} {1e-12 nan} 1e-6 4.8e-6 10 1e8
} -returnCodes error -result {density is not a finite number: "nan"}

test jitter-error-4 {unknown weight} -body {
    measure::weighted_power {10 1e8} {1 1} V/rtHz difference 1e-6 10 1e8
} -returnCodes error -result {weight must be charge or threshold, got "difference"}

test jitter-error-5 {loop gain out of range} -body {
    measure::loop_line_ppm 4e-21 1e-12 0.4e-12 1e-6 1.2e6
} -returnCodes error -match glob -result {loop gain k = Cs/Cint must lie between 0 and 2*}

cleanupTests
