# Lumped model of our octagonal spiral leaf, computed from its drawn sizes.
#
# Called as a script it prints the inductor2 instance parameters:
#   tclsh fortank/spiral.tcl instance W S D TURNS LEAD_A LEAD_B
#   tclsh fortank/spiral.tcl leads W S D TURNS LEAD
# Lengths are in um. LEAD_A runs from the LA terminal to the octagon's lower
# edge, LEAD_B from the LB terminal to the top of the underpass, and LEAD is
# the leaf's own lead parameter.

namespace eval spiral {
    variable grid 0.005

    # CONSTANTS
    variable mu0 1.25663706e-6
    variable eps0 8.85418782e-12

    # KIT STACK
    # Heights over the substrate and thicknesses from the SG13G2 Process
    # Specification, section 2.17 (TopMetal2 bottom 11.23 um, TopMetal1 bottom
    # 6.43 um, both in SiO2 of relative permittivity 4.1).
    variable oxide 4.1
    variable metal {
        tm2 {height 11.23 thickness 3.0 sheet 0.011 fringe 31.175e-18}
        tm1 {height 6.43 thickness 2.0 sheet 0.018 fringe 37.383e-18}
    }

    # TopMetal2 over TopMetal1 at a crossing: area (aF/um2), TopMetal2 edge
    # and TopMetal1 edge (aF/um), from the kit's Magic extraction rules.
    variable crossing_area 12.965e-18
    variable crossing_upper_edge 44.735e-18
    variable crossing_lower_edge 33.071e-18

    # An edge that faces a neighbouring turn keeps half its fringe, as the
    # kit's Magic rules count it. A 2D field solution of the stack leaves it
    # about 0.15, so this is our extraction's capacitance, not a field solution.
    variable facing_fringe 0.5

    # Lateral capacitance per um between TopMetal2 turns, to the neighbour
    # and to the turn beyond it, for each cross-section in use: w, s, then
    # both figures from a 2D field solution of the stack (em/lateral.py,
    # silicon as a dielectric above 10 GHz).
    variable sections {
        {5 2.1} 84.3e-18 8.1e-18
        {8 5} 55.5e-18 6.3e-18
    }

    # Silicon under the coil, as the kit's field-solver stack has it.
    variable silicon_depth 184.0        ;# um, bulk and epitaxial layer

    # The silicon under a coil floats but for its ground contact at the lead
    # ends (the field solve's ground patch, 2 um around both lead ends, 4 um
    # tall). Its conductance into the silicon (epitaxial layer and substrate),
    # its capacitance into the silicon, and its capacitance into the oxide
    # over it, whose field ends on the lead ends there, from a 3D
    # finite-difference solution (em/contact.py, 0.25 um at the contact), for
    # each contact length in use (um): one narrow turn, several narrow turns,
    # the wide class.
    variable contacts {
        23.1 90.86e-6 2.779e-15 0.844e-15
        28.1 101.38e-6 3.168e-15 0.947e-15
        43.0 130.17e-6 4.254e-15 1.224e-15
    }

    # The die's backside is ground, silicon_depth under the silicon's top, as
    # the field-solve stack has it. Each metal's image in it carries the
    # opposite current, and the coupling of two spirals includes it.
    dict for {name sizes} $metal {
        dict set metal ${name}_backside [dict replace $sizes height \
            [expr {-2 * $silicon_depth - [dict get $sizes height] - [dict get $sizes thickness]}]]
    }
    unset name sizes

    # Series R over the drawn DC resistance at 10 GHz and 27 C for each class,
    # as the ratio that the class's field solves show at each solved inner
    # diameter (um), rounded up to 0.05, so that the stated Q is at or below
    # each solved one. Between solved diameters the factor is interpolated
    # linearly, and outside them it is the nearest one's. The second column is
    # the skin branch's wL/R at 10 GHz, a value at which every solved spiral
    # of the class holds (series L within 3 % at 1 and 10 GHz and at 20 GHz
    # where the solve resonates above 30 GHz, self-resonance within 5 %), from
    # the scan in the field-solve note. A larger ratio lowers L near resonance
    # and raises the self-resonance.
    variable ac_factor {
        1 narrow 0.2 {60 1.95 75 1.90 90 1.90 200 1.75}
        2 narrow 0.02 {60 2.45 80 2.40 150 2.55}
        3 narrow 0.15 {60 2.85 90 2.95 120 3.25}
        2 wide 1.1 {85 2.20 100 2.25 150 2.35 200 2.70}
    }
    variable skin_frequency 10e9

    # The element values on an inductor2 line, in its order.
    variable elements {ls rdc rskin lskin cp cps ca cb csa csb rsa rsb cga cgb}
}

# GEOMETRY
# The same derived lengths as layout/leaf/spiral.tcl draws.

proc spiral::snap_down {value} {
    variable grid
    return [expr {floor($value / $grid + 1e-6) * $grid}]
}

