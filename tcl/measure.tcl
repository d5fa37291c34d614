namespace eval measure {
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# INPUT CHECKS

proc measure::number {text what} {
    return [numbers [list $text] $what]
}

# Plain decimals only, because Tcl also reads hex, nan and inf as numbers.
proc measure::numbers {values what {least 1}} {
    variable decimal
    if {[llength $values] < $least} {
        error "$what needs at least $least values, got [llength $values]"
    }
    return [lmap value $values {
        if {![regexp $decimal $value] || !(abs($value) < Inf)} {
            error "$what is not a finite number: \"$value\""
        }
        expr {double($value)}
    }]
}

proc measure::same_length {first second what} {
    if {[llength $first] != [llength $second]} {
        error "$what: lists differ in length ([llength $first] and [llength $second])"
    }
}

proc measure::increasing {values what} {
    foreach earlier [lrange $values 0 end-1] later [lrange $values 1 end] {
        if {$later <= $earlier} {
            error "$what does not increase ($earlier then $later)"
        }
    }
}

proc measure::mean {values} {
    set values [numbers $values mean]
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

proc measure::interpolate {x0 y0 x1 y1 x} {
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# WRDATA FILES

proc measure::read_columns {file ncols} {
    if {![string is integer -strict $ncols] || $ncols < 1} {
        error "column count must be a positive integer, got \"$ncols\""
    }
    if {[catch {open $file r} channel]} {
        error "cannot read wrdata file: $channel"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $ncols} {
            error "$file line $number: expected $ncols columns, found [llength $fields]"
        }
        set row [numbers $fields "$file line $number"]
        if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
            error "$file line $number: scale [lindex $row 0] does not increase"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$file holds no data"
    }

    set columns {}
    for {set column 0} {$column < $ncols} {incr column} {
        lappend columns [lmap row $rows {lindex $row $column}]
    }
    return $columns
}

# The ngspice default layout repeats the scale before every vector (pairs).
# With wr_singlescale set, one scale column comes first (single).
proc measure::read_vectors {file count {layout pairs}} {
    if {![string is integer -strict $count] || $count < 1} {
        error "vector count must be a positive integer, got \"$count\""
    }
    if {$layout eq "single"} {
        return [read_columns $file [expr {$count + 1}]]
    }
    if {$layout ne "pairs"} {
        error "unknown wrdata layout \"$layout\", expected pairs or single"
    }

    set columns [read_columns $file [expr {2 * $count}]]
    set scale [lindex $columns 0]
    set result [list $scale]
    foreach {other values} $columns {
        if {$other ne $scale} {
            error "$file: scale columns differ between vectors"
        }
        lappend result $values
    }
    return $result
}

# EDGES AND PERIODS

proc measure::crossings {times values level direction} {
    same_length $times $values crossings
    set times [numbers $times "crossings time" 2]
    set values [numbers $values "crossings value" 2]
    increasing $times "crossings time"
    set level [number $level "crossings level"]
    if {$direction ni {rise fall both}} {
        error "direction must be rise, fall or both, got \"$direction\""
    }

    set result {}
    set last_time {}
    foreach time $times value $values {
        set above [expr {$value >= $level}]
        if {$last_time ne {} && $above != $last_above} {
            set wanted [expr {$above ? "rise" : "fall"}]
            if {$direction in [list both $wanted]} {
                lappend result [interpolate $last_value $last_time $value $time $level]
            }
        }
        lassign [list $time $value $above] last_time last_value last_above
    }
    return $result
}

proc measure::periods {edges} {
    set edges [numbers $edges edges 2]
    increasing $edges edges
    return [lmap earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        expr {$later - $earlier}
    }]
}

proc measure::mean_frequency {edges {skip 0}} {
    if {![string is integer -strict $skip] || $skip < 0} {
        error "skip must be a non-negative integer, got \"$skip\""
    }
    set used [lrange $edges $skip end]
    if {[llength $used] < 2} {
        error "mean_frequency needs 2 edges after skipping $skip, got [llength $used]"
    }
    set periods [periods $used]
    return [expr {[llength $periods] / ([lindex $used end] - [lindex $used 0])}]
}

# The final period is the mean of the last $tail periods. The answer counts
# edges after enable up to the start of the first period of the run that
# stays in tolerance, so a clock that is right at once gives 1.
proc measure::settle_cycles {edges t_enable tolerance_frac {tail 8}} {
    set t_enable [number $t_enable "enable time"]
    set tolerance_frac [number $tolerance_frac tolerance]
    if {$tolerance_frac <= 0} {
        error "tolerance must be positive, got $tolerance_frac"
    }
    if {![string is integer -strict $tail] || $tail < 4} {
        error "tail must be an integer of at least 4, got \"$tail\""
    }

    set after [lmap edge [numbers $edges edges] {
        if {$edge <= $t_enable} continue
        set edge
    }]
    set count [expr {max([llength $after] - 1, 0)}]
    if {$count < $tail + 1} {
        error "record too short: $count periods after enable, need [expr {$tail + 1}]"
    }
    set periods [periods $after]
    set final [mean [lrange $periods end-[expr {$tail - 1}] end]]

    set first $count
    while {$first > 0} {
        set period [lindex $periods [expr {$first - 1}]]
        if {abs($period - $final) > $tolerance_frac * $final} break
        incr first -1
    }
    if {$first > $count - $tail} {
        error "never settles: period still outside [expr {$tolerance_frac * 100}]% in the last $tail periods"
    }
    return [expr {$first + 1}]
}

# The final period of a record whose last periods may still creep. The last three blocks of
# periods are compared. Where the last two blocks agree within $still the last block is the
# final value. Otherwise a creep that shrinks by the same ratio from block to block, as a first
# order loop does, is extrapolated to its end, and the extrapolation must be no more than $bound
# of the period. Returns the final period and that bound as a fraction, 0 for a settled record.
proc measure::final_period {periods {block 8} {still 0.0002} {bound 0.0005}} {
    set periods [numbers $periods periods [expr {3 * $block}]]
    if {![string is integer -strict $block] || $block < 2} {
        error "block must be an integer of at least 2, got \"$block\""
    }
    set blocks {}
    foreach first [list [expr {-3 * $block}] [expr {-2 * $block}] [expr {-$block}]] {
        set from [expr {[llength $periods] + $first}]
        lappend blocks [mean [lrange $periods $from [expr {$from + $block - 1}]]]
    }
    lassign $blocks first second last
    set step1 [expr {$second - $first}]
    set step2 [expr {$last - $second}]
    if {abs($step2) <= $still * $last} {
        return [list $last 0.0]
    }
    if {$step1 * $step2 <= 0 || abs($step2) >= abs($step1)} {
        error [format "not settled: the last block moved by %.4f%% and the creep does not shrink" \
                   [expr {$step2 / $last * 100}]]
    }
    set ratio [expr {$step2 / $step1}]
    set rest [expr {$step2 * $ratio / (1.0 - $ratio)}]
    if {abs($rest) > $bound * $last} {
        error [format "not settled: %.4f%% of creep left after the record" [expr {$rest / $last * 100}]]
    }
    return [list [expr {$last + $rest}] [expr {abs($rest) / $last}]]
}

# Run-on reading: the window pair slides one period at a time from the first edge after $from
# until its two windows of $count periods, $gap periods apart, agree within $tolerance, and the
# later window may end no more than $cap periods after that first edge. Returns the later
# window's frequency, the relative difference and how many periods the pair slid.
proc measure::run_on_frequency {edges from count gap tolerance cap} {
    set edges [numbers $edges edges 2]
    increasing $edges edges
    set from [number $from "window start"]
    set tolerance [number $tolerance tolerance]
    foreach {value name} [list $count count $gap gap $cap cap] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$name must be a positive integer, got \"$value\""
        }
    }
    if {$gap < $count} {
        error "windows overlap: gap $gap is less than count $count"
    }
    if {$cap < $gap + $count} {
        error "cap $cap is shorter than one window pair ([expr {$gap + $count}] periods)"
    }
    set first [lsearch -real -sorted -bisect $edges $from]
    if {$first < 0 || [lindex $edges $first] < $from} {
        incr first
    }
    set slide 0
    while 1 {
        set start [expr {$first + $slide}]
        set last [expr {$start + $gap + $count}]
        if {$last >= [llength $edges]} {
            error "record too short: [expr {[llength $edges] - $first}] edges after $from, the windows had slid $slide periods"
        }
        set early [expr {$count / ([lindex $edges [expr {$start + $count}]] - [lindex $edges $start])}]
        set later [expr {$count / ([lindex $edges $last] - [lindex $edges [expr {$start + $gap}]])}]
        set difference [expr {$later / $early - 1}]
        if {abs($difference) <= $tolerance} {
            return [list $later $difference $slide]
        }
        if {$last - $first >= $cap} {
            error [format "not settled: windows %d periods apart still differ by %.4f%% at the cap, %d periods after the first reading (%.6f then %.6f MHz)" \
                       $gap [expr {$difference * 100}] $cap [expr {$early / 1e6}] [expr {$later / 1e6}]]
        }
        incr slide
    }
}

