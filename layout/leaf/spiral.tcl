# Octagonal TopMetal2 spiral in which every turn is its own TopMetal2 piece.
# A turn is broken at the bottom flat, and a TopMetal1 bridge at 45 degrees
# joins its left end to the next turn inward, so the kit's LVS deck, which
# counts turns as TopMetal2 pieces, reads the true count. The outline stays
# within the outer octagon's width, so the deck's diameter (the extent less
# the turns) is exact. LA is the outer end on TopMetal2, LB the inner end,
# brought out under the turns on TopMetal1. Both leads end 1 um past the
# IND marker's lower edge, where layout/ind_pins.py adds the pin shapes and
# texts that Magic cannot write.
proc spiral {args} {
    set values [leaf::params spiral {w s d lead} {turns} $args]
    dict with values {}

    # RULES
    set tm1_space 2.0                   ;# TM1.b is 1.64 um
    set tm2_min 2.0                     ;# TM2.a and TM2.b
    set wide_width 5.0                  ;# TM2.bR applies above this width
    set wide_space 5.0
    set lead_past 1.0

    if {$w < $tm2_min} {
        error "spiral: w = $w um is under the TopMetal2 minimum width of $tm2_min um"
    }
    if {$s < $tm2_min} {
        error "spiral: s = $s um is under the TopMetal2 minimum space of $tm2_min um"
    }
    if {$w > $wide_width && $s < $wide_space} {
        error "spiral: w = $w um needs a spacing of $wide_space um or more, got s = $s um"
    }

    # GEOMETRY
    # Chamfers shrink by the grid-snapped (2 - sqrt 2) share of each offset, so
    # the diagonal width and space are never below w and s.
    set pitch [expr {$w + $s}]
    set outer [expr {$d + 2 * $turns * $w + 2 * ($turns - 1) * $s}]
    set chamfer [leaf::snap_down [expr {(1 - sqrt(0.5)) * $outer}]]
    set width_step [leaf::snap_down [expr {(2 - sqrt(2)) * $w}]]
    set space_step [leaf::snap_down [expr {(2 - sqrt(2)) * $s}]]
    set gap [expr {$turns > 1 ? $pitch : $s}]
    set pad [expr {max($w, 2.0)}]
    set band [expr {min($w, [leaf::snap_down [expr {$pitch - 2.35}]])}]
    set underpass $w
    set last [expr {$turns - 1}]
    set last_offset [expr {$last * $pitch}]
    set last_chamfer [expr {$chamfer - $last * ($width_step + $space_step)}]
    set inner_chamfer [expr {$last_chamfer - $width_step}]

    # The underpass, the bridge pads and the gap sit side by side on the
    # innermost turn's lower flat, from its left end.
    set under_left [leaf::snap_up [expr {$last_offset + $last_chamfer + 0.5}]]
    set under_right [expr {$under_left + $underpass}]
    set left [expr {$under_right + $tm1_space + $pad}]
    set right [expr {$left + $gap}]

    if {$turns > 1 && $band < 2.35} {
        error "spiral: w + s = $pitch um leaves no room for the TopMetal1 bridges between turns"
    }
    if {$inner_chamfer <= 0 || $d <= 2 * $inner_chamfer} {
        error "spiral: $turns turns of w = $w um and s = $s um do not fit an inner diameter of $d um"
    }
    if {$right + $pad + 0.5 > $outer - $last_offset - $last_chamfer} {
        error "spiral: $turns turns of w = $w um and s = $s um do not fit an inner diameter of $d um (no room for the underpass and bridges)"
    }

    set bottom [expr {-$lead - $lead_past}]
    set name [leaf::cellname spiral [list $w $s $d $turns $lead]]
    leaf::set_ports $name [list \
        LA metal7 $right $bottom [expr {$right + $w}] -$lead \
        LB metal6 $under_left $bottom $under_right -$lead]
    set parent [cellname list self]
    if {![leaf::open $name]} {
        load $parent -silent
        return $name
    }

    # STUB
    # Our own extraction lays the block out with each spiral reduced to the
    # ends of its leads, so that Magic sees its two terminals as two nets.
    if {[info exists ::env(FORTANK_STUB)] && $::env(FORTANK_STUB)} {
        leaf::rect metal7 $right $bottom [expr {$right + $w}] -$lead
        leaf::rect metal6 $under_left $bottom $under_right -$lead
        leaf::label_ports $name 0 0
        load $parent -silent
        return $name
    }

    # TURNS
    for {set turn 0} {$turn < $turns} {incr turn} {
        set offset [expr {$turn * $pitch}]
        set low $offset
        set high [expr {$outer - $offset}]
        set cut [expr {$chamfer - $turn * ($width_step + $space_step)}]
        set in_low [expr {$low + $w}]
        set in_high [expr {$high - $w}]
        set in_cut [expr {$cut - $width_step}]
        polygon metal7 \
            $right $low  [expr {$high - $cut}] $low  $high [expr {$low + $cut}] \
            $high [expr {$high - $cut}]  [expr {$high - $cut}] $high \
            [expr {$low + $cut}] $high  $low [expr {$high - $cut}] \
            $low [expr {$low + $cut}]  [expr {$low + $cut}] $low \
            $left $low  $left $in_low \
            [expr {$in_low + $in_cut}] $in_low  $in_low [expr {$in_low + $in_cut}] \
            $in_low [expr {$in_high - $in_cut}]  [expr {$in_low + $in_cut}] $in_high \
            [expr {$in_high - $in_cut}] $in_high  $in_high [expr {$in_high - $in_cut}] \
            $in_high [expr {$in_low + $in_cut}]  [expr {$in_high - $in_cut}] $in_low \
            $right $in_low
    }

    # BRIDGES
    for {set turn 0} {$turn < $last} {incr turn} {
        set low [expr {$turn * $pitch}]
        set next [expr {$low + $pitch}]
        polygon metal6 \
            [expr {$left - $pad}] $low  $left $low  $right $next \
            [expr {$right + $pad}] $next  [expr {$right + $pad}] [expr {$next + $band}] \
            $right [expr {$next + $band}]  $left [expr {$low + $band}] \
            [expr {$left - $pad}] [expr {$low + $band}]
        leaf::rect via6 [expr {$left - $pad}] $low $left [expr {$low + $band}]
        leaf::rect via6 $right $next [expr {$right + $pad}] [expr {$next + $band}]
    }

    # LEADS
    leaf::rect metal7 $right $bottom [expr {$right + $w}] $w
    leaf::rect metal6 $under_left $bottom $under_right [expr {$last_offset + $band}]
    leaf::rect via6 $under_left $last_offset $under_right [expr {$last_offset + $band}]

    # MARKER
    leaf::rect inductor 0 -$lead $outer $outer

    # PORTS
    leaf::label_ports $name 0 0

    load $parent -silent
    return $name
}