proc spiral::snap_up {value} {
    variable grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

proc spiral::check {w s d turns} {
    foreach {name value} [list w $w s $s d $d] {
        if {![string is double -strict $value] || $value <= 0} {
            error "spiral: $name = '$value' is not a positive length"
        }
    }
    if {![string is integer -strict $turns] || $turns < 1} {
        error "spiral: turns = '$turns' is not a whole count of one or more"
    }
}

proc spiral::frame {w s d turns} {
    check $w $s $d $turns
    set pitch [expr {$w + $s}]
    set outer [expr {$d + 2 * $turns * $w + 2 * ($turns - 1) * $s}]
    set chamfer [snap_down [expr {(1 - sqrt(0.5)) * $outer}]]
    set width_step [snap_down [expr {(2 - sqrt(2)) * $w}]]
    set space_step [snap_down [expr {(2 - sqrt(2)) * $s}]]
    set gap [expr {$turns > 1 ? $pitch : $s}]
    set pad [expr {max($w, 2.0)}]
    set band [expr {min($w, [snap_down [expr {$pitch - 2.35}]])}]
    set last [expr {$turns - 1}]
    set last_offset [expr {$last * $pitch}]
    set last_chamfer [expr {$chamfer - $last * ($width_step + $space_step)}]
    set under_left [snap_up [expr {$last_offset + $last_chamfer + 0.5}]]
    set under_right [expr {$under_left + $w}]
    set left [expr {$under_right + 2.0 + $pad}]
    set right [expr {$left + $gap}]
    if {$last_chamfer - $width_step <= 0 || $d <= 2 * ($last_chamfer - $width_step)
            || $right + $pad + 0.5 > $outer - $last_offset - $last_chamfer} {
        error "spiral: $turns turns of w = $w um and s = $s um do not fit an inner diameter of $d um"
    }
    if {$turns > 1 && $band < 2.35} {
        error "spiral: w + s = $pitch um leaves no room for the TopMetal1 bridges between turns"
    }
    return [dict create w $w s $s d $d turns $turns pitch $pitch outer $outer chamfer $chamfer \
        width_step $width_step space_step $space_step gap $gap pad $pad band $band last $last \
        last_offset $last_offset under_left $under_left under_right $under_right left $left right $right]
}

# Lead lengths that the leaf draws for its lead parameter.
proc spiral::leads {w s d turns lead} {
    set frame [frame $w $s $d $turns]
    return [list $lead [expr {$lead + [dict get $frame last_offset] + [dict get $frame band]}]]
}

# Centre lines of the current path from LA to LB, in order, each as
# {x0 y0 x1 y1 metal width turn}; turn is -1 off the winding.
proc spiral::path {w s d turns lead_a lead_b} {
    set frame [frame $w $s $d $turns]
    dict with frame {}
    foreach {name value} [list lead_a $lead_a lead_b $lead_b] {
        if {![string is double -strict $value] || $value < 0} {
            error "spiral: $name = '$value' is not a length"
        }
    }
    set top [expr {$last_offset + $band}]
    if {$lead_b < $top} {
        error "spiral: lead_b = $lead_b um is shorter than the underpass ($top um)"
    }
    set segments {}
    set xa [expr {$right + $w / 2.0}]
    lappend segments [list $xa [expr {-$lead_a}] $xa [expr {$w / 2.0}] tm2 $w -1]

    for {set turn 0} {$turn < $turns} {incr turn} {
        set low [expr {$turn * $pitch}]
        set high [expr {$outer - $low}]
        set cut [expr {$chamfer - $turn * ($width_step + $space_step)}]
        set lc [expr {$low + $w / 2.0}]
        set hc [expr {$high - $w / 2.0}]
        set cc [expr {$cut - $width_step / 2.0}]
        set start [expr {$turn == 0 ? $right + $w / 2.0 : $right + $pad / 2.0}]
        set end [expr {$turn < $last ? $left - $pad / 2.0 : $under_left + $w / 2.0}]
        set points [list $start $lc  [expr {$hc - $cc}] $lc  $hc [expr {$lc + $cc}] \
            $hc [expr {$hc - $cc}]  [expr {$hc - $cc}] $hc  [expr {$lc + $cc}] $hc \
            $lc [expr {$hc - $cc}]  $lc [expr {$lc + $cc}]  [expr {$lc + $cc}] $lc  $end $lc]
        foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
            if {hypot($x1 - $x0, $y1 - $y0) > 1e-6} {
                lappend segments [list $x0 $y0 $x1 $y1 tm2 $w $turn]
            }
        }

        # BRIDGE to the next turn on TopMetal1
        if {$turn < $last} {
            set from [expr {$low + $band / 2.0}]
            set to [expr {$low + $pitch + $band / 2.0}]
            set diagonal [expr {$band / sqrt(2)}]
            lappend segments [list [expr {$left - $pad / 2.0}] $from $left $from tm1 $band -1]
            lappend segments [list $left $from $right $to tm1 $diagonal -1]
            lappend segments [list $right $to [expr {$right + $pad / 2.0}] $to tm1 $band -1]
        }
    }

    set xb [expr {$under_left + $w / 2.0}]
    lappend segments [list $xb [expr {$top - $band / 2.0}] $xb [expr {$top - $lead_b}] tm1 $w -1]
    return $segments
}

