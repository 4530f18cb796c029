package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root fortank paper.tcl]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}
}
customMatch within within

# INPUT MATCH WITH UNEQUAL CGS AND CGD
# Cgs 80 fF, Cgd 41 fF, gm1 35 mS, gm2 34 mS, by hand:
#   Cin = 80 + (1 + 35/34) x 41 = 80 + 2.02941 x 41 = 163.206 fF
# With the two traded, 41 + 2.02941 x 80 = 203.35 fF, which fails every case.
test match-1.1 {gate capacitance with the Miller part of Cgd} -body {
    paper::input_capacitance 80e-15 41e-15 35e-3 34e-3
} -match within -result {163.206e-15 1e-4}

# Ls = 50 x 163.206 fF / 35 mS = 0.233151 nH
test match-1.2 {degeneration for 50 ohm} -body {
    paper::degeneration 50 35e-3 [paper::input_capacitance 80e-15 41e-15 35e-3 34e-3]
} -match within -result {0.233151e-9 1e-4}

# Lg = (1 / 163.206 fF + 1 / 1 pF) / (6.28319e10)^2 - 0.233151 nH
#    = (6.12725e12 + 1e12) / 3.94784e21 - 0.233151e-9 = 1.57220 nH
test match-1.3 {gate inductance that cancels the reactance} -body {
    set cin [paper::input_capacitance 80e-15 41e-15 35e-3 34e-3]
    paper::gate_inductance 10e9 [paper::degeneration 50 35e-3 $cin] $cin 1e-12
} -match within -result {1.57220e-9 1e-4}

test match-1.4 {the matched input has 50 ohm and no reactance} -body {
    set cin [paper::input_capacitance 80e-15 41e-15 35e-3 34e-3]
    set ls [paper::degeneration 50 35e-3 $cin]
    set lg [paper::gate_inductance 10e9 $ls $cin 1e-12]
    list [format %.6f [paper::input_resistance 35e-3 $ls $cin]] \
        [format %.6f [expr {abs([paper::input_reactance 10e9 $ls $lg $cin 1e-12])}]]
} -result {50.000000 0.000000}

test match-1.5 {a cascode without gm fails} -body {
    paper::input_capacitance 80e-15 41e-15 35e-3 0
} -returnCodes error -match glob -result "*cascode's gm must be positive*"

# A planted fault runs this file alone, so a failure must end it non-zero.
set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures > 0}]
