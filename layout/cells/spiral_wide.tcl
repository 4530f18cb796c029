proc spiral_wide {} {
    set coil [spiral w 8 s 5 d 100 turns 2 lead 20]
    leaf::place $coil 0 0
    leaf::label_ports $coil 0 0

    # SUBSTRATE TIE
    leaf::place [tie_ring width 2 height 2] -30 -21
    leaf::port VSS metal1 -29.95 -20.95 -29.69 -20.69
}
