package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set model [file join $root models inductor2.lib]
set bench [file join $root benches spiral.sp]

# RELATIVE TOLERANCE
proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}
}
customMatch within within

# BENCH RUN
proc run_folder {} {
    set channel [file tempfile path inductor2_run]
    close $channel
    file delete $path
    file mkdir $path
    return $path
}

# The spiral bench is run with its DUT line swapped for one inductor2 instance, so the test measures exactly as the bench does.
proc bench_figures {model sizes {temperature 27}} {
    if {![file isfile $model]} {
        error "inductor model not found: $model"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }

    set handle [open $::bench]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle
    set dut [lsearch -all -regexp -nocase $lines {^x\S*\s+la\s+lb\s+0\s+\S+\s*$}]
    if {[llength $dut] != 1} {
        error "the spiral bench must hold exactly one DUT line of the form Xdut la lb 0 CELL"
    }
    set instance "Xdut la lb 0 inductor2"
    dict for {name value} $sizes {
        append instance " $name=$value"
    }
    set deck [list "inductor2 at $temperature C" ".include \"$model\"" ".temp $temperature"]
    lappend deck {*}[lreplace $lines $dut $dut $instance]

    set folder [run_folder]
    set handle [open [file join $folder spiral.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b spiral.sp 2>@1} output]
    cd $here
    file delete -force $folder

    # ngspice -b exits 0 after most netlist errors, so its output decides.
    set lines [split $output \n]
    set first [lsearch -regexp -nocase $lines {error|unknown parameter}]
    if {$first >= 0} {
        set said [lmap line [lrange $lines $first $first+2] {regsub -all {\s+} [string trim $line] " "}]
        error "ngspice refused the run: [join $said { / }]"
    }
    if {$status} {
        error "ngspice failed: [lindex [split [string trim $output] \n] end]"
    }
    set figures {}
    foreach name {l_nh q} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]
                || ![regexp {^[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$} $value]} {
            error "the bench printed no number for $name"
        }
        dict set figures $name $value
    }
    dict set figures r_ohm [expr {2 * acos(-1) * 10e9 * [dict get $figures l_nh] * 1e-9 / [dict get $figures q]}]
    return $figures
}

# ELEMENTS
# Round element values, so that the hand figures below are easy to follow.
set values {w 5u s 2.1u d 80u nr_r 2 lead_a 20u lead_b 31.85u ls 1n rs 5 cp 10f cps 5f
    ca 20f cb 20f csa 3f csb 3f rsa 20k rsb 20k}

proc with {args} {
    return [dict merge $::values $args]
}

# Without capacitance across, the bench reads ls and rs exactly.
test inductor-1.1 {series branch alone} -body {
    set figures [bench_figures $model [with cp 0 cps 0]]
    list [dict get $figures l_nh] [dict get $figures r_ohm]
} -match glob -result {1.00000* 5.00000*}

# Hand calculation at 10 GHz, lb shorted, with cp + cps = 15 fF across:
#   1 / (5 + j 62.832) = 1.2585e-3 - j 15.815e-3 S
#   j 2 pi 10 GHz x 15 fF = j 0.9425e-3 S, sum 1.2585e-3 - j 14.872e-3 S
#   1 / sum = 5.650 + j 66.76 ohm, so L = 66.76 / 62.832 = 1.0625 nH and Q = 11.82
test inductor-1.2 {capacitance across raises the series inductance} -body {
    set figures [bench_figures $model $values]
    list [dict get $figures l_nh] [dict get $figures q]
} -match glob -result {1.062* 1.18*e+01}

# cpar = 0 leaves cp = 10 fF across: 1.2585e-3 - j 15.187e-3 S, so L = 65.40 / 62.832 = 1.0409 nH.
test inductor-1.3 {the extracted netlist's cpar = 0 drops the coupling through the substrate} -body {
    dict get [bench_figures $model [with cpar 0]] l_nh
} -match within -result {1.0409 0.001}

test inductor-1.4 {capacitance to substrate leaves the series branch alone} -body {
    set small [dict get [bench_figures $model [with ca 5f cb 5f]] l_nh]
    set large [dict get [bench_figures $model [with ca 50f cb 50f]] l_nh]
    expr {$large / $small}
} -match within -result {1 0.0001}

# TEMPERATURE
# TC1RSTM2 is 3800 ppm/K, so R rises by 1 + 3.8e-3 x 98 = 1.3724 from 27 to 125 C.
test inductor-2.1 {series R at 125 C over 27 C} -body {
    set cold [dict get [bench_figures $model [with cp 0 cps 0] 27] r_ohm]
    set hot [dict get [bench_figures $model [with cp 0 cps 0] 125] r_ohm]
    expr {$hot / $cold}
} -match within -result {1.3724 0.001}

# REFUSED INSTANCES
test inductor-3.1 {an instance without the computed values fails the measurement} -body {
    bench_figures $model {w 5u s 2.1u d 80u nr_r 2 lead_a 20u lead_b 31.85u}
} -returnCodes error -match glob -result {ngspice refused the run: *}

test inductor-3.2 {zero turns fail the measurement} -body {
    bench_figures $model [with nr_r 0]
} -returnCodes error -match glob -result {ngspice refused the run: *}

test inductor-3.3 {a negative inner diameter fails the measurement} -body {
    bench_figures $model [with d -50u]
} -returnCodes error -match glob -result {ngspice refused the run: *}

test inductor-3.4 {a part turn fails the measurement} -body {
    bench_figures $model [with nr_r 1.5]
} -returnCodes error -match glob -result {ngspice refused the run: *}

test inductor-3.5 {a negative capacitance across fails the measurement} -body {
    bench_figures $model [with cp -1f]
} -returnCodes error -match glob -result {ngspice refused the run: *}

test inductor-3.6 {a missing model file fails the helper} -body {
    bench_figures [file join $root models absent.lib] $values
} -returnCodes error -match glob -result {inductor model not found: *absent.lib}

cleanupTests
