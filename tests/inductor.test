package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set model [file join $root models inductor2.lib]
set bench [file join $root benches spiral.sp]
source [file join $root fortank spiral.tcl]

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

# DC resistance between the terminals: 1 mA in at la, lb grounded.
proc dc_resistance {model sizes {temperature 27}} {
    if {![file isfile $model]} {
        error "inductor model not found: $model"
    }
    set instance "Xdut la lb 0 inductor2"
    dict for {name value} $sizes {
        append instance " $name=$value"
    }
    set deck [list "inductor2 DC resistance at $temperature C" ".include \"$model\"" ".temp $temperature" \
        $instance "idc 0 la dc 1m" "vlb lb 0 dc 0" ".control" "op" "let r_ohm = v(la) / 1m" "print r_ohm" ".endc" ".end"]
    set folder [run_folder]
    set handle [open [file join $folder dc.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set status [catch {exec ngspice -b [file join $folder dc.sp] 2>@1} output]
    file delete -force $folder
    set lines [split $output \n]
    set first [lsearch -regexp -nocase $lines {error|unknown parameter}]
    if {$first >= 0 || $status} {
        error "ngspice refused the run: [string trim [lindex $lines $first]]"
    }
    if {![regexp -line {^r_ohm = (\S+)$} $output -> value] || ![string is double -strict $value]} {
        error "the DC run printed no resistance"
    }
    return $value
}

# ELEMENTS
# Round element values, so that the hand figures below are easy to follow. The
# skin branch has wL = R at 10 GHz: 6 ohm across 6 / (2 pi 10 GHz) = 95.493 pH
# is 3 + j 3 ohm there, so the series branch is 2 + 3 = 5 ohm and
# lmain + 3 / (2 pi 10 GHz) = 1 nH, and 2 ohm at DC.
set values {w 5u s 2.1u d 80u nr_r 2 lead_a 20u lead_b 31.85u ls 1n rdc 2 rskin 6 lskin 95.4930p
    cp 10f cps 5f ca 20f cb 20f csa 3f csb 3f rsa 20k rsb 20k cga 0 cgb 0}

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

# cpar = 0 drops the capacitance to substrate, which the series branch does
# not see, and keeps cp + cps across: L stays 1.0625 nH.
test inductor-1.3 {the extracted netlist's cpar = 0 keeps the capacitance across} -body {
    dict get [bench_figures $model [with cpar 0]] l_nh
} -match within -result {1.0625 0.001}

test inductor-1.4 {capacitance to substrate leaves the series branch alone} -body {
    set small [dict get [bench_figures $model [with ca 5f cb 5f]] l_nh]
    set large [dict get [bench_figures $model [with ca 50f cb 50f]] l_nh]
    expr {$large / $small}
} -match within -result {1 0.0001}

# Susceptance (S) at la at 10 GHz with lb grounded.
proc port_susceptance {model sizes} {
    set instance "Xdut la lb 0 inductor2"
    dict for {name value} $sizes {
        append instance " $name=$value"
    }
    set deck [list "inductor2 port admittance" ".include \"$model\"" ".temp 27" $instance \
        "vla la 0 dc 0 ac 1" "vlb lb 0 dc 0" ".control" "ac lin 1 10g 10g" "let b = imag(-i(vla))" "print b" ".endc" ".end"]
    set folder [run_folder]
    set handle [open [file join $folder y.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set status [catch {exec ngspice -b [file join $folder y.sp] 2>@1} output]
    file delete -force $folder
    if {$status || [regexp -nocase {error|unknown parameter} $output]
            || ![regexp -line {^b = (\S+)$} $output -> value] || ![string is double -strict $value]} {
        error "ngspice gave no susceptance: [string range $output end-200 end]"
    }
    return $value
}

# The contact's field in the oxide is a shunt at each terminal, straight to
# sub: 50 fF at la adds j 2 pi 10 GHz x 50 fF = j 3.1416 mS to Y11 by hand.
# The extracted netlist's cpar = 0 drops it with the rest of the oxide.
test inductor-1.5 {the lead ends' shunt adds its susceptance at la and goes with cpar = 0} -body {
    set bare [port_susceptance $model $values]
    set shunted [port_susceptance $model [with cga 50f]]
    set extracted [expr {[port_susceptance $model [with cga 50f cpar 0]] - [port_susceptance $model [with cpar 0]]}]
    list [within {3.1416e-3 0.001} [expr {$shunted - $bare}]] [expr {abs($extracted) < 1e-9}]
} -result {1 1}

test inductor-1.6 {a negative lead-end shunt is refused} -body {
    bench_figures $model [with cga -1f]
} -returnCodes error -match glob -result "*"

# TEMPERATURE
# TC1RSTM2 is 3800 ppm/K, so the DC resistance rises by 1 + 3.8e-3 x 98 =
# 1.3724 from 27 to 125 C, and the skin branch by
# 1 + 1.9e-3 x 98 - 1.805e-6 x 98^2 = 1.16886 (its R and its L alike, so it
# stays 1 + j 1 times its R at 10 GHz):
#   2 x 1.3724 + 3 x 1.16886 = 2.7448 + 3.50659 = 6.25139 ohm, 1.25028 times 5 ohm.
test inductor-2.1 {series R at 125 C over 27 C} -body {
    set cold [dict get [bench_figures $model [with cp 0 cps 0] 27] r_ohm]
    set hot [dict get [bench_figures $model [with cp 0 cps 0] 125] r_ohm]
    expr {$hot / $cold}
} -match within -result {1.25028 0.001}

# A branch of wL/R = 0.06 at 10 GHz (rdc 2 ohm, rs 5 ohm, so rskin =
# 3 x 1.0036 / 0.0036 = 836.333 ohm and lskin = 0.06 x 836.333 / (2 pi 10 GHz)
# = 798.642 pH) is a loss. At 125 C only its resistor moves, by
# 1 - 1.9e-3 x 98 + 5.415e-6 x 98^2 = 0.86580, so the loss X^2 R / (R^2 + X^2)
# rises by 0.86580 x 1.0036 / (0.86580^2 + 0.0036) = 1.15362:
#   2 x 1.3724 + 3 x 1.15362 = 6.20566 ohm, 1.24113 times 5 ohm,
# and the series L moves by 798.642 pH x (1 / 1.00480 - 1 / 1.0036) = -0.95 pH.
set loss {ls 1.5n rdc 2 rskin 836.333 lskin 798.642p cp 0 cps 0}

test inductor-2.3 {series R of a loss branch at 125 C over 27 C} -body {
    set cold [dict get [bench_figures $model [with {*}$loss] 27] r_ohm]
    set hot [dict get [bench_figures $model [with {*}$loss] 125] r_ohm]
    list [within {5 0.001} $cold] [within {1.24113 0.001} [expr {$hot / $cold}]]
} -result {1 1}

test inductor-2.4 {series L of a loss branch at 125 C} -body {
    dict get [bench_figures $model [with {*}$loss] 125] l_nh
} -match within -result {1.49905 0.0002}

# The operating points take the skin branch's temperature coefficients from
# spiral::skin_tc, so it must give what the model's r2 and l2 lines give.
proc lib_tc {surface} {
    set handle [open $::model]
    set text [read $handle]
    close $handle
    set found {}
    foreach element {r2 l2} {
        if {![regexp -line "^$element skin lb \\S+ tc1=\\{surface \\? (\\S+) : (\\S+)\\} tc2=\\{surface \\? (\\S+) : (\\S+)\\}\$" \
                $text -> tc1_on tc1_off tc2_on tc2_off]} {
            error "no $element line with both temperature laws in $::model"
        }
        lappend found [expr {$surface ? [list $tc1_on $tc2_on] : [list $tc1_off $tc2_off]}]
    }
    return $found
}

test inductor-2.5 {the operating points' law of a surface-impedance branch is the model's} -body {
    expr {[spiral::skin_tc 6 95.493e-12] eq [lib_tc 1]}
} -result 1

test inductor-2.6 {the operating points' law of a loss branch is the model's} -body {
    expr {[spiral::skin_tc 836.333 798.642e-12] eq [lib_tc 0]}
} -result 1

test inductor-2.2 {DC resistance at 125 C} -body {
    dc_resistance $model $values 125
} -match within -result {2.7448 0.001}

# DC AND 10 GHZ RESISTANCE OF A DRAWN COIL
# The gate coil of the first netlist and the Ls test cell, with the values that
# the spiral model gives their sizes, against the model's drawn DC resistance
# and stated 10 GHz series R.
proc drawn {w s d turns lead_a lead_b} {
    set sizes {}
    foreach word [split [spiral::instance $w $s $d $turns $lead_a $lead_b]] {
        lassign [split $word =] name value
        dict set sizes $name $value
    }
    return [list $sizes [spiral::model $w $s $d $turns $lead_a $lead_b]]
}

foreach {case sizes} {
    gate {8 5 169.36 2 40 61}
    source {5 2.1 75 1 40 44.75}
} {
    test inductor-4.1.$case "DC resistance of the $case coil is the drawn one" -body {
        lassign [drawn {*}$sizes] instance figures
        expr {[dc_resistance $model $instance] / [dict get $figures rdc]}
    } -match within -result {1 0.01}

    test inductor-4.2.$case "10 GHz series R of the $case coil is the stated one" -body {
        lassign [drawn {*}$sizes] instance figures
        set measured [dict get [bench_figures $model [dict merge $instance {cp 0 cps 0}]] r_ohm]
        expr {$measured / [dict get $figures rs]}
    } -match within -result {1 0.01}

    test inductor-4.3.$case "10 GHz series L of the $case coil is the partial-inductance sum" -body {
        lassign [drawn {*}$sizes] instance figures
        set measured [dict get [bench_figures $model [dict merge $instance {cp 0 cps 0}]] l_nh]
        expr {$measured * 1e-9 / [dict get $figures ls]}
    } -match within -result {1 0.01}
}

# Hand calculation of the drawn DC resistance of the Ls test cell (1 turn, w
# = 5 um, d = 75 um, leads 40 and 44.75 um), from its path: 0.011 ohm/sq over
# the TopMetal2 centre lines and 0.018 ohm/sq over the TopMetal1 lead.
test inductor-4.4 {drawn DC resistance of the Ls test cell by its path} -body {
    set total 0.0
    foreach segment [spiral::path 5 2.1 75 1 40 44.75] {
        lassign $segment x0 y0 x1 y1 metal width
        set sheet [expr {$metal eq "tm2" ? 0.011 : 0.018}]
        set total [expr {$total + $sheet * hypot($x1 - $x0, $y1 - $y0) / $width}]
    }
    expr {[dict get [spiral::model 5 2.1 75 1 40 44.75] rdc] / $total}
} -match within -result {1 1e-9}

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

test inductor-3.7 {a skin branch without resistance fails the measurement} -body {
    bench_figures $model [with rskin 0]
} -returnCodes error -match glob -result {ngspice refused the run: *}

test inductor-3.8 {a missing DC resistance fails the measurement} -body {
    dc_resistance $model [dict remove $values rdc]
} -returnCodes error -match glob -result {ngspice refused the run: *}

test inductor-3.6 {a missing model file fails the helper} -body {
    bench_figures [file join $root models absent.lib] $values
} -returnCodes error -match glob -result {inductor model not found: *absent.lib}

cleanupTests
