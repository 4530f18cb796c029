package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here runner.tcl]
set cases [file join $here cases runner]

# Runs tests/all.tcl on a folder and returns {exit-code last-lines}.
proc suite {folder} {
    global here
    set code [catch {exec [info nameofexecutable] [file join $here all.tcl] $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [lrange [split [string trim $output] \n] end-1 end]
}

# WHOLE SUITE ON A PLANTED FAILING SUBTEST
test runner-1.1 {a failing subtest is named and fails the run} -body {
    suite [file join $cases subtest]
} -result {1 {{failed cases: test_planted_subtest.py: test_cells (cell='b')} {tests: 1 passed, 1 failed}}}

test runner-1.2 {a failing subtest of a listed case is a listed miss} -body {
    suite [file join $cases listed]
} -result {0 {{listed misses: test_cells (cell='b')} {tests: 1 passed, 0 failed}}}

# UNITTEST OUTPUT
set subtests {test_a (m.T.test_a) ... 
  test_a (m.T.test_a) (i=1) ... FAIL
test_a (m.T.test_a) ... FAIL
test_b (m.T.test_b) ... 
  test_b (m.T.test_b) [label] (cell='x') ... ERROR
test_c (m.T.test_c) ... ok

----------------------------------------------------------------------
Ran 3 tests in 0.002s

FAILED (failures=2, errors=1)}

test runner-2.1 {subtest and case failures are each named} -body {
    runner::python_results $subtests
} -result {passed 1 failures {{test_a (i=1)} test_a {test_b [label] (cell='x')}} skipped {} sound 1}

test runner-2.2 {a summary with more failures than lines read is unsound} -body {
    dict get [runner::python_results [string map {failures=2 failures=3} $subtests]] sound
} -result 0

test runner-2.3 {a run line with more cases than were read is unsound} -body {
    dict get [runner::python_results [string map {{Ran 3} {Ran 4}} $subtests]] sound
} -result 0

test runner-2.4 {a case cut off before its result is unsound} -body {
    runner::python_results "test_a (m.T.test_a) ... \n\nRan 1 test in 0.001s\n\nOK"
} -result {passed 0 failures {} skipped {} sound 0}

test runner-2.5 {output with no run line is unsound} -body {
    dict get [runner::python_results "Traceback (most recent call last):\nImportError: no module"] sound
} -result 0

test runner-2.6 {a skipped subtest is reported as skipped} -body {
    runner::python_results "test_d (m.T.test_d) ... \n  test_d (m.T.test_d) (i=0) ... skipped 'no'\n\nRan 1 test in 0.001s\n\nOK (skipped=1)"
} -result {passed 0 failures {} skipped {{test_d (i=0)}} sound 1}

test runner-2.7 {two failing subtests of one case are both named} -body {
    dict get [runner::python_results "test_a (m.T.test_a) ... \n  test_a (m.T.test_a) (i=2) ... FAIL\n  test_a (m.T.test_a) (i=0) ... FAIL\n\nRan 1 test in 0.001s\n\nFAILED (failures=2)"] failures
} -result {{test_a (i=2)} {test_a (i=0)}}

# TCLTEST OUTPUT
test runner-3.1 {a tcltest failure is named} -body {
    runner::tcl_results "==== size-1.1 a case FAILED\nall.test:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t1"
} -result {passed 2 failures size-1.1 sound 1}

# tcltest prints each failure twice, with its description and then alone.
test runner-3.4 {two tcltest failures in one file are both named} -body {
    runner::tcl_results [join [list \
        "==== bad-1.3 a value with a unit word FAILED" "==== Contents of test case:" "" "---- Result was:" "" \
        "==== bad-1.3 FAILED" "" "==== netlist-1.5 one instance for each transistor FAILED" "" \
        "==== netlist-1.5 FAILED" "fortank.test:\tTotal\t9\tPassed\t7\tSkipped\t0\tFailed\t2"] \n]
} -result {passed 7 failures {bad-1.3 netlist-1.5} sound 1}

test runner-3.2 {a count of failures that disagrees with the names read is unsound} -body {
    dict get [runner::tcl_results "all.test:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t1"] sound
} -result 0

test runner-3.3 {output with no totals line is unsound} -body {
    dict get [runner::tcl_results "invalid command name \"foo\""] sound
} -result 0

test runner-4.1 {a subtest failure is matched to its case's name} -body {
    list [runner::case_name {test_cells (cell='b')}] [runner::case_name size-1.1]
} -result {test_cells size-1.1}

test runner-4.2 {a missing misses file lists nothing} -body {
    runner::misses [file join $cases absent]
} -result {}

cleanupTests
