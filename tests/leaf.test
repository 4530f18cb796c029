package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# MAGIC STAND-INS
# The parameter checks run before anything is painted, so plain tclsh with
# these stand-ins exercises them; painted calls are only counted.
set painted 0
foreach command {box paint label getcell load polygon select property erase} {
    proc $command args { incr ::painted }
}
proc cellname args { return parent }
foreach file [lsort [glob $root/layout/leaf/*.tcl]] {
    source $file
}

proc draws {args} {
    return [leaf_draws spiral {*}$args]
}

proc leaf_draws {leaf args} {
    set ::painted 0
    set status [catch {$leaf {*}$args} message]
    return [list $status [expr {$status ? $message : ($::painted > 0)}]]
}

# PARAMETERS
test spiral-grid-1 {a width off the 5 nm grid is refused} -body {
    draws w 5.002 s 2.1 d 80 turns 2 lead 20
} -match glob -result {1 {spiral: w = 5.002 um is off the 5 nm grid}}

test spiral-grid-2 {a diameter on the grid is drawn} -body {
    draws w 5 s 2.1 d 80.005 turns 2 lead 20
} -result {0 1}

test spiral-missing {a missing lead length is refused} -body {
    draws w 5 s 2.1 d 80 turns 2
} -result {1 {spiral: missing parameter 'lead'}}

test spiral-unknown {an unknown parameter is refused} -body {
    draws w 5 s 2.1 d 80 turns 2 lead 20 width 5
} -match glob -result {1 {spiral: unknown parameter 'width'*}}

test spiral-garbled {a width that is not a number is refused} -body {
    draws w 5um s 2.1 d 80 turns 2 lead 20
} -result {1 {spiral: w must be a length above zero in um, got '5um'}}

test spiral-turns {a fractional turn count is refused} -body {
    draws w 5 s 2.1 d 80 turns 1.5 lead 20
} -result {1 {spiral: turns must be a whole number of 1 or more, got '1.5'}}

test spiral-pairs {parameters come in pairs} -body {
    draws w 5 s 2.1 d 80 turns
} -match glob -result {1 {spiral: parameters come in name-value pairs*}}

# RULES
test spiral-width-1 {a width under the TopMetal2 minimum is refused} -body {
    draws w 1.995 s 2.1 d 80 turns 1 lead 20
} -match glob -result {1 {spiral: w = 1.995 um is under the TopMetal2 minimum width*}}

test spiral-space-1 {a spacing under the TopMetal2 minimum is refused} -body {
    draws w 5 s 1.995 d 80 turns 2 lead 20
} -match glob -result {1 {spiral: s = 1.995 um is under the TopMetal2 minimum space*}}

test spiral-wide-1 {a line wider than 5 um needs 5 um of spacing} -body {
    draws w 5.005 s 4.995 d 100 turns 2 lead 20
} -match glob -result {1 {spiral: w = 5.005 um needs a spacing of 5.0 um or more*}}

test spiral-wide-2 {a line wider than 5 um at 5 um of spacing is drawn} -body {
    draws w 5.005 s 5 d 100 turns 2 lead 20
} -result {0 1}

test spiral-wide-3 {a 5 um line keeps the ordinary spacing} -body {
    draws w 5 s 2.1 d 100 turns 2 lead 20
} -result {0 1}

# FIT
test spiral-fit-1 {three turns just fit an inner diameter of 50.62 um} -body {
    draws w 5 s 2.1 d 50.62 turns 3 lead 20
} -result {0 1}

test spiral-fit-2 {three turns do not fit 5 nm less} -body {
    draws w 5 s 2.1 d 50.615 turns 3 lead 20
} -match glob -result {1 {spiral: 3 turns of w = 5 um and s = 2.1 um do not fit an inner diameter of 50.615 um*}}

test spiral-fit-3 {one turn just fits an inner diameter of 38.51 um} -body {
    draws w 5 s 2.1 d 38.51 turns 1 lead 20
} -result {0 1}

test spiral-fit-4 {one turn does not fit 5 nm less} -body {
    draws w 5 s 2.1 d 38.505 turns 1 lead 20
} -match glob -result {1 {spiral: 1 turns of w = 5 um and s = 2.1 um do not fit*}}

# OTHER LEAVES
test nmos-grid {an nmos finger off the grid is refused} -body {
    leaf_draws nmos_finger w 2.001 l 0.13
} -result {1 {nmos_finger: w = 2.001 um is off the 5 nm grid}}

test nmos-missing {an nmos finger without l is refused} -body {
    leaf_draws nmos_finger w 2
} -result {1 {nmos_finger: missing parameter 'l'}}

test nmos-length-1 {a gate under 0.13 um is refused} -body {
    leaf_draws nmos_finger w 2 l 0.125
} -result {1 {nmos_finger: l = 0.125 um is under the 0.13 um minimum gate length}}

test nmos-length-2 {a gate of 0.13 um is drawn} -body {
    leaf_draws nmos_finger w 2 l 0.13
} -result {0 1}

test pmos-width-1 {a pmos finger under 0.15 um is refused} -body {
    leaf_draws pmos_finger w 0.145 l 0.13
} -result {1 {pmos_finger: w = 0.145 um is under the 0.15 um minimum finger width}}

test pmos-width-2 {a pmos finger of 0.15 um is drawn} -body {
    leaf_draws pmos_finger w 0.15 l 0.13
} -result {0 1}

test tie-grid {a tie ring off the grid is refused} -body {
    leaf_draws tie_ring width 10.003 height 5
} -result {1 {tie_ring: width = 10.003 um is off the 5 nm grid}}

test tie-missing {a tie ring without its height is refused} -body {
    leaf_draws tie_ring width 10
} -result {1 {tie_ring: missing parameter 'height'}}

test rppd-width-1 {an rppd segment under 0.5 um is refused} -body {
    leaf_draws rppd_segment w 0.495 l 4
} -match glob -result {1 {rppd_segment: w and l must be 0.5 um or more*}}

test rppd-width-2 {an rppd segment of 0.5 um is drawn} -body {
    leaf_draws rppd_segment w 0.5 l 4
} -result {0 1}

test rppd-missing {an rppd segment without l is refused} -body {
    leaf_draws rppd_segment w 1
} -result {1 {rppd_segment: missing parameter 'l'}}

test cmim-side-1 {a MIM unit under 1.64 um is refused} -body {
    leaf_draws cmim_unit w 1.635 l 10
} -match glob -result {1 {cmim_unit: w and l must be 1.64 um or more*}}

test cmim-side-2 {a MIM unit of 1.64 um is drawn} -body {
    leaf_draws cmim_unit w 1.64 l 10
} -result {0 1}

test cmim-area-1 {a MIM unit over 5625 um2 is refused} -body {
    leaf_draws cmim_unit w 75.005 l 75
} -match glob -result {1 {cmim_unit: w l = * um2 is over the 5625 um2 of one MIM*}}

test cmim-area-2 {a MIM unit of 5625 um2 is drawn} -body {
    leaf_draws cmim_unit w 75 l 75
} -result {0 1}

test cmim-garbled {a MIM unit with a garbled size is refused} -body {
    leaf_draws cmim_unit w ten l 10
} -result {1 {cmim_unit: w must be a length above zero in um, got 'ten'}}

# BUILD
# The driver must stop with the leaf's error and leave no GDS behind.
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set scratch [file join $root build tests leaf]
file mkdir $scratch

proc build {case} {
    set gds [file join $::scratch $case.gds]
    set handle [open $gds w]
    puts $handle "stale"
    close $handle
    set status [catch {
        exec env CELL=$case CELL_FILE=[file join $::root tests cases layout $case.tcl] GDS=$gds \
            magic -dnull -noconsole -rcfile $::magicrc [file join $::root layout build.tcl] </dev/null
    } output]
    set error [lsearch -inline -glob [split $output \n] {layout: *}]
    return [list $status [file exists $gds] $error]
}

test build-offgrid {an off-grid spiral stops the build without a GDS} -body {
    build spiral_offgrid
} -result {1 0 {layout: spiral: w = 5.002 um is off the 5 nm grid}}

test build-unfit {turns that do not fit stop the build without a GDS} -body {
    build spiral_unfit
} -match glob -result {1 0 {layout: spiral: 3 turns of w = 5 um and s = 2.1 um do not fit*}}

test build-missing {a missing parameter stops the build without a GDS} -body {
    build spiral_missing
} -result {1 0 {layout: spiral: missing parameter 'lead'}}

test build-nmos-offgrid {an off-grid finger stops the build without a GDS} -body {
    build nmos_offgrid
} -result {1 0 {layout: nmos_finger: w = 2.0025 um is off the 5 nm grid}}

test build-fit {a spiral that just fits is written} -body {
    build spiral_fit
} -result {0 1 {}}

cleanupTests
