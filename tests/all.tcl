# Runs every *.test in its own tclsh and every test_*.py with unittest, in
# tests/ or in the folder given, and totals the results. A failing case named
# in that folder's misses file is printed as a listed miss and does not fail
# the run; every other failure does.
set here [file dirname [file normalize [info script]]]
source [file join $here runner.tcl]
set folder [expr {$argc ? [file normalize [lindex $argv 0]] : $here}]
set misses [runner::misses [file join $folder misses]]

set passed 0
set failed 0
set failures {}
set missed {}
set broken {}
proc tally {name failures_read} {
    global misses missed failed failures
    foreach failure $failures_read {
        if {[runner::case_name $failure] in $misses} {
            lappend missed $failure
        } else {
            lappend failures "$name: $failure"
            incr failed
        }
    }
}

# TCL
foreach file [lsort [glob -nocomplain $folder/*.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    set result [runner::tcl_results $output]
    incr passed [dict get $result passed]
    tally $name [dict get $result failures]
    if {![dict get $result sound]} {
        lappend broken $name
    }
}

# PYTHON
# unittest files, run verbose so that each case's name and result can be read.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
foreach file [lsort [glob -nocomplain $folder/test_*.py]] {
    set name [file tail $file]
    catch {exec $python -m unittest -v $file 2>@1} output
    regsub {\nchild process exited abnormally$} $output {} output
    puts $output
    set result [runner::python_results $output]
    incr passed [dict get $result passed]
    tally $name [dict get $result failures]
    foreach test [dict get $result skipped] {
        lappend broken "$name ($test was skipped)"
    }
    if {![dict get $result sound]} {
        lappend broken $name
    }
}

# TOTALS
if {[llength $failures]} {
    puts "failed cases: [join $failures {, }]"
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