# INDUCTANCE
# Partial-inductance sum over the centre lines, after Greenhouse, "Design of
# planar rectangular microelectronic inductors" (IEEE Trans. PHP, 1974),
# with the 45 degree pairs that an octagon adds.

proc spiral::self_inductance {length width thickness} {
    variable mu0
    set l [expr {$length * 1e-6}]
    set sum [expr {($width + $thickness) * 1e-6}]
    return [expr {$mu0 / (2 * acos(-1)) * $l * (log(2 * $l / $sum) + 0.50049 + $sum / (3 * $l))}]
}

# Double integral of 1/r over two collinear-direction filaments at distance d (um).
proc spiral::parallel_integral {a0 a1 b0 b1 d} {
    set total 0.0
    foreach {u sign} [list [expr {$a1 - $b0}] 1 [expr {$a1 - $b1}] -1 [expr {$a0 - $b0}] -1 [expr {$a0 - $b1}] 1] {
        set root [expr {sqrt($u * $u + $d * $d)}]
        set total [expr {$total + $sign * (abs($u) * log((abs($u) + $root) / $d) - $root)}]
    }
    return $total
}

# The same for two rays from one vertex with cos of the angle between them.
proc spiral::vertex_integral {a b cosine} {
    if {$a <= 0 || $b <= 0} {
        return 0.0
    }
    set r [expr {sqrt(max($a * $a + $b * $b - 2 * $a * $b * $cosine, 0.0))}]
    set x [expr {$b / ($a + $r)}]
    set y [expr {$a / ($b + $r)}]
    return [expr {$a * log((1 + $x) / (1 - $x)) + $b * log((1 + $y) / (1 - $y))}]
}

proc spiral::signed_vertex {s t cosine} {
    set sign [expr {($s < 0) != ($t < 0) ? -1 : 1}]
    return [expr {$sign * [vertex_integral [expr {abs($s)}] [expr {abs($t)}] [expr {$sign * $cosine}]]}]
}

proc spiral::gauss {} {
    return {-0.9324695142 0.1713244924 -0.6612093865 0.3607615730 -0.2386191861 0.4679139346
             0.2386191861 0.4679139346 0.6612093865 0.3607615730 0.9324695142 0.1713244924}
}

proc spiral::mutual {first second} {
    variable mu0
    variable metal
    lassign $first ax0 ay0 ax1 ay1 ametal awidth
    lassign $second bx0 by0 bx1 by1 bmetal bwidth
    set alength [expr {hypot($ax1 - $ax0, $ay1 - $ay0)}]
    set blength [expr {hypot($bx1 - $bx0, $by1 - $by0)}]
    set aux [expr {($ax1 - $ax0) / $alength}]
    set auy [expr {($ay1 - $ay0) / $alength}]
    set bux [expr {($bx1 - $bx0) / $blength}]
    set buy [expr {($by1 - $by0) / $blength}]
    set cosine [expr {$aux * $bux + $auy * $buy}]
    set sine [expr {$aux * $buy - $auy * $bux}]
    if {abs($cosine) < 1e-12} {
        return 0.0
    }
    set height [expr {[dict get $metal $ametal height] + [dict get $metal $ametal thickness] / 2.0
        - [dict get $metal $bmetal height] - [dict get $metal $bmetal thickness] / 2.0}]
    set scale [expr {$mu0 / (4 * acos(-1)) * 1e-6}]

    if {abs($sine) < 1e-9} {
        set b0 [expr {($bx0 - $ax0) * $aux + ($by0 - $ay0) * $auy}]
        set b1 [expr {($bx1 - $ax0) * $aux + ($by1 - $ay0) * $auy}]
        set apart [expr {abs(($bx0 - $ax0) * $auy - ($by0 - $ay0) * $aux)}]
        # Side by side on one metal the strips' mean distance is a little
        # under the centre distance (Grover's series for two thin strips).
        if {$ametal eq $bmetal && $apart > max($awidth, $bwidth)} {
            set ratio [expr {($awidth + $bwidth) / (2.0 * $apart)}]
            set apart [expr {$apart * exp(-$ratio ** 2 / 12.0 - $ratio ** 4 / 60.0)}]
        }
        set distance [expr {max(hypot($apart, $height), 1e-3)}]
        set integral [parallel_integral 0.0 $alength [expr {min($b0, $b1)}] [expr {max($b0, $b1)}] $distance]
        return [expr {$scale * $cosine * $integral}]
    }

    if {abs($height) < 1e-9} {
        # Coplanar: measure both from the crossing point of the two lines.
        set dx [expr {$bx0 - $ax0}]
        set dy [expr {$by0 - $ay0}]
        set sigma [expr {($dx * $buy - $dy * $bux) / $sine}]
        set tau [expr {($dx * $auy - $dy * $aux) / $sine}]
        # A shared corner lands a rounding error off zero, which the
        # logarithms below would blow up.
        foreach {name value} [list s0 [expr {-$sigma}] s1 [expr {$alength - $sigma}] \
                t0 [expr {-$tau}] t1 [expr {$blength - $tau}]] {
            set $name [expr {abs($value) < 1e-9 ? 0.0 : $value}]
        }
        set integral [expr {[signed_vertex $s1 $t1 $cosine] - [signed_vertex $s0 $t1 $cosine]
            - [signed_vertex $s1 $t0 $cosine] + [signed_vertex $s0 $t0 $cosine]}]
        return [expr {$scale * $cosine * $integral}]
    }

    # TopMetal1 against TopMetal2 at an angle: Gauss-Legendre on pieces.
    # Pieces of 10 um, or of half the height between the two when that is more.
    set step [expr {max(10.0, abs($height) / 2.0)}]
    set apieces [expr {max(1, int(ceil($alength / $step)))}]
    set bpieces [expr {max(1, int(ceil($blength / $step)))}]
    set apoints {}
    for {set piece 0} {$piece < $apieces} {incr piece} {
        foreach {x weight} [gauss] {
            set along [expr {($piece + ($x + 1) / 2.0) * $alength / $apieces}]
            lappend apoints [expr {$ax0 + $aux * $along}] [expr {$ay0 + $auy * $along}] \
                [expr {$weight / 2.0 * $alength / $apieces}]
        }
    }
    set integral 0.0
    for {set piece 0} {$piece < $bpieces} {incr piece} {
        foreach {x weight} [gauss] {
            set along [expr {($piece + ($x + 1) / 2.0) * $blength / $bpieces}]
            set px [expr {$bx0 + $bux * $along}]
            set py [expr {$by0 + $buy * $along}]
            set bweight [expr {$weight / 2.0 * $blength / $bpieces}]
            foreach {qx qy aweight} $apoints {
                set integral [expr {$integral + $aweight * $bweight
                    / sqrt(($px - $qx) ** 2 + ($py - $qy) ** 2 + $height ** 2)}]
            }
        }
    }
    return [expr {$scale * $cosine * $integral}]
}

