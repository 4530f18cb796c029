package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require fortank
set scratch [file join $root build tests refine]
file delete -force $scratch
file mkdir $scratch
set real_measure [info body refine::measure]
set real_arguments [info args refine::measure]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}
}
customMatch within within

# A state of two ss and two ff points, and the sizing figures that the
# centre loop reads.
proc state {} {
    global root
    set points [dict create]
    foreach {name process} {ss/125C/1.08V ss ss/-40C/1.32V ss ff/125C/1.08V ff ff/-40C/1.32V ff tt/27C/1.2V tt} {
        dict set points $name [dict create name $name process $process]
    }
    dict create design [dict create centre 10e9 bandwidth_ratio 1.3 root $root] \
        sizes [dict create nominal tt/27C/1.2V tank [dict create c_total 300e-15 ctank 150e-15]] \
        points $points trial 0 fixed {}
}

# Stands in for the bench: figures is a proc of the trial's values and the
# pair that returns the figures at that pair.
proc fake {figures} {
    proc refine::measure {stateName trials pairs {bench ""} {wanted ""}} [string map [list FIGURES $figures] {
        upvar 1 $stateName state
        incr refine::count [expr {[llength $trials] * [llength $pairs]}]
        set measured {}
        foreach values $trials {
            set entry [dict create]
            foreach pair $pairs {
                dict set entry $pair [FIGURES $values $pair]
            }
            lappend measured $entry
        }
        return $measured
    }]
}

proc restore {} {
    proc refine::measure $::real_arguments $::real_measure
}

# CENTRE
# A tank whose peak follows 1 / sqrt(L C) with the node's other capacitance
# as the sizing gives it, plus 30 fF that the sizing does not know.
proc tank_peak {values pair} {
    set capacitance [expr {[dict get $values ctank] + 180e-15}]
    dict create fpeak_narrow_ghz [expr {1e-9 / (2 * acos(-1) * sqrt(0.8e-9 * $capacitance))}]
}

test refine-1.1 {Ctank brings the peak within half a percent in its steps} -setup {
    fake tank_peak
} -body {
    set state [state]
    lassign [refine::centre state [dict create ctank 150e-15]] values steps held
    set peak [dict get [tank_peak $values x] fpeak_narrow_ghz]
    list $held [expr {$steps <= $refine::centre_steps}] [expr {abs($peak / 10.0 - 1) <= 0.005}]
} -cleanup restore -result {1 1 1}

test refine-1.2 {a peak that Ctank does not move is a miss after the fixed steps} -setup {
    fake {apply {{values pair} {dict create fpeak_narrow_ghz 9.5}}}
} -body {
    set state [state]
    lrange [refine::centre state [dict create ctank 150e-15]] 1 2
} -cleanup restore -result [list $refine::centre_steps 0]

