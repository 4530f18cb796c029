package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require fortank

proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}
}
customMatch within within

# PAIR CODE BY HAND
# In free space first.
# Two straight TopMetal2 bars of 100 um, side by side 50 um apart and 0.5 um
# wide, each standing for a spiral. Neumann's formula for two parallel
# filaments of length l at distance d:
#   M = 2e-7 (l asinh(l / d) - sqrt(l^2 + d^2) + d)
#     = 2e-7 x (144.3635 - 111.8034 + 50) um = 2e-7 x 82.5601 um = 16.512 pH
# The strips' mean distance is 50 x exp(-0.01^2 / 12) um, 8e-6 under 50 um,
# which moves M by under 1e-5.
set bar {{0 0 100 0 tm2 0.5 -1}}
set beside {{0 50 100 50 tm2 0.5 -1}}
set against {{100 50 0 50 tm2 0.5 -1}}

test pair-1.1 {two parallel bars by Neumann's formula} -body {
    spiral::free_mutual $bar $beside
} -match within -result {16.512e-12 0.0002}

test pair-1.2 {the same with the bars in the other order} -body {
    spiral::free_mutual $beside $bar
} -match within -result {16.512e-12 0.0002}

test pair-1.3 {a bar whose current runs the other way couples negatively} -body {
    spiral::free_mutual $bar $against
} -match within -result {-16.512e-12 0.0002}

# Two bars 30 um apart: 2e-7 x (100 asinh(100 / 30) - sqrt(100^2 + 30^2) + 30)
#   = 2e-7 x (191.890 - 104.403 + 30) um = 23.497 pH, so a nearer bar
# couples more than one farther away, whichever is given first.
test pair-1.4 {the nearer of two bars couples more, in both orders} -body {
    set near {{0 30 100 30 tm2 0.5 -1}}
    list [expr {[spiral::free_mutual $bar $near] > [spiral::free_mutual $bar $beside]}] \
        [expr {[spiral::free_mutual $beside $bar] < [spiral::free_mutual $near $bar]}] \
        [within {23.497e-12 0.0002} [spiral::free_mutual $near $bar]]
} -result {1 1 1}

# Over the grounded backside, 184 um under the silicon's top, the image of
# the second bar lies 2 x 184 + 2 x 12.73 = 393.46 um under it (TopMetal2's
# centre is 12.73 um up), 396.62 um from the first bar, and carries the
# opposite current:
#   2e-7 x (100 asinh(100 / 396.62) - sqrt(100^2 + 396.62^2) + 396.62) um = 2.508 pH
#   pair = 16.512 - 2.508 = 14.004 pH
test pair-1.5 {two parallel bars over the grounded backside, in both orders} -body {
    list [within {14.004e-12 0.0005} [spiral::pair_mutual $bar $beside]] \
        [within {14.004e-12 0.0005} [spiral::pair_mutual $beside $bar]]
} -result {1 1}

test pair-1.6 {the image carries the opposite current} -body {
    spiral::free_mutual $bar [spiral::backside $beside]
} -match within -result {2.508e-12 0.0005}

# MIDPOINT SUM
# Two spirals of the first netlist as the floorplan places them (the gate
# coil turned to the east, the tank coil above it and to the right, as
# the device area puts them), against a plain midpoint sum of the Neumann
# integral over pieces of about 2 um with the metals' heights.
proc neumann {first second piece} {
    set points [list]
    foreach segments [list $first $second] {
        set list {}
        foreach segment $segments {
            lassign $segment x0 y0 x1 y1 metal
            set height [expr {[dict get $::spiral::metal $metal height] + [dict get $::spiral::metal $metal thickness] / 2.0}]
            set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
            set count [expr {max(1, int(ceil($length / $piece)))}]
            set dx [expr {($x1 - $x0) / $count}]
            set dy [expr {($y1 - $y0) / $count}]
            for {set index 0} {$index < $count} {incr index} {
                lappend list [expr {$x0 + ($index + 0.5) * $dx}] [expr {$y0 + ($index + 0.5) * $dy}] $height $dx $dy
            }
        }
        lappend points $list
    }
    set sum 0.0
    foreach {px py pz pdx pdy} [lindex $points 0] {
        foreach {qx qy qz qdx qdy} [lindex $points 1] {
            set dot [expr {$pdx * $qdx + $pdy * $qdy}]
            if {$dot != 0} {
                set sum [expr {$sum + $dot / sqrt(($px - $qx) ** 2 + ($py - $qy) ** 2 + ($pz - $qz) ** 2)}]
            }
        }
    }
    return [expr {1e-7 * 1e-6 * $sum}]
}