# Each segment's share of the voltage: its own partial inductance plus its
# mutual with every other segment, in henry.
proc spiral::shares {segments} {
    variable metal
    set count [llength $segments]
    set shares [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] x0 y0 x1 y1 name width
        set self [self_inductance [expr {hypot($x1 - $x0, $y1 - $y0)}] $width [dict get $metal $name thickness]]
        lset shares $i [expr {[lindex $shares $i] + $self}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set m [mutual [lindex $segments $i] [lindex $segments $j]]
            lset shares $i [expr {[lindex $shares $i] + $m}]
            lset shares $j [expr {[lindex $shares $j] + $m}]
        }
    }
    return $shares
}

# Mutual inductance of two sets of placed segments in free space, in henry.
proc spiral::free_mutual {first second} {
    set total 0.0
    foreach one $first {
        foreach other $second {
            set total [expr {$total + [mutual $one $other]}]
        }
    }
    return $total
}

# The segments' image in the die's backside, whose current runs the other way.
proc spiral::backside {segments} {
    return [lmap segment $segments {lset segment 4 [lindex $segment 4]_backside}]
}

# Mutual inductance of two spirals, each given as its placed segments, over
# the grounded backside: the second spiral and its image, in henry.
proc spiral::pair_mutual {first second} {
    return [expr {[free_mutual $first $second] - [free_mutual $first [backside $second]]}]
}

# Series inductance of a drawn route, its centre lines given as
# {metal width x0 y0 x1 y1} in um, in henry. TopMetal segments add their
# partial inductances and mutuals as a spiral's do. A segment on a lower
# metal (m2 to m5, 0.49 um thick in the Process Specification) adds its own
# partial inductance only, because the stack here holds no heights for it.
proc spiral::route {segments} {
    variable metal
    set top {}
    set total 0.0
    foreach segment $segments {
        if {[llength $segment] != 6} {
            error "spiral: a route segment is {metal width x0 y0 x1 y1}, got '$segment'"
        }
        lassign $segment name width x0 y0 x1 y1
        foreach value [list $width $x0 $y0 $x1 $y1] {
            if {![string is double -strict $value]} {
                error "spiral: '$value' in route segment '$segment' is not a length"
            }
        }
        set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
        if {$length <= 0 || $width <= 0} {
            error "spiral: route segment '$segment' has no length or width"
        }
        if {$name in {tm1 tm2}} {
            lappend top [list $x0 $y0 $x1 $y1 $name $width -1]
        } elseif {$name in {m2 m3 m4 m5}} {
            set total [expr {$total + [self_inductance $length $width 0.49]}]
        } else {
            error "spiral: no metal '$name' for a route (tm1, tm2, m2 to m5)"
        }
    }
    if {[llength $top]} {
        set total [expr {$total + [tcl::mathop::+ {*}[shares $top]]}]
    }
    return $total
}