# AVERAGES

proc measure::mean_over {times values t0 t1} {
    same_length $times $values mean_over
    set times [numbers $times "mean_over time" 2]
    set values [numbers $values "mean_over value" 2]
    increasing $times "mean_over time"
    set t0 [number $t0 "mean_over start"]
    set t1 [number $t1 "mean_over end"]
    if {!($t0 < $t1) || $t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "mean_over window $t0 to $t1 is empty or outside the record"
    }

    set area 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        set low [expr {max($ta, $t0)}]
        set high [expr {min($tb, $t1)}]
        if {$high <= $low} continue
        set vlow [interpolate $ta $va $tb $vb $low]
        set vhigh [interpolate $ta $va $tb $vb $high]
        set area [expr {$area + ($high - $low) * ($vlow + $vhigh) / 2}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# NOISE

proc measure::psd_point {interpolation fa pa fb pb f} {
    if {$interpolation eq "linear"} {
        return [interpolate $fa $pa $fb $pb $f]
    }
    set slope [expr {log($pb / $pa) / log($fb / $fa)}]
    return [expr {$pa * ($f / $fa) ** $slope}]
}

proc measure::psd_area {interpolation fa pa fb pb} {
    if {$interpolation eq "linear"} {
        return [expr {($fb - $fa) * ($pa + $pb) / 2}]
    }
    set slope [expr {log($pb / $pa) / log($fb / $fa)}]
    if {abs($slope + 1) < 1e-9} {
        return [expr {$pa * $fa * log($fb / $fa)}]
    }
    return [expr {$pa * $fa / ($slope + 1) * (($fb / $fa) ** ($slope + 1) - 1)}]
}

# The density unit is stated on every call: V^2/Hz, or V/rtHz as ngspice
# writes onoise_spectrum. The result is the rms voltage over f1 to f2.
proc measure::integrate_psd {freqs density f1 f2 unit {interpolation linear}} {
    same_length $freqs $density integrate_psd
    set freqs [numbers $freqs frequency 2]
    set density [numbers $density density 2]
    set f1 [number $f1 "lower frequency"]
    set f2 [number $f2 "upper frequency"]
    if {$interpolation ni {linear loglog}} {
        error "interpolation must be linear or loglog, got \"$interpolation\""
    }
    switch -- $unit {
        V/rtHz { set power [lmap value $density {expr {$value * $value}}] }
        V^2/Hz { set power $density }
        default { error "unit must be V^2/Hz or V/rtHz, got \"$unit\"" }
    }
    psd_check $freqs $density $f1 $f2 $interpolation

    set total 0.0
    foreach fa [lrange $freqs 0 end-1] fb [lrange $freqs 1 end] \
            pa [lrange $power 0 end-1] pb [lrange $power 1 end] {
        set low [expr {max($fa, $f1)}]
        set high [expr {min($fb, $f2)}]
        if {$high <= $low} continue
        set plow [psd_point $interpolation $fa $pa $fb $pb $low]
        set phigh [psd_point $interpolation $fa $pa $fb $pb $high]
        set total [expr {$total + [psd_area $interpolation $low $plow $high $phigh]}]
    }
    return [expr {sqrt($total)}]
}

proc measure::psd_check {freqs density f1 f2 interpolation} {
    increasing $freqs frequency
    if {!($f1 < $f2) || $f1 < [lindex $freqs 0] || $f2 > [lindex $freqs end]} {
        error "band $f1 to $f2 Hz is empty or outside the spectrum"
    }
    set least [expr {$interpolation eq "loglog" ? "positive" : "non-negative"}]
    foreach value [concat $density [lindex $freqs 0]] {
        if {$value < 0 || ($value == 0 && $least eq "positive")} {
            error "$interpolation integration needs $least values, got $value"
        }
    }
}

# FIGURES

proc measure::rss {values} {
    set values [numbers $values rss]
    return [expr {sqrt([tcl::mathop::+ {*}[lmap value $values {expr {$value * $value}}]])}]
}

proc measure::ppm_from_jitter {sigma_t period} {
    set sigma_t [number $sigma_t jitter]
    set period [number $period period]
    if {$period <= 0 || $sigma_t < 0} {
        error "jitter needs a positive period and a non-negative sigma"
    }
    return [expr {$sigma_t / $period * 1e6}]
}

# Returns {value index}. The first of equal entries wins.
proc measure::worst {values {mode abs}} {
    set values [numbers $values worst]
    switch -- $mode {
        abs { set keys [lmap value $values {expr {abs($value)}}] }
        max { set keys $values }
        min { set keys [lmap value $values {expr {-$value}}] }
        default { error "mode must be abs, max or min, got \"$mode\"" }
    }
    set index 0
    for {set candidate 1} {$candidate < [llength $keys]} {incr candidate} {
        if {[lindex $keys $candidate] > [lindex $keys $index]} {
            set index $candidate
        }
    }
    return [list [lindex $values $index] $index]
}

# JITTER LINES
# Period jitter of the relaxation oscillator, as a fraction of the period in ppm. Each half
# period runs from reset to the threshold with slope s, so a period is the sum of two threshold
# samples T/2 apart over s, and every voltage line is divided by s T.

# Weights on a density at frequency f. Past 20/T the lobes are replaced by their mean, so the
# sparse points of a .noise sweep do not land on nulls or peaks.
proc measure::charge_weight {f period} {
    set x [expr {acos(-1) * $f * $period}]
    if {$x == 0} {
        return [expr {$period * $period}]
    }
    if {$f * $period > 20} {
        return [expr {$period * $period / (2 * $x * $x)}]
    }
    return [expr {($period * sin($x) / $x) ** 2}]
}

proc measure::threshold_weight {f period} {
    if {$f * $period > 20} {
        return 2.0
    }
    return [expr {4 * cos(acos(-1) * $f * $period / 2) ** 2}]
}

# Integrates density^2 * weight over f1 to f2. The density runs log-log between the points of
# the sweep and the weight is taken exactly on sub-steps of at most 1/(40 T) below 20/T.
proc measure::weighted_power {freqs density unit weight period f1 f2} {
    same_length $freqs $density weighted_power
    set freqs [numbers $freqs frequency 2]
    set density [numbers $density density 2]
    set period [number $period period]
    set f1 [number $f1 "lower frequency"]
    set f2 [number $f2 "upper frequency"]
    if {$period <= 0} {
        error "weighted_power needs a positive period, got $period"
    }
    if {$weight ni {charge threshold}} {
        error "weight must be charge or threshold, got \"$weight\""
    }
    switch -- $unit {
        A/rtHz - V/rtHz { set power [lmap value $density {expr {$value * $value}}] }
        A^2/Hz - V^2/Hz { set power $density }
        default { error "unit must be A/rtHz, V/rtHz, A^2/Hz or V^2/Hz, got \"$unit\"" }
    }
    psd_check $freqs $density $f1 $f2 loglog

    set total 0.0
    set step_limit [expr {1.0 / (40 * $period)}]
    foreach fa [lrange $freqs 0 end-1] fb [lrange $freqs 1 end] \
            pa [lrange $power 0 end-1] pb [lrange $power 1 end] {
        set low [expr {max($fa, $f1)}]
        set high [expr {min($fb, $f2)}]
        if {$high <= $low} continue
        set steps 8
        if {$low * $period < 20} {
            set steps [expr {max(8, int(ceil((min($high, 20 / $period) - $low) / $step_limit)))}]
        }
        set width [expr {($high - $low) / $steps}]
        set previous {}
        for {set i 0} {$i <= $steps} {incr i} {
            set f [expr {$low + $i * $width}]
            set value [expr {[psd_point loglog $fa $pa $fb $pb $f] * [${weight}_weight $f $period]}]
            if {$previous ne {}} {
                set total [expr {$total + $width * ($previous + $value) / 2}]
            }
            set previous $value
        }
    }
    return $total
}

# Charging current: the charge over one period against Q = I T.
proc measure::charge_line_ppm {freqs density period current f1 f2} {
    set current [number $current current]
    if {$current <= 0} {
        error "charge line needs a positive current, got $current"
    }
    set power [weighted_power $freqs $density A/rtHz charge $period $f1 $f2]
    return [expr {1e6 * sqrt($power) / ($current * $period)}]
}

# Threshold noise: two samples T/2 apart, 4 cos^2(pi f T / 2), so slow noise counts twice.
proc measure::threshold_line_ppm {freqs density period slope f1 f2} {
    set slope [positive_slope $slope]
    set power [weighted_power $freqs $density V/rtHz threshold $period $f1 $f2]
    return [expr {1e6 * sqrt($power) / ($slope * $period)}]
}

# Comparator: two independent crossings a period. The input noise counts over its band, from
# the threshold loop's bandwidth up to 1/(2 td). The output's rms noise at its trip point over
# the output's slope there adds the noise that acts on the delay.
proc measure::comparator_line_ppm {freqs density period slope f_loop td {output_rms 0} {output_slope 1}} {
    set slope [positive_slope $slope]
    set td [number $td delay]
    if {$td <= 0} {
        error "comparator line needs a positive delay, got $td"
    }
    set output_rms [number $output_rms "output noise"]
    set output_slope [number $output_slope "output slope"]
    if {$output_rms < 0 || $output_slope <= 0} {
        error "comparator line needs a non-negative output noise and a positive output slope"
    }
    set band [expr {1.0 / (2 * $td)}]
    set input [integrate_psd $freqs $density $f_loop $band V/rtHz loglog]
    set edge [expr {hypot($input / $slope, $output_rms / $output_slope)}]
    return [expr {1e6 * sqrt(2) * $edge / $period}]
}

# Reset of each ramp's start level, two ramps a period.
proc measure::reset_line_ppm {kt cnode period slope} {
    set slope [positive_slope $slope]
    return [expr {1e6 * sqrt(2 * $kt / $cnode) / ($slope * $period)}]
}

# Threshold loop: two kT/Cs samples a half period, of which the loop keeps k/(2 - k), with
# successive peaks correlated by 1 - k.
proc measure::loop_line_ppm {kt cs cint period slope} {
    set slope [positive_slope $slope]
    set k [expr {$cs / $cint}]
    if {$k <= 0 || $k >= 2} {
        error "loop gain k = Cs/Cint must lie between 0 and 2, got $k"
    }
    set sample [expr {sqrt(2 * $kt / $cs * $k / (2 - $k))}]
    return [expr {1e6 * sqrt(2 * (2 - $k)) * $sample / ($slope * $period)}]
}

proc measure::positive_slope {slope} {
    set slope [number $slope slope]
    if {$slope <= 0} {
        error "the ramp slope must be positive, got $slope"
    }
    return $slope
}
