namespace eval finger {
    variable between 0.38      ;# diffusion from gate to gate, the kit model's z2
    variable contact 0.16
    variable enclosure 0.07    ;# Activ and GatPoly around a contact
    variable strip 0.22        ;# Metal1 over a contact column, wide enough for Via1
    variable endcap 0.05       ;# Metal1 past a contact along a column
    variable overhang 0.18     ;# GatPoly beyond Activ
    variable head 0.30         ;# gate contact bar, contact plus enclosure
    variable well 0.31         ;# NWell around P+ Activ
    variable bar 0.30          ;# Metal1 source bar of a row
    variable bar_space 0.18    ;# source bar to the drain columns
    variable via 0.20
    variable via_space 0.22
    variable via_end 0.05      ;# Metal2 past the outer vias
}

# FRAME
# A finger cell has its lower left corner at its origin and its Activ at the
# offset that finger::activ gives. From the Activ's left edge the source and
# drain columns are centred at margin and margin + pitch, so the columns of
# fingers placed one pitch apart land on each other and share their diffusion.
proc finger::pitch {l} {
    variable between
    return [expr {$l + $between}]
}

proc finger::margin {} {
    variable contact
    variable enclosure
    return [expr {$contact / 2 + $enclosure}]
}

proc finger::activ {kind} {
    variable overhang
    variable well
    if {$kind eq "pmos"} {
        return [list $well $well]
    }
    return [list 0 $overhang]
}

# Top of the gate contact bar above the bottom of Activ.
proc finger::top {w} {
    variable overhang
    variable head
    return [expr {$w + $overhang + $head}]
}

# Bottom of a row's source bar and top of its gate bar, above the origin of
# the row's first finger.
proc finger::span {kind w} {
    variable enclosure
    variable endcap
    variable bar_space
    variable bar
    set bottom [lindex [activ $kind] 1]
    return [list [expr {$bottom + $enclosure - $endcap - $bar_space - $bar}] [expr {$bottom + [top $w]}]]
}

# One gate with a contact column on each side, Activ from (x, bottom) up by
# w. The outer Activ ends one contact enclosure past the column, which gives
# the model's z1 of 0.34 um at the ends of a row, so the drawn junctions of a
# row equal those that the model gives one instance with w and ng.
proc finger::draw {diffusion device column w l x bottom} {
    variable contact
    variable enclosure
    variable strip
    variable endcap
    variable overhang
    variable head
    set pitch [pitch $l]
    set margin [margin]
    set left [expr {$x + $margin}]
    set right [expr {$left + $pitch}]
    set centre [expr {$left + $pitch / 2}]
    set top [expr {$bottom + $w}]

    # DIFFUSION AND GATE
    leaf::rect $diffusion $x $bottom [expr {$right + $margin}] $top
    leaf::rect poly [expr {$centre - $l / 2}] [expr {$bottom - $overhang}] \
        [expr {$centre + $l / 2}] [expr {$top + $overhang}]
    leaf::rect $device [expr {$centre - $l / 2}] $bottom [expr {$centre + $l / 2}] $top

    # SOURCE AND DRAIN COLUMNS
    foreach middle [list $left $right] {
        leaf::rect metal1 [expr {$middle - $strip / 2}] [expr {$bottom + $enclosure - $endcap}] \
            [expr {$middle + $strip / 2}] [expr {$top - $enclosure + $endcap}]
        leaf::rect $column [expr {$middle - $contact / 2}] [expr {$bottom + $enclosure}] \
            [expr {$middle + $contact / 2}] [expr {$top - $enclosure}]
    }

    # GATE CONTACT BAR
    set low [expr {$top + $overhang}]
    set high [expr {$low + $head}]
    leaf::rect poly $left $low $right $high
    leaf::rect metal1 $left $low $right $high
    set cut [leaf::snap_down [expr {$centre - $contact / 2}]]
    leaf::rect polycont $cut [expr {$low + $enclosure}] [expr {$cut + $contact}] [expr {$high - $enclosure}]
}

# The kit's thin-oxide devices take l from 0.13 um and w from 0.15 um.
proc finger::check {leafname w l} {
    if {$l < 0.13} {
        error "$leafname: l = $l um is under the 0.13 um minimum gate length"
    }
    if {$w < 0.15} {
        error "$leafname: w = $w um is under the 0.15 um minimum finger width"
    }
}

proc nmos_finger {args} {
    set given [leaf::params nmos_finger {w l} {} $args]
    set w [dict get $given w]
    set l [dict get $given l]
    finger::check nmos_finger $w $l
    set name [leaf::cellname nmos_finger [list $w $l]]
    set caller [cellname list self]
    if {[leaf::open $name]} {
        finger::draw ndiff nmos ndiffc $w $l {*}[finger::activ nmos]
    }
    load $caller -silent
    return $name
}

# ROW
# Places fingers side by side from (x, y), the origin of the first, and
# straps them: even columns (sources) down to a Metal1 bar under Activ, odd
# columns (drains) through Via1 to a Metal2 bar across the middle of Activ.
# The fingers' own contact bars join the gates. Returns the boxes of the
# source, drain and gate bars as a dict keyed S, D and G.
proc finger::row {leaf kind fingers w l x y} {
    variable strip
    variable enclosure
    variable endcap
    variable overhang
    variable head
    variable bar
    variable via
    variable via_space
    variable via_end
    set pitch [pitch $l]
    lassign [activ $kind] offset_x offset_y
    set first [expr {$x + $offset_x + [margin]}]
    set bottom [expr {$y + $offset_y}]
    set last [expr {$first + $fingers * $pitch}]

    # FINGERS
    for {set index 0} {$index < $fingers} {incr index} {
        leaf::place $leaf [expr {$x + $index * $pitch}] $y
    }

    # SOURCES
    set column_low [expr {$bottom + $enclosure - $endcap}]
    set bar_low [expr {$y + [lindex [span $kind $w] 0]}]
    for {set index 0} {$index <= $fingers} {incr index 2} {
        set middle [expr {$first + $index * $pitch}]
        leaf::rect metal1 [expr {$middle - $strip / 2}] $bar_low [expr {$middle + $strip / 2}] $column_low
    }
    set source [list [expr {$first - $strip / 2}] $bar_low [expr {$last + $strip / 2}] [expr {$bar_low + $bar}]]
    leaf::rect metal1 {*}$source

    # DRAINS
    set middle_y [expr {$bottom + $w / 2}]
    set vias [list [expr {$middle_y - $via_space / 2 - $via}] [expr {$middle_y + $via_space / 2}]]
    for {set index 1} {$index <= $fingers} {incr index 2} {
        set middle [expr {$first + $index * $pitch}]
        foreach low $vias {
            leaf::rect via1 [expr {$middle - $via / 2}] $low [expr {$middle + $via / 2}] [expr {$low + $via}]
        }
    }
    set reach [expr {$via / 2 + $via_end}]
    set drain [list [expr {$first + $pitch - $reach}] [expr {[lindex $vias 0] - $via_end}] \
        [expr {$first + ($fingers - 1 + $fingers % 2) * $pitch + $reach}] [expr {[lindex $vias 1] + $via + $via_end}]]
    leaf::rect metal2 {*}$drain

    set gate_low [expr {$bottom + $w + $overhang}]
    set gate [list $first $gate_low $last [expr {$gate_low + $head}]]
    return [dict create S $source D $drain G $gate]
}