proc spiral::inductance {w s d turns lead_a lead_b} {
    return [tcl::mathop::+ {*}[shares [path $w $s $d $turns $lead_a $lead_b]]]
}

# CAPACITANCE

# Perimeter (um) and area (um2) of an octagon of the given size and chamfer.
proc spiral::octagon {size chamfer} {
    set side [expr {$size - 2 * $chamfer}]
    return [list [expr {4 * $side + 4 * sqrt(2) * $chamfer}] [expr {$size * $size - 2 * $chamfer * $chamfer}]]
}

# Lateral capacitance per um of TopMetal2 turns of one cross-section, to the
# neighbouring turn and to the turn beyond it.
proc spiral::lateral {w s} {
    variable sections
    foreach {section adjacent next} $sections {
        lassign $section width space
        if {abs($width - $w) < 1e-6 && abs($space - $s) < 1e-6} {
            return [list $adjacent $next]
        }
    }
    error "spiral: no 2D field solution for turns of w = $w um at s = $s um, so their lateral capacitance is unknown"
}

# The oxide's and the silicon's elements of the model from the moments of
# the oxide capacitance against the winding's voltage and the contact's
# conductance and capacitance into the silicon (see spiral::capacitances):
# a dict of ca cb csa csb rsa rsb and coupling (cps).
proc spiral::silicon {m0 m1 m2 conductance grounding} {
    if {!($m0 > 0 && $m1 > 0 && $m1 < $m0 && $conductance > 0 && $grounding > 0)} {
        error "spiral: moments $m0 $m1 $m2 and contact $conductance S, $grounding F give no silicon network"
    }
    return [dict create ca $m1 cb [expr {$m0 - $m1}] \
        csa [expr {$grounding * $m1 / $m0}] csb [expr {$grounding * ($m0 - $m1) / $m0}] \
        rsa [expr {$m0 / ($conductance * $m1)}] rsb [expr {$m0 / ($conductance * ($m0 - $m1))}] \
        coupling [expr {max(0.0, $m2 - $m1 + $m1 * ($m0 - $m1) / ($m0 + $grounding))}]]
}

# Length (um) of the ground contact at the lead ends, its conductance and
# capacitance into the silicon, and its capacitance to the lead ends over it
# {length G C_silicon C_leads}.
proc spiral::contact {w s d turns} {
    variable contacts
    set frame [frame $w $s $d $turns]
    set length [expr {[dict get $frame right] + $w - [dict get $frame under_left] + 4.0}]
    foreach {known conductance silicon leads} $contacts {
        if {abs($known - $length) < 0.05} {
            return [list $length $conductance $silicon $leads]
        }
    }
    error "spiral: no field solution of a ground contact [format %.2f $length] um long, so the silicon network is unknown"
}

