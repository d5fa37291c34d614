package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl trim_search.tcl]

# SYNTHETIC OSCILLATOR

# f = f0 / (a + b * code) with R spanning 0.76 to 1.36 of nominal, so 1 MHz
# falls between codes 50 and 51. A bump multiplies every code from
# bump_from up, which makes a non-monotonic step at the major carry.
set law {f0 1e6 a 0.76 bump_from 128 bump 1.0}

proc law {code} {
    dict with ::law {}
    set b [expr {0.6 / 127}]
    set freq [expr {$f0 / ($a + $b * $code)}]
    if {$code >= $bump_from} {
        set freq [expr {$freq * $bump}]
    }
    return $freq
}

proc counted {code} {
    incr ::calls($code)
    return [law $code]
}

proc run {target args} {
    array unset ::calls
    return [trim::search counted $target {*}$args]
}

proc tried_codes {result} {
    return [lmap pair [dict get $result tried] {lindex $pair 0}]
}

proc most_calls {} {
    set most 0
    foreach code [array names ::calls] {
        set most [expr {max($most, $::calls($code))}]
    }
    return $most
}

proc nearest {target {last 127}} {
    set best 0
    for {set code 1} {$code <= $last} {incr code} {
        if {abs([law $code] - $target) < abs([law $best] - $target)} {
            set best $code
        }
    }
    return $best
}

proc between {code fraction} {
    set high [law $code]
    set low [law [expr {$code + 1}]]
    return [expr {$high - $fraction * ($high - $low)}]
}

proc with_bump {from factor body} {
    dict set ::law bump_from $from
    dict set ::law bump $factor
    try {
        uplevel 1 $body
    } finally {
        dict set ::law bump_from 128
        dict set ::law bump 1.0
    }
}

# NOMINAL SEARCH

test search-1 {1 MHz lands on code 51} -body {
    set result [run 1e6]
    list [dict get $result code] [expr {[dict get $result freq] == [law 51]}] \
         [dict get $result measurements]
} -result {51 1 7}

test search-2 {one trial per bit from the MSB, then the nearest step} -body {
    tried_codes [run 1e6]
} -result {64 32 48 56 52 50 51}

test search-3 {the tried list carries each measured frequency} -body {
    set result [run 1e6]
    set wrong 0
    foreach pair [dict get $result tried] {
        lassign $pair code freq
        if {$freq != [law $code]} {
            incr wrong
        }
    }
    set wrong
} -result 0

test search-4 {a target equal to a code frequency returns that code} -body {
    list [dict get [run [law 64]] code] [dict get [run [law 17]] code]
} -result {64 17}

test search-5 {a bit is kept only while the trial runs strictly faster} -body {
    tried_codes [run [law 64]]
} -result {64 32 48 56 60 62 63}

# NEAREST STEP

test nearest-1 {code kept when nearer, even code} -body {
    dict get [run [between 40 0.25]] code
} -result 40

test nearest-2 {code kept when nearer, odd code} -body {
    dict get [run [between 41 0.25]] code
} -result 41

test nearest-3 {code+1 taken when nearer, even code} -body {
    dict get [run [between 40 0.75]] code
} -result 41

test nearest-4 {code+1 taken when nearer, odd code} -body {
    dict get [run [between 41 0.75]] code
} -result 42

test nearest-5 {every target between two codes gives the nearest code} -body {
    set wrong {}
    for {set code 0} {$code < 127} {incr code} {
        foreach fraction {0.05 0.3 0.45 0.55 0.7 0.95} {
            set target [between $code $fraction]
            set found [dict get [run $target] code]
            if {$found != [nearest $target]} {
                lappend wrong [list $code $fraction $found]
            }
        }
    }
    set wrong
} -result {}

# EDGE CASES

test edge-1 {target above f(0) returns 0} -body {
    set result [run 2e6]
    list [dict get $result code] [expr {[dict get $result freq] == [law 0]}] \
         [dict get $result measurements]
} -result {0 1 8}

test edge-2 {target below f(127) returns 127} -body {
    set result [run 0.5e6]
    list [dict get $result code] [expr {[dict get $result freq] == [law 127]}] \
         [tried_codes $result]
} -result {127 1 {64 96 112 120 124 126 127}}