set gate [dict create w 8 s 5 d 169.36 turns 2 lead_a 40 lead_b 61]
set tank [dict create w 8 s 5 d 117.92 turns 2 lead_a 40 lead_b 61]
set placed_gate [floorplan::place $gate 90 0 0]
set placed_tank [floorplan::place $tank 0 250 230]

test pair-2.1 {two placed spirals against a midpoint sum} -body {
    expr {[spiral::free_mutual $placed_gate $placed_tank] / [neumann $placed_gate $placed_tank 2.0]}
} -match within -result {1 0.005}

test pair-2.2 {the same with the spirals in the other order} -body {
    expr {[spiral::free_mutual $placed_tank $placed_gate] / [neumann $placed_gate $placed_tank 2.0]}
} -match within -result {1 0.005}

# The image is 380 um down, where the segment code takes long pieces.
test pair-2.3 {a spiral against the other's backside image, by a midpoint sum} -body {
    set image [spiral::backside $placed_tank]
    expr {[spiral::free_mutual $placed_gate $image] / [neumann $placed_gate $image 4.0]}
} -match within -result {1 0.005}

test pair-2.4 {the pair is the free-space mutual less the image's, in both orders} -body {
    set one [expr {[spiral::free_mutual $placed_gate $placed_tank]
        - [neumann $placed_gate [spiral::backside $placed_tank] 4.0]}]
    list [within [list $one 0.005] [spiral::pair_mutual $placed_gate $placed_tank]] \
        [within [list $one 0.005] [spiral::pair_mutual $placed_tank $placed_gate]]
} -result {1 1}

# PLACES
test place-1.1 {a turn of 90 degrees points the leaf's leads east} -body {
    lassign [lindex [floorplan::place $gate 90 0 0] 0] x0 y0 x1 y1
    list [expr {$x0 > $x1}] [expr {abs($y0 - $y1) < 1e-9}]
} -result {1 1}

test place-1.2 {a turn keeps the spiral's own inductance} -body {
    set segments [floorplan::place $gate 270 120 -40]
    expr {[tcl::mathop::+ {*}[spiral::shares $segments]] / [spiral::inductance 8 5 169.36 2 40 61]}
} -match within -result {1 1e-9}

# CLEAR SPACE
test space-1.1 {boxes 30 um apart side by side} -body {
    floorplan::gap {0 0 10 10} {40 0 50 10}
} -result 30.0

test space-1.2 {boxes apart on both axes keep the corner distance} -body {
    floorplan::gap {0 0 10 10} {40 50 50 60}
} -result 50.0

test space-1.3 {overlapping boxes have no space} -body {
    floorplan::gap {0 0 10 10} {5 5 50 60}
} -result 0.0

proc placed {x0 y0 x1 y1} {
    return [dict create coil [list $x0 $y0 $x1 $y1] whole [list $x0 $y0 $x1 $y1]]
}

# A device area of 100 x 100 um about the origin and two coils, one 30 um
# from it and the other nearer to the first coil than that, in both orders.
proc least {placements} {
    lassign [floorplan::least_space $placements 50 50] space what
    list [format %.2f $space] $what
}

test space-2.1 {the least space is the nearer pair, first given first} -body {
    least [dict create a [placed -230 -50 -80 50] b [placed -230 79.99 -80 200]]
} -result {29.99 {a to b}}

test space-2.2 {the least space is the nearer pair, second given first} -body {
    least [dict create b [placed -230 79.99 -80 200] a [placed -230 -50 -80 50]]
} -result {29.99 {a to b}}

test space-2.3 {a coil nearest the device area is named} -body {
    least [dict create a [placed -229.9 -50 -79.9 50] b [placed -230 90 -80 200]]
} -result {29.90 {a to the device area}}