proc spiral::capacitances {w s d turns lead_a lead_b segments shares} {
    variable eps0
    variable oxide
    variable metal
    variable crossing_area
    variable crossing_upper_edge
    variable crossing_lower_edge
    variable facing_fringe
    set frame [frame $w $s $d $turns]
    dict with frame {}
    set total [tcl::mathop::+ {*}$shares]

    # Voltage, as a fraction of the whole, at the start of each segment and
    # the drop across each turn.
    set at {}
    set left_over 1.0
    set drop [lrepeat $turns 0.0]
    foreach segment $segments share $shares {
        lappend at $left_over
        set left_over [expr {$left_over - $share / $total}]
        set turn [lindex $segment 6]
        if {$turn >= 0} {
            lset drop $turn [expr {[lindex $drop $turn] + $share / $total}]
        }
    }

    # TURN TO TURN
    # Turns face each other around the whole ring but the break, across the
    # voltage of the path between them: about one mean turn to the neighbour
    # and two to the turn beyond.
    lassign [lateral $w $s] adjacent next
    set turn_to_turn 0.0
    set facing 0.0
    for {set turn 0} {$turn < $last} {incr turn} {
        set size [expr {$outer - 2 * $turn * $pitch - 2 * $w - $s}]
        set cut [expr {$chamfer - $turn * ($width_step + $space_step) - $width_step - $space_step / 2.0}]
        set length [expr {[lindex [octagon $size $cut] 0] - ($right - $left + $pad)}]
        set facing [expr {$facing + 2 * $length}]
        set across [expr {([lindex $drop $turn] + [lindex $drop $turn+1]) / 2.0}]
        set turn_to_turn [expr {$turn_to_turn + $adjacent * $length * $across ** 2}]
        if {$turn + 2 < $turns} {
            set middle [expr {$outer - 2 * ($turn + 1) * $pitch - $w}]
            set middle_cut [expr {$chamfer - ($turn + 1) * ($width_step + $space_step) - $width_step / 2.0}]
            set length [expr {[lindex [octagon $middle $middle_cut] 0] - ($right - $left + $pad)}]
            set across [expr {([lindex $drop $turn] + 2 * [lindex $drop $turn+1] + [lindex $drop $turn+2]) / 2.0}]
            set turn_to_turn [expr {$turn_to_turn + $next * $length * $across ** 2}]
        }
    }

    # CROSSINGS
    # The underpass, at the voltage of LB's lead where it passes, runs under
    # the end of every turn but the innermost.
    set crossing [expr {$crossing_area * $w * $w + 2 * $w * ($crossing_upper_edge + $crossing_lower_edge)}]
    set crossings 0.0
    set lead_index [expr {[llength $segments] - 1}]
    set lead_top [lindex $at $lead_index]
    set lead_span [expr {$lead_b - $band / 2.0}]
    for {set turn 0} {$turn < $last} {incr turn} {
        set end_index [lsearch -index 6 -all $segments $turn]
        set end_voltage [expr {[lindex $at [lindex $end_index end]] - [lindex $shares [lindex $end_index end]] / $total}]
        set under [expr {$lead_top * ($lead_span - ($last_offset - $turn * $pitch)) / $lead_span}]
        set crossings [expr {$crossings + $crossing * ($end_voltage - $under) ** 2}]
    }

    # LEADS
    # The two leads run side by side, LA on TopMetal2 and LB on TopMetal1,
    # as two wires over the substrate with their images (equivalent radius a
    # quarter of width plus thickness).
    set tm2 [dict get $metal tm2]
    set tm1 [dict get $metal tm1]
    set upper [expr {[dict get $tm2 height] + [dict get $tm2 thickness] / 2.0}]
    set lower [expr {[dict get $tm1 height] + [dict get $tm1 thickness] / 2.0}]
    set apart [expr {hypot($under_left - $right, $upper - $lower)}]
    set image [expr {hypot($under_left - $right, $upper + $lower)}]
    set p11 [expr {log(2 * $upper / (($w + [dict get $tm2 thickness]) / 4.0))}]
    set p22 [expr {log(2 * $lower / (($w + [dict get $tm1 thickness]) / 4.0))}]
    set p12 [expr {log($image / $apart)}]
    set per_length [expr {2 * acos(-1) * $eps0 * $oxide * 1e-6 * $p12 / ($p11 * $p22 - $p12 ** 2)}]
    set side_by_side [expr {min($lead_a, $lead_b - $last_offset - $band)}]
    set lead_a_voltage [expr {1.0 - [lindex $shares 0] / $total / 2.0}]
    set lead_b_voltage [expr {[lindex $shares end] / $total / 2.0}]
    set leads [expr {$per_length * $side_by_side * ($lead_a_voltage - $lead_b_voltage) ** 2}]

    # SUBSTRATE
    # Plate at each metal's own height and fringe on every outline edge.
    set plate2 [expr {$eps0 * $oxide / ([dict get $tm2 height] * 1e-6) * 1e-12}]
    set plate1 [expr {$eps0 * $oxide / ([dict get $tm1 height] * 1e-6) * 1e-12}]
    set coil_area 0.0
    set coil_edge 0.0
    for {set turn 0} {$turn < $turns} {incr turn} {
        set size [expr {$outer - 2 * $turn * $pitch}]
        set cut [expr {$chamfer - $turn * ($width_step + $space_step)}]
        lassign [octagon $size $cut] outside_edge outside_area
        lassign [octagon [expr {$size - 2 * $w}] [expr {$cut - $width_step}]] inside_edge inside_area
        set coil_area [expr {$coil_area + $outside_area - $inside_area - $w * ($right - $left)}]
        set coil_edge [expr {$coil_edge + $outside_edge + $inside_edge - 2 * ($right - $left) + 2 * $w}]
    }
    set bridge_area [expr {$last * (2 * $pad * $band + ($right - $left) * $band)}]
    set bridge_edge [expr {$last * (2 * ($pad + $band) + 2 * ($right - $left) * sqrt(2))}]
    set open_edge [expr {$coil_edge - $facing - $w}]
    set coil [expr {$plate2 * $coil_area + [dict get $tm2 fringe] * ($open_edge
        + $facing * $facing_fringe)
        + $plate1 * $bridge_area + [dict get $tm1 fringe] * $bridge_edge}]
    set lead_a_c [expr {$plate2 * $w * $lead_a + [dict get $tm2 fringe] * (2 * $lead_a + $w)}]
    set lead_b_c [expr {$plate1 * $w * $lead_b + [dict get $tm1 fringe] * (2 * $lead_b + 2 * $w)}]
    set ca [expr {$coil / 2 + $lead_a_c}]
    set cb [expr {$coil / 2 + $lead_b_c}]

    # SILICON
    # The oxide capacitance to the silicon (ca + cb as computed above) is
    # spread along the winding in proportion to each segment's plate and
    # fringe, an edge facing a neighbouring turn keeping half its fringe.
    # Along the winding the voltage falls from 1 at LA to 0 at LB with the
    # partial inductances. The silicon under the coil is one floating node,
    # held to ground by its contact only (capacitance Cg, conductance G).
    # With the moments M0, M1 and M2 of the oxide capacitance against the
    # voltage v (the integrals of c, c v and c v^2), the energy of the oxide
    # and the contact, minimised over the silicon's potential, gives the
    # two-port: LA to ground M1 Cg / (M0 + Cg), LB to ground (M0 - M1) Cg /
    # (M0 + Cg), and between the terminals M2 - M1 + M1 (M0 - M1) / (M0 +
    # Cg). The model keeps one silicon node for each terminal: ca = M1 over
    # csa = Cg M1 / M0 and LA's share of G gives LA's shunt exactly, as does
    # cb = M0 - M1 for LB, and cps carries the rest between the terminals. For
    # a uniform spread (M1 = M0 / 2, M2 = M0 / 3) that is M0^2 / (4 (M0 +
    # Cg)) - M0 / 6, the floating plate of the first model. The contact's
    # capacitance in the oxide ends on the lead ends over it, so half of it is
    # a direct shunt at each terminal (cga, cgb).
    lassign [contact $w $s $d $turns] contact_length conductance grounding lead_ends
    set weights {}
    foreach segment $segments {
        lassign $segment x0 y0 x1 y1 name width turn
        set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
        set sizes [dict get $metal $name]
        set plate [expr {$eps0 * $oxide / ([dict get $sizes height] * 1e-6) * 1e-12}]
        if {$turn < 0} {
            set edges 2.0
        } else {
            set edges [expr {($turn == 0 ? 1.0 : $facing_fringe) + ($turn == $last ? 1.0 : $facing_fringe)}]
        }
        lappend weights [expr {$length * ($plate * $width + [dict get $sizes fringe] * $edges)}]
    }
    set scale [expr {($ca + $cb) / [tcl::mathop::+ {*}$weights]}]
    set m0 0.0
    set m1 0.0
    set m2 0.0
    foreach weight $weights start $at share $shares {
        set step [expr {$share / $total}]
        set middle [expr {$start - $step / 2.0}]
        set c [expr {$weight * $scale}]
        set m0 [expr {$m0 + $c}]
        set m1 [expr {$m1 + $c * $middle}]
        set m2 [expr {$m2 + $c * ($middle * $middle + $step * $step / 12.0)}]
    }
    set network [silicon $m0 $m1 $m2 $conductance $grounding]
    dict with network {}

    return [dict create cp [expr {$turn_to_turn + $crossings + $leads}] cps $coupling ca $ca cb $cb \
        csa $csa csb $csb rsa $rsa rsb $rsb cga [expr {$lead_ends / 2.0}] cgb [expr {$lead_ends / 2.0}] \
        turn_to_turn $turn_to_turn crossings $crossings leads $leads \
        moments [list $m0 $m1 $m2] contact $contact_length]
}

