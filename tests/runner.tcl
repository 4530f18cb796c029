namespace eval runner {}

# Test names listed in a misses file, the first word of each line.
proc runner::misses {file} {
    set misses {}
    if {![file exists $file]} {
        return $misses
    }
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
    return $misses
}

# Reads one tcltest file's output. Returns a dict of passed, failures (test
# names) and sound, which is 0 when the totals line is missing or disagrees
# with the failures read.
proc runner::tcl_results {output} {
    set result [dict create passed 0 failures {} sound 1]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        dict set result sound 0
        return $result
    }
    dict set result passed $pass
    set failures {}
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) \S.* FAILED$} $output] {
        lappend failures $test
    }
    dict set result failures $failures
    if {$fail != [llength $failures]} {
        dict set result sound 0
    }
    return $result
}

# Reads the output of `python -m unittest -v`. A case with subtests prints
# its own line with no result, then one indented line for each subtest that
# failed, erred or was skipped, so each failing subtest is named by its case
# and its parameters ("test_cells (cell='spiral_1t')"). Returns a dict of
# passed, failures, skipped (names) and sound, which is 0 when the run line
# is missing, a case has no result at all, or the summary's count of
# failures and errors disagrees with the lines read.
proc runner::python_results {output} {
    set result [dict create passed 0 failures {} skipped {} sound 1]
    if {![regexp {\nRan (\d+) tests?} "\n$output" -> total]} {
        dict set result sound 0
        return $result
    }
    set cases {}
    set bad 0
    foreach line [split $output \n] {
        if {[regexp {^(test\w+) \(([^)]*)\) \.\.\. ?(.*)$} $line -> test id outcome]} {
            if {![dict exists $cases $id]} {
                dict set cases $id [dict create name $test outcomes {}]
            }
            if {$outcome ne ""} {
                dict with cases $id {lappend outcomes [list $test $outcome]}
            }
        } elseif {[regexp {^  (test\w+) \(([^)]*)\) (.+) \.\.\. (.*)$} $line -> test id label outcome]} {
            if {![dict exists $cases $id]} {
                dict set cases $id [dict create name $test outcomes {}]
            }
            dict with cases $id {lappend outcomes [list "$test $label" $outcome]}
        }
    }
    foreach id [dict keys $cases] {
        set outcomes [dict get $cases $id outcomes]
        if {![llength $outcomes]} {
            dict set result sound 0
            continue
        }
        set clean 1
        foreach pair $outcomes {
            lassign $pair name outcome
            switch -glob -- $outcome {
                ok {}
                FAIL - ERROR {
                    dict lappend result failures $name
                    incr bad
                    set clean 0
                }
                skipped* {
                    dict lappend result skipped $name
                    set clean 0
                }
                default {
                    dict lappend result failures $name
                    set clean 0
                }
            }
        }
        if {$clean} {
            dict incr result passed
        }
    }
    if {[dict size $cases] != $total} {
        dict set result sound 0
    }
    set unsound 0
    if {[regexp {FAILED \(([^)]*)\)} $output -> summary]} {
        foreach {-> count} [regexp -all -inline {(?:failures|errors)=(\d+)} $summary] {
            incr unsound $count
        }
    }
    if {$unsound != $bad} {
        dict set result sound 0
    }
    return $result
}

# The case name of a failure, without a subtest's parameters.
proc runner::case_name {failure} {
    lindex [split $failure] 0
}
