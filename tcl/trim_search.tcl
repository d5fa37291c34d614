namespace eval trim {}

# A larger code gives a larger R and a lower frequency, so a bit is kept
# while the trial code still runs faster than the target.
proc trim::search {measure_cmd target {bits 7}} {
    set target [positive $target target]
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 16} {
        error "bits must be an integer from 1 to 16, got \"$bits\""
    }
    set last [expr {(1 << $bits) - 1}]
    set cache [dict create]
    set tried {}

    # SUCCESSIVE APPROXIMATION
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[measure_code $measure_cmd $trial cache tried] > $target} {
            set code $trial
        }
    }

    # NEAREST CODE
    set freq [measure_code $measure_cmd $code cache tried]
    if {$code < $last} {
        set next_freq [measure_code $measure_cmd [expr {$code + 1}] cache tried]
        if {abs($next_freq - $target) < abs($freq - $target)} {
            incr code
            set freq $next_freq
        }
    }

    return [dict create code $code freq $freq tried $tried \
                measurements [llength $tried]]
}

# Every code is simulated once at most, because a simulation is the slow step.
proc trim::measure_code {measure_cmd code cacheVar triedVar} {
    upvar 1 $cacheVar cache $triedVar tried
    if {[dict exists $cache $code]} {
        return [dict get $cache $code]
    }
    set result [uplevel #0 [linsert $measure_cmd end $code]]
    set freq [positive $result "frequency at code $code"]
    dict set cache $code $freq
    lappend tried [list $code $freq]
    return $freq
}

proc trim::positive {text what} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text] || !(abs($text) < Inf) || $text <= 0} {
        error "$what is not a positive finite number: \"$text\""
    }
    return [expr {double($text)}]
}