# LOSS

proc spiral::dc_resistance {segments} {
    variable metal
    set total 0.0
    foreach segment $segments {
        lassign $segment x0 y0 x1 y1 name width
        set total [expr {$total + [dict get $metal $name sheet] * hypot($x1 - $x0, $y1 - $y0) / $width}]
    }
    return $total
}

# The class's AC factor at the inner diameter d and its skin branch's wL/R
# at 10 GHz.
proc spiral::class {w turns d} {
    variable ac_factor
    set kind [expr {$w > 5.0 ? "wide" : "narrow"}]
    foreach {count name ratio points} $ac_factor {
        if {$count == $turns && $name eq $kind} {
            return [list [factor_at $points $d] $ratio]
        }
    }
    error "spiral: no field-solved class for $turns turns of w = $w um, so it has no stated AC factor"
}

# Piecewise-linear interpolation in a list {d factor ...} of rising d, held at
# the ends.
proc spiral::factor_at {points d} {
    set first [lindex $points 0]
    if {$d <= $first} {
        return [lindex $points 1]
    }
    foreach {d0 f0} [lrange $points 0 end-2] {d1 f1} [lrange $points 2 end] {
        if {$d <= $d1} {
            return [expr {$f0 + ($f1 - $f0) * ($d - $d0) / ($d1 - $d0)}]
        }
    }
    return [lindex $points end]
}

# Series branch: the main inductor, the drawn DC resistance, and the skin
# branch (a resistor across an inductor), which leaves rdc at DC and reaches
# rs at 10 GHz. At DC the series L is the partial-inductance sum, and by 10
# GHz the branch has lowered it to ls, as the field solve's series L falls
# from 1 to 10 GHz.
proc spiral::skin {sum rdc factor ratio} {
    variable skin_frequency
    set rs [expr {$rdc * $factor}]
    set rskin [expr {($rs - $rdc) * (1 + $ratio ** 2) / $ratio ** 2}]
    set lskin [expr {$ratio * $rskin / (2 * acos(-1) * $skin_frequency)}]
    # The partial-inductance sum is the coil's inductance at DC, and the
    # branch lowers the series L from there to 10 GHz by ratio (rs - rdc) / w.
    set ls [expr {$sum - $ratio * ($rs - $rdc) / (2 * acos(-1) * $skin_frequency)}]
    return [dict create rs $rs rskin $rskin lskin $lskin ls $ls l1 [expr {$ls - $lskin / (1 + $ratio ** 2)}]]
}

