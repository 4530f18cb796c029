proc spiral_ls {} {
    set coil [spiral w 5 s 2.1 d 75 turns 1 lead 40]
    leaf::place $coil 0 0
    leaf::label_ports $coil 0 0

    # SUBSTRATE TIE
    leaf::place [tie_ring width 2 height 2] -30 -21
    leaf::port VSS metal1 -29.95 -20.95 -29.69 -20.69
}
