proc rppd_segment {args} {
    set given [leaf::params rppd_segment {w l} {} $args]
    set w [dict get $given w]
    set l [dict get $given l]
    if {$w < 0.5 || $l < 0.5} {
        error "rppd_segment: w and l must be 0.5 um or more (Rppd.a), got w = $w, l = $l"
    }
    set name [leaf::cellname rppd_segment [list $w $l]]
    set caller [cellname list self]
    if {![leaf::open $name]} {
        load $caller -silent
        return $name
    }

    set salblock_gap 0.20   ;# Rppd.c, exact
    set cut 0.16
    set poly_over 0.07
    set endcap 0.05
    set implant_over 0.18
    set head [expr {$poly_over + $cut + $salblock_gap}]
    set body_top [expr {$head + $l}]
    set top [expr {$body_top + $head}]

    # BODY AND HEADS
    leaf::rect poly 0 0 $w $head
    leaf::rect pres 0 $head $w $body_top
    leaf::rect poly 0 $body_top $w $top

    # CONTACTS
    # Magic cuts each pc row into single 0.16 um squares, so no ContBar is drawn.
    set x1 $poly_over
    set x2 [expr {$w - $poly_over}]
    leaf::rect pc $x1 $poly_over $x2 [expr {$poly_over + $cut}]
    leaf::rect pc $x1 [expr {$top - $poly_over - $cut}] $x2 [expr {$top - $poly_over}]

    # METAL1 HEADS
    leaf::rect metal1 0 [expr {$poly_over - $endcap}] $w [expr {$poly_over + $cut + $endcap}]
    leaf::rect metal1 0 [expr {$top - $poly_over - $cut - $endcap}] $w [expr {$top - $poly_over + $endcap}]

    # EXTBLOCK
    # Magic writes no EXTBlock (111/0) for pres, and without it the decks see no
    # resistor, so the block is added as a mask hint on 111/0. The hint is kept in
    # memory only (a saved .mag loses it), so the GDS must come from this session.
    set box [list [expr {-$implant_over}] [expr {-$implant_over}] \
                 [expr {$w + $implant_over}] [expr {$top + $implant_over}]]
    property MASKHINTS_EXTBLOCK $box

    load $caller -silent
    return $name
}
