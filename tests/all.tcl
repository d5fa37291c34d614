set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
set passed 0
set failed 0
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}

# Tests left out by a constraint count as failed, because a check that cannot
# run must not pass. Tests left out by -match or -skip are not counted.
proc constraint_skips {output} {
    set start [string first "Number of tests skipped for each constraint:" $output]
    if {$start < 0} {
        return 0
    }
    set count 0
    foreach {line number name} [regexp -all -line -inline {^\t(\d+)\t(\S+)$} \
                                    [string range $output $start end]] {
        incr count $number
    }
    return $count
}

# Each file runs in its own tclsh, so a crash in one cannot hide the others.
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    set pattern {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {![regexp $pattern $output -> total pass skip fail]} {
        puts "[file tail $file] reported no totals"
        incr failed
        continue
    }
    set skip [expr {min($skip, [constraint_skips $output])}]
    incr passed $pass
    incr failed [expr {$skip + $fail}]
    if {$status && $skip + $fail == 0} {
        puts "[file tail $file] exited with an error"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
