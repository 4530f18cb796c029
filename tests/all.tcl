# Runs every tests/*.test in its own tclsh and totals the results. A failing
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

if {[llength $broken]} {
    puts "test files that did not run to their end: [join $broken {, }]"
    incr failed [llength $broken]
}
if {[llength $missed]} {
    puts "listed misses: [join $missed {, }]"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
