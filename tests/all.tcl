# Runs every tests/*.test in its own tclsh and every tests/test_*.py with
# unittest, and totals the results. A failing
# case named in tests/misses is printed as a listed miss and does not fail
# the run; every other failure does.
set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists $here/misses]} {
    set handle [open $here/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

set passed 0
set failed 0
set missed {}
set broken {}
foreach file [lsort [glob -nocomplain $here/*.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    incr passed $pass
    foreach {-> test} [regexp -all -inline {==== (\S+) \S.* FAILED} $output] {
        if {$test in $misses} {
            lappend missed $test
        } else {
            incr failed
        }
    }
    if {$fail > 0 && [llength [regexp -all -inline {==== \S+ \S.* FAILED} $output]] != $fail} {
        lappend broken $name
    }
}

# PYTHON
# unittest files, run verbose so that each case's name and result can be read.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
foreach file [lsort [glob -nocomplain $here/test_*.py]] {
    set name [file tail $file]
    catch {exec $python -m unittest -v $file 2>@1} output
    regsub {\nchild process exited abnormally$} $output {} output
    puts $output
    if {![regexp {Ran (\d+) tests?} $output -> total]} {
        lappend broken $name
        continue
    }
    set counted 0
    foreach {-> test result} [regexp -all -line -inline {^(test\w+) \(.*\) \.\.\. (ok|FAIL|ERROR|skipped)} $output] {
        incr counted
        if {$result eq "ok"} {
            incr passed
        } elseif {$result eq "skipped"} {
            lappend broken "$name ($test was skipped)"
        } elseif {$test in $misses} {
            lappend missed $test
        } else {
            incr failed
        }
    }
    # A class whose setUpClass fails runs none of its cases, and unittest
    # reports that only in its summary line, so the summary is held to the
    # cases read above.
    set unsound 0
    if {[regexp {FAILED \(([^)]*)\)} $output -> summary]} {
        foreach {-> count} [regexp -all -inline {(?:failures|errors)=(\d+)} $summary] {
            incr unsound $count
        }
    }
    set bad [llength [regexp -all -line -inline {^test\w+ \(.*\) \.\.\. (?:FAIL|ERROR)$} $output]]
    if {$counted != $total || $unsound != $bad} {
        lappend broken $name
    }
}

if {[llength $broken]} {
    puts "test files that did not run to their end: [join $broken {, }]"
    incr failed [llength $broken]
}
if {[llength $missed]} {
    puts "listed misses: [join $missed {, }]"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
