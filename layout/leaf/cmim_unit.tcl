proc cmim_unit {args} {
    set given [leaf::params cmim_unit {w l} {} $args]
    set w [dict get $given w]
    set l [dict get $given l]
    if {$w < 1.64 || $l < 1.64} {
        error "cmim_unit: w and l must be 1.64 um or more (TM1.a), got w = $w, l = $l"
    }
    if {$w * $l > 5625} {
        error "cmim_unit: w l = [expr {$w * $l}] um2 is over the 5625 um2 of one MIM (MIM.g)"
    }
    set name [leaf::cellname cmim_unit [list $w $l]]
    set caller [cellname list self]
    if {![leaf::open $name]} {
        load $caller -silent
        return $name
    }

    set plate_over 0.6   ;# MIM.c

    # BOTTOM PLATE
    leaf::rect metal5 [expr {-$plate_over}] [expr {-$plate_over}] \
        [expr {$w + $plate_over}] [expr {$l + $plate_over}]

    # MIM AND TOP PLATE
    # Magic cuts the MIM contacts out of mimcc 0.36 um inside its edge (MIM.d)
    # and puts TopMetal1 over all of it.
    leaf::rect mimcap 0 0 $w $l
    leaf::rect mimcc 0 0 $w $l

    load $caller -silent
    return $name
}