# Temperature coefficients {tc1 tc2} of the skin branch's resistor and of its
# inductor, as models/inductor2.lib sets them.
proc spiral::skin_tc {rskin lskin} {
    variable skin_frequency
    if {2 * acos(-1) * $skin_frequency * $lskin / $rskin > 0.3} {
        return {{1.9e-3 -1.805e-6} {1.9e-3 -1.805e-6}}
    }
    return {{-1.9e-3 5.415e-6} {0 0}}
}

# SELF-RESONANCE
# Admittance at LA of the model at 27 C, with LB and the substrate node
# grounded, as {real imaginary} siemens: the series branch (l1, rdc and the
# skin branch) across c0, LA's oxide in series with its silicon, and the
# lead ends' shunt cga.
proc spiral::port_admittance {model frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    # skin branch: rskin parallel j w lskin
    set rk [dict get $model rskin]
    set xk [expr {$w * [dict get $model lskin]}]
    set den [expr {$rk * $rk + $xk * $xk}]
    set zr [expr {[dict get $model rdc] + $rk * $xk * $xk / $den}]
    set zi [expr {$w * [dict get $model l1] + $rk * $rk * $xk / $den}]
    set den [expr {$zr * $zr + $zi * $zi}]
    set g [expr {$zr / $den}]
    set b [expr {-$zi / $den + $w * ([dict get $model cp] + [dict get $model cps])}]
    # oxide, then the silicon's R parallel C
    set gs [expr {1.0 / [dict get $model rsa]}]
    set bs [expr {$w * [dict get $model csa]}]
    set den [expr {$gs * $gs + $bs * $bs}]
    set zr [expr {$gs / $den}]
    set zi [expr {-$bs / $den - 1.0 / ($w * [dict get $model ca])}]
    set den [expr {$zr * $zr + $zi * $zi}]
    return [list [expr {$g + $zr / $den}] [expr {$b - $zi / $den + $w * [dict get $model cga]}]]
}

# The lowest frequency (Hz) at which LA, with LB grounded, turns from
# inductive to capacitive, found in 1 GHz steps from 1 GHz and then by
# 40 bisections; "" when it lies above 200 GHz. This is the self-resonance
# that the field-solve table gives for each spiral.
proc spiral::self_resonance {model} {
    set step 1e9
    set low $step
    set before [lindex [port_admittance $model $low] 1]
    for {set index 2} {$index <= 200} {incr index} {
        set high [expr {$index * $step}]
        set after [lindex [port_admittance $model $high] 1]
        if {$before < 0 && $after >= 0} {
            for {set half 0} {$half < 40} {incr half} {
                set middle [expr {0.5 * ($low + $high)}]
                if {[lindex [port_admittance $model $middle] 1] < 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            return [expr {0.5 * ($low + $high)}]
        }
        set low $high
        set before $after
    }
    return ""
}

# MODEL

proc spiral::model {w s d turns lead_a lead_b} {
    set segments [path $w $s $d $turns $lead_a $lead_b]
    set shares [shares $segments]
    set sum [tcl::mathop::+ {*}$shares]
    set rdc [dc_resistance $segments]
    set model [dict merge [dict create sum $sum rdc $rdc] [skin $sum $rdc {*}[class $w $turns $d]]]
    return [dict merge $model [capacitances $w $s $d $turns $lead_a $lead_b $segments $shares]]
}

# The inductor2 instance parameters, sizes first.
proc spiral::instance {w s d turns lead_a lead_b} {
    set model [model $w $s $d $turns $lead_a $lead_b]
    set words [list w=${w}u s=${s}u d=${d}u nr_r=$turns lead_a=${lead_a}u lead_b=${lead_b}u]
    variable elements
    foreach name $elements {
        lappend words $name=[format %.6g [dict get $model $name]]
    }
    return [join $words]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        switch -- [lindex $argv 0] {
            instance {
                if {[llength $argv] != 7} {
                    error "usage: spiral.tcl instance W S D TURNS LEAD_A LEAD_B"
                }
                puts [spiral::instance {*}[lrange $argv 1 end]]
            }
            leads {
                if {[llength $argv] != 6} {
                    error "usage: spiral.tcl leads W S D TURNS LEAD"
                }
                puts [spiral::leads {*}[lrange $argv 1 end]]
            }
            route {
                if {[llength $argv] != 2} {
                    error "usage: spiral.tcl route SEGMENTS"
                }
                puts [format %.6g [spiral::route [lindex $argv 1]]]
            }
            default {
                error "usage: spiral.tcl instance|leads|route ..."
            }
        }
    } message]
    if {$status} {
        puts stderr $message
        exit 1
    }
}
