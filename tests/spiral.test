package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root fortank spiral.tcl]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}
}
customMatch within within

# LEAD PAIR OF SPIRAL_LS
# Hand calculation. The leaf puts LA at x = 41.995 um and LB at x = 27.895 um,
# 14.1 um apart and 5.3 um apart in height (15.063 um), LA from -40 to 2.5 um
# on TopMetal2 (42.5 um, 3 um thick) and LB from 2.375 to -40 um on TopMetal1
# (42.375 um, 2 um thick).
#   LA: 2e-7 x 42.5 um x (ln(85 / 8) + 0.50049 + 8 / 127.5) = 2e-7 x 42.5 um x 2.92644 = 24.875 pH
#   LB: 2e-7 x 42.375 um x (ln(84.75 / 7) + 0.50049 + 7 / 127.125) = 2e-7 x 42.375 um x 3.04935 = 25.843 pH
#   M: F(u) = u asinh(u / 15.063) - sqrt(u^2 + 15.063^2)
#      F(42.5) - F(0.125) - F(0) + F(-42.375) = 29.728 + 15.062 + 15.063 + 29.508 = 89.362 um
#      1e-7 x 89.362 um, opposite currents, = -8.936 pH
#   pair = 24.875 + 25.843 - 2 x 8.936 = 32.846 pH (one bar of 84.875 um would be 60.88 pH)
set leads [spiral::path 5 2.1 75 1 40 44.75]
set upper [lindex $leads 0]
set lower [lindex $leads end]

proc self_of {segment} {
    lassign $segment x0 y0 x1 y1 metal width
    set thickness [dict get $::spiral::metal $metal thickness]
    return [spiral::self_inductance [expr {hypot($x1 - $x0, $y1 - $y0)}] $width $thickness]
}

test spiral-1.1 {LA lead of spiral_ls by hand} -body {
    self_of $upper
} -match within -result {24.875e-12 0.001}

test spiral-1.2 {LB lead of spiral_ls by hand} -body {
    self_of $lower
} -match within -result {25.843e-12 0.001}

test spiral-1.3 {the leads' mutual is negative, by hand} -body {
    spiral::mutual $upper $lower
} -match within -result {-8.936e-12 0.001}

test spiral-1.4 {mutual is the same either way round} -body {
    expr {[spiral::mutual $upper $lower] / [spiral::mutual $lower $upper]}
} -match within -result {1 1e-9}

# SECOND COMPUTATION
# The closed forms against a plain midpoint sum of the Neumann integral.
proc neumann {first second pieces} {
    lassign $first ax0 ay0 ax1 ay1 ametal
    lassign $second bx0 by0 bx1 by1 bmetal
    set height [expr {[dict get $::spiral::metal $ametal height] + [dict get $::spiral::metal $ametal thickness] / 2.0
        - [dict get $::spiral::metal $bmetal height] - [dict get $::spiral::metal $bmetal thickness] / 2.0}]
    set adx [expr {($ax1 - $ax0) / double($pieces)}]
    set ady [expr {($ay1 - $ay0) / double($pieces)}]
    set bdx [expr {($bx1 - $bx0) / double($pieces)}]
    set bdy [expr {($by1 - $by0) / double($pieces)}]
    set sum 0.0
    for {set i 0} {$i < $pieces} {incr i} {
        set px [expr {$ax0 + ($i + 0.5) * $adx}]
        set py [expr {$ay0 + ($i + 0.5) * $ady}]
        for {set j 0} {$j < $pieces} {incr j} {
            set qx [expr {$bx0 + ($j + 0.5) * $bdx}]
            set qy [expr {$by0 + ($j + 0.5) * $bdy}]
            set sum [expr {$sum + 1.0 / sqrt(($px - $qx) ** 2 + ($py - $qy) ** 2 + $height ** 2)}]
        }
    }
    return [expr {1e-7 * 1e-6 * $sum * ($adx * $bdx + $ady * $bdy)}]
}

set two [spiral::path 5 2.1 80 2 20 31.85]

