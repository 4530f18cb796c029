namespace eval tie_ring {
    variable band 0.36         ;# P+ Activ across the ring
    variable contact 0.16
    variable metal 0.26        ;# Metal1 across the ring
}

# A P+ substrate tie around an opening of width by height (um), whose lower
# left corner is one band from the cell's origin. Magic's ptap writes the
# Substrate marker (40/0) over it, as the kit's ptap1 has.
proc tie_ring {args} {
    set given [leaf::params tie_ring {width height} {} $args]
    set width [dict get $given width]
    set height [dict get $given height]
    set name [leaf::cellname tie_ring [list $width $height]]
    set caller [cellname list self]
    if {[leaf::open $name]} {
        set band $tie_ring::band
        set outer_x [expr {$width + 2 * $band}]
        set outer_y [expr {$height + 2 * $band}]
        foreach {layer across} [list ptap $band metal1 $tie_ring::metal ptapc $tie_ring::contact] {
            set in [expr {($band - $across) / 2}]
            set out [expr {$in + $across}]
            leaf::rect $layer $in $in [expr {$outer_x - $in}] $out
            leaf::rect $layer $in [expr {$outer_y - $out}] [expr {$outer_x - $in}] [expr {$outer_y - $in}]
            leaf::rect $layer $in $in $out [expr {$outer_y - $in}]
            leaf::rect $layer [expr {$outer_x - $out}] $in [expr {$outer_x - $in}] [expr {$outer_y - $in}]
        }
    }
    load $caller -silent
    return $name
}
