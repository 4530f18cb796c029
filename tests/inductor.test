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

# INDUCTANCE
# Hand calculation for w 5, s 2.1, d 80 um and 2 turns:
#   d_out = 80 + 2 x 2 x 5 + 2 x 1 x 2.1 = 104.2 um
#   d_avg = (104.2 + 80) / 2 = 92.1 um
#   rho = (104.2 - 80) / (104.2 + 80) = 0.13138
#   bracket = ln(2.29 / 0.13138) + 0.19 x 0.13138^2 = 2.85822 + 0.00328 = 2.86150
#   L = mu0 x 2^2 x 92.1 um x 1.07 / 2 x 2.86150 = 0.7087 nH
test inductor-1.1 {two-turn spiral against the hand value} -body {
    dict get [bench_figures $model {w 5u s 2.1u d 80u nr_r 2}] l_nh
} -match within -result {0.7087 0.01}

test inductor-1.2 {capacitance to substrate leaves the series branch alone} -body {
    set with [dict get [bench_figures $model {w 5u s 2.1u d 80u nr_r 2 cpar 1}] l_nh]
    set without [dict get [bench_figures $model {w 5u s 2.1u d 80u nr_r 2 cpar 0}] l_nh]
    expr {$with / $without}
} -match within -result {1 0.001}

test inductor-1.3 {stated Q of 10 at 27 C} -body {
    dict get [bench_figures $model {w 5u s 2.1u d 80u nr_r 2}] q
} -match within -result {10 0.005}

# TEMPERATURE
# TC1RSTM2 is 3800 ppm/K, so R rises by 1 + 3.8e-3 x 98 = 1.3724 from 27 to 125 C.
test inductor-2.1 {series R at 125 C over 27 C} -body {
    set cold [dict get [bench_figures $model {w 5u s 2.1u d 80u nr_r 2} 27] r_ohm]
    set hot [dict get [bench_figures $model {w 5u s 2.1u d 80u nr_r 2} 125] r_ohm]
    expr {$hot / $cold}
} -match within -result {1.3724 0.005}

# LEADS
# Hand calculation for one 100 um bar, w 5 um and TopMetal2 3 um thick:
#   ln(2 x 100 / (5 + 3)) + 0.50049 + (5 + 3) / (3 x 100) = 3.21888 + 0.50049 + 0.02667 = 3.74603
#   2e-7 H/m x 100 um x 3.74603 = 74.92 pH
test inductor-3.1 {100 um of leads adds the bar inductance} -body {
    set bare [dict get [bench_figures $model {w 5u s 2.1u d 80u nr_r 2}] l_nh]
    set leaded [dict get [bench_figures $model {w 5u s 2.1u d 80u nr_r 2 lead 100u}] l_nh]
    expr {$leaded - $bare}
} -match within -result {0.07492 0.02}

# REFUSED SIZES
test inductor-4.1 {one turn is the least that measures} -body {
    expr {[dict get [bench_figures $model {w 5u s 2.1u d 90u nr_r 1}] l_nh] > 0}
} -result 1

test inductor-4.2 {zero turns fail the measurement} -body {
    bench_figures $model {w 5u s 2.1u d 80u nr_r 0}
} -returnCodes error -match glob -result {ngspice refused the run: *}

test inductor-4.3 {a negative inner diameter fails the measurement} -body {
    bench_figures $model {w 5u s 2.1u d -50u nr_r 2}
} -returnCodes error -match glob -result {ngspice refused the run: *}

test inductor-4.4 {a part turn fails the measurement} -body {
    bench_figures $model {w 5u s 2.1u d 80u nr_r 1.5}
} -returnCodes error -match glob -result {ngspice refused the run: *}

test inductor-4.5 {a missing model file fails the helper} -body {
    bench_figures [file join $root models absent.lib] {w 5u s 2.1u d 80u nr_r 2}
} -returnCodes error -match glob -result {inductor model not found: *absent.lib}

cleanupTests