test space-3.1 {a placement 0.01 um short of 30 um is refused} -body {
    floorplan::keeps [dict create a [placed -230 -50 -80 50] b [placed -230 79.99 -80 200]] 50 50
} -result 0

test space-3.2 {a placement at exactly 30 um is kept} -body {
    floorplan::keeps [dict create a [placed -230 -50 -80 50] b [placed -230 80 -80 200]] 50 50
} -result 1

# THE PLAN OF THE WRITTEN NETLIST
set design [design::from_file [file join $root designs lna10g.tcl] $root]
set parts [dict create ccoup {1 25.77} ccascode {1 36.46} ctank {1 10.94} cm1 {1 25.77} cm2 {1 7.62} \
    cbypass {6 47.09} rref {1 7.95} rbias {1 19.18} rcascode {1 7.51} rtank {29 0.52} rbypass {100 0.51}]
set spirals [dict create]
foreach {part w s d turns lead_a lead_b} {
    lg 8 5 169.47 2 40 61
    ls 5 2.1 78.83 1 40 44.75
    ltank 8 5 117.92 2 40 61
    lm 8 5 243.24 2 40 61
} {
    dict set spirals $part [dict create w $w s $s d $d turns $turns lead_a $lead_a lead_b $lead_b \
        model [spiral::model $w $s $d $turns $lead_a $lead_b]]
}
set plan [floorplan::plan $design $parts $spirals]

test plan-1.1 {every spiral keeps 30 um of clear space} -body {
    expr {[dict get $plan space] >= 30.0}
} -result 1

test plan-1.2 {the spirals sit on their sides of the device area} -body {
    lassign [dict get $plan device] x0 y0 x1 y1
    set found {}
    foreach part {lg ls ltank lm} {
        set placed [dict get $plan parts $part]
        set x [dict get $placed x]
        set y [dict get $placed y]
        lappend found $part [expr {$x < $x0 ? "west" : $x > $x1 ? "east" : $y > $y1 ? "north" : "south"}]
    }
    set found
} -result {lg west ls south ltank north lm east}

test plan-1.3 {every pair is coupled once} -body {
    lsort [lmap pair [dict get $plan couplings] {join [lsort [lrange $pair 0 1]] -}]
} -result {lg-lm lg-ls lg-ltank lm-ls lm-ltank ls-ltank}

test plan-1.4 {the coupling coefficient is M over the root of both main inductors} -body {
    set pair [lsearch -inline -index 0 [lsearch -all -inline -index 1 [dict get $plan couplings] ltank] lg]
    lassign $pair first second mutual k
    set l1 [dict get [dict get $spirals lg] model l1]
    set l2 [dict get [dict get $spirals ltank] model l1]
    expr {$k / ($mutual / sqrt($l1 * $l2))}
} -match within -result {1 1e-9}

test plan-1.5 {no placement at all keeps a clear space that is too large} -body {
    set kept $floorplan::clearance
    set floorplan::clearance 400.0
    set code [catch {floorplan::plan $design $parts $spirals} message]
    set floorplan::clearance $kept
    list $code $message
} -result {1 {floorplan: no placement keeps 400.0 um of clear space}}

test plan-1.6 {a missing spiral is refused} -body {
    floorplan::plan $design $parts [dict remove $spirals ls]
} -returnCodes error -result {floorplan: no spiral for ls}

# THE WRITTEN COUPLING
proc coupling_of {couplings} {
    netlist::coupling "test" [dict create name lna10g] [dict create floorplan [dict create couplings $couplings]]
}

test coupling-1.1 {a K line names the flattened main inductors of xdut, with k as computed} -body {
    lindex [split [coupling_of {{lg ltank -3.5e-12 -0.0031}}] \n] end-1
} -result {klg_ltank l.xdut.xlg.l1 l.xdut.xltank.l1 -0.0031}

test coupling-1.2 {a coefficient of one or more is refused} -body {
    coupling_of {{lg ltank 1e-9 1.0}}
} -returnCodes error -result {netlist: the coupling of lg and ltank, k = 1.0, is no coefficient}

test coupling-1.3 {a garbled coefficient is refused} -body {
    coupling_of {{lg ltank 1e-9 nan}}
} -returnCodes error -match glob -result {*is no coefficient}

cleanupTests
