namespace eval finger {
    variable tie_space 0.32     ;# gate contact bar to the N+ tie
    variable tie_enclosure 0.24 ;# NWell around the N+ tie
}

# Bottom and top of the N+ tie strip above a finger cell's origin.
proc finger::tie {w} {
    variable well
    variable tie_space
    variable contact
    variable enclosure
    set low [expr {$well + [top $w] + $tie_space}]
    return [list $low [expr {$low + $contact + 2 * $enclosure}]]
}

# The finger of finger::draw in its own NWell, with an N+ tie strip above the
# gate contact bar. Tie and NWell span the pitch, so a row of fingers has one
# continuous tie in one well. The tie is Magic's nsd: its ntap is for wells
# over nBuLay and writes that layer across the whole NWell.
proc pmos_finger {args} {
    set given [leaf::params pmos_finger {w l} {} $args]
    set w [dict get $given w]
    set l [dict get $given l]
    finger::check pmos_finger $w $l
    set name [leaf::cellname pmos_finger [list $w $l]]
    set caller [cellname list self]
    if {[leaf::open $name]} {
        set well $finger::well
        set contact $finger::contact
        set enclosure $finger::enclosure
        set endcap $finger::endcap
        set margin [finger::margin]
        set left [expr {$well + $margin}]
        set right [expr {$left + [finger::pitch $l]}]
        set centre [leaf::snap_down [expr {($left + $right) / 2}]]
        lassign [finger::tie $w] low high

        # WELL
        leaf::rect nwell 0 0 [expr {$right + $margin + $well}] [expr {$high + $finger::tie_enclosure}]

        # DEVICE
        finger::draw pdiff pmos pdiffc $w $l {*}[finger::activ pmos]

        # WELL TIE
        leaf::rect nsd $left $low $right $high
        leaf::rect metal1 $left [expr {$low + $enclosure - $endcap}] $right [expr {$high - $enclosure + $endcap}]
        leaf::rect nsc [expr {$centre - $contact / 2}] [expr {$low + $enclosure}] \
            [expr {$centre + $contact / 2}] [expr {$high - $enclosure}]
    }
    load $caller -silent
    return $name
}