test edge-3 {just inside the ends} -body {
    list [dict get [run [between 0 0.2]] code] [dict get [run [between 126 0.8]] code]
} -result {0 127}

test edge-4 {three-bit search} -body {
    lmap target [list 2e6 [law 3] [expr {([law 5] + [law 6]) / 2 - 1}] 0.5e6] {
        dict get [run $target 3] code
    }
} -result {0 3 6 7}

# NON-MONOTONIC STEP

# With a 1 percent bump from code 64 on, f(64) sits above f(63). A target
# between them keeps bit 6 and never sees 63, and a target just above f(64)
# drops bit 6 and never sees 64. Both stay within one step of the target.
test bump-1 {the bump makes f(64) higher than f(63)} -body {
    with_bump 64 1.01 {
        expr {[law 64] > [law 63]}
    }
} -result 1

test bump-2 {target between f(63) and f(64)} -body {
    with_bump 64 1.01 {
        set target [expr {[law 63] + 0.3 * ([law 64] - [law 63])}]
        set result [run $target]
        list [dict get $result code] [tried_codes $result]
    }
} -result {65 {64 96 80 72 68 66 65}}

test bump-3 {target just above f(64) finds 62, not the nearest 64} -body {
    with_bump 64 1.01 {
        set target [expr {[law 64] * 1.0005}]
        list [dict get [run $target] code] [nearest $target]
    }
} -result {62 64}

test bump-4 {error stays within the largest step across the bump} -body {
    with_bump 64 1.01 {
        set largest 0
        for {set code 0} {$code < 127} {incr code} {
            set largest [expr {max($largest, abs([law $code] - [law [expr {$code + 1}]]))}]
        }
        set worse {}
        for {set target 0.74e6} {$target < 1.3e6} {set target [expr {$target + 997.0}]} {
            set result [run $target]
            if {abs([dict get $result freq] - $target) > $largest} {
                lappend worse $target
            }
        }
        set worse
    }
} -result {}

# MEASUREMENT CACHE

test cache-1 {no code is measured twice, over a sweep of targets} -body {
    set repeats 0
    set mismatch 0
    for {set target 0.7e6} {$target < 1.4e6} {set target [expr {$target + 1234.5}]} {
        set result [run $target]
        if {[most_calls] > 1} {
            incr repeats
        }
        set codes [tried_codes $result]
        if {[llength $codes] != [array size ::calls]
            || [llength [lsort -unique $codes]] != [llength $codes]
            || [dict get $result measurements] != [llength $codes]} {
            incr mismatch
        }
    }
    list $repeats $mismatch
} -result {0 0}

# Code+1 is always one of the bit trials, so only a search that ends its
# bits at code 0 (target above f(1)) costs an eighth run.
test cache-2 {seven measurements, eight above f(1)} -body {
    set wrong 0
    for {set target 0.7e6} {$target < 1.4e6} {set target [expr {$target + 1234.5}]} {
        set result [run $target]
        if {[dict get $result measurements] != 7 + ($target >= [law 1])} {
            incr wrong
        }
    }
    set wrong
} -result 0

# BAD INPUT

proc broken {reply code} {
    return $reply
}

test error-1 {empty reply from the measurement} -body {
    trim::search {broken {}} 1e6
} -returnCodes error -result {frequency at code 64 is not a positive finite number: ""}

test error-2 {text reply} -body {
    trim::search {broken {no edges}} 1e6
} -returnCodes error -result {frequency at code 64 is not a positive finite number: "no edges"}

test error-3 {zero frequency from a stalled oscillator} -body {
    trim::search {broken 0} 1e6
} -returnCodes error -result {frequency at code 64 is not a positive finite number: "0"}

test error-4 {measurement that fails} -body {
    trim::search {error "simulation failed"} 1e6
} -returnCodes error -result {simulation failed}

test error-5 {bad target} -body {
    trim::search counted 1MHz
} -returnCodes error -result {target is not a positive finite number: "1MHz"}

test error-6 {bad bit count} -body {
    trim::search counted 1e6 0
} -returnCodes error -result {bits must be an integer from 1 to 16, got "0"}

cleanupTests