test spiral-2.1 {a flat and a diagonal two sides on, coplanar} -body {
    expr {[spiral::mutual [lindex $two 1] [lindex $two 4]] / [neumann [lindex $two 1] [lindex $two 4] 300]}
} -match within -result {1 0.002}

test spiral-2.2 {two diagonals at right angles have no mutual} -body {
    expr {abs([spiral::mutual [lindex $two 2] [lindex $two 4]]) < 1e-20}
} -result 1

test spiral-2.3 {a TopMetal1 bridge against a TopMetal2 diagonal} -body {
    set bridge [lsearch -inline -all -index 4 $two tm1]
    set diagonal [lindex $bridge 1]
    expr {[spiral::mutual $diagonal [lindex $two 2]] / [neumann $diagonal [lindex $two 2] 300]}
} -match within -result {1 0.002}

test spiral-2.4 {two crossing coplanar lines} -body {
    set first {0 0 40 40 tm2 5}
    set second {0 30 30 0 tm2 5}
    expr {abs([spiral::mutual $first $second]) < 1e-20}
} -result 1

test spiral-2.5 {coplanar lines at 45 degrees apart from each other} -body {
    set first {0 0 40 0 tm2 5}
    set second {50 10 80 40 tm2 5}
    expr {[spiral::mutual $first $second] / [neumann $first $second 300]}
} -match within -result {1 0.002}

# THE LEAF'S LEADS
test spiral-3.1 {the leaf's lead gives LB the underpass on top} -body {
    spiral::leads 5 2.1 80 2 20
} -result {20 31.85}

test spiral-3.2 {longer leads add inductance} -body {
    expr {[spiral::inductance 5 2.1 80 2 40 51.85] > [spiral::inductance 5 2.1 80 2 20 31.85]}
} -result 1

# REFUSED SIZES
test spiral-4.1 {a garbled width is refused} -body {
    spiral::model 5um 2.1 80 2 20 31.85
} -returnCodes error -result {spiral: w = '5um' is not a positive length}

test spiral-4.2 {a part turn is refused} -body {
    spiral::model 5 2.1 80 1.5 20 31.85
} -returnCodes error -result {spiral: turns = '1.5' is not a whole count of one or more}

test spiral-4.3 {an LB lead shorter than the underpass is refused} -body {
    spiral::model 5 2.1 80 2 20 5
} -returnCodes error -match glob -result {spiral: lead_b = 5 um is shorter than the underpass*}

test spiral-4.4 {a cross-section without a 2D solution is refused} -body {
    spiral::model 6 2.1 80 2 20 31.95
} -returnCodes error -match glob -result {spiral: no 2D field solution for turns of w = 6 um at s = 2.1 um*}

test spiral-4.5 {a turn count without a solved class is refused} -body {
    spiral::model 5 2.1 120 4 20 45.05
} -returnCodes error -match glob -result {spiral: no field-solved class for 4 turns*}

test spiral-4.6 {turns that do not fit are refused} -body {
    spiral::model 5 2.1 20 3 20 38.95
} -returnCodes error -match glob -result {spiral: 3 turns of w = 5 um and s = 2.1 um do not fit*}

test spiral-4.7 {the script refuses a short argument list} -body {
    exec [info nameofexecutable] [file join $root fortank spiral.tcl] instance 5 2.1 80
} -returnCodes error -match glob -result {usage: spiral.tcl instance*}

test spiral-4.8 {the script prints the instance parameters} -body {
    exec [info nameofexecutable] [file join $root fortank spiral.tcl] instance 5 2.1 80 2 20 31.85
} -match glob -result {w=5u s=2.1u d=80u nr_r=2 lead_a=20u lead_b=31.85u ls=6.3*e-10 rdc=1.50* rskin=* lskin=* cgb=*}