# MATCH
# Two bowls in log Lg, log Ls and log Ccoup, the ss one 5 % low in Lg and
# the ff one 5 % high, so that the least worst lies between them at -14.9 dB.
proc bowls {values pair} {
    set shift [expr {[string match *ss/* $pair] ? -0.05 : 0.05}]
    set x [expr {log([dict get $values lgate] / 1.5e-9) - $shift}]
    set y [expr {log([dict get $values lsource] / 0.2e-9)}]
    set z [expr {log([dict get $values ccoup] / 1e-12)}]
    dict create s11_db [expr {-15.0 + 40.0 * ($x * $x + $y * $y + $z * $z)}]
}

test refine-2.1 {the match finds the least worst S11 between two points} -setup {
    fake bowls
} -body {
    set state [state]
    set start [dict create lgate 1.35e-9 lsource 0.22e-9 ccoup 0.9e-12]
    lassign [refine::match state $start] values steps held
    set worst [expr {max([dict get [bowls $values {schematic ss/125C/1.08V}] s11_db],
        [dict get [bowls $values {schematic ff/125C/1.08V}] s11_db])}]
    list $held [expr {$worst <= -14.85}] [expr {abs([dict get $values lgate] / 1.5e-9 - 1) < 0.02}]
} -cleanup restore -result {1 1 1}

test refine-2.3 {a fixed Ccoup is left as it is} -setup {
    fake bowls
} -body {
    set state [state]
    dict set state fixed ccoup
    lassign [refine::match state [dict create lgate 1.35e-9 lsource 0.22e-9 ccoup 0.9e-12]] values
    dict get $values ccoup
} -cleanup restore -result 0.9e-12

test refine-2.2 {the match holds the written netlist's ss and ff points only} -setup {
    fake bowls
} -body {
    set state [state]
    lsort [refine::pairs $state {schematic} {ss ff}]
} -cleanup restore -result {{schematic ff/-40C/1.32V} {schematic ff/125C/1.08V} {schematic ss/-40C/1.32V} {schematic ss/125C/1.08V}}

# The centre and the match run on the estimate's points where the state asks.
test refine-2.4 {with --on estimate the centre and the match run on the estimate} -setup {
    set ::seen {}
    fake {apply {{values pair} {
        lappend ::seen [lindex $pair 0]
        dict create s11_db -10.0 fpeak_narrow_ghz 10.0
    }}}
} -body {
    set state [dict replace [state] on estimate]
    set values [dict create ctank 150e-15 lgate 1.5e-9 lsource 2e-10 ccoup 1e-12]
    refine::centre state $values
    refine::match state $values
    list [lsort -unique $::seen] [refine::searched [state]]
} -cleanup restore -result {estimate schematic}

test refine-2.5 {a netlist to search on that is neither is refused} -body {
    fortank::refine [file join $root designs lna10g.tcl] --on nokit
} -returnCodes error -result {fortank: --on takes schematic or estimate, got 'nokit'}

# BANDWIDTH RATIO
# A ratio with a maximum of 1.5 at 40 ohm, falling on both sides, lower at
# ff than at ss: ratio = 1 + peak x exp(1 - x) with x = R / 40 ohm.
proc peaked {values pair} {
    set x [expr {[dict get $values rtank] / 40.0}]
    set peak [expr {[string match *ff/* $pair] ? 0.45 : 0.5}]
    dict create bw_ratio [expr {1.0 + $peak * $x * exp(1.0 - $x)}] s21_db 9.0
}

test refine-3.1 {Rtank is the least on the rising side that holds the target} -setup {
    fake peaked
} -body {
    set state [state]
    lassign [refine::rtank state [dict create rtank 10 switch_fingers 500] 1.32] values steps held
    # 1 + 0.45 x exp(1 - x) = 1.32 on the rising side at x = 0.38412, 15.365 ohm.
    set found [dict get $values rtank]
    list $held [expr {$found >= 15.365 && $found <= 15.365 * 1.03}]
} -cleanup restore -result {1 1}

test refine-3.2 {a maximum under the target is a miss, with Rtank at the maximum} -setup {
    fake peaked
} -body {
    set state [state]
    lassign [refine::rtank state [dict create rtank 10 switch_fingers 500] 1.46] values steps held
    list $held [expr {abs([dict get $values rtank] / 40.0 - 1) <= 0.03}]
} -cleanup restore -result {0 1}

test refine-3.3 {a maximum beyond the grid's middle is found on its falling side too} -setup {
    fake {apply {{values pair} {
        set x [expr {[dict get $values rtank] / 90.0}]
        dict create bw_ratio [expr {1.0 + 0.5 * $x * exp(1.0 - $x)}] s21_db 9.0
    }}}
} -body {
    set state [state]
    lassign [refine::rtank state [dict create rtank 10 switch_fingers 500] 1.6] values steps held
    list $held [expr {abs([dict get $values rtank] / 90.0 - 1) <= 0.03}]
} -cleanup restore -result {0 1}

test refine-3.4 {the M3 size kept is the one that holds the target with the most gain} -setup {
    fake {apply {{values pair} {
        set fingers [dict get $values switch_fingers]
        set x [expr {[dict get $values rtank] / 40.0}]
        set peak [expr {0.5 * 500.0 / $fingers}]
        dict create bw_ratio [expr {1.0 + $peak * $x * exp(1.0 - $x)}] s21_db [expr {8.0 + $fingers / 500.0}]
    }}}
} -body {
    set state [state]
    lassign [refine::ratio state [dict create rtank 10 switch_fingers 500]] values steps held
    list $held [dict get $values switch_fingers]
} -cleanup restore -result {1 750}

# S21 that rises with M3 on the written netlist and falls on the estimate,
# with every size holding the ratio.
proc opposed {values pair} {
    set fingers [dict get $values switch_fingers]
    set x [expr {[dict get $values rtank] / 40.0}]
    set gain [expr {[lindex $pair 0] eq "schematic" ? 8.0 + $fingers / 500.0 : 10.0 - $fingers / 500.0}]
    dict create bw_ratio [expr {1.0 + 0.6 * $x * exp(1.0 - $x)}] s21_db $gain
}

test refine-3.5 {M3 is kept by the S21 of the netlist that the loops search} -setup {
    fake opposed
} -body {
    set state [state]
    set written [lindex [refine::ratio state [dict create rtank 10 switch_fingers 500]] 0]
    set state [dict replace [state] on estimate]
    set estimate [lindex [refine::ratio state [dict create rtank 10 switch_fingers 500]] 0]
    list [dict get $written switch_fingers] [dict get $estimate switch_fingers]
} -cleanup restore -result {750 375}

# WORST PAIRS
test refine-4.1 {the worst pairs in either order} -body {
    set one [dict create {schematic a} {s11_db -9.0} {estimate b} {s11_db -8.0} {schematic c} {s11_db -12.0}]
    set two [dict create {schematic c} {s11_db -12.0} {estimate b} {s11_db -8.0} {schematic a} {s11_db -9.0}]
    list [refine::worst_pairs $one s11_db max 2] [refine::worst_pairs $two s11_db max 2] \
        [refine::worst_pairs $one s11_db min 1]
} -result {{{estimate b} {schematic a}} {{estimate b} {schematic a}} {{schematic c}}}

test refine-4.2 {a tie names the first pair and the next pick takes the other} -body {
    refine::worst_pairs [dict create {schematic a} {bw_ratio 1.2} {schematic b} {bw_ratio 1.2}] bw_ratio min 2
} -result {{schematic a} {schematic b}}

test refine-4.3 {a garbled figure stops the pick} -body {
    refine::worst_pairs [dict create {schematic a} {bw_ratio 1.2} {schematic b} {bw_ratio nan}] bw_ratio min 1
} -returnCodes error -match glob -result {worst: the value at schematic|b is not a number*}

test refine-4.4 {a missing figure stops the pick} -body {
    refine::worst_pairs [dict create {schematic a} {bw_ratio 1.2} {schematic b} {s11_db -9}] bw_ratio min 1
} -returnCodes error -match glob -result {key "bw_ratio" not known*}

test refine-4.5 {a refused trial is the worst of any sense} -body {
    list [refine::worst_value refused s11_db max] [refine::worst_value refused bw_ratio min]
} -result {Inf -Inf}

test refine-4.6 {the first active pairs hold the worst of each netlist and process} -body {
    set state [state]
    set measured [dict create \
        {schematic ss/125C/1.08V} {s11_db -9.0} {schematic ss/-40C/1.32V} {s11_db -9.5} \
        {schematic ff/125C/1.08V} {s11_db -12.0} {schematic ff/-40C/1.32V} {s11_db -11.0} \
        {estimate ss/125C/1.08V} {s11_db -8.0} {estimate ff/125C/1.08V} {s11_db -13.0}]
    refine::active $state $measured s11_db max
} -result {{estimate ss/125C/1.08V} {schematic ss/125C/1.08V} {schematic ss/-40C/1.32V} {schematic ff/-40C/1.32V} {estimate ff/125C/1.08V}}

# DESIGN FILE
test refine-5.1 {refined values replace settings in place and the rest go under the heading} -body {
    set path [file join $scratch design.tcl]
    set handle [open $path w]
    puts $handle "name lna10g\nccoup 1e-12\nswitch_fingers 500"
    close $handle
    design::write_refined $path [dict create ccoup 1.1e-12 lgate 1.5e-9] "fortank refine design.tcl"
    design::write_refined $path [dict create ccoup 1.2e-12 lgate 1.6e-9 rtank 30] "fortank refine design.tcl"
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text
} -result "name lna10g\nccoup 1.2e-12\nswitch_fingers 500\n\n# REFINED\n# Written by `fortank refine design.tcl`.\nlgate 1.6e-09\nrtank 30\n"

test refine-5.2 {a design file that is missing stops the writer} -body {
    design::write_refined [file join $scratch absent.tcl] [dict create ccoup 1e-12] "fortank refine absent.tcl"
} -returnCodes error -match glob -result {couldn't open*}

test refine-5.3 {a refined value that is no number is refused by the reader} -body {
    set path [file join $scratch bad lna10g.tcl]
    file mkdir [file dirname $path]
    set handle [open [file join $root designs lna10g.tcl]]
    set text [read $handle]
    close $handle
    # The committed design file may hold a refined Rtank already: its line is
    # replaced, or the bad line appended where there is none.
    if {![regsub -line {^rtank .*$} $text {rtank 30ohm} text]} {
        append text "\nrtank 30ohm"
    }
    set handle [open $path w]
    puts $handle $text
    close $handle
    design::from_file $path $root
} -returnCodes error -match glob -result {*rtank needs one positive number*}

# TABLE
# Two points of both netlists with a distinct value in every column, so that
# a header out of step with its rows shows.
test refine-5.4 {the table's header names each column of its rows} -setup {
    set folder [file join $scratch report]
    file mkdir $folder
    set state [dict create folder $folder points [dict create \
        ss/125C/1.08V [dict create name ss/125C/1.08V] ff/-40C/1.32V [dict create name ff/-40C/1.32V]]]
    set results [dict create]
    set value 0
    foreach kind {schematic estimate} {
        foreach point {ss/125C/1.08V ff/-40C/1.32V} {
            foreach name {s11_db s21_db nf_db bw_ratio fpeak_narrow_ghz idd_ma} {
                dict set results [list $kind $point] $name [incr value]
            }
        }
    }
} -body {
    set printed [refine::report $state $results]
    set handle [open [file join $folder table.csv]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [split [lindex $lines 0] ,]
    set row [split [lindex $lines 3] ,]
    list [lindex $lines 0] [lindex $row [lsearch $header point]] [lindex $row [lsearch $header nf_db]] \
        [lindex $row [lsearch $header idd_ma]] [llength $lines]
} -output * -match glob -result {netlist,point,s11_db,s21_db,nf_db,bw_ratio,fpeak_narrow_ghz,idd_ma ss/125C/1.08V 15 18 5}

# DECK
test refine-6.1 {the deck carries the corner, the supply and the bench without its title} -body {
    set models [design::models [design::from_file [file join $root designs lna10g.tcl] $root]]
    set point [dict create name ss/125C/1.08V process ss res wcs cap wcs temp 125 vdd 1.08]
    set lines [split [refine::deck $point $models block.spice coupling.spice [file join $root benches sp.sp]] \n]
    list [lindex $lines 0] [lrange [lindex $lines 1] 2 end] [lrange [lindex $lines 2] 2 end] \
        [lrange [lindex $lines 3] 2 end] [lindex $lines 4] [lindex $lines 5] [lrange $lines 7 9]
} -match glob -result {{* LNA10G S-parameters in both modes* at ss/125C/1.08V} mos_ss res_wcs cap_wcs {.temp 125} {.param vdd=1.08} {{.include coupling.spice} {.include block.spice} {xdut rfin rfout wide vdd_in 0 lna10g}}}

test refine-6.2 {a bench that is missing stops the deck} -body {
    refine::deck [dict create name x process tt res typ cap typ temp 27 vdd 1.2] \
        [dict create mos m res r cap c inductor i] a b [file join $scratch absent.sp]
} -returnCodes error -match glob -result {couldn't open*}

# EXTRACTION ESTIMATE
# Hand values: 1.98 ohm x 48 / 48 fingers, 47 x 0.4 fF, 48 x 25.6 fF / 48 and
# 0.203 x 600 fF x 250 / 500 fingers.
test refine-7.1 {the estimate's elements by hand} -body {
    set design [dict create input_fingers 48 cascode_fingers 48 switch_fingers 250]
    set sizes [dict create nominal tt devices [dict create switch_fingers 500] op [dict create tt [dict create coff3 600e-15]]]
    set excess [netlist::excess $design $sizes]
    lmap key {rgate1 cgs1 cgd1 cgs2 cdrain2 coff3} {format %.4g [dict get $excess $key]}
} -result {1.98 1.88e-14 1.88e-14 1.88e-14 2.56e-14 6.09e-14}

test refine-7.2 {the estimate moves M1's gate behind its resistance and names itself} -body {
    set text [netlist::excess_lines [dict create input_fingers 96 cascode_fingers 48 switch_fingers 500] \
        [dict create nominal tt devices [dict create switch_fingers 500] op [dict create tt [dict create coff3 600e-15]]]]
    lsearch -all -inline -regexp $text {^(RXG1|CXGS1) }
} -result {{RXG1 gate1 gate1_inner 0.99} {CXGS1 gate1_inner source1 3.8e-14}}

test refine-7.3 {the estimate puts the drawn wiring in series with M3's drain} -body {
    set design [dict create input_fingers 96 cascode_fingers 48 switch_fingers 500 switch_wiring 0.72]
    set text [netlist::excess_lines $design \
        [dict create nominal tt devices [dict create switch_fingers 500] op [dict create tt [dict create coff3 600e-15]]]]
    lsearch -all -inline -regexp $text {^RXW3 }
} -result {{RXW3 tank tank_switch 0.72}}

test refine-7.4 {no wiring resistor where the design sets none} -body {
    set design [dict create input_fingers 96 cascode_fingers 48 switch_fingers 500 switch_wiring 0]
    set text [netlist::excess_lines $design \
        [dict create nominal tt devices [dict create switch_fingers 500] op [dict create tt [dict create coff3 600e-15]]]]
    lsearch -all -inline -regexp $text {^RXW3 }
} -result {}

test refine-7.5 {the design file's switch_wiring reaches the sizing, and 0 where it is left out} -body {
    set read [design::from_file [file join $root designs lna10g.tcl] $root]
    set text [read [set handle [open [file join $root designs lna10g.tcl]]]][close $handle]
    set bare [file join $scratch no_wiring.tcl]
    set handle [open $bare w]
    puts $handle [regsub -line {^switch_wiring .*$} $text ""]
    close $handle
    list [expr {[dict get $read switch_wiring] > 0}] [dict get [design::from_file $bare $root] switch_wiring]
} -result {1 0}

# SECOND SIMULATION
# The refinement's own deck of the sp bench against signoff's run of the
# same bench at the same point on the committed netlist.
test refine-8.1 {the refinement's sp figures equal signoff's} -body {
    set models [design::models [design::from_file [file join $root designs lna10g.tcl] $root]]
    set point [dict create name tt/27C/1.2V process tt res typ cap typ temp 27 vdd 1.2]
    set folder [file join $scratch second]
    set run [file join $folder refine]
    set figures [dict get [operating::run [dict create $run [refine::deck $point $models \
        [file join $root netlist lna10g.spice] [file join $root netlist lna10g.coupling.spice] \
        [file join $root benches sp.sp]]] $models 1 "" $refine::figures] $run]
    set out [file join $folder signoff]
    catch {exec signoff sim [file join $root signoff lna10g.toml] sp --schematic --samples 0 --corner tt \
        --at temp=27 --at vdd=1.2 --out $out 2>@1} printed
    if {![regexp {sp tt temp=27.0 vdd=1.2: ([^\n]*)} $printed -> line]} {
        error "signoff sim printed no figures: $printed"
    }
    set differences {}
    foreach name {s21_db s11_db bw_ratio idd_ma} {
        regexp "(?:^|, )$name=(\[^,\]+)" $line -> value
        lappend differences [expr {abs([dict get $figures $name] - $value) <= 1e-3 * max(1.0, abs($value))}]
    }
    set differences
} -result {1 1 1 1}

cleanupTests