# SILICON NETWORK
# A uniform spread of 60 fF of oxide along a linear voltage (M0 = 60 fF,
# M1 = 30 fF, M2 = 20 fF) over a contact of 4 fF and 100 uS, by hand:
# cps = 60^2 / (4 x 64) - 60 / 6 = 14.0625 - 10 = 4.0625 fF, ca = cb = 30 fF,
# csa = csb = 2 fF and rsa = rsb = 20 kohm.
test spiral-5.1 {silicon network of a uniform spread by hand} -body {
    set network [spiral::silicon 60e-15 30e-15 20e-15 100e-6 4e-15]
    lmap name {coupling ca cb csa csb rsa rsb} {format %.5g [dict get $network $name]}
} -result {4.0625e-15 3e-14 3e-14 2e-15 2e-15 20000 20000}

# With the spread toward LA (M1 = 40 fF, M2 = 30 fF), LA's shunt is
# M1 Cg / (M0 + Cg) = 40 x 4 / 64 = 2.5 fF and ca csa / (ca + csa) with
# ca = 40 fF, csa = 4 x 40 / 60 = 2.6667 fF gives the same; the rest across:
# 30 - 40 + 40 x 20 / 64 = 2.5 fF.
test spiral-5.2 {silicon network of an uneven spread by hand, both terminals} -body {
    set network [spiral::silicon 60e-15 40e-15 30e-15 100e-6 4e-15]
    dict with network {}
    list [format %.5g [expr {$ca * $csa / ($ca + $csa)}]] [format %.5g [expr {$cb * $csb / ($cb + $csb)}]] \
        [format %.5g $coupling] [format %.5g $rsa] [format %.5g $rsb]
} -result {2.5e-15 1.25e-15 2.5e-15 15000 30000}

test spiral-5.3 {a contact without capacitance gives no silicon network} -body {
    spiral::silicon 60e-15 30e-15 20e-15 100e-6 0
} -returnCodes error -match glob -result "*no silicon network*"

test spiral-5.4 {a winding without oxide gives no silicon network} -body {
    spiral::silicon 0 0 0 100e-6 4e-15
} -returnCodes error -match glob -result "*no silicon network*"

# The contact lengths of the classes: 5 + 2.1 ... from the frame, each in the
# table that em/contact.py wrote.
test spiral-5.5 {each class finds its ground contact} -body {
    lmap size {{5 2.1 60 1} {5 2.1 60 2} {5 2.1 60 3} {8 5 100 2}} {lindex [spiral::contact {*}$size] 0}
} -match glob -result {23.1* 28.1* 28.1* 43.0*}

test spiral-5.6 {a contact of no solved length is refused} -body {
    spiral::contact 5 3 60 2
} -returnCodes error -match glob -result "*no field solution of a ground contact*"

test spiral-5.7 {the model's silicon elements agree with its moments} -body {
    set model [spiral::model 5 2.1 90 3 20 38.95]
    lassign [dict get $model moments] m0 m1 m2
    lassign [spiral::contact 5 2.1 90 3] length conductance grounding lead_ends
    list [expr {abs([dict get $model ca] + [dict get $model cb] - $m0) < 1e-20}] \
        [expr {abs([dict get $model csa] + [dict get $model csb] - $grounding) < 1e-21}] \
        [expr {abs([dict get $model cga] - $lead_ends / 2) < 1e-21}] \
        [expr {$m1 > 0.45 * $m0 && $m1 < 0.6 * $m0}]
} -result {1 1 1 1}

# AC factor between solved diameters, by hand on the one-turn points
# {60 1.95 75 1.90 90 1.90 200 1.75}: 1.95 held under 60 um, 1.925 halfway
# from 60 to 75 um, 1.825 halfway from 90 to 200 um, 1.75 held over 200 um.
test spiral-6.1 {AC factor interpolated between solved diameters and held outside} -body {
    lmap d {50 60 67.5 145 200 250} {format %.4f [spiral::factor_at {60 1.95 75 1.90 90 1.90 200 1.75} $d]}
} -result {1.9500 1.9500 1.9250 1.8250 1.7500 1.7500}

test spiral-6.2 {the drawn coil's stated R is its class's factor at its diameter} -body {
    set model [spiral::model 5 2.1 67.5 1 40 44.75]
    format %.4f [expr {[dict get $model rs] / [dict get $model rdc]}]
} -result {1.9250}

cleanupTests
